"""The characterisation gates at their limits: every check with a limit has
a case just past the limit on each side it bounds, which the check must refuse, and one
just inside, which it must accept. Each test carries a `gate(gate, limit, case, expect)`
marker (tests/conftest.py; reports/damage.md lists them) and passes when the check does
what `expect` says. The checks are the ones the other tests call, from shtick, never a copy:

* tie level (specs.tie_level_faults, tests/test_characterise.py): at TIE_CURRENT_A the
  output within TIE_MARGIN_V of its rail. The committed tt records of tiehi and tielo
  (lib/shtick_hv_datasheet.json) with the loaded output moved to the rail -/+ (margin
  +/- 1 mV), on the side the load pulls it to and on the other.
* decap (specs.decap_faults): capacitance >= DECAP_MIN_CAP_PF, 0 <= leakage <=
  DECAP_MAX_LEAKAGE_PW. One figure of a record at the limit +/- a step, the other figures
  well inside theirs.
* re-simulation within RESIM_TOL (10 %), one cell of each kind, at tt, on the session's
  verified library build (tests/conftest.py), as the other tests of that kind:
  static inv_x1 (checks.resim_check), domino n_and2 (dynamic.domino_resim_check) and
  p_carry (the same check over its four firing vectors: the table against the slowest; a
  copy whose table holds the fastest vector, as a characterisation at that vector alone
  writes it, must fail), flop
  tspc_dff (reports.dff_clk_to_q_rows, the check dff_section makes, DFF_SIM_TOL), divider
  tspc_div2 (toggle.toggle_resim_check). One ngspice re-simulation per kind (module
  fixture) is compared with every case's Liberty copy. A copy scales ONE table of the
  committed Liberty so that its interpolation at the re-simulated point is the simulated
  value times 1.11 / 0.89 (just past +/- 10 %: must fail on that table alone) or 1.09 /
  0.91 (just inside: must pass); the committed Liberty itself must pass too. Scaling
  relative to the simulated value, not to the committed table, keeps each case 1 % from
  the limit whatever the committed table's own error is (a table already 1.5 % low would
  still pass at x 1.11).
"""
import copy
import json
from pathlib import Path

import pytest

from shtick.characterise import corners as C
from shtick.characterise import reports as R
from shtick.characterise import specs
from shtick.characterise.checks import RESIM_TOL, read_liberty, resim_rows, resim_values
from shtick.netlist.cdl import parse_cdl
from shtick.views.logic import Logic

ROOT = Path(__file__).resolve().parents[1]
LIB_DIR = ROOT / "lib"
CELLS = {c.name: c for c in parse_cdl(ROOT / "cells" / "library.list")}
CORNER = "tt"
COMMITTED = LIB_DIR / f"{C.CORNERS[CORNER].library}.lib"


def _measured(cell):
    """The committed characterisation record of `cell` at CORNER (the datasheet)."""
    sheet = json.loads((LIB_DIR / "shtick_hv_datasheet.json").read_text())
    return sheet["corners"][C.CORNERS[CORNER].library][cell]


def _gate(gate, limit, cases):
    """[(case args..., expect)] -> pytest params, each marked gate(gate, limit, case,
    expect); case is the first item of each tuple."""
    return [pytest.param(*c, marks=pytest.mark.gate(gate, limit, c[0], c[-1]), id=c[0])
            for c in cases]


def _check(faults, expect):
    if expect == "fail":
        assert faults, "the check accepted a case past its limit"
    else:
        assert not faults, faults


# -- tie level --------------------------------------------------------------------------------
TIE_STEP_V = 1e-3
TIE_LIMIT = (f"abs(V - rail) <= {specs.TIE_MARGIN_V:g} V at {specs.TIE_CURRENT_A * 1e6:g} uA "
             "(specs.TIE_MARGIN_V, specs.TIE_CURRENT_A)")
M, S = specs.TIE_MARGIN_V, TIE_STEP_V
# (case, cell, offset of the loaded output from its rail (V), expect); tiehi sources the
# current (pulled below VDD), tielo sinks it (pulled above 0)
TIE_CASES = [
    ("tiehi at VDD - (margin + 1 mV)", "tiehi", -(M + S), "fail"),
    ("tiehi at VDD - (margin - 1 mV)", "tiehi", -(M - S), "pass"),
    ("tiehi at VDD + (margin + 1 mV)", "tiehi", M + S, "fail"),
    ("tiehi at VDD + (margin - 1 mV)", "tiehi", M - S, "pass"),
    ("tielo at 0 + (margin + 1 mV)", "tielo", M + S, "fail"),
    ("tielo at 0 + (margin - 1 mV)", "tielo", M - S, "pass"),
    ("tielo at 0 - (margin + 1 mV)", "tielo", -(M + S), "fail"),
    ("tielo at 0 - (margin - 1 mV)", "tielo", -(M - S), "pass"),
    ("tiehi as measured (tt)", "tiehi", None, "pass"),
    ("tielo as measured (tt)", "tielo", None, "pass"),
]


