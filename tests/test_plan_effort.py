"""reports/plan_effort.md's extremes: the largest plan effort, the slowest refusal and the
largest width ratio against the exhaustive search are the greatest of unequal inputs, in
either order of the rows."""
import pytest

from shtick.reports import plan_effort as E


def row(cell, cpu, outcome="planned", width=4.8, narrowest=None):
    r = {"source": "corpus", "cell": cell, "outcome": outcome, "width_um": width,
         "cpu_s": cpu, "wall_s": cpu, "layouts": 1, "orders_refused_by_density": 0,
         "orders_refused_by_relaxation": 0, "routed_layouts": 1, "solves": 1, "det": 0.1,
         "bound_spent": False}
    if narrowest is not None:
        r.update(narrowest_um=narrowest, exhaustive_orders=10)
    return r


@pytest.mark.parametrize("flip", [False, True])
def test_largest_effort_and_slowest_refusal(flip):
    rows = [row("c_small", 1.0), row("c_big", 9.0),
            row("c_quick_no", 2.0, "cannot be made", None), row("c_slow_no", 40.0, "cannot be made", None)]
    text = E.render(rows[::-1] if flip else rows, 2)
    assert "Largest plan effort: **c_slow_no**, 40.0 s CPU" in text
    assert "Slowest refusal: **c_slow_no**, 40.0 s CPU; 1 of 2 refusals over" in text


@pytest.mark.parametrize("flip", [False, True])
def test_largest_width_ratio(flip):
    rows = [row("c_tight", 1.0, width=4.80, narrowest=4.80),
            row("c_loose", 1.0, width=5.28, narrowest=4.32)]
    text = E.render(rows[::-1] if flip else rows, 2)
    assert "1 of 2 small cells over the 1.05 x target; largest ratio **1.222** (c_loose" in text


def test_bench_carries_the_plan_effort_summary(tmp_path):
    """reports/bench.md repeats plan_effort.md's summary lines (make bench writes that first)."""
    from shtick.reports.bench import plan_effort_lines
    f = tmp_path / "plan_effort.md"
    text = E.render([row("c_tight", 1.0, width=4.80, narrowest=4.80), row("c_no", 3.0, "cannot be made", None)], 2)
    f.write_text(text)
    lines = plan_effort_lines(f)
    assert [l[:24] for l in lines] == ["- Largest plan effort: *", "- Slowest refusal: **c_n",
                                       "- Width against exhausti"]
    assert "not written yet" in plan_effort_lines(tmp_path / "none.md")[0]
