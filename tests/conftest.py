"""Markers, and the record of the damage suite (reports/damage.md is written from it)."""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

DAMAGE_RECORD = os.environ.get("SHTICK_DAMAGE_RECORD")


# Every external tool a test calls. A missing one stops the session before any test runs
# (never a skip): .ci/run installs or names them first; this catches a bare `pytest`.
TOOLS = ("klayout", "magic", "netgen", "ngspice", "openroad", "sta", "iverilog", "vvp", "make")


def pytest_sessionstart(session):
    from shtick.errors import ShtickError
    from shtick.tech import kit
    problems = [f"{t} is not on PATH" for t in TOOLS if shutil.which(t) is None]
    try:
        kit.kit_dir()
    except ShtickError as e:
        problems.append(str(e))
    py = kit.kit_python()
    if subprocess.run([py, "-c", "import klayout.db"], capture_output=True).returncode:
        problems.append(f"{py} ($PYTHON_EXE) cannot import klayout.db (the kit's "
                        "run_drc.py / run_lvs.py need it)")
    if problems:
        pytest.exit("shtick tests need: " + "; ".join(problems), returncode=3)


def pytest_configure(config):
    config.addinivalue_line("markers", "kit: runs the IHP SG13G2 kit DRC/LVS (slow, needs $PDK_ROOT)")
    config.addinivalue_line("markers", "damage(number, what, check): a damaged input that "
                                       "the named check must catch (the damage suite)")
    config.addinivalue_line("markers", "gate(gate, limit, case, expect): one case at a "
                                       "gate's limit, just past it (expect 'fail': the check "
                                       "refuses it) or just inside (expect 'pass'); the test "
                                       "passes when the check does what `expect` says")


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    if not DAMAGE_RECORD or rep.when != "call":
        return
    rows = []
    mark = item.get_closest_marker("damage")
    if mark is not None:
        number, what, check = mark.args
        rows.append({"number": number, "damage": what, "check": check,
                     "test": item.nodeid, "caught": rep.passed})
    for mark in item.iter_markers("gate"):
        gate, limit, case, expect = mark.args
        rows.append({"gate": gate, "limit": limit, "case": case, "expect": expect,
                     "test": item.nodeid, "held": rep.passed})
    with open(DAMAGE_RECORD, "a") as f:
        for r in rows:
            f.write(json.dumps(r) + "\n")


# -- the one library build of a test session ----------------------------------------------
# Every test that needs verified cells (kit DRC + LVS + our deck, the abutment array) reads
# this one build of cells/library.list, made fresh by the `shtick build` command line at the
# start of the session (nothing is reused from an earlier run), instead of each test file
# building its own copy of the same cells.
ROOT = Path(__file__).resolve().parents[1]
LIBRARY_LIST = ROOT / "cells" / "library.list"
# Arrangements of the library's cells checked in the same build's one kit DRC run
# (`shtick build --arrangement`): cells across shared rails from taps and from each other
# (tests/fixtures/abutment_across_rails/README.md; tests/test_abutment.py reads the verdict).
ARRANGEMENTS = [ROOT / "tests" / "fixtures" / "abutment_across_rails" / f"{n}.csv"
                for n in ("face", "rows")]


@pytest.fixture(scope="session")
def library(tmp_path_factory):
    """{'dir', 'proc' (the CLI run), 'report' (build.json)} of a fresh verified build of
    every library cell, with the ARRANGEMENTS in its DRC run, in a folder of this session's
    own (two sessions in one checkout never share one)."""
    LIBRARY_BUILD = tmp_path_factory.mktemp("library")
    places = [a for path in ARRANGEMENTS for a in ("--arrangement", str(path))]
    proc = subprocess.run([sys.executable, "-m", "shtick.cli", "build", str(LIBRARY_LIST),
                           "--out", str(LIBRARY_BUILD), *places], cwd=ROOT, capture_output=True,
                          text=True)
    bj = LIBRARY_BUILD / "build.json"
    assert bj.exists(), proc.stdout + proc.stderr
    return {"dir": LIBRARY_BUILD, "proc": proc,
            "report": json.loads(bj.read_text())}


@pytest.fixture(scope="session")
def clean_library(library, tmp_path_factory, request):
    """The library build, required clean (every cell DRC 0, LVS match, deck clean). Once it
    is, the long simulations that read nothing else start beside the tests
    (tests/background.py)."""
    bad = {n: (r["drc_errors"], r["lvs_match"], r.get("deck_errors"))
           for n, r in library["report"]["cells"].items()
           if r["drc_errors"] or not r["lvs_match"] or r.get("deck_errors")}
    assert not bad, f"library cells not clean: {bad}"
    import background
    from shtick import cores
    request.addfinalizer(background.stop_all)
    background.start_wanted(library["dir"], tmp_path_factory.mktemp("background"),
                            cores.jobs())
    return library["dir"]


@pytest.hookimpl(trylast=True)
def pytest_collection_modifyitems(session, config, items):
    """The test modules that read a background job (tests/background.py) run last, each in
    its own order, so that the job has the session to run beside the other tests. After
    every other selection (-k, -m): only the jobs a selected test reads start."""
    import background
    late_modules = []
    for item in items:
        used = set(getattr(item, "fixturenames", ())) & set(background.READERS)
        background.WANTED |= {background.READERS[f] for f in used}
        if used and item.module not in late_modules:
            late_modules.append(item.module)
    items[:] = [i for i in items if i.module not in late_modules] + \
        [i for m in late_modules for i in items if i.module is m]


# -- the one corpus build of a test session -------------------------------------------------
CORPUS_LIST = ROOT / "tests" / "cases" / "corpus" / "corpus.list"


@pytest.fixture(scope="session")
def corpus(tmp_path_factory):
    """A fresh verified build (kit DRC, kit LVS, our deck) of every corpus netlist, in a
    folder of this session's own; cells that cannot be made are listed in build.json."""
    from shtick.build import build
    out = tmp_path_factory.mktemp("corpus")
    build(CORPUS_LIST, out, keep_going=True, array=False)
    return out


# -- the damaged copies of a test session, verified together --------------------------------
@pytest.fixture(scope="session")
def damaged_copies(tmp_path_factory, clean_library):
    """{case: report} of every damaged copy the collected test modules registered
    (tests/damaged.py): one kit DRC run for them all, the kit's LVS and our deck per copy."""
    import damaged
    return damaged.verify_all(tmp_path_factory.mktemp("damaged"), clean_library)


# -- the independent bench of the sequential entries -----------------------------------------
@pytest.fixture(scope="session")
def sequential_figures(clean_library, tmp_path_factory):
    """The independent bench's figure (shtick.characterise.sequential_check) of every setup,
    hold and pulse-width entry of every clocked cell of the library, at every corner, on the
    session's verified build: {(cell, corner): {entry key: (s, resolution s)}}. One ngspice
    process per cell and corner, $JOBS at a time, beside the tests (tests/background.py)."""
    import background
    from shtick import cores
    background.start("sequential", clean_library, tmp_path_factory.mktemp("sequential"),
                     cores.jobs())
    return background.read_sequential(background.result("sequential"))
