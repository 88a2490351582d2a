# ============================================================================
# test_pin_access.py : pins reach the routing grid, widths fit the site
# ============================================================================
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

SITE       = 0.48
TRACK      = 0.42
TAPLESS    = 36.0
VIA_SIDE   = 0.19 / 2 + 0.01   # V1.a and V1.c
VIA_END    = 0.19 / 2 + 0.05   # V1.c1
METAL2_SIDE = 0.19 / 2 + 0.005  # M2.c
METAL2_END = 0.19 / 2 + 0.05   # M2.c1
METAL2_GAP = 0.21              # M2.b
TOLERANCE  = 1e-6


def layer_rects(body, layer):
    """Rectangles listed under LAYER layer within one PORT or OBS body."""
    rects = []
    for block in re.split(r"LAYER\s+", body)[1:]:
        name = block.split()[0]
        if name == layer:
            rects += [tuple(float(v) for v in r) for r in
                      re.findall(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", block)]
    return rects


def parse_lef(text):
    """Cell size, the Metal1 and Metal2 rectangles of every pin, Metal2 OBS."""
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text)
    if not size:
        raise ValueError("LEF has no SIZE")
    pins = {}
    for match in re.finditer(r"^\s*PIN\s+(\S+)\s*\n(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        body = match.group(2)
        use = re.search(r"USE\s+(\w+)", body)
        rects = layer_rects(body, "Metal1")
        if not rects:
            raise ValueError(f"PIN {match.group(1)} has no Metal1 RECT")
        pins[match.group(1)] = (use.group(1) if use else "SIGNAL", rects, layer_rects(body, "Metal2"))
    if not pins:
        raise ValueError("LEF has no PIN")
    obs = re.search(r"^\s*OBS\s*\n(.*?)^\s*END\s*$", text, re.M | re.S)
    blocked = layer_rects(obs.group(1), "Metal2") if obs else []
    return (float(size.group(1)), float(size.group(2))), pins, blocked


def covers(rect, box):
    return (rect[0] <= box[0] + TOLERANCE and rect[1] <= box[1] + TOLERANCE
            and rect[2] >= box[2] - TOLERANCE and rect[3] >= box[3] - TOLERANCE)


def clear_of(blocked, x, y):
    """A Via1 landing for vertical Metal2 at (x, y) keeps M2.b from blocked shapes."""
    landing = (x - METAL2_SIDE, y - METAL2_END, x + METAL2_SIDE, y + METAL2_END)
    for rect in blocked:
        dx = max(rect[0] - landing[2], landing[0] - rect[2])
        dy = max(rect[1] - landing[3], landing[1] - rect[3])
        if dx < METAL2_GAP - TOLERANCE and dy < METAL2_GAP - TOLERANCE:
            return False
    return True


def access_points(rects, width, height, blocked=()):
    """Grid points where one rectangle holds a Via1 with its Metal1 cover."""
    points = []
    for k in range(int(width / SITE) + 1):
        for j in range(int(height / TRACK) + 1):
            x, y = k * SITE, j * TRACK
            boxes = [(x - VIA_SIDE, y - VIA_END, x + VIA_SIDE, y + VIA_END),
                     (x - VIA_END, y - VIA_SIDE, x + VIA_END, y + VIA_SIDE)]
            if any(covers(rect, box) for rect in rects for box in boxes) and clear_of(blocked, x, y):
                points.append((round(x, 3), round(y, 3)))
    return points


def check_cell(text):
    (width, height), pins, blocked = parse_lef(text)
    problems = []
    if abs(width / SITE - round(width / SITE)) > TOLERANCE:
        problems.append(f"width {width} is no multiple of the site")
    if width > TAPLESS + TOLERANCE:
        problems.append(f"width {width} exceeds the tapless width")
    for name, (use, rects, upper) in pins.items():
        if use == "SIGNAL" and not upper and not access_points(rects, width, height, blocked):
            problems.append(f"pin {name} covers no grid point with room for a Via1")
    return problems


# ----------------------------------------------------------------------------
# Library cells
# ----------------------------------------------------------------------------

CELLS = sorted(p.stem for p in (ROOT / "sizing").glob("*.toml"))


@pytest.mark.parametrize("cell", CELLS)
def test_committed_lef(cell):
    lef = ROOT / "views" / "lef" / f"{cell}.lef"
    assert lef.is_file(), f"{lef} is missing"
    assert check_cell(lef.read_text()) == []


# ----------------------------------------------------------------------------
# The checker itself
# ----------------------------------------------------------------------------

def lef(width, rect, use="SIGNAL", obs=None):
    text = (f"MACRO t\n  SIZE {width} BY 3.78 ;\n  PIN A\n    USE {use} ;\n"
            f"    PORT\n      LAYER Metal1 ;\n        RECT {' '.join(map(str, rect))} ;\n"
            f"    END\n  END A\n")
    if obs:
        text += f"  OBS\n    LAYER Metal2 ;\n      RECT {' '.join(map(str, obs))} ;\n  END\n"
    return text + "END t\n"


def test_pin_on_grid_point_passes():
    assert check_cell(lef(0.96, (0.375, 1.535, 0.585, 1.825))) == []


def test_pin_just_short_of_via_room_fails():
    assert check_cell(lef(0.96, (0.375, 1.54, 0.585, 1.825)))


def test_pin_between_sites_fails():
    assert check_cell(lef(0.96, (0.6, 1.0, 0.8, 2.0)))


def test_access_point_under_obstruction_fails():
    assert check_cell(lef(0.96, (0.375, 1.535, 0.585, 1.825), obs=(0.0, 1.58, 0.96, 1.78)))


def test_access_point_just_clear_of_obstruction_passes():
    assert check_cell(lef(0.96, (0.375, 1.535, 0.585, 1.825), obs=(0.0, 2.035, 0.96, 2.235))) == []


def test_access_point_just_inside_obstruction_spacing_fails():
    assert check_cell(lef(0.96, (0.375, 1.535, 0.585, 1.825), obs=(0.0, 2.03, 0.96, 2.23)))


def test_width_off_site_fails():
    assert check_cell(lef(1.0, (0.375, 1.535, 0.585, 1.825)))


def test_width_past_tapless_fails():
    assert check_cell(lef(36.48, (0.375, 1.535, 0.585, 1.825)))


def test_garbled_lef_fails():
    with pytest.raises(ValueError):
        parse_lef("MACRO t\n  PIN A\n  END A\n")
    with pytest.raises(ValueError):
        parse_lef("MACRO t\n  SIZE 0.96 BY 3.78 ;\n  PIN A\n    USE SIGNAL ;\n  END A\n")
