# ============================================================================
# test_ties.py : gates tied to a rail, drawn and checked by the kit
# ============================================================================
import os
import re
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from test_lef_vias import lef_shapes
from test_rulecases import read_markers

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases"
LIBRARY   = sorted(path.stem for path in (ROOT / "sizing").glob("*.toml"))
KIT_GDS   = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
DRC       = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
LVS       = "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
TAP       = "sg13g2_fill_2"
TAP_WIDTH = 960
TIME_OUT  = 600
SITE      = 480
EXTENT    = 190 // 2 + 50   # a trunk's Metal2 beyond its end columns, V1.a and M2.c1

CONT      = (6, 0)
GATPOLY   = (5, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
BOUNDARY  = (189, 4)
SLIVER    = (30000, 1000, 30100, 3000)   # 0.10 um of Metal1, under M1.a, far from the cell
RAILS     = ("VDD", "VSS")


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def draw(run_edtree, folder, cell, text=None):
    """Draws one case into folder/out and returns that folder."""
    sizing = folder / "sizing"
    sizing.mkdir(parents=True, exist_ok=True)
    (sizing / f"{cell}.toml").write_text(text or (CASES / f"{cell}.toml").read_text())
    out = folder / "out"
    for command in ("gds", "cdl", "lef"):
        run_edtree(command, "--sizing", sizing, "--out", out, cell, check=True)
    return out


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def gate_contacts(gds, cell):
    """Boxes of the contacts that sit on gate poly, in nm."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    cuts = region(layout, top, CONT).interacting(region(layout, top, GATPOLY))
    return [(box.left, box.bottom, box.right, box.top) for box in (p.bbox() for p in cuts.each())]


# ----------------------------------------------------------------------------
# Rail ports
# ----------------------------------------------------------------------------

def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def rail_port_problems(lef_text, pads):
    """Ways in which a VDD or VSS port holds more than the rails and their
    diffusion contacts: any Metal2 or Via1, or Metal1 over a gate pad."""
    pins, _ = lef_shapes(lef_text)
    problems = []
    for rail in RAILS:
        if rail not in pins:
            problems.append(f"PIN {rail} is missing")
            continue
        for layer in sorted(set(pins[rail]) - {"Metal1"}):
            problems.append(f"PIN {rail} holds {layer}")
        for rect in sorted(pins[rail].get("Metal1", ())):
            for pad in pads:
                if overlaps(rect, pad):
                    problems.append(f"PIN {rail}: Metal1 {rect} covers the gate contact {pad}")
    return problems


def obs_metal2(lef_text):
    _, obs = lef_shapes(lef_text)
    return sorted(obs.get("Metal2", ()))


@pytest.mark.parametrize("cell", ["test_tie_1", "test_tie_2", "test_reach_8"])
def test_rail_ports_of_cases(run_edtree, tmp_path, cell):
    out = draw(run_edtree, tmp_path, cell)
    pads = gate_contacts(out / f"{cell}.gds", cell)
    assert pads, "no gate contact found"
    assert rail_port_problems((out / f"{cell}.lef").read_text(), pads) == []


@pytest.mark.parametrize("cell", LIBRARY)
def test_rail_ports_of_library_cells(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    lef = ROOT / "views" / "lef" / f"{cell}.lef"
    for path in (gds, lef):
        assert path.is_file(), f"{path} is missing; run make first"
    pads = gate_contacts(gds, cell)
    assert pads, "no gate contact found"
    assert rail_port_problems(lef.read_text(), pads) == []


SAMPLE = """MACRO t
  PIN VSS
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 0.375 -0.22 0.585 1.15 ;
    END
  END VSS
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.4 4 ;
    END
  END VDD
  OBS
    LAYER Metal2 ;
      RECT 0.335 2 2.065 2.2 ;
  END
END t
"""
PAD = (1360, 1400, 1520, 1560)


def test_clean_rail_ports_pass():
    assert rail_port_problems(SAMPLE, [PAD]) == []


def test_rail_port_with_metal2_fails():
    text = SAMPLE.replace("RECT 0.375 -0.22 0.585 1.15 ;",
                          "RECT 0.375 -0.22 0.585 1.15 ;\n      LAYER Metal2 ;\n        RECT 0.335 2 2.065 2.2 ;")
    assert any("holds Metal2" in problem for problem in rail_port_problems(text, [PAD]))


def test_rail_port_over_a_gate_pad_fails():
    text = SAMPLE.replace("RECT 0.375 -0.22 0.585 1.15 ;", "RECT 1.335 -0.22 1.545 1.56 ;")
    assert any("covers the gate contact" in problem for problem in rail_port_problems(text, [PAD]))


def test_rail_port_one_nanometre_short_of_a_pad_passes():
    text = SAMPLE.replace("RECT 0.375 -0.22 0.585 1.15 ;", "RECT 1.335 -0.22 1.545 1.4 ;")
    assert rail_port_problems(text, [PAD]) == []


def test_missing_rail_pin_fails():
    text = re.sub(r"  PIN VDD\n.*?  END VDD\n", "", SAMPLE, flags=re.S)
    assert rail_port_problems(text, [PAD]) == ["PIN VDD is missing"]


# ----------------------------------------------------------------------------
# Strap or Metal2
# ----------------------------------------------------------------------------

def test_clear_columns_are_strapped(run_edtree, tmp_path):
    # Of the four tied gates only MP0 has another pad in its column, so one
    # rail trunk is drawn on Metal2 and the three others are straps.
    out = draw(run_edtree, tmp_path, "test_tie_1")
    assert len(obs_metal2((out / "test_tie_1.lef").read_text())) == 1


def pad_x(gds, cell, text, device):
    """x in nm of the gate column that holds device; one column a slot."""
    placement = re.search(r'^pmos = \[(.*)\]$', text, flags=re.M).group(1)
    slot = [name.strip().strip('"') for name in placement.split(",")].index(device)
    columns = sorted({(box[0] + box[2]) // 2 for box in gate_contacts(gds, cell)})
    return columns[slot]


@pytest.mark.parametrize("mirrored", [False, True])
def test_nearer_rail_contact_is_taken(run_edtree, tmp_path, mirrored):
    # The VSS contacts lie three columns from MP0's pad on one side and four
    # on the other; mirroring the rows swaps the sides.
    text = (CASES / "test_tie_2.toml").read_text()
    if mirrored:
        text = re.sub(r'^pmos = .*$', 'pmos = ["",    "",    "MP0", ""]', text, flags=re.M)
        text = re.sub(r'^nmos = .*$', 'nmos = ["MN2", "MN1", "MN0", "ML0"]', text, flags=re.M)
    out = draw(run_edtree, tmp_path, "test_tie_2", text)
    trunks = obs_metal2((out / "test_tie_2.lef").read_text())
    assert len(trunks) == 1, trunks
    x0, _, x1, _ = trunks[0]
    pad = pad_x(out / "test_tie_2.gds", "test_tie_2", text, "MP0")
    assert x1 - x0 == 3 * SITE + 2 * EXTENT
    assert (x1 - EXTENT == pad) if not mirrored else (x0 + EXTENT == pad)


# ----------------------------------------------------------------------------
# Kit DRC and LVS between taps
# ----------------------------------------------------------------------------

def tapped(pdk_root, gds, cell, target, cut=(), sliver=None):
    """Writes cell between two taps as CELL_tapped. Metal2 boxes in cut are
    removed, and sliver adds a lone Metal1 box to the top cell."""
    layout = kdb.Layout()
    layout.read(str(gds))
    inner = layout.cell(cell)
    kit = kdb.Layout()
    kit.read(str(pdk_root / KIT_GDS))
    tap = layout.create_cell(TAP)
    tap.copy_tree(kit.cell(TAP))
    width = region(layout, inner, BOUNDARY).bbox().width()
    index = layout.find_layer(*METAL2)
    for shape in list(inner.shapes(index).each()):
        box = shape.bbox()
        if (box.left, box.bottom, box.right, box.top) in cut:
            inner.shapes(index).erase(shape)
    top = layout.create_cell(f"{cell}_tapped")
    for x, child in ((-TAP_WIDTH, tap), (0, inner), (width, tap)):
        top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(x, 0)))
    if sliver:
        top.shapes(layout.layer(*METAL1)).insert(kdb.Box(*sliver))
    layout.write(str(target))
    return top.name, (-TAP_WIDTH, 0, width + TAP_WIDTH, region(layout, inner, BOUNDARY).bbox().height())


def tapped_together(pdk_root, cases, target, pitch=10000, sliver=None):
    """Writes each (gds, cell) of cases between two taps, one row above the
    other, under one top cell, so that one kit run checks them all. Returns
    the top cell's name and each cell's window."""
    layout = kdb.Layout()
    kit = kdb.Layout()
    kit.read(str(pdk_root / KIT_GDS))
    tap = layout.create_cell(TAP)
    tap.copy_tree(kit.cell(TAP))
    top = layout.create_cell("cases_tapped")
    windows = {}
    for row, (gds, cell) in enumerate(cases):
        source = kdb.Layout()
        source.read(str(gds))
        inner = layout.create_cell(cell)
        inner.copy_tree(source.cell(cell))
        outline = region(layout, inner, BOUNDARY).bbox()
        y = row * pitch
        for x, child in ((-TAP_WIDTH, tap), (0, inner), (outline.width(), tap)):
            top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(x, y)))
        windows[cell] = (-TAP_WIDTH, y, outline.width() + TAP_WIDTH, y + outline.height())
    if sliver:
        top.shapes(layout.layer(*METAL1)).insert(kdb.Box(*sliver))
    layout.write(str(target))
    return top.name, windows


def markers_in(markers, window):
    return [m for m in markers if overlaps(tuple(round(v * 1000) for v in m.box), window)]


def kit_tool(pdk_root, script, *args):
    python = os.environ.get("PYTHON_EXE", "")
    if not python or not Path(python).is_file():
        pytest.fail("PYTHON_EXE must name the Python that runs the kit's scripts")
    path = pdk_root / script
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    try:
        result = subprocess.run([python, str(path), *map(str, args)],
                                capture_output=True, text=True, timeout=TIME_OUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{script} took more than {TIME_OUT} s")
    output = result.stdout + result.stderr
    if "Traceback" in output:
        pytest.fail(f"{script} broke down:\n{output[-4000:]}")
    return result, output


def lvs_verdict(pdk_root, gds, top, cdl, run_dir):
    """True when the kit's LVS matches, False when it reports a mismatch."""
    schematic = run_dir.parent / f"{top}.cdl"
    text = cdl.read_text()
    cell = top.removesuffix("_tapped")
    assert f".SUBCKT {cell} " in text
    schematic.write_text(text.replace(f".SUBCKT {cell} ", f".SUBCKT {top} "))
    _, output = kit_tool(pdk_root, LVS, f"--layout={gds}", f"--netlist={schematic}",
                         f"--topcell={top}", f"--run_dir={run_dir}")
    matched = "Netlists match" in output and "don't match" not in output
    mismatched = "Netlists don't match" in output
    if matched == mismatched:
        pytest.fail(f"run_lvs.py gave no verdict:\n{output[-4000:]}")
    return matched


@pytest.fixture(scope="module")
def tie_case(tmp_path_factory, edtree):
    folder = tmp_path_factory.mktemp("tie")
    sizing = folder / "sizing"
    sizing.mkdir()
    (sizing / "test_tie_1.toml").write_text((CASES / "test_tie_1.toml").read_text())
    for command in ("gds", "cdl", "lef"):
        result = subprocess.run([str(edtree), command, "--sizing", str(sizing), "--out",
                                 str(folder / "out"), "test_tie_1"], capture_output=True, text=True)
        if result.returncode != 0:
            pytest.fail(f"edtree {command} refused test_tie_1:\n{result.stderr}")
    return folder


def test_kit_drc_of_cases_reports_only_the_sliver(cases_under_kit_drc):
    # A lone Metal1 sliver beside the cases shows that the run reports what
    # it finds; every marker must lie on the sliver or in a case's window.
    markers, windows = cases_under_kit_drc
    grown = (SLIVER[0] - 1, SLIVER[1] - 1, SLIVER[2] + 1, SLIVER[3] + 1)
    assert markers_in(markers, grown), "the run reported nothing on the Metal1 sliver"
    placed = [m for window in [grown, *windows.values()] for m in markers_in(markers, window)]
    assert len(set(map(id, placed))) == len(markers), "markers away from the cases and the sliver"


def test_tie_case_is_clean_under_kit_drc(cases_under_kit_drc):
    markers, windows = cases_under_kit_drc
    found = markers_in(markers, windows["test_tie_1"])
    assert not found, f"markers in the cell: {sorted({m.rule for m in found})}"


def test_tie_case_matches_under_kit_lvs(pdk_root, tie_case):
    gds = tie_case / "lvs.gds"
    top, _ = tapped(pdk_root, tie_case / "out" / "test_tie_1.gds", "test_tie_1", gds)
    assert lvs_verdict(pdk_root, gds, top, tie_case / "out" / "test_tie_1.cdl", tie_case / "lvs")


def test_tie_case_without_its_rail_trunk_fails_kit_lvs(pdk_root, tie_case):
    trunks = obs_metal2((tie_case / "out" / "test_tie_1.lef").read_text())
    assert len(trunks) == 1
    gds = tie_case / "cut.gds"
    top, _ = tapped(pdk_root, tie_case / "out" / "test_tie_1.gds", "test_tie_1", gds, cut=set(trunks))
    assert not lvs_verdict(pdk_root, gds, top, tie_case / "out" / "test_tie_1.cdl", tie_case / "cut")
