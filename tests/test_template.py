# ============================================================================
# test_template.py : row template against the kit's GDS and LEF
# ============================================================================
import re
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as kdb
import pytest

STDCELL   = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
KIT_GDS   = f"{STDCELL}/gds/sg13g2_stdcell.gds"
KIT_LEFS  = (f"{STDCELL}/lef/sg13g2_stdcell.lef", f"{STDCELL}/lef/sg13g2_tech.lef")
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_dfrbp_1")

METAL1      = (8, 0)
NWELL       = (31, 0)
PSD         = (14, 0)
PR_BOUNDARY = (189, 4)

NAMES = ("height", "site_width", "rail_width", "nwell_bottom", "nwell_top", "nwell_overhang",
         "psd_bottom", "psd_top", "psd_overhang", "psd_rail_half", "track_pitch", "tapless_width")


class TemplateError(Exception):
    """A kit file or a template listing that cannot be read."""


def nanometres(text):
    try:
        value = Decimal(text) * 1000
    except InvalidOperation:
        raise TemplateError(f"not a number: {text!r}")
    if value != value.to_integral_value():
        raise TemplateError(f"{text} um is not a whole number of nm")
    return int(value)


# ----------------------------------------------------------------------------
# Template listing
# ----------------------------------------------------------------------------

def read_template(text):
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 2 or fields[0] in values:
            raise TemplateError(f"unreadable template line: {line!r}")
        values[fields[0]] = nanometres(fields[1])
    if set(values) != set(NAMES):
        raise TemplateError(f"template names {sorted(values)}, not {sorted(NAMES)}")
    return values


def mismatches(printed, kit):
    return sorted(name for name in kit if printed.get(name) != kit[name])


# ----------------------------------------------------------------------------
# Kit GDS
# ----------------------------------------------------------------------------

def region(layout, cell, key):
    index = layout.find_layer(*key)
    if index is None:
        raise TemplateError(f"layer {key[0]}/{key[1]} missing from the kit GDS")
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def side_boxes(shapes, width):
    """Bounding boxes of the parts of shapes beyond the left and right cell edges."""
    tall = shapes.bbox()
    outside = [shapes & kdb.Region(kdb.Box(tall.left, tall.bottom, 0, tall.top)),
               shapes & kdb.Region(kdb.Box(width, tall.bottom, tall.right, tall.top))]
    return [sorted((polygon.bbox() for polygon in part.each()), key=lambda box: box.bottom)
            for part in outside]


