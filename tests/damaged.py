"""Damaged copies of cells whose damage the product's verification must catch, checked
together: one kit DRC run for all of them.

The kit's run_drc.py starts one KLayout per rule table, so a run costs about a minute of two
cores whatever it checks. Every damaged copy of the session is therefore registered here when
its test module is imported (`case`), made when the first test asks for the results (the
session fixture `damaged_copies`, tests/conftest.py), drawn into one GDS and verified by one
call of shtick.build.verify_cells: one kit DRC run, the kit's LVS per copy and our deck per
copy, exactly as a library build is verified. Each copy is a cell of its own name
(CELL_dN), its schematic renamed with it, so its DRC markers, LVS verdict and deck findings
are its own. A test reads the report of its case and judges it.
"""
import dataclasses
import re
from pathlib import Path

from shtick import cores
from shtick.build import plan_all, read_cells, verify_cells
from shtick.tech.frame import load_frame

# case name -> make(frame, library_dir) -> (Subckt, plan, info dict)
CASES = {}


def case(name):
    """Register `make` (a function of the frame and the session's library build folder that
    returns the damaged (cell, plan, info)) under `name`."""
    def register(make):
        assert name not in CASES, f"damaged copy {name!r} registered twice"
        CASES[name] = make
        return make
    return register


def fresh(netlist, name, frame):
    """A cell of `netlist` and a fresh plan of it (the build's own planner)."""
    cells = {c.name: c for c in read_cells(netlist, frame)}
    plans, _ = plan_all([cells[name]], frame)
    return cells[name], plans[name]


def built(library_dir, netlist, name, frame):
    """A library cell and a copy of its plan from the session's library build."""
    import json
    cells = {c.name: c for c in read_cells(netlist, frame)}
    return cells[name], json.loads((Path(library_dir) / f"{name}.plan.json").read_text())


def renamed(cell, plan, name):
    """The cell and its plan under another name: the subckt's .SUBCKT / .ENDS lines and the
    plan's cell name change, nothing else."""
    text = re.sub(rf"(?im)^(\.SUBCKT\s+){re.escape(cell.name)}\b", rf"\g<1>{name}", cell.text)
    text = re.sub(rf"(?im)^(\.ENDS\s+){re.escape(cell.name)}\b", rf"\g<1>{name}", text)
    return dataclasses.replace(cell, name=name, text=text), dict(plan, cell=name)


def verify_all(work, library_dir):
    """{case: report} of every registered case (verify_cells' report, plus the case's info
    and the copy's cell name)."""
    frame = load_frame()
    cells, plans, names, infos = [], {}, {}, {}
    for n, case_name in enumerate(sorted(CASES)):
        cell, plan, info = CASES[case_name](frame, Path(library_dir))
        cell, plan = renamed(cell, plan, f"{cell.name}_d{n}")
        cells.append(cell)
        plans[cell.name] = plan
        names[case_name], infos[case_name] = cell.name, info
    reports = {c.name: {} for c in cells}
    Path(work).mkdir(parents=True, exist_ok=True)
    verify_cells(cells, plans, Path(work), frame, reports, cores.jobs(), array=False)
    return {k: {**reports[names[k]], **infos[k], "copy": names[k]} for k in CASES}
