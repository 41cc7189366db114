"""The FCR proof on the extracted dynamic cells (the specification, Proof: "The full-adder
vectors (1,1,0), (1,0,1), (0,1,1)"): the zipper full adder (n_sum + p_carry + fcr) check,
with those vectors of Jinhui Wang, Na Gong and Eby G. Friedman, "PNS-FCR: Flexible Charge
Recycling Dynamic Circuit Technique for Low-Power Microprocessors" (the paper below;
Section III-C, Flexible Charge Recycling Technique) as the recycling cases and all eight
vectors for the outputs (S = NOT SN, CO), passes on the true circuit at tt and ss and fails
on a copy of its benches whose switch is gated by CLK; a precharge device's only drain
contact removed is caught; the reports/fcr.md and reports/np_area.md generators run. The
damaged copies are made here (tests/fcr_damage.py), never by the product.

The build of cells/dynamic.cdl (build/fcr, kit DRC and LVS) is shared with `make
fcr-report` / `make np-area`: made once, reused while it is newer than the netlist."""
import pytest

import damaged
import fcr_damage
from shtick.characterise import corners as C
from shtick.fcr import area, caps, report, zipper
from shtick.fcr.build import pex

CORNERS = ("tt", "ss")


@pytest.fixture(scope="session")
def fcr_build(clean_library):
    """The session's verified library build (conftest.py), which holds cells/dynamic.cdl."""
    return clean_library


@pytest.fixture(scope="session")
def fcr_work(tmp_path_factory):
    """report.collect's work folder: extraction, zipper benches (zipper/), capacitances."""
    return tmp_path_factory.mktemp("fcr")


@pytest.fixture(scope="session")
def fcr_data(fcr_build, fcr_work):
    return report.collect(fcr_build, fcr_work, CORNERS)


def test_eq15_forms_agree_and_match_the_papers_example():
    # the general form at Cp = Cn is the paper's 0.25 (1 - Vth/Vdd + 2t + 2w) (Section III-D)
    e = report.eq15(10e-15, 10e-15, 0.61, 3.3, 0.1, 0.05)
    assert e["printed"] == pytest.approx(e["cp_eq_cn"])
    # the paper's example in Section III-D, Power Efficiency of PNS-FCR: Cp = Cn, Vdd 1 V,
    # Vth 0.22 V -> 19.5 % + 0.5 (t + w)
    eq = report.eq15(1.0, 1.0, 0.22, 1.0, 0.0, 0.0)
    assert eq["printed"] == pytest.approx(0.195)


def _metrics(vec, nn_e1, np_e1, vdd=3.3, q_sw=20e-15, q_n=80e-15, t=(1e-10, 2e-10)):
    e = zipper.expected(vec)
    return {"SN1": vdd * (1 - e["S"]), "SN2": vdd * (1 - e["S"]),
            "CO1": vdd * e["CO"], "CO2": vdd * e["CO"], "NN_e1": nn_e1, "NP_e1": np_e1,
            "q_sw_pre": q_sw, "q_vddn_pre": q_n, "t50": t[0], "t90": t[1]}


def test_zipper_check_logic():
    vdd = 3.3
    dut, base = {}, {}
    for vec in zipper.all_vectors():
        rec = vec in zipper.PAPER_VECTORS
        s = zipper.expected(vec)["S"]
        dut[vec] = _metrics(vec, 0.0 if s == 0 else vdd, vdd if sum(vec) >= 2 else 0.0)
        base[vec] = _metrics(vec, dut[vec]["NN_e1"], dut[vec]["NP_e1"], t=(2e-10, 4e-10))
        assert zipper.recycling(dut[vec], vdd) == rec, vec
    assert zipper.zipper_check(dut, base, vdd).ok
    # a wrong sum (SN read as S) is caught
    bad = dict(dut)
    bad[(1, 1, 1)] = dict(dut[(1, 1, 1)], SN1=vdd)
    assert not zipper.zipper_check(bad, base, vdd).ok
    # a switch that carries no charge into Nn is caught
    bad = dict(dut)
    bad[(1, 1, 0)] = dict(dut[(1, 1, 0)], q_sw_pre=0.0)
    assert not zipper.zipper_check(bad, base, vdd).ok
    # one that conducts below MIN_SHARE passes our test of the specification's Proof item but
    # misses our effectiveness target
    low = dict(dut)
    low[(1, 1, 0)] = dict(dut[(1, 1, 0)], q_sw_pre=0.05 * 80e-15)
    v = zipper.zipper_check(low, base, vdd)
    assert v.ok and not v.effective and v.shortfalls
    # the paper's vectors must be simulated
    bad = {k: v for k, v in dut.items() if k != (0, 1, 1)}
    assert not zipper.zipper_check(bad, base, vdd).ok
    # Nn no sooner than without the switch is caught
    bad = dict(dut)
    bad[(1, 0, 1)] = dict(dut[(1, 0, 1)], t90=5e-10)
    assert not zipper.zipper_check(bad, base, vdd).ok


