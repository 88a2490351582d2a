# ============================================================================
# test_tree_loads.py : load match of the three distributor paths
# ============================================================================
import re
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
LOADS = ROOT / "block" / "generated" / "loads.spice"

# The block's load-match bound: (greatest - least) / least
BOUND = 0.02

# Nets of the three paths at each level, positive legs
LEVELS = {
    "level_a": ["dccd_a1", "dccd_a23"],
    "level_b": ["dccd_b1", "dccd_b2", "dccd_b3"],
    "buffer":  ["ck1", "ck2", "ck3"],
    "td2":     ["ck2_td2", "ck1_td2a"],
}
PENDING = {"buffer": "block:load_match:buffer", "td2": "block:load_match:td2"}


# ----------------------------------------------------------------------------
# Reader and check
# ----------------------------------------------------------------------------

PARAM = re.compile(r"^\.param load_(\w+) = (\d+\.\d{4})f$")


def read_loads(text):
    """Net to capacitance in fF; comments pass, any other line is refused."""
    loads = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = PARAM.match(line)
        if not match:
            raise ValueError(f"loads.spice:{number}: unread line {line!r}")
        if match[1] in loads:
            raise ValueError(f"loads.spice:{number}: {match[1]} twice")
        loads[match[1]] = float(match[2])
    return loads


def load_mismatch(loads, nets, bound=BOUND):
    """None when every net is known and the spread is within the bound,
    else what fails."""
    missing = [net for net in nets if loads.get(net) is None]
    if missing:
        return f"no pin capacitance for {', '.join(missing)}"
    least    = min(nets, key=lambda net: loads[net])
    greatest = max(nets, key=lambda net: loads[net])
    if loads[least] <= 0:
        return f"{least} carries no load"
    spread = (loads[greatest] - loads[least]) / loads[least]
    if spread > bound * (1 + 1e-9):
        return (f"{greatest} {loads[greatest]:.4f} fF against {least} {loads[least]:.4f} fF, "
                f"{100 * spread:.2f} % over the {100 * bound:.0f} % bound")
    return None


def test_past_the_bound_fails():
    failure = load_mismatch({"a": 100.0, "b": 102.01}, ["a", "b"])
    assert failure and "b 102.0100 fF against a 100.0000 fF" in failure


def test_at_the_bound_passes():
    assert load_mismatch({"a": 100.0, "b": 102.0}, ["a", "b"]) is None


@pytest.mark.parametrize("values", [(100.0, 103.0, 101.0), (103.0, 100.0, 101.0)])
def test_unequal_values_in_both_orders(values):
    loads   = dict(zip("abc", values))
    failure = load_mismatch(loads, ["a", "b", "c"])
    high, low = ("b", "a") if values[1] > values[0] else ("a", "b")
    assert failure.startswith(f"{high} 103.0000 fF against {low} 100.0000 fF")


def test_missing_capacitance_fails():
    assert load_mismatch({"a": 100.0}, ["a", "b"]) == "no pin capacitance for b"


def test_zero_load_fails():
    assert load_mismatch({"a": 0.0, "b": 0.0}, ["a", "b"]) == "a carries no load"


@pytest.mark.parametrize("text", [".param load_a = 1.5f\n", ".param load_a = 1.5000f\n.param load_a = 1.5000f\n",
                                  "load_a 1.5000f\n"])
def test_garbled_loads_refused(text):
    with pytest.raises(ValueError):
        read_loads(text)


# ----------------------------------------------------------------------------
# Generated loads
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("level", sorted(LEVELS))
def test_paths_match_per_leg(pending, level):
    loads    = read_loads(LOADS.read_text())
    failures = []
    for nets in (LEVELS[level], [net + "n" for net in LEVELS[level]]):
        failure = load_mismatch(loads, nets)
        if failure:
            failures.append(failure)
    failure = "; ".join(failures) or None
    if level in PENDING:
        pending(PENDING[level], failure)
    elif failure:
        pytest.fail(failure)
