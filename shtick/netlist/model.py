"""What a parsed CDL cell holds. Lengths are in micrometres."""
from dataclasses import dataclass, field

NMOS_MODELS = ("sg13_hv_nmos",)
PMOS_MODELS = ("sg13_hv_pmos",)


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float          # total width of one instance (um), as written (w=)
    l: float          # gate length (um)
    m: int = 1        # parallel multiplier
    ng: int = 1       # gate fingers as written (ng=)
    line: int = 0     # line number in the CDL file

    @property
    def kind(self):
        return "n" if self.model in NMOS_MODELS else "p"


@dataclass
class Subckt:
    name: str
    pins: list                                      # order of the .SUBCKT header
    directions: dict = field(default_factory=dict)  # pin -> I, O, B, P, G (from *.PININFO)
    devices: list = field(default_factory=list)
    dynamic: list = field(default_factory=list)     # nets named by *.DYNAMIC
    line: int = 0
    path: str = ""
    text: str = ""                                  # the subckt's own CDL text, verbatim
