"""Magic extraction and netgen LVS of built cells (a second opinion beside the kit's
KLayout LVS), and parasitic netlists for characterisation."""
from shtick.extract.lvs import magic_lvs_cell, magic_lvs_many
from shtick.extract.magic import extract
from shtick.extract.netgen import cdl_to_spice, netgen_lvs
from shtick.extract.pex import pex_netlist

__all__ = ["extract", "netgen_lvs", "cdl_to_spice", "magic_lvs_cell", "magic_lvs_many",
           "pex_netlist"]
