# ============================================================================
# test_shields.py : rail shields and pin stubs on Metal2
# ============================================================================
import re
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from test_lef_vias import lef_shapes
from test_pin_access import check_cell
from test_rulecases import read_markers
from test_ties import (draw, gate_contacts, lvs_verdict, markers_in, rail_port_problems, region,
                       tapped)

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases"
HEIGHT    = 3780
RAIL_HALF = 220
LEAST     = 144000   # M2.d, nm2

METAL1    = (8, 0)
VIA1      = (19, 0)
METAL2    = (10, 0)


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def metal2_kinds(gds, cell):
    """Metal2 boxes joined by Via1 to rail Metal1, and all others, in nm."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    metal1 = region(layout, top, METAL1).merged()
    rails = kdb.Region()
    for y in (0, HEIGHT):
        rails += metal1.interacting(kdb.Region(kdb.Box(-10**7, y - RAIL_HALF, 10**7, y + RAIL_HALF)))
    cuts = region(layout, top, VIA1).interacting(rails)
    metal2 = region(layout, top, METAL2).merged()
    boxes = lambda found: sorted((b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in found.each()))
    return boxes(metal2.interacting(cuts)), boxes(metal2.not_interacting(cuts))


def pin_metal2(lef_text, pin):
    pins, _ = lef_shapes(lef_text)
    if pin not in pins:
        raise ValueError(f"PIN {pin} is missing")
    return sorted(pins[pin].get("Metal2", ()))


def centre_y(box):
    return (box[1] + box[3]) // 2


def without_apart(text):
    stripped = re.sub(r"^apart\s*=.*$", "", text, flags=re.M)
    assert stripped != text, "the case lists no apart pairs"
    return stripped


def inverter_last(text):
    text = re.sub(r'^pmos = .*$', 'pmos = ["MP1", "MP2", "MP3", "MP4", "MP5", "MP11", "MP10", '
                  '"MP9", "MP8", "MP7", "MP6"]', text, flags=re.M)
    return re.sub(r'^nmos = .*$', 'nmos = ["MN1", "MN2", "MN3", "MN4", "MN5", "MN11", "MN10", '
                  '"MN9", "MN8", "MN7", "MN6"]', text, flags=re.M)


# ----------------------------------------------------------------------------
# Shields
# ----------------------------------------------------------------------------

def test_shield_lies_between_the_kept_apart_pair(run_edtree, tmp_path):
    out = draw(run_edtree, tmp_path, "test_shield_1")
    shields, signals = metal2_kinds(out / "test_shield_1.gds", "test_shield_1")
    assert len(signals) == 2, signals
    assert shields, "no shield drawn"
    low, high = sorted(centre_y(box) for box in signals)
    overlap = (max(box[0] for box in signals), min(box[2] for box in signals))
    for shield in shields:
        assert low < centre_y(shield) < high
        assert shield[0] < overlap[1] and shield[2] > overlap[0]


def test_no_shield_without_an_apart_pair(run_edtree, tmp_path):
    text = without_apart((CASES / "test_shield_1.toml").read_text())
    out = draw(run_edtree, tmp_path, "test_shield_1", text)
    shields, signals = metal2_kinds(out / "test_shield_1.gds", "test_shield_1")
    assert shields == []
    assert len(signals) == 2


def test_shields_stay_out_of_the_rail_pins(run_edtree, tmp_path):
    out = draw(run_edtree, tmp_path, "test_shield_1")
    lef = (out / "test_shield_1.lef").read_text()
    pads = gate_contacts(out / "test_shield_1.gds", "test_shield_1")
    assert rail_port_problems(lef, pads) == []
    _, obs = lef_shapes(lef)
    shields, _ = metal2_kinds(out / "test_shield_1.gds", "test_shield_1")
    assert set(shields) <= obs.get("Metal2", set())


# ----------------------------------------------------------------------------
# Stubs
# ----------------------------------------------------------------------------

def test_pin_crossed_by_trunks_takes_a_stub(run_edtree, tmp_path):
    out = draw(run_edtree, tmp_path, "test_stub_1")
    lef = (out / "test_stub_1.lef").read_text()
    stubs = pin_metal2(lef, "P")
    assert len(stubs) == 1, stubs
    x0, y0, x1, y1 = stubs[0]
    assert (x1 - x0) * (y1 - y0) >= LEAST
    assert check_cell(lef) == []


def test_pin_clear_of_trunks_keeps_metal1_only(run_edtree, tmp_path):
    text = inverter_last((CASES / "test_stub_1.toml").read_text())
    out = draw(run_edtree, tmp_path, "test_stub_1", text)
    lef = (out / "test_stub_1.lef").read_text()
    assert pin_metal2(lef, "P") == []
    assert check_cell(lef) == []


def test_missing_pin_refused():
    with pytest.raises(ValueError, match="PIN Q is missing"):
        pin_metal2("MACRO t\n  PIN A\n    PORT\n      LAYER Metal1 ;\n"
                   "        RECT 0 0 0.2 0.2 ;\n    END\n  END A\nEND t\n", "Q")


# ----------------------------------------------------------------------------
# Kit DRC and LVS between taps
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module", params=["test_shield_1", "test_stub_1"])
def drawn_case(request, tmp_path_factory, edtree):
    cell = request.param
    folder = tmp_path_factory.mktemp(cell)
    sizing = folder / "sizing"
    sizing.mkdir()
    (sizing / f"{cell}.toml").write_text((CASES / f"{cell}.toml").read_text())
    for command in ("gds", "cdl", "lef"):
        result = subprocess.run([str(edtree), command, "--sizing", str(sizing), "--out",
                                 str(folder / "out"), cell], capture_output=True, text=True)
        if result.returncode != 0:
            pytest.fail(f"edtree {command} refused {cell}:\n{result.stderr}")
    return cell, folder


@pytest.mark.parametrize("cell", ["test_shield_1", "test_stub_1"])
def test_case_is_clean_under_kit_drc(cases_under_kit_drc, cell):
    markers, windows = cases_under_kit_drc
    found = markers_in(markers, windows[cell])
    assert not found, f"markers in the cell: {sorted({m.rule for m in found})}"


def test_case_matches_under_kit_lvs(pdk_root, drawn_case):
    cell, folder = drawn_case
    gds = folder / "lvs.gds"
    top, _ = tapped(pdk_root, folder / "out" / f"{cell}.gds", cell, gds)
    assert lvs_verdict(pdk_root, gds, top, folder / "out" / f"{cell}.cdl", folder / "lvs")
