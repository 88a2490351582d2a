# ============================================================================
# test_coupling.py : coupling of complementary nets in extracted cells
# ============================================================================
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "doc" / "spec.rst"

PAIRS = {
    "edtree_dlat_1": [("X", "XN"), ("CK", "X"), ("CK", "XN"), ("CKN", "X"), ("CKN", "XN")],
    "edtree_sel_1":  [("X", "XN"), ("S", "X"), ("S", "XN"), ("SN", "X"), ("SN", "XN")],
    "edtree_dff_1":  [("XM", "XMN"), ("XS", "XSN"),
                      ("XS", "XM"), ("XS", "XMN"), ("XSN", "XM"), ("XSN", "XMN"),
                      ("CK", "XM"), ("CK", "XMN"), ("CKN", "XM"), ("CKN", "XMN"),
                      ("CK", "XS"), ("CK", "XSN"), ("CKN", "XS"), ("CKN", "XSN")],
    "edtree_td1_1":  [("X", "XN")],
    "edtree_dcd_1":  [("X", "XN")],
}
UNITS = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}


class NetlistError(Exception):
    """An extracted netlist that cannot be read."""


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def farads(text):
    match = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([fapn]?)F?", text, re.I)
    if not match:
        raise NetlistError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def capacitances(text):
    """Nets of the subcircuit and the capacitance between each pair, in F.
    Net names are compared without case, as Magic lowers inner nets."""
    nets, pairs = set(), {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            nets.update(field.lower() for field in fields[2:])
        elif head.startswith("c"):
            if len(fields) < 4:
                raise NetlistError(f"line {number}: capacitor without a value: {line!r}")
            first, second = fields[1].lower(), fields[2].lower()
            key = tuple(sorted((first, second)))
            pairs[key] = pairs.get(key, 0.0) + farads(fields[3])
            nets.update(key)
        elif head.startswith("x") or head.startswith("m"):
            nets.update(field.lower() for field in fields[1:5])
    if not nets:
        raise NetlistError("no subcircuit or device found")
    return nets, pairs


def coupling(text, first, second):
    nets, pairs = capacitances(text)
    for net in (first, second):
        if net.lower() not in nets:
            raise NetlistError(f"net {net} is not in the netlist")
    return pairs.get(tuple(sorted((first.lower(), second.lower()))), 0.0)


def over_bound(value, bound):
    # Values are sums of floats read from text, so equality gets 1e-21 F of slack.
    return value > bound + 1e-21


def bound_from_spec(text):
    found = re.findall(r"coupling of each listed pair is at most\s+([\d.]+)\s+fF", text)
    if len(found) != 1:
        raise ValueError(f"the specification states the coupling bound {len(found)} times, not once")
    return float(found[0]) * 1e-15


# ----------------------------------------------------------------------------
# Library cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, first, second",
                         [(cell, *pair) for cell, pairs in PAIRS.items() for pair in pairs])
def test_listed_pair_under_bound(extracted, pending, cell, first, second):
    bound = bound_from_spec(SPEC.read_text())
    value = coupling((extracted / f"{cell}.spice").read_text(), first, second)
    failure = None
    if over_bound(value, bound):
        failure = (f"{cell}: {first} to {second} couples {value * 1e15:.3f} fF, "
                   f"over {bound * 1e15:.2f} fF")
    pending(f"coupling:{cell}:{first}-{second}", failure)


# ----------------------------------------------------------------------------
# The reader itself
# ----------------------------------------------------------------------------

SAMPLE = """* sample, extracted by Magic
.subckt t A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 x A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Cw0 x xn 1.5e-16
Cw1 XN X 2.6e-16
Cw2 x VSS 3e-16
C3 xn Y 0.1f
.ends
"""


def test_both_orders_and_cases_add_up():
    assert coupling(SAMPLE, "X", "XN") == pytest.approx(4.1e-16)
    assert coupling(SAMPLE, "XN", "X") == pytest.approx(4.1e-16)


def test_unit_suffix_read():
    assert coupling(SAMPLE, "XN", "Y") == pytest.approx(1e-16)


def test_pair_without_capacitor_is_zero():
    assert coupling(SAMPLE, "A", "XN") == 0.0


def test_missing_net_refused():
    with pytest.raises(NetlistError, match="net S is not"):
        coupling(SAMPLE, "S", "X")


def test_garbled_value_refused():
    with pytest.raises(NetlistError, match="unreadable"):
        coupling(SAMPLE.replace("3e-16", "3e-1x6"), "X", "XN")
    with pytest.raises(NetlistError, match="without a value"):
        coupling(SAMPLE.replace("Cw0 x xn 1.5e-16", "Cw0 x xn"), "X", "XN")


def test_empty_netlist_refused():
    with pytest.raises(NetlistError):
        capacitances("* nothing here\n")


@pytest.mark.parametrize("coupled, over", [("0.40f", False), ("0.405f", True)])
def test_coupling_at_and_past_bound(coupled, over):
    sample = SAMPLE.replace("Cw0 x xn 1.5e-16\nCw1 XN X 2.6e-16", f"Cw0 x xn {coupled}")
    assert over_bound(coupling(sample, "X", "XN"), bound_from_spec(SPEC.read_text())) is over


def test_bound_read_from_one_sentence():
    assert bound_from_spec("the coupling of each listed pair is at most 0.25 fF") == \
        pytest.approx(0.25e-15)


def test_bound_stated_twice_refused():
    with pytest.raises(ValueError, match="2 times"):
        bound_from_spec("coupling of each listed pair is at most 0.4 fF\n"
                        "coupling of each listed pair is at most 0.5 fF\n")
