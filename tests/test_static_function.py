"""The Verilog model (Icarus) and the Magic-extracted cell (ngspice, tt and ss) give the same
logic values on the same input vectors, for every static row cell with inputs (the
specification, What CI checks on every landing: "ngspice on a netlist with Magic or
klayout-pex parasitics matches the Verilog model at a typical and a slow corner")."""
import re
import subprocess
from pathlib import Path

import pytest

from shtick.characterise import corners as C
from shtick.characterise.netlist import netlist_file
from shtick.netlist.cdl import parse_cdl
from shtick.views.logic import Logic
from shtick.views.verilog import write_verilog

ROW = Path(__file__).resolve().parents[1] / "cells" / "row.cdl"
# a logic level is a voltage within 10 % of a rail (the usual noise-margin reading)
LEVEL = 0.1


@pytest.fixture(scope="module")
def row(tmp_path_factory, clean_library):
    """(work dir, static row cells with inputs); the cells come from the session's verified
    library build (conftest.py)."""
    out = tmp_path_factory.mktemp("static")
    cells = [c for c in parse_cdl(ROW) if c.devices and Logic(c).inputs and Logic(c).outputs]
    return out, cells


def icarus(cell, lib, work):
    lg = Logic(cell)
    n = len(lg.inputs)
    tb = work / f"tb_{cell.name}.v"
    assign = "".join(f"      {i} = v[{n - 1 - k}];\n" for k, i in enumerate(lg.inputs))
    tb.write_text(
        "module tb;\n" + "".join(f"  reg {i};\n" for i in lg.inputs)
        + "".join(f"  wire {o};\n" for o in lg.outputs) + "  integer v;\n"
        + f"  {cell.name} dut(" + ", ".join(f".{p}({p})" for p in lg.inputs + lg.outputs) + ");\n"
        + f"  initial for (v = 0; v < {2 ** n}; v = v + 1) begin\n{assign}"
        + "      #1 $display(\"" + "%b" * len(lg.outputs) + "\", " + ", ".join(lg.outputs) + ");\n"
        + "    end\nendmodule\n")
    vvp = work / f"{cell.name}.vvp"
    subprocess.run(["iverilog", "-s", "tb", "-o", str(vvp), str(lib), str(tb)], check=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True)
    return [ln for ln in out.stdout.splitlines() if re.fullmatch(r"[01xz]+", ln)]


def ngspice(cell, build_dir, corner, work):
    """DC operating point of the extracted cell for every input vector."""
    lg = Logic(cell)
    work, env = C.ngspice_dir(work)        # the kit's .spiceinit, one thread
    net = netlist_file(build_dir, cell, work / "cell.sp")
    n = len(lg.inputs)
    rows = []
    for v in range(2 ** n):
        bits = [(v >> (n - 1 - k)) & 1 for k in range(n)]
        pins = {lg.vdd: "VDD", lg.vss: "VSS"}
        deck = [f"* {cell.name} vector {bits}", f".lib {C.MODEL_LIB} {corner.section}",
                f".temp {corner.temp}", f".include {Path(net).name}",
                f"XDUT {' '.join(pins.get(p, p) for p in cell.pins)} {cell.name}",
                f"VVDD VDD 0 DC {corner.vdd}", "VVSS VSS 0 DC 0"]
        deck += [f"V_{p} {p} 0 DC {b * corner.vdd}" for p, b in zip(lg.inputs, bits)]
        deck += [".control", "op", "echo " + " ".join(f"$&v({o})" for o in lg.outputs)
                 + f" > out{v}.txt", "quit", ".endc", ".end"]
        (work / f"v{v}.sp").write_text("\n".join(deck) + "\n")
        subprocess.run(["ngspice", "-b", f"v{v}.sp"], cwd=work, env=env, capture_output=True)
        volts = [float(x) for x in (work / f"out{v}.txt").read_text().split()]
        rows.append("".join("1" if x > (1 - LEVEL) * corner.vdd else "0" if x < LEVEL * corner.vdd
                            else "x" for x in volts))
    return rows


@pytest.mark.kit
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_extracted_cells_agree_with_verilog(row, corner, clean_library):
    out, cells = row
    lib = out / "lib.v"
    lib.write_text(write_verilog(parse_cdl(ROW)))
    for c in cells:
        want = icarus(c, lib, out)
        got = ngspice(c, clean_library, C.CORNERS[corner], out / f"{c.name}_{corner}")
        assert got == want, (c.name, corner, got, want)