@pytest.mark.kit
def test_extraction_has_dynamic_pins(fcr_build, tmp_path):
    # no TEXT-label workaround: the dynamic nodes that are pins come out of Magic by name
    ext = pex(fcr_build, ("n_sum", "p_carry", "fcr"), tmp_path)
    assert "DN" in ext["n_sum"][1] and "DP" in ext["p_carry"][1]
    assert {"NN", "NP", "CLKB"} <= set(ext["fcr"][1])
    m5, m6, m, w = caps.switch_devices(ext["fcr"][0])
    assert m5[2] == "CLKB" and m6[2] == "NP" and m not in ("NN", "NP")


@pytest.mark.kit
@pytest.mark.parametrize("corner", CORNERS)
def test_zipper_check_passes_on_true_circuit(fcr_data, corner):
    v = fcr_data["verdicts"][corner]["fcr"]
    assert v.ok, "\n".join(v.failures)


@pytest.mark.kit
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.damage(7, 'FCR switch gated by CLK instead of CLKB', 'zipper simulation check')
def test_zipper_check_fails_with_switch_on_clk(fcr_data, fcr_work, corner, tmp_path):
    # copies of the decks report.collect simulated for the circuit with the switch (every
    # vector, in fcr_work/zipper), run unchanged and with the switch's gate moved from CLKB
    # to CLK, and judged by the product's zipper_check against its bench without the switch
    decks = {}
    for vec in sorted(fcr_data["sim"][corner]["fcr"]):
        true = (fcr_work / "zipper" / zipper.tag(corner, "fcr", vec) / "deck.sp").read_text()
        bad, what = fcr_damage.switch_on_clk(true)
        assert (what["from"], what["to"]) == ("clkb", "clk"), what
        assert [a != b for a, b in zip(true.splitlines(), bad.splitlines())].count(True) == 1
        decks[(corner, "true", vec)] = true
        decks[(corner, "switch_on_clk", vec)] = bad
    m = zipper.run_decks(decks, tmp_path)
    base, vdd = fcr_data["sim"][corner]["nofcr"], C.CORNERS[corner].vdd
    verdict = {copy: zipper.zipper_check({vec: x for (_, c, vec), x in m.items() if c == copy},
                                         base, vdd)
               for copy in ("true", "switch_on_clk")}
    assert verdict["true"].ok, "\n".join(verdict["true"].failures)
    assert not verdict["switch_on_clk"].ok


PRECHARGE_CUT = "{}: the precharge device's contacts on the dynamic node removed"
for _name in ("n_and2", "p_and2"):
    damaged.case(PRECHARGE_CUT.format(_name))(
        lambda frame, library_dir, name=_name: fcr_damage.damaged_copy(library_dir, name, frame))


@pytest.mark.kit
@pytest.mark.damage(2, 'only contact of a precharge device removed (n_and2, p_and2)', 'kit LVS')
def test_precharge_contact_removed_is_caught(damaged_copies):
    for name in ("n_and2", "p_and2"):
        r = damaged_copies[PRECHARGE_CUT.format(name)]
        assert r["removed"], name
        assert r["only_contact"], (name, r)      # the node's only contact in that band
        assert "LVS" in fcr_damage.caught_by(r), (name, r)


@pytest.mark.kit
def test_report_generators_run(fcr_build, fcr_data, tmp_path):
    text = report.render(fcr_data)
    for corner in CORNERS:
        m = fcr_data["caps"][corner]
        assert m["Cr"] == pytest.approx(m["Cr5"] + m["Cr6"])
        assert 0 < m["Cr5"] and 0 < m["Cr6"] and 0 < m["Cpr"] < m["Cp"]
    for word in ("| tt |", "| ss |", "eq. 15 re-derived", "E_pre with pJ", "Zipper check"):
        assert word in text, word
    out = tmp_path / "np_area.md"
    a = area.main(fcr_build, out)
    body = out.read_text()
    for n, p in area.PAIRS:
        assert f"| {n} |" in body and f"| {p} |" in body
        assert a[n]["clean"] and a[p]["clean"]
