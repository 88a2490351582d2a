# ============================================================================
# test_divider_startup.py : flip-flop divider leaves every power-up state
# ============================================================================
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import divider_startup as bench  # noqa: E402
from kit_compare import CORNERS, BenchError  # noqa: E402


# ----------------------------------------------------------------------------
# Judgement on made-up samples
# ----------------------------------------------------------------------------

def samples(levels, vdd=1.2):
    values = {}
    for k, (q, qn) in enumerate(levels, 1):
        values[f"q_{k}"] = q * vdd
        values[f"qn_{k}"] = qn * vdd
    return values


def test_toggling_from_the_first_edge():
    levels = [(1, 0), (0, 1), (1, 0), (0, 1), (1, 0), (0, 1)]
    assert bench.toggles_from(levels) == 1


def test_toggling_from_the_second_edge_is_within_the_limit():
    levels = [(1, 1), (1, 0), (0, 1), (1, 0), (0, 1), (1, 0)]
    assert bench.toggles_from(levels) == bench.WITHIN


def test_toggling_from_the_third_edge_is_past_the_limit():
    levels = [(0, 0), (1, 1), (1, 0), (0, 1), (1, 0), (0, 1)]
    assert bench.toggles_from(levels) == bench.WITHIN + 1


def test_a_divider_stuck_at_equal_outputs_never_toggles():
    levels = [(0, 0)] * bench.EDGES
    assert bench.toggles_from(levels) is None


def test_complementary_outputs_that_stop_toggling_fail():
    levels = [(1, 0), (0, 1), (0, 1), (0, 1), (0, 1), (0, 1)]
    assert bench.toggles_from(levels) is None


def test_a_level_between_the_bands_is_not_valid():
    values = samples([(1, 0)] * bench.EDGES)
    values["q_3"] = 0.5 * 1.2
    assert bench.levels_of(values, 1.2)[2] == (None, 0)


def test_a_missing_sample_fails():
    values = samples([(1, 0)] * bench.EDGES)
    del values["qn_4"]
    with pytest.raises(BenchError, match="qn_4"):
        bench.levels_of(values, 1.2)


def test_a_missing_netlist_fails(tmp_path, pdk_root):
    with pytest.raises(BenchError, match="missing"):
        bench.run_state(tmp_path / "none.spice", CORNERS["tt"], (0, 0), tmp_path / "run", pdk_root)


# ----------------------------------------------------------------------------
# Extracted flip-flop
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("state", bench.STATES, ids=lambda s: f"q{s[0]}qn{s[1]}")
def test_divider_toggles_within_two_cycles(extracted, pdk_root, tmp_path, corner, state):
    netlist = extracted / f"{bench.CELL}.spice"
    levels = bench.run_state(netlist, CORNERS[corner], state, tmp_path, pdk_root)
    edge = bench.toggles_from(levels)
    assert edge is not None and edge <= bench.WITHIN, (
        f"{corner} from Q={state[0]} QN={state[1]}: levels after each edge {levels}")