def _tie(name):
    """(output pin, its rail V at CORNER) of a tie cell, from its function."""
    (out,) = Logic(CELLS[name]).outputs
    return out, C.CORNERS[CORNER].vdd if Logic(CELLS[name]).function(out) == "1" else 0.0


@pytest.mark.parametrize("case, cell, offset, expect", _gate("tie level", TIE_LIMIT, TIE_CASES))
def test_tie_level_gate(case, cell, offset, expect):
    pin, rail = _tie(cell)
    records = copy.deepcopy(_measured(cell)["tie_dc"])
    loaded = [d for d in records if abs(d["current_a"]) == specs.TIE_CURRENT_A]
    assert len(loaded) == 1, records
    if offset is not None:
        loaded[0]["v"] = rail + offset
    _check(specs.tie_level_faults(records, pin, rail), expect)


def test_tie_level_gate_without_a_loaded_record():
    """A record without the loaded measurement is refused, not passed."""
    pin, rail = _tie("tiehi")
    unloaded = [d for d in _measured("tiehi")["tie_dc"] if d["current_a"] == 0.0]
    assert specs.tie_level_faults(unloaded, pin, rail)


# -- decap ------------------------------------------------------------------------------------
CAP_STEP_PF = 1e-5          # 10 aF
LEAK_STEP_PW = 1e-3         # 1 fW
CAP_LIMIT = f"C >= {specs.DECAP_MIN_CAP_PF:g} pF (specs.DECAP_MIN_CAP_PF)"
LEAK_LIMIT = f"leakage <= {specs.DECAP_MAX_LEAKAGE_PW:g} pW (specs.DECAP_MAX_LEAKAGE_PW)"
ZERO_LIMIT = "leakage >= 0 pW (specs.decap_faults: a negative leakage is a measurement error)"
# the figure a case does not move: well inside its limits
CAP_INSIDE_PF = 2 * specs.DECAP_MIN_CAP_PF
LEAK_INSIDE_PW = specs.DECAP_MAX_LEAKAGE_PW / 2
CMIN, LMAX = specs.DECAP_MIN_CAP_PF, specs.DECAP_MAX_LEAKAGE_PW
DECAP_CASES = (
    _gate("decap capacitance", CAP_LIMIT, [
        ("C = min - 10 aF", CMIN - CAP_STEP_PF, LEAK_INSIDE_PW, "fail"),
        ("C = min", CMIN, LEAK_INSIDE_PW, "pass"),
        ("C = min + 10 aF", CMIN + CAP_STEP_PF, LEAK_INSIDE_PW, "pass")])
    + _gate("decap leakage", LEAK_LIMIT, [
        ("leakage = max + 1 fW", CAP_INSIDE_PF, LMAX + LEAK_STEP_PW, "fail"),
        ("leakage = max", CAP_INSIDE_PF, LMAX, "pass"),
        ("leakage = max - 1 fW", CAP_INSIDE_PF, LMAX - LEAK_STEP_PW, "pass")])
    + _gate("decap leakage sign", ZERO_LIMIT, [
        ("leakage = -1 fW", CAP_INSIDE_PF, -LEAK_STEP_PW, "fail"),
        ("leakage = 0", CAP_INSIDE_PF, 0.0, "pass"),
        ("leakage = +1 fW", CAP_INSIDE_PF, LEAK_STEP_PW, "pass")]))


@pytest.mark.parametrize("case, cap_pf, leakage_pw, expect", DECAP_CASES)
def test_decap_gate(case, cap_pf, leakage_pw, expect):
    record = copy.deepcopy(_measured("decap_x4"))
    record["supply_cap_pf"] = cap_pf
    record["leakage"] = {state: leakage_pw for state in record["leakage"]}
    _check(specs.decap_faults(record), expect)


def test_decap_gate_without_figures():
    """A record missing its capacitance or its leakage is refused."""
    assert specs.decap_faults({"leakage": {"-": 1.0}})
    assert specs.decap_faults({"supply_cap_pf": CAP_INSIDE_PF, "leakage": {}})


# -- re-simulation within 10 % ------------------------------------------------------------------
PAST = 0.01           # 1 % of the simulated value past / inside the limit


def _resim_cases(gate, tol, source):
    """The cases of a re-simulation gate of tolerance `tol`: the table at sim x (1 + tol
    + 1 %) and x (1 - tol - 1 %) fail, at sim x (1 + tol - 1 %), x (1 - tol + 1 %) and as
    committed pass."""
    ratios = ((1 + tol + PAST, "fail"), (1 - tol - PAST, "fail"),
              (1 + tol - PAST, "pass"), (1 - tol + PAST, "pass"))
    return _gate(gate, f"abs(interp - sim) / sim <= {tol:.0%} ({source})",
                 [(f"table = sim x {r:.2f}", r, e) for r, e in ratios]
                 + [("table as committed", None, "pass")])


