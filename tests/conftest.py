"""Markers, and the record of the damage suite (reports/damage.md is written from it)."""
import json
import os

import pytest

DAMAGE_RECORD = os.environ.get("SHTICK_DAMAGE_RECORD")


def pytest_configure(config):
    config.addinivalue_line("markers", "kit: runs the IHP SG13G2 kit DRC/LVS (slow, needs $PDK_ROOT)")
    config.addinivalue_line("markers", "damage(number, what, check): a damaged input that "
                                       "the named check must catch (issue 6's suite)")


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    mark = item.get_closest_marker("damage")
    if not DAMAGE_RECORD or mark is None or rep.when != "call":
        return
    number, what, check = mark.args
    with open(DAMAGE_RECORD, "a") as f:
        f.write(json.dumps({"number": number, "damage": what, "check": check,
                            "test": item.nodeid, "caught": rep.passed}) + "\n")