def kit_row(layout, name):
    """Row values of one kit cell, in nm."""
    cell = layout.cell(name)
    if cell is None:
        raise TemplateError(f"{name} missing from the kit GDS")
    boundary = region(layout, cell, PR_BOUNDARY).bbox()
    width, height = boundary.width(), boundary.height()
    if boundary.left != 0 or boundary.bottom != 0:
        raise TemplateError(f"{name}: prBoundary does not start at 0,0")

    # Rows of Metal1 that cover the whole width are the rails.
    rails = [polygon.bbox() for polygon in region(layout, cell, METAL1).sized(-(width // 2 - 1), 0, 0).each()]
    rails.sort(key=lambda box: box.bottom)
    if len(rails) != 2 or rails[0].height() != rails[1].height():
        raise TemplateError(f"{name}: expected two rails of one width, found {rails}")
    if rails[0].center().y != 0 or rails[1].center().y != height:
        raise TemplateError(f"{name}: rails are not centred on 0 and the cell height")

    nwell = side_boxes(region(layout, cell, NWELL), width)
    psd   = side_boxes(region(layout, cell, PSD), width)
    for layer, (left, right) in (("NWell", nwell), ("pSD", psd)):
        if [(box.bottom, box.top) for box in left] != [(box.bottom, box.top) for box in right]:
            raise TemplateError(f"{name}: {layer} edges differ at the two ends")
    if len(nwell[0]) != 1 or len(psd[0]) != 2:
        raise TemplateError(f"{name}: expected one NWell and two pSD strips at the ends")

    # sg13g2_dfrbp_1 carries pSD 0.08 um beyond its right edge and 0.07 um
    # beyond its left, so the overhang is the least one that a neighbour sees.
    def overhang(left, right):
        return min([-box.left for box in left] + [box.right - width for box in right])

    ground_strip, pmos_strip = psd[0]
    if ground_strip.bottom != -ground_strip.top:
        raise TemplateError(f"{name}: pSD over the ground rail is not centred on it")
    return {
        "height":         height,
        "rail_width":     rails[0].height(),
        "nwell_bottom":   nwell[0][0].bottom,
        "nwell_top":      nwell[0][0].top,
        "nwell_overhang": overhang(*nwell),
        "psd_bottom":     pmos_strip.bottom,
        "psd_top":        pmos_strip.top,
        "psd_overhang":   overhang(*psd),
        "psd_rail_half":  ground_strip.top,
    }


# ----------------------------------------------------------------------------
# Kit LEF
# ----------------------------------------------------------------------------

def lef_text(pdk_root):
    text = ""
    for name in KIT_LEFS:
        path = Path(pdk_root) / name
        if not path.is_file():
            raise TemplateError(f"{path} is missing")
        text += path.read_text() + "\n"
    return text


def core_site(text):
    sites = re.findall(r"^SITE\s+CoreSite\b(.*?)^END\s+CoreSite", text, re.M | re.S)
    if len(sites) != 1:
        raise TemplateError(f"{len(sites)} definitions of SITE CoreSite in the kit LEF")
    size = re.search(r"\bSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", sites[0])
    if not size:
        raise TemplateError("SITE CoreSite has no SIZE")
    return nanometres(size.group(1)), nanometres(size.group(2))


def metal1_pitch(text):
    layers = re.findall(r"^LAYER\s+Metal1\s*$(.*?)^END\s+Metal1", text, re.M | re.S)
    if len(layers) != 1:
        raise TemplateError(f"{len(layers)} definitions of LAYER Metal1 in the kit LEF")
    direction = re.search(r"\bDIRECTION\s+(\w+)\s*;", layers[0])
    pitch = re.search(r"\bPITCH\s+([0-9.]+)(?:\s+([0-9.]+))?\s*;", layers[0])
    if not direction or direction.group(1) != "HORIZONTAL" or not pitch:
        raise TemplateError("LAYER Metal1 gives no horizontal pitch")
    return nanometres(pitch.group(2) or pitch.group(1))


# ----------------------------------------------------------------------------
# Kit template
# ----------------------------------------------------------------------------

def kit_template(pdk_root):
    path = Path(pdk_root) / KIT_GDS
    if not path.is_file():
        raise TemplateError(f"{path} is missing")
    layout = kdb.Layout()
    layout.read(str(path))

    rows = [kit_row(layout, name) for name in KIT_CELLS]
    if any(row != rows[0] for row in rows):
        raise TemplateError(f"kit cells disagree: {rows}")

    values = dict(rows[0])
    text = lef_text(pdk_root)
    values["site_width"], site_height = core_site(text)
    values["track_pitch"] = metal1_pitch(text)
    if site_height != values["height"]:
        raise TemplateError(f"CoreSite height {site_height} differs from prBoundary {values['height']}")
    return values


def latch_up_distances(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if fields and fields[0] in ("LU.a", "LU.b"):
            values[fields[0]] = nanometres(fields[2])
    if set(values) != {"LU.a", "LU.b"}:
        raise TemplateError(f"{path} lacks LU.a or LU.b")
    return values


def tapless_fits(width, distances):
    # A tapless cell between two taps keeps its middle within LU.a and LU.b of
    # a tie, so it spans at most twice the smaller distance.
    return width <= 2 * min(distances.values())


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

@pytest.fixture
def printed(run_edtree):
    return read_template(run_edtree("template", check=True).stdout)


def test_template_matches_the_kit(printed, pdk_root):
    kit = kit_template(pdk_root)
    assert set(kit) == set(NAMES) - {"tapless_width"}
    assert mismatches(printed, kit) == []


def test_tapless_width_fits_between_taps(printed, root):
    assert tapless_fits(printed["tapless_width"], latch_up_distances(root / "rules" / "sg13g2.rules"))


# ----------------------------------------------------------------------------
# Checks that must fail
# ----------------------------------------------------------------------------

def test_value_one_grid_step_off_is_caught(printed, pdk_root):
    kit = kit_template(pdk_root)
    for name in kit:
        off = dict(printed, **{name: printed[name] + 5})
        assert mismatches(off, kit) == [name]


def test_garbled_template_is_refused():
    good = "\n".join(f"{name} 1.000" for name in NAMES)
    for garbled in (good + "\nheight 3.780", good.replace("height 1.000", "height"),
                    good.replace("height 1.000", "height 3.78x"),
                    good.replace("height 1.000", "height 3.7805"),
                    good.replace("height 1.000\n", "")):
        with pytest.raises(TemplateError):
            read_template(garbled)


def test_tapless_width_past_the_limit_fails():
    assert tapless_fits(40000, {"LU.a": 20000, "LU.b": 20000})
    assert not tapless_fits(40005, {"LU.a": 20000, "LU.b": 20000})
    assert not tapless_fits(36000, {"LU.a": 20000, "LU.b": 17995})


def test_rule_table_without_latch_up_rule_is_refused(tmp_path):
    table = tmp_path / "sg13g2.rules"
    table.write_text("LU.a     LU_a                         20\n")
    with pytest.raises(TemplateError):
        latch_up_distances(table)


def test_missing_kit_cell_is_refused(pdk_root):
    layout = kdb.Layout()
    layout.read(str(Path(pdk_root) / KIT_GDS))
    with pytest.raises(TemplateError):
        kit_row(layout, "sg13g2_inv_99")


def test_missing_kit_file_is_refused(tmp_path):
    with pytest.raises(TemplateError):
        kit_template(tmp_path)


def test_lef_without_site_or_pitch_is_refused(pdk_root):
    text = lef_text(pdk_root)
    no_site  = re.sub(r"^SITE(\s+)CoreSite", r"SITE\1OtherSite", text, flags=re.M)
    no_pitch = re.sub(r"(^LAYER\s+Metal1\s*$.*?)^\s*PITCH[^;]*;", r"\1", text,
                      count=1, flags=re.M | re.S)
    with pytest.raises(TemplateError, match="0 definitions of SITE CoreSite"):
        core_site(no_site)
    with pytest.raises(TemplateError, match="no horizontal pitch"):
        metal1_pitch(no_pitch)
