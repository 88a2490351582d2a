# ============================================================================
# test_legs_figures.py : leg skew figure and its hand check
# ============================================================================
import sys

import pytest

from conftest import ROOT
from test_delay_benches import NS, leg, locked_limit, log_of, printed, run_bench

sys.path.insert(0, str(ROOT / "benches"))
from bench_log import FigureError, read_log  # noqa: E402
from legs_figures import EVENTS, lines, main, measure_names, skews, worst  # noqa: E402


def legs_values(**events):
    """Every event 100 ps with legs 2 ps apart, each divider rising first."""
    values = {}
    for event in EVENTS:
        values |= {f"{event.name}_p_ps": 101.0, f"{event.name}_n_ps": 99.0,
                   f"{event.name}_x_ps": 100.0}
    for first in ("diva4", "divb4", "div84", "div164"):
        values[f"after_{first}"] = 1.2
    for name, legs in events.items():
        values |= dict(zip((f"{name}_p_ps", f"{name}_n_ps", f"{name}_x_ps"), legs))
    return values


def found(values):
    return {skew.event.name: skew for skew in skews(values)}


# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------

def test_either_leg_may_be_late():
    late_positive = found(legs_values(lat5=(120.0, 100.0, 110.0)))["lat5"]
    late_negative = found(legs_values(lat5=(100.0, 120.0, 110.0)))["lat5"]
    assert late_positive.percent == pytest.approx(20.0 / 110.0 * 100)
    assert late_negative.percent == pytest.approx(20.0 / 110.0 * 100)
    assert "Q late" in late_positive.describe() and "QN late" in late_negative.describe()


def test_worst_event_is_picked_in_either_order():
    first = legs_values(ffa6=(150.0, 100.0, 125.0), dlyb5=(180.0, 200.0, 190.0))
    second = legs_values(ffa6=(130.0, 120.0, 125.0), dlyb5=(160.0, 220.0, 190.0))
    assert worst(skews(first)).event.name == "ffa6"
    assert worst(skews(second)).event.name == "dlyb5"
    assert printed("skew_pct", lines(log_of(second))) == [pytest.approx(60.0 / 190.0 * 100, rel=1e-5)]


def test_worst_line_names_cell_arc_and_edge():
    text_lines = lines(log_of(legs_values(sel55=(110.0, 90.0, 100.0))))
    assert any(line.startswith("* worst: edtree_sel_1, S rise with A = 0, B = 1, Y fall: Y 110.0 ps")
               for line in text_lines)
    assert len([line for line in text_lines if line.startswith("skew_pct")]) == 1


def test_divider_edge_follows_the_level_after_its_first_edge():
    rising = found(legs_values())
    falling = found(legs_values() | {"after_divb4": -1.2})
    assert (rising["divb4"].edge, rising["divb6"].edge) == ("rise", "fall")
    assert (falling["divb4"].edge, falling["divb6"].edge) == ("fall", "rise")
    assert falling["diva4"].edge == "rise"


def test_skew_just_past_the_limit():
    limit = locked_limit("leg_skew", "max")
    at = legs_values(td15=(100.0 + limit, 100.0, 100.0))
    past = legs_values(td15=(100.0 + limit + 0.01, 100.0, 100.0))
    assert printed("skew_pct", lines(log_of(at)))[0] <= limit
    assert printed("skew_pct", lines(log_of(past)))[0] > limit


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

def test_every_event_is_required():
    values = legs_values()
    assert set(measure_names()) == set(values)
    del values["div166_n_ps"]
    with pytest.raises(FigureError, match="no line 'div166_n_ps"):
        lines(log_of(values))


@pytest.mark.parametrize("old, new, message", [
    ("1.01000e+02", "failed", "is 'failed'"),
    ("1.01000e+02", "1.0.1e+02", "not a finite number"),
    ("9.90000e+01", "-9.90000e+01", "must be positive"),
])
def test_garbled_values_are_refused(old, new, message):
    with pytest.raises(FigureError, match=message):
        lines(log_of(legs_values()).replace(old, new, 1))


def test_a_divider_without_direction_is_refused():
    with pytest.raises(FigureError, match="direction is unknown"):
        lines(log_of(legs_values() | {"after_div84": 0.0}))


def test_command_fails_without_a_log(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 2
    assert main(["--log", str(tmp_path / "run.log")]) == 1
    assert "is missing" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Hand check on one transient
# ----------------------------------------------------------------------------

def test_leg_skew_by_hand(extracted, pdk_root, tmp_path):
    log, times, waves = run_bench("legs", extracted, pdk_root, tmp_path)
    values = {skew.event.name: skew for skew in skews(read_log(log, measure_names()))}

    # Q falls at 6 ns in flip-flop A; the selector's Y falls after S rises at
    # 5.5 ns; the level-b delay cell's Y rises at 4 ns.
    by_hand = {"ffa6": (leg(times, waves, "qa", 6 * NS, False), leg(times, waves, "qan", 6 * NS, True)),
               "sel55": (leg(times, waves, "y", 5.5 * NS, False), leg(times, waves, "yn", 5.5 * NS, True)),
               "dlyb4": (leg(times, waves, "yb", 4 * NS, True), leg(times, waves, "ybn", 4 * NS, False))}
    for name, (positive, negative) in by_hand.items():
        assert values[name].positive == pytest.approx(positive * 1e12, abs=0.5), name
        assert values[name].negative == pytest.approx(negative * 1e12, abs=0.5), name
