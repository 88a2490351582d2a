# ============================================================================
# test_lef_vias.py : every Via1 cut of the GDS stands in the LEF
# ============================================================================
import re
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT  = Path(__file__).resolve().parent.parent
CELLS = sorted(path.stem for path in (ROOT / "sizing").glob("*.toml"))
VIA1  = (19, 0)
RECT  = re.compile(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s*;")


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def nanometres(text):
    value = float(text) * 1000
    if abs(value - round(value)) > 1e-6:
        raise ValueError(f"{text} um is off the 1 nm grid")
    return round(value)


def layer_rects(body):
    """Rectangles in nm by layer name within one PORT or OBS body."""
    rects = {}
    for block in re.split(r"\bLAYER\s+", body)[1:]:
        name, rest = block.split(None, 1) if " " in block.strip() else (block.strip(), "")
        for line in rest.splitlines():
            line = line.strip()
            if not line or line == ";" or line in ("END", "PORT"):
                continue
            match = RECT.fullmatch(line)
            if not match:
                raise ValueError(f"unreadable LEF line under {name}: {line!r}")
            rects.setdefault(name, set()).add(tuple(nanometres(v) for v in match.groups()))
    return rects


def lef_shapes(text):
    """Shapes of every pin and of OBS, each by layer, in nm."""
    pins = {}
    for match in re.finditer(r"^\s*PIN\s+(\S+)\s*\n(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        ports = re.findall(r"^\s*PORT\s*\n(.*?)^\s*END\s*$", match.group(2), re.M | re.S)
        if not ports:
            raise ValueError(f"PIN {match.group(1)} has no PORT")
        pins[match.group(1)] = layer_rects("\n".join(ports))
    if not pins:
        raise ValueError("LEF has no PIN")
    obs = re.search(r"^\s*OBS\s*\n(.*?)^\s*END\s*$", text, re.M | re.S)
    return pins, layer_rects(obs.group(1)) if obs else {}


def gds_cuts(path):
    layout = kdb.Layout()
    layout.read(str(path))
    if abs(layout.dbu - 0.001) > 1e-12:
        raise ValueError(f"{path}: database unit {layout.dbu} um, expected 0.001")
    index = layout.find_layer(*VIA1)
    cuts = set()
    if index is None:
        return cuts
    for cell in layout.each_cell():
        for shape in cell.shapes(index).each():
            box = shape.bbox()
            if not shape.is_box() and kdb.Polygon(box) != shape.polygon:
                raise ValueError(f"{path}: a Via1 shape is not a rectangle")
            cuts.add((box.left, box.bottom, box.right, box.top))
    return cuts


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def inside(inner, outer):
    return (outer[0] <= inner[0] and outer[1] <= inner[1]
            and outer[2] >= inner[2] and outer[3] >= inner[3])


def via_problems(lef_text, cuts):
    pins, obs = lef_shapes(lef_text)
    problems = []
    listed = set(obs.get("Via1", set()))
    for name, layers in pins.items():
        for cut in layers.get("Via1", set()):
            listed.add(cut)
            for metal in ("Metal1", "Metal2"):
                if not any(inside(cut, rect) for rect in layers.get(metal, ())):
                    problems.append(f"PIN {name}: Via1 {cut} lies on no {metal} of the pin")
    for cut in sorted(cuts - listed):
        problems.append(f"Via1 {cut} of the GDS is missing from the LEF")
    for cut in sorted(listed - cuts):
        problems.append(f"Via1 {cut} of the LEF is not in the GDS")
    return problems


# ----------------------------------------------------------------------------
# Library cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_lef_lists_every_via1_of_the_gds(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    lef = ROOT / "views" / "lef" / f"{cell}.lef"
    for path in (gds, lef):
        assert path.is_file(), f"{path} is missing; run make first"
    cuts = gds_cuts(gds)
    assert cuts, f"{gds} holds no Via1"
    assert via_problems(lef.read_text(), cuts) == []


# ----------------------------------------------------------------------------
# The comparison itself
# ----------------------------------------------------------------------------

SAMPLE = """MACRO t
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.5 0.585 2.5 ;
      LAYER Metal2 ;
        RECT 0.235 1.16 1.205 1.36 ;
      LAYER Via1 ;
        RECT 0.385 1.165 0.575 1.355 ;
    END
  END A
  OBS
    LAYER Metal1 ;
      RECT 1.335 0.5 1.545 2.5 ;
    LAYER Via1 ;
      RECT 1.345 2.005 1.535 2.195 ;
  END
END t
"""
PIN_CUT = (385, 1165, 575, 1355)
OBS_CUT = (1345, 2005, 1535, 2195)


def test_matching_cuts_pass():
    assert via_problems(SAMPLE, {PIN_CUT, OBS_CUT}) == []


def test_cut_missing_from_lef_fails():
    problems = via_problems(SAMPLE, {PIN_CUT, OBS_CUT, (865, 745, 1055, 935)})
    assert any("missing from the LEF" in problem for problem in problems)


def test_cut_missing_from_gds_fails():
    assert any("not in the GDS" in problem for problem in via_problems(SAMPLE, {PIN_CUT}))


def test_cut_shifted_by_one_nanometre_fails():
    assert via_problems(SAMPLE, {(386, 1165, 576, 1355), OBS_CUT})


def test_pin_cut_off_its_own_metal_fails():
    moved = SAMPLE.replace("RECT 0.385 1.165 0.575 1.355", "RECT 0.385 2.005 0.575 2.195")
    problems = via_problems(moved, {(385, 2005, 575, 2195), OBS_CUT})
    assert any("lies on no Metal2" in problem for problem in problems)


def test_garbled_lef_fails():
    with pytest.raises(ValueError):
        lef_shapes(SAMPLE.replace("RECT 1.345 2.005 1.535 2.195 ;", "RECT 1.345 2.005 ;"))
    with pytest.raises(ValueError):
        lef_shapes("MACRO t\nEND t\n")
