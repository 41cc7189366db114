"""Corners, thresholds and table indices: the choices behind every characterisation run."""
from dataclasses import dataclass
from pathlib import Path

from shtick.tech import kit

PDK_ROOT = kit.pdk_root()
PDK = kit.KIT               # set for ngspice: .spiceinit loads the OSDI models from $PDK
NGSPICE_DIR = PDK_ROOT / PDK / "libs.tech" / "ngspice"
MODEL_LIB = NGSPICE_DIR / "models" / "cornerMOShv.lib"


@dataclass(frozen=True)
class Corner:
    name: str        # short name used in file names: tt, ss
    section: str     # section of cornerMOShv.lib
    vdd: float       # V
    temp: float      # C
    process: float   # Liberty nom_process

    @property
    def library(self):
        v = f"{self.vdd:.2f}".replace(".", "p")
        t = f"{self.temp:g}".replace("-", "m")    # -40 C -> m40C, as the kit names it
        return f"shtick_hv_{self.name}_{v}V_{t}C"


CORNERS = {
    "tt": Corner("tt", "mos_tt", 3.3, 25.0, 1.0),
    "ss": Corner("ss", "mos_ss", 3.0, 125.0, 1.0),
    # fast corner, as the kit's 3.3 V I/O Liberty (sg13g2_io_fast_*_3p6V_m40C): hold checks
    "ff": Corner("ff", "mos_ff", 3.6, -40.0, 1.0),
}

# Delay at 50 %, slew 20-80 % of the supply: the kit's own Liberty uses the same, so our
# tables and sg13g2_stdcell can be compared at the same (slew, load) point.
DELAY_PCT = 50.0
SLEW_LO_PCT, SLEW_HI_PCT = 20.0, 80.0

# Table indices, 7 x 7, roughly geometric (x2.5) so bilinear interpolation stays within a
# few per cent between points. Slew (ns, 20-80 %): 0.02 ns is a sharp edge from an x4
# driver; 3.5 ns is a weak x1 driving ~0.3 pF at ss (slower inputs are a design error at
# 3.3 V). Load (pF): 1 fF is less than one hv x1 input (~5 fF); 0.3 pF is ~15 x4 inputs or
# a long route, the most an x1 hv cell should drive.
INDEX_SLEW_NS = (0.02, 0.05, 0.12, 0.3, 0.75, 1.8, 3.5)
INDEX_LOAD_PF = (0.001, 0.003, 0.008, 0.02, 0.05, 0.12, 0.3)

# Where pin capacitance is measured (indices into the tables): a mid slew and a load of
# about four x1 inputs, the context the cells mostly see.
CAP_POINT = (3, 3)


def ngspice_dir(work):
    """Make `work` a folder ngspice can run in: the kit's .spiceinit (OSDI model loading,
    copied at run time, never committed) with one thread per ngspice (the callers run one
    process per core). Returns (work, environment for the ngspice subprocess)."""
    import shutil
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(NGSPICE_DIR / ".spiceinit", work / ".spiceinit")
    with open(work / ".spiceinit", "a") as f:
        f.write("\nset num_threads=1\n")
    return work, kit.tool_env()


def run_deck(work, env, deck, what):
    """Run `deck` (text) as bench.sp in `work` (an ngspice_dir) and return its results.txt;
    a failed run or one that wrote nothing raises RuntimeError naming `what`."""
    import subprocess
    work = Path(work)
    (work / "bench.sp").write_text(deck)
    (work / "results.txt").unlink(missing_ok=True)
    p = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=work, env=env,
                       capture_output=True, text=True)
    res = work / "results.txt"
    text = res.read_text() if res.exists() else ""
    if p.returncode != 0 or not text:
        raise RuntimeError(f"ngspice failed on {what}:\n{p.stdout[-3000:]}{p.stderr[-2000:]}")
    return text
