"""Stated (datasheet) figures that the DC checks of tie, decap, tap and fill cells are held
to. They are promises chosen before measuring, not fitted to the measurement."""

# Tie cells: the output stays within TIE_MARGIN_V of its rail while sourcing (tiehi) or
# sinking (tielo) TIE_CURRENT_A, at every corner: enough for many gate inputs (which draw
# only leakage) and a pessimistic 10 uA of leakage and coupling on a long net.
TIE_CURRENT_A = 10e-6
TIE_MARGIN_V = 0.05

# decap_x4: at least this VDD-VSS capacitance, at most this leakage, at every corner.
DECAP_MIN_CAP_PF = 0.008
DECAP_MAX_LEAKAGE_PW = 1000.0

# Tap and fill cells hold no devices: no leakage at all.
EMPTY_MAX_LEAKAGE_PW = 0.0

# An operating point's supply power below this is the solver's noise, not leakage: decap_x4,
# tiehi and tielo, whose every DC path is off, measure between -5.7e-5 and +7.2e-5 pW at the
# three corners, either sign; the least leakage any cell with a conducting path shows is
# 3.7e-4 pW (fcr at ff). Below the floor a leakage is written as 0; a negative one beyond it
# (power flowing back into the supply) is a measurement error and stops characterisation.
LEAKAGE_FLOOR_PW = 1e-4


def leakage_pw(watts, what=""):
    """The leakage (pW) of an operating point that drew `watts` from its sources."""
    pw = watts * 1e12
    if abs(pw) < LEAKAGE_FLOOR_PW:
        return 0.0
    if pw < 0:
        raise RuntimeError(f"{what}: leakage {pw:.6g} pW is negative beyond the "
                           f"{LEAKAGE_FLOOR_PW} pW floor: a measurement error")
    return pw


# -- the checks that hold a measurement (characterise.json) to these figures: one copy,
# called by the tests of the committed characterisation and by the gate cases at the limits
# (tests/test_characterise.py, tests/test_gates_char.py)
def tie_level_faults(tie_dc, pin, rail_v):
    """What is wrong with tie output `pin` against its spec: `tie_dc` is the cell's measured
    records [{pin, current_a, v}] (characterise.json), `rail_v` the rail the output ties to
    (VDD for tiehi, 0 for tielo). At TIE_CURRENT_A (sourced or sunk) the output must be
    within TIE_MARGIN_V of its rail, on either side: |v - rail| <= TIE_MARGIN_V. A pin
    without a record at that current is a fault too. [] = the output holds its rail."""
    loaded = [d for d in tie_dc if d["pin"] == pin and abs(d["current_a"]) == TIE_CURRENT_A]
    if not loaded:
        return [f"{pin}: no measurement at {TIE_CURRENT_A} A"]
    return [f"{pin}: {d['v']} V with {d['current_a']} A is {abs(d['v'] - rail_v):.6g} V "
            f"from its {rail_v} V rail (at most {TIE_MARGIN_V} V)"
            for d in loaded if not abs(d["v"] - rail_v) <= TIE_MARGIN_V]


def decap_faults(record):
    """What is wrong with a decap's measured record ({supply_cap_pf, leakage {state: pW}},
    characterise.json) against its spec: capacitance >= DECAP_MIN_CAP_PF and every leakage
    state within 0 <= leakage <= DECAP_MAX_LEAKAGE_PW (a negative leakage, power flowing
    back into the supply, is a measurement error). [] = the decap meets its spec."""
    faults = []
    cap = record.get("supply_cap_pf")
    if cap is None or not cap >= DECAP_MIN_CAP_PF:
        faults.append(f"capacitance {cap} pF (at least {DECAP_MIN_CAP_PF} pF)")
    leakage = record.get("leakage") or {}
    if not leakage:
        faults.append("no leakage measured")
    for state, pw in leakage.items():
        if not pw <= DECAP_MAX_LEAKAGE_PW:
            faults.append(f"leakage {pw} pW in state {state} (at most "
                          f"{DECAP_MAX_LEAKAGE_PW} pW)")
        if not pw >= 0.0:
            faults.append(f"leakage {pw} pW in state {state}: negative, a measurement error")
    return faults
