"""Series stacks of multi-finger devices are folded as parallel copies of the whole stack
(shtick.topology.fold), and the folded schematic the kit's LVS compares with reduces to the
designer's netlist (split-gate reduction): a copy left out, left dangling or made narrower
is a difference."""
import dataclasses

import pytest

from shtick.errors import ShtickError
from shtick.netlist.cdl import parse_cdl_text
from shtick.tech.frame import load_frame
from shtick.topology.euler import fingers
from shtick.topology.fold import check_fold, fold, split_gate_difference, stacks

NAND2 = """.SUBCKT f_nand2 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:P VSS:G
MN0 Y A n1 VSS sg13_hv_nmos w=1.6u l=0.45u
MN1 n1 B VSS VSS sg13_hv_nmos w=1.6u l=0.45u ng=2
MP0 Y A VDD VDD sg13_hv_pmos w=1.2u l=0.45u
MP1 Y B VDD VDD sg13_hv_pmos w=1.2u l=0.45u
.ENDS
"""


@pytest.fixture(scope="module")
def frame():
    return load_frame()


def cell_of(text, frame):
    r = frame.rules
    return parse_cdl_text(text, min_l={"n": r["Gat_a3"], "p": r["Gat_a4"]},
                          grid=frame.grid / 1000)[0]


def test_a_stack_over_the_finger_is_folded_into_copies_of_the_stack(frame):
    cell = cell_of(NAND2, frame)
    assert stacks(cell) == [[0, 1], [2], [3]]
    f = fold(cell, frame)
    assert split_gate_difference(f, cell) == []
    nmos = [d for d in f.devices if d.kind == "n"]
    assert len(nmos) == 4 and all(d.w == 0.8 and d.ng == 1 for d in nmos)
    # each copy has its own internal node, joined by its two devices only
    inner = sorted({d.source for d in nmos if d.gate == "A"})
    assert inner == ["n1_F0", "n1_F1"]
    for n in inner:
        assert sorted(d.name for d in nmos if n in (d.drain, d.source)) == \
            sorted(d.name for d in nmos if d.name.endswith(n[-3:]))
    # every copy's device is one finger: no trail revisits an internal node
    assert all(fg.w <= frame.wn_max for fg in fingers(f, frame) if fg.kind == "n")
    assert "n1_F0" in f.text and f.text.splitlines()[0] == NAND2.splitlines()[0]


def test_a_lone_multi_finger_device_is_not_folded(frame):
    inv = """.SUBCKT f_inv Y A VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
MN0 Y A VSS VSS sg13_hv_nmos w=2.96u l=0.45u ng=4
MP0 Y A VDD VDD sg13_hv_pmos w=5.92u l=0.45u ng=4
.ENDS
"""
    cell = cell_of(inv, frame)
    assert fold(cell, frame) is cell


def test_a_stack_within_one_finger_is_not_folded(frame):
    cell = cell_of(NAND2.replace("w=1.6u l=0.45u ng=2", "w=1.4u l=0.45u")
                   .replace("w=1.6u", "w=1.4u"), frame)
    assert fold(cell, frame) is cell


def _mangled(f, change):
    devices = [dataclasses.replace(d) for d in f.devices]
    change(devices)
    return dataclasses.replace(f, devices=devices)


@pytest.mark.parametrize("what,change", [
    ("a copy left out", lambda ds: ds.pop(next(i for i, d in enumerate(ds) if d.name == "MN1_F1"))),
    ("a copy narrower", lambda ds: ds.__setitem__(0, dataclasses.replace(ds[0], w=ds[0].w - 0.005))),
    ("a copy's node left dangling", lambda ds: [ds.__setitem__(i, dataclasses.replace(
        d, drain="n1_F1", source="n1_F1")) for i, d in enumerate(ds) if d.name == "MN0_F1"]),
    ("copies wired across stacks", lambda ds: [ds.__setitem__(i, dataclasses.replace(
        d, source="n1_F0")) for i, d in enumerate(ds) if d.name == "MN0_F1"]),
])
def test_a_wrong_fold_is_a_difference(frame, what, change):
    """Patches applied to a copy of the folded cell: each must be seen by the reduction."""
    cell = cell_of(NAND2, frame)
    bad = _mangled(fold(cell, frame), change)
    assert split_gate_difference(bad, cell), what
    with pytest.raises(ShtickError, match="split-gate reduction"):
        check_fold(bad, cell)


def test_every_corpus_fold_reduces_to_its_netlist(frame):
    from pathlib import Path
    from shtick.netlist.cdl import parse_cdl
    r = frame.rules
    folded = 0
    for path in sorted(Path(__file__).parent.joinpath("cases", "corpus").glob("*.cdl")):
        for cell in parse_cdl(path, min_l={"n": r["Gat_a3"], "p": r["Gat_a4"]}, grid=frame.grid / 1000):
            f = fold(cell, frame)
            assert split_gate_difference(f, cell) == [], cell.name
            folded += f is not cell
    assert folded >= 10
