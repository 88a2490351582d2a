# ============================================================================
# test_block_taps.py : tap distance of the routed block
# ============================================================================
import math
import shutil
import subprocess
import tempfile

import pytest

from conftest import ROOT

SCRIPT = ROOT / "block" / "tap_distance.tcl"
CASES  = ROOT / "tests" / "cases" / "block_taps"
HEIGHT = 3.78
SITE   = 0.48
TAP    = 0.96


def tcl(body):
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not on PATH")
    # tclsh reading standard input exits 0 after an error, a script file does not
    with tempfile.NamedTemporaryFile("w", suffix=".tcl") as script:
        script.write(f"source {SCRIPT}\n{body}\n")
        script.flush()
        return subprocess.run(["tclsh", script.name], capture_output=True, text=True)


def distance(lu_a, lu_b):
    result = tcl(f"puts [tap_distance {lu_a} {lu_b} {HEIGHT} {SITE}]")
    assert result.returncode == 0, result.stderr
    return float(result.stdout)


def test_distance_of_the_kit_rules_by_hand():
    # sqrt(20^2 - 3.78^2) = 19.64 um, so 40 sites of 0.48 um
    assert distance(20, 20) == pytest.approx(19.20, abs=1e-9)
    result = tcl(f"puts [rule_value {ROOT / 'rules' / 'sg13g2.rules'} LU.a]")
    assert result.returncode == 0 and float(result.stdout) == 20


def test_distance_at_and_just_below_a_whole_site():
    exact = math.hypot(19.20, HEIGHT)
    assert distance(exact, exact) == pytest.approx(19.20, abs=1e-9)
    assert distance(exact - 0.001, exact - 0.001) == pytest.approx(18.72, abs=1e-9)


def test_the_tighter_rule_sets_the_distance_in_either_order():
    assert distance(20, 15) == distance(15, 20) == pytest.approx(14.40, abs=1e-9)


def test_rule_no_longer_than_the_row_fails():
    result = tcl(f"puts [tap_distance 20 {HEIGHT} {HEIGHT} {SITE}]")
    assert result.returncode != 0 and "row height" in result.stderr


def test_widest_cell_fits_exactly_and_fails_just_past():
    room = 2 * 19.20 - TAP
    fits = tcl(f"puts [check_tap_room 19.20 {TAP} cell {room}]")
    assert fits.returncode == 0 and float(fits.stdout) == pytest.approx(room)
    wide = tcl(f"puts [check_tap_room 19.20 {TAP} cell {room + 0.01}]")
    assert wide.returncode != 0 and "wider than" in wide.stderr


@pytest.mark.parametrize("case", ["no_lu_b.rules", "garbled.rules", "absent.rules"])
def test_missing_or_garbled_rule_fails(case):
    result = tcl(f"puts [rule_value {CASES / case} LU.b]")
    assert result.returncode != 0 and "tap_distance.tcl" in result.stderr


def test_equal_rules_case_reads():
    result = tcl(f"puts [rule_value {CASES / 'equal.rules'} LU.b]")
    assert result.returncode == 0 and float(result.stdout) == 20