class Kind:
    """One kind of cell under its re-simulation check: `rows(lib)` the check's rows for a
    parsed Liberty against the fixture's one simulation (key fields, then simulated,
    interpolated, relative error, ok), `key` the row of the table the cases scale and
    `table(lib)` that table's group."""

    def __init__(self, rows, key, table):
        self.rows, self.key, self.table = rows, key, table


def _timing(lib, cell, pin, related, timing_type=None):
    out = lib.get_group("cell", cell).get_group("pin", pin)
    return next(t for t in out.get_groups("timing")
                if str(t["related_pin"]).strip('"') == related
                and (timing_type is None or str(t["timing_type"]).strip('"') == timing_type))


@pytest.fixture(scope="module")
def static_kind(clean_library):
    """inv_x1, A -> Y cell_rise (checks.resim_check)."""
    cell = CELLS["inv_x1"]
    resim = resim_values(cell, C.CORNERS[CORNER], clean_library)
    return Kind(lambda lib: resim_rows(lib, cell, resim), ("cell_rise",),
                lambda lib: _timing(lib, "inv_x1", "Y", "A").get_group("cell_rise"))


@pytest.fixture(scope="module")
def domino_kind(clean_library):
    """n_and2, CLK -> Y evaluate (rising_edge) cell_rise (dynamic.domino_resim_check)."""
    from shtick.characterise.dynamic import domino_resim_rows, domino_resim_values
    cell = CELLS["n_and2"]
    resim = domino_resim_values(cell, C.CORNERS[CORNER], clean_library)
    return Kind(lambda lib: domino_resim_rows(lib, cell, resim), ("rising_edge", "cell_rise"),
                lambda lib: _timing(lib, "n_and2", "Y", "CLK",
                                    "rising_edge").get_group("cell_rise"))


@pytest.fixture(scope="module")
def domino_vectors_kind(clean_library):
    """p_carry, CLKB -> CO evaluate (falling_edge) cell_fall (dynamic.domino_resim_check):
    a gate with four firing vectors, the table judged against the slowest. `sims` holds
    each vector's simulation."""
    from shtick.characterise.dynamic import domino_resim_rows, domino_resim_values
    cell = CELLS["p_carry"]
    resim = domino_resim_values(cell, C.CORNERS[CORNER], clean_library)
    kind = Kind(lambda lib: domino_resim_rows(lib, cell, resim),
                ("falling_edge", "cell_fall"),
                lambda lib: _timing(lib, "p_carry", "CO", "CLKB",
                                    "falling_edge").get_group("cell_fall"))
    kind.sims = resim[2]
    return kind


@pytest.fixture(scope="module")
def flop_kind(clean_library, tmp_path_factory):
    """tspc_dff, CLK -> Q cell_rise (reports.dff_clk_to_q_rows, dff_section's check)."""
    run = R.dff_cycle(CELLS["tspc_dff"], CORNER, clean_library,
                      tmp_path_factory.mktemp("dff_cycle"))
    return Kind(lambda lib: R.dff_clk_to_q_rows(lib, "tspc_dff", run), ("cell_rise",),
                lambda lib: _timing(lib, "tspc_dff", "Q", "CLK").get_group("cell_rise"))


@pytest.fixture(scope="module")
def divider_kind(clean_library):
    """tspc_div2, CLK -> Q cell_rise (toggle.toggle_resim_check)."""
    from shtick.characterise import toggle as T
    from shtick.characterise.checks import clock_resim_rows
    cell = CELLS["tspc_div2"]
    resim = T.toggle_resim_values(read_liberty(COMMITTED), cell, C.CORNERS[CORNER],
                                  clean_library)
    return Kind(lambda lib: clock_resim_rows(lib, "tspc_div2", "CLK", resim), ("Q", "cell_rise"),
                lambda lib: _timing(lib, "tspc_div2", "Q", "CLK").get_group("cell_rise"))


def _copy(kind, ratio, path):
    """The committed Liberty, written to `path` with kind's table scaled so that its
    interpolation at the re-simulated point is `ratio` x the simulated value (or unchanged
    for ratio None), read back from the file."""
    lib = read_liberty(COMMITTED)
    if ratio is not None:
        (row,) = [r for r in kind.rows(lib) if tuple(r[:-4]) == kind.key]
        sim, interp = row[-4], row[-3]
        tab = kind.table(lib)
        tab.set_array("values", tab.get_array("values") * (ratio * sim / interp))
    path.write_text(str(lib))
    return read_liberty(path)


