"""The project's one template file (tech/sg13g2_hv.toml), documented in docs/template.md."""
import tomllib
from pathlib import Path

from shtick.errors import ShtickError

TEMPLATE = Path(__file__).resolve().parents[2] / "tech" / "sg13g2_hv.toml"


def load_template(path=None):
    path = Path(path or TEMPLATE)
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise ShtickError(f"cannot read template: {e}", path=path) from None
