# ============================================================================
# test_gds_readback.py : written GDS against the drawn shapes
# ============================================================================
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT  = Path(__file__).resolve().parent.parent
CELLS = sorted(path.stem for path in (ROOT / "sizing").glob("*.toml"))
CASES = ROOT / "tests" / "cases"


class ShapesError(Exception):
    """A line of `edtree shapes` that cannot be read."""


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def layer_of(text):
    layer, datatype = text.split("/")
    return int(layer), int(datatype)


def point_of(text):
    x, y = text.split(",")
    return kdb.Point(int(x), int(y))


def read_shapes(text):
    """Cell name, polygons by layer and labels of one `edtree shapes` listing."""
    name, polygons, labels = None, {}, []
    for line in text.splitlines():
        fields = line.split()
        try:
            if fields[0] == "cell" and len(fields) == 2 and name is None:
                name = fields[1]
            elif fields[0] == "polygon" and len(fields) >= 6:
                points = [point_of(field) for field in fields[2:]]
                polygons.setdefault(layer_of(fields[1]), []).append(kdb.Polygon(points))
            elif fields[0] == "label" and len(fields) == 4:
                point = point_of(fields[3])
                labels.append((layer_of(fields[1]), fields[2], point.x, point.y))
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise ShapesError(f"unreadable shapes line: {line!r}")
    if name is None:
        raise ShapesError("shapes listing names no cell")
    return name, polygons, labels


def read_gds(path):
    layout = kdb.Layout()
    layout.read(str(path))
    tops = [cell.name for cell in layout.top_cells()]
    regions, labels = {}, []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        region = kdb.Region()
        for cell in layout.each_cell():
            for shape in cell.shapes(index).each():
                if shape.is_polygon() or shape.is_box() or shape.is_path():
                    region.insert(shape.polygon)
                elif shape.is_text():
                    text = shape.text
                    labels.append((key, text.string, text.x, text.y))
        if not region.is_empty():
            regions[key] = region
    return layout.dbu, tops, layout.cells(), regions, labels


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def differences(cell, shapes_text, gds_path):
    """Every way the GDS differs from the drawn shapes; empty when they agree."""
    name, polygons, labels = read_shapes(shapes_text)
    dbu, tops, cell_count, regions, gds_labels = read_gds(gds_path)
    found = []

    if name != cell:
        found.append(f"shapes name cell {name}, not {cell}")
    if tops != [cell] or cell_count != 1:
        found.append(f"top cells {tops} in {cell_count} cells, not one cell {cell}")
    if dbu != 0.001:
        found.append(f"dbu {dbu}, not 0.001")
    if set(regions) != set(polygons):
        found.append(f"layers {sorted(regions)} in GDS, {sorted(polygons)} drawn")

    for key in sorted(set(regions) & set(polygons)):
        drawn = kdb.Region(polygons[key])
        written = regions[key]
        if not (drawn ^ written).is_empty():
            found.append(f"layer {key}: regions differ")
        if written.count() != len(polygons[key]):
            found.append(f"layer {key}: {written.count()} boundaries, {len(polygons[key])} polygons drawn")
        if written.merged().count() != drawn.merged().count():
            found.append(f"layer {key}: {written.merged().count()} merged polygons, "
                         f"{drawn.merged().count()} drawn")

    if Counter(gds_labels) != Counter(labels):
        found.append(f"labels {sorted(gds_labels)} in GDS, {sorted(labels)} drawn")
    return found


def draw(run_edtree, tmp_path, cell, *options):
    run_edtree("gds", *options, "--out", tmp_path, cell, check=True)
    shapes = run_edtree("shapes", *options, cell, check=True).stdout
    return shapes, tmp_path / f"{cell}.gds"


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

def test_sizing_folder_has_cells():
    assert CELLS, "sizing/ holds no cell"


@pytest.mark.parametrize("cell", CELLS)
def test_gds_reads_back_as_drawn(run_edtree, tmp_path, cell):
    shapes, gds = draw(run_edtree, tmp_path, cell)
    assert differences(cell, shapes, gds) == []


def test_hand_made_inverter_reads_back(run_edtree, tmp_path):
    shapes, gds = draw(run_edtree, tmp_path, "test_inv_1", "--sizing", CASES)
    labels = read_shapes(shapes)[2]
    assert {label[1] for label in labels} == {"A", "Y", "VDD", "VSS"}
    assert differences("test_inv_1", shapes, gds) == []


# ----------------------------------------------------------------------------
# Checks that must fail
# ----------------------------------------------------------------------------

@pytest.fixture
def inverter(run_edtree, tmp_path):
    return draw(run_edtree, tmp_path, "test_inv_1", "--sizing", CASES)


def shifted_first_polygon(shapes, step):
    lines = shapes.splitlines()
    at = next(n for n, line in enumerate(lines) if line.startswith("polygon"))
    fields = lines[at].split()
    points = [f"{int(x) + step},{y}" for x, y in (field.split(",") for field in fields[2:])]
    lines[at] = " ".join(fields[:2] + points)
    return "\n".join(lines)


def moved_label(shapes, text, step):
    lines = []
    for line in shapes.splitlines():
        fields = line.split()
        if fields[0] == "label" and fields[2] == text:
            x, y = fields[3].split(",")
            line = f"label {fields[1]} {text} {int(x) + step},{y}"
        lines.append(line)
    return "\n".join(lines)


def test_polygon_one_grid_step_off_is_caught(inverter):
    shapes, gds = inverter
    found = differences("test_inv_1", shifted_first_polygon(shapes, 5), gds)
    assert any("regions differ" in line for line in found)


def test_dropped_polygon_is_caught(inverter):
    shapes, gds = inverter
    lines = shapes.splitlines()
    lines.remove(next(line for line in lines if line.startswith("polygon 6/0")))
    found = differences("test_inv_1", "\n".join(lines), gds)
    assert any("merged polygons" in line for line in found)


def test_duplicated_polygon_is_caught(inverter):
    shapes, gds = inverter
    first = next(line for line in shapes.splitlines() if line.startswith("polygon"))
    found = differences("test_inv_1", "\n".join(shapes.splitlines() + [first]), gds)
    assert any("boundaries" in line for line in found)


def test_moved_label_is_caught(inverter):
    shapes, gds = inverter
    found = differences("test_inv_1", moved_label(shapes, "A", 5), gds)
    assert any(line.startswith("labels") for line in found)


def test_missing_layer_is_caught(inverter):
    shapes, gds = inverter
    dropped = "\n".join(line for line in shapes.splitlines() if not line.startswith("polygon 189/4"))
    found = differences("test_inv_1", dropped, gds)
    assert any(line.startswith("layers") for line in found)


def test_wrong_cell_name_is_caught(inverter):
    shapes, gds = inverter
    found = differences("test_inv_2", shapes.replace("cell test_inv_1", "cell test_inv_2"), gds)
    assert any(line.startswith("top cells") for line in found)


def test_other_dbu_is_caught(inverter, tmp_path):
    shapes, gds = inverter
    layout = kdb.Layout()
    layout.read(str(gds))
    layout.dbu = 0.0005
    halved = tmp_path / "halved.gds"
    layout.write(str(halved))
    assert differences("test_inv_1", shapes, halved) == ["dbu 0.0005, not 0.001"]


def test_garbled_shapes_line_is_refused(inverter):
    shapes, gds = inverter
    garbled = "\n".join(shapes.splitlines() + ["polygon 8/0 1,2 3"])
    with pytest.raises(ShapesError, match="1,2 3"):
        differences("test_inv_1", garbled, gds)