def _resim_case(kind, ratio, expect, tmp_path):
    rows = kind.rows(_copy(kind, ratio, tmp_path / "copy.lib"))
    failed = {tuple(r[:-4]) for r in rows if not r[-1]}
    if ratio is not None:       # the copy is where the case says, as written to the file
        (row,) = [r for r in rows if tuple(r[:-4]) == kind.key]
        assert row[-3] / row[-4] == pytest.approx(ratio, abs=1e-4), row
    assert kind.key in {tuple(r[:-4]) for r in rows}, rows
    assert failed == ({kind.key} if expect == "fail" else set()), rows


@pytest.mark.kit
@pytest.mark.parametrize("case, ratio, expect", _resim_cases(
    "re-simulation, static (inv_x1)", RESIM_TOL, "checks.RESIM_TOL, checks.resim_check"))
def test_static_resim_gate(case, ratio, expect, static_kind, tmp_path):
    _resim_case(static_kind, ratio, expect, tmp_path)


@pytest.mark.kit
@pytest.mark.parametrize("case, ratio, expect", _resim_cases(
    "re-simulation, domino (n_and2)", RESIM_TOL,
    "checks.RESIM_TOL, dynamic.domino_resim_check"))
def test_domino_resim_gate(case, ratio, expect, domino_kind, tmp_path):
    _resim_case(domino_kind, ratio, expect, tmp_path)


@pytest.mark.kit
@pytest.mark.parametrize("case, ratio, expect", _resim_cases(
    "re-simulation, domino over every firing vector (p_carry)", RESIM_TOL,
    "checks.RESIM_TOL against the slowest firing vector, dynamic.domino_resim_check"))
def test_domino_vectors_resim_gate(case, ratio, expect, domino_vectors_kind, tmp_path):
    _resim_case(domino_vectors_kind, ratio, expect, tmp_path)


@pytest.mark.kit
@pytest.mark.damage(31, "Liberty of p_carry whose evaluate delay table holds its fastest "
                    "firing vector (every input active) instead of the slowest",
                    "re-simulation of every firing vector (dynamic.domino_resim_check)")
def test_fastest_vector_table_is_caught(domino_vectors_kind, tmp_path):
    """The committed tt Liberty with p_carry's evaluate cell_fall table scaled so that its
    interpolation at the re-simulated point is the fastest firing vector's delay (what a
    characterisation at that vector alone writes): the check refuses that table alone."""
    k = domino_vectors_kind
    fastest = min(v["cell_fall"] for _vec, v in k.sims)
    slowest = max(v["cell_fall"] for _vec, v in k.sims)
    assert fastest < slowest * (1 - RESIM_TOL), k.sims      # the case is past the limit
    _resim_case(k, fastest / slowest, "fail", tmp_path)


@pytest.mark.kit
@pytest.mark.parametrize("case, ratio, expect", _resim_cases(
    "re-simulation, flop (tspc_dff)", R.DFF_SIM_TOL,
    "reports.DFF_SIM_TOL, reports.dff_clk_to_q_rows in dff_section"))
def test_flop_resim_gate(case, ratio, expect, flop_kind, tmp_path):
    _resim_case(flop_kind, ratio, expect, tmp_path)


@pytest.mark.kit
@pytest.mark.parametrize("case, ratio, expect", _resim_cases(
    "re-simulation, divider (tspc_div2)", RESIM_TOL,
    "checks.RESIM_TOL, toggle.toggle_resim_check"))
def test_divider_resim_gate(case, ratio, expect, divider_kind, tmp_path):
    _resim_case(divider_kind, ratio, expect, tmp_path)


# -- the leakage floor (specs.LEAKAGE_FLOOR_PW): below it an operating point's power is the
# solver's noise and written as 0; a negative leakage beyond it stops characterisation
FLOOR_W = specs.LEAKAGE_FLOOR_PW * 1e-12


@pytest.mark.gate("leakage floor", "abs(leakage) < specs.LEAKAGE_FLOOR_PW is 0",
                  "-0.9 x floor", "pass")
def test_negative_noise_below_the_floor_is_zero():
    assert specs.leakage_pw(-0.9 * FLOOR_W) == 0.0


@pytest.mark.gate("leakage floor", "abs(leakage) < specs.LEAKAGE_FLOOR_PW is 0",
                  "-1.1 x floor", "fail")
def test_negative_leakage_beyond_the_floor_is_an_error():
    with pytest.raises(RuntimeError, match="negative"):
        specs.leakage_pw(-1.1 * FLOOR_W, "cell L -")


@pytest.mark.gate("leakage floor", "abs(leakage) < specs.LEAKAGE_FLOOR_PW is 0",
                  "+1.1 x floor", "pass")
def test_leakage_above_the_floor_is_kept():
    assert specs.leakage_pw(1.1 * FLOOR_W) == pytest.approx(1.1 * specs.LEAKAGE_FLOOR_PW)
