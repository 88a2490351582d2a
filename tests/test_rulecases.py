# ============================================================================
# test_rulecases.py : kit DRC on the windows at and past each rule
# ============================================================================
import os
import re
import resource
import subprocess
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import pytest

DRC_SCRIPT   = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
TOP_CELL     = "rulecases"
# One KLayout run per deck; --mp 4 ran each table apart and cost seven times the CPU.
WORKERS      = 1
CPU_BUDGET_S = 60.0
TIME_OUT_S   = 600
CASES        = ("past", "at")

PENDING_KEY  = re.compile(r"^rulecases:([^:\s]+):(past|at)$")
POINT        = re.compile(r"(-?[0-9.]+(?:e[-+]?[0-9]+)?),(-?[0-9.]+(?:e[-+]?[0-9]+)?)")
GEOMETRY     = ("polygon", "box", "edge", "edge-pair", "path")


class RulecaseError(Exception):
    """A manifest, result database or pending list that cannot be read."""


@dataclass(frozen=True)
class Window:
    rule: str
    case: str
    box:  tuple

    @property
    def key(self):
        return f"rulecases:{self.rule}:{self.case}"


@dataclass(frozen=True)
class Marker:
    rule: str
    box:  tuple


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_windows(path):
    windows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        try:
            if len(fields) != 6 or fields[1] not in CASES:
                raise ValueError
            box = tuple(float(value) for value in fields[2:])
        except ValueError:
            raise RulecaseError(f"{path}:{number}: expected 'rule case x0 y0 x1 y1': {line}")
        if box[0] >= box[2] or box[1] >= box[3]:
            raise RulecaseError(f"{path}:{number}: empty window: {line}")
        windows.append(Window(fields[0], fields[1], box))
    return windows


def read_table_rules(path):
    rules = []
    for line in Path(path).read_text().splitlines():
        text = line.split("#", 1)[0].split()
        if text:
            rules.append(text[0])
    return rules


def marker_box(text):
    """Bounding box of one geometric value of a result database, in um."""
    kind, _, shape = text.partition(":")
    kind = kind.strip()
    if kind not in GEOMETRY:
        return None
    points = [(float(x), float(y)) for x, y in POINT.findall(shape)]
    if not points:
        raise RulecaseError(f"marker without coordinates: {text}")
    xs = [point[0] for point in points]
    ys = [point[1] for point in points]
    return (min(xs), min(ys), max(xs), max(ys))


def read_markers(path, top_cell=TOP_CELL):
    """Markers of a KLayout result database; anything unreadable raises."""
    path = Path(path)
    if not path.is_file():
        raise RulecaseError(f"result database missing: {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise RulecaseError(f"result database unreadable: {path}: {error}")
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.find("categories") is None:
        raise RulecaseError(f"result database without categories or items: {path}")

    markers = []
    for item in items.findall("item"):
        category = (item.findtext("category") or "").strip().strip("'")
        cell = (item.findtext("cell") or "").strip()
        if not category:
            raise RulecaseError(f"marker without a rule in {path}")
        if cell.split(":")[0] != top_cell:
            raise RulecaseError(f"{category} marker in cell {cell!r}, not in {top_cell}")
        boxes = [marker_box(value.text or "") for value in item.iter("value")]
        boxes = [box for box in boxes if box is not None]
        if not boxes:
            raise RulecaseError(f"{category} marker without a shape in {path}")
        for box in boxes:
            markers.append(Marker(category, box))
    return markers


def category_names(path):
    root = ElementTree.parse(path).getroot()
    return {name.text.strip().strip("'") for name in root.iter("name") if name.text}


def read_pending(path):
    """Rows of the pending list that name a rule window, with their reasons."""
    path = Path(path)
    if not path.is_file():
        raise RulecaseError(f"{path}: the pending list is missing")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("rulecases:"):
            continue
        fields = re.split(r"\s{2,}", line.strip(), maxsplit=1)
        if len(fields) != 2 or not PENDING_KEY.match(fields[0]):
            raise RulecaseError(f"{path}:{number}: expected 'rulecases:RULE:past|at  reason': {line}")
        rows[fields[0]] = fields[1]
    return rows


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

def inside(box, window):
    return (window[0] <= box[0] and box[2] <= window[2]
            and window[1] <= box[1] and box[3] <= window[3])


def assign(markers, windows):
    """Markers by window key, and markers that lie in no window."""
    assigned = {window.key: [] for window in windows}
    strays = []
    for marker in markers:
        owners = [window for window in windows if inside(marker.box, window.box)]
        if len(owners) == 1:
            assigned[owners[0].key].append(marker)
        else:
            strays.append(marker)
    return assigned, strays


def miss_reason(window, markers):
    """Why a window misses, or None when it behaves."""
    seen = sorted({marker.rule for marker in markers})
    if window.case == "past" and window.rule not in seen:
        if not seen:
            return f"run_drc.py reported no marker {window.rule} one step past the limit"
        return f"run_drc.py reported {', '.join(seen)} but no {window.rule} one step past the limit"
    if window.case == "at" and seen:
        return f"run_drc.py reported {', '.join(seen)} exactly at the limit"
    return None


def judge(windows, assigned, pending):
    """Listed misses, unlisted misses and listed rows that no longer miss."""
    listed, unlisted, stale = {}, {}, []
    keys = {window.key for window in windows}
    for window in windows:
        reason = miss_reason(window, assigned[window.key])
        if reason and window.key in pending:
            listed[window.key] = reason
        elif reason:
            unlisted[window.key] = reason
        elif window.key in pending:
            stale.append(window.key)
    stale += sorted(key for key in pending if key not in keys)
    return listed, unlisted, stale


# ----------------------------------------------------------------------------
# Kit DRC run
# ----------------------------------------------------------------------------

def run_kit_drc(pdk_root, gds, run_dir):
    python = os.environ.get("PYTHON_EXE", "")
    script = Path(pdk_root) / DRC_SCRIPT
    if not python or not Path(python).is_file():
        pytest.fail("PYTHON_EXE must name the Python that runs the kit's run_drc.py")
    if not script.is_file():
        pytest.fail(f"{script} is missing")

    command = [python, str(script), f"--path={gds}", f"--topcell={TOP_CELL}",
               f"--run_dir={run_dir}", "--no_density", f"--mp={WORKERS}"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIME_OUT_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"run_drc.py took more than {TIME_OUT_S} s")
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return result, wall, cpu


def check_drc_exit(result):
    """run_drc.py exits 1 both when it finds markers and when it breaks down."""
    output = result.stdout + result.stderr
    for sign in ("Traceback", "generated an exception", "did not generate"):
        if sign in output:
            pytest.fail(f"run_drc.py broke down ({sign}):\n{output[-4000:]}")
    if result.returncode == 1 and "Violations were detected" in output:
        return
    if result.returncode != 0:
        pytest.fail(f"run_drc.py exited {result.returncode}:\n{output[-4000:]}")


def reported_rules(result):
    match = re.search(r"Violated rules are : \{(.*)\}", result.stdout + result.stderr)
    if not match:
        return set()
    return {name.strip().strip("'") for name in match.group(1).split(",") if name.strip()}


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

def test_rule_windows_under_kit_drc(root, pdk_root, run_edtree, tmp_path):
    prefix = tmp_path / "rulecases"
    table = root / "rules" / "sg13g2.rules"
    run_edtree("rulecases", "--rules", table, "--out", prefix, check=True)
    windows = read_windows(f"{prefix}.windows")

    rules = read_table_rules(table)
    drawn = sorted((window.rule, window.case) for window in windows)
    wanted = sorted((rule, case) for rule in rules for case in CASES)
    assert drawn == wanted, "the manifest must hold both windows of every rule, once"

    run_dir = tmp_path / "drc"
    result, wall, cpu = run_kit_drc(pdk_root, f"{prefix}.gds", run_dir)
    print(f"\nrun_drc.py on {len(windows)} windows: {wall:.1f} s wall, {cpu:.1f} s CPU")
    check_drc_exit(result)

    databases = sorted(run_dir.glob("*.lyrdb"))
    if len(databases) != 1:
        pytest.fail(f"expected one result database in {run_dir}, found {len(databases)}")
    markers = read_markers(databases[0])
    unchecked = sorted(set(rules) - category_names(databases[0]))
    assert not unchecked, f"no deck of the run checks {', '.join(unchecked)}"
    assert reported_rules(result) == {marker.rule for marker in markers}, \
        "run_drc.py's list of violated rules differs from the result database"

    assigned, strays = assign(markers, windows)
    pending = read_pending(root / "signoff" / "pending")
    listed, unlisted, stale = judge(windows, assigned, pending)

    for key, reason in sorted(listed.items()):
        print(f"listed miss  {key}  {reason}")
    for key, reason in sorted(unlisted.items()):
        print(f"new miss     {key}  {reason}")
    for marker in strays:
        print(f"stray marker {marker.rule} at {marker.box}")

    assert not strays, f"{len(strays)} markers lie outside every window"
    assert not unlisted, f"windows miss without a row in signoff/pending: {sorted(unlisted)}"
    assert not stale, f"rows in signoff/pending whose window no longer misses: {stale}"
    assert cpu <= CPU_BUDGET_S, f"run_drc.py took {cpu:.1f} s CPU, over {CPU_BUDGET_S:.0f} s"


WINDOW = Window("Act.a", "past", (0.0, 0.0, 10.0, 10.0))


def test_marker_just_inside_an_edge_is_assigned():
    marker = Marker("Act.a", (9.995, 4.0, 10.0, 5.0))
    assigned, strays = assign([marker], [WINDOW])
    assert assigned[WINDOW.key] == [marker] and not strays


def test_marker_just_outside_an_edge_is_a_stray():
    marker = Marker("Act.a", (10.0, 4.0, 10.005, 5.0))
    assigned, strays = assign([marker], [WINDOW])
    assert assigned[WINDOW.key] == [] and strays == [marker]


def test_past_window_with_another_rule_only_misses():
    reason = miss_reason(WINDOW, [Marker("Gat.d", (1.0, 1.0, 2.0, 2.0))])
    assert reason and "Gat.d" in reason and "no Act.a" in reason


def test_at_window_with_any_marker_misses():
    window = Window("Act.a", "at", WINDOW.box)
    assert miss_reason(window, []) is None
    assert "LU.b" in miss_reason(window, [Marker("LU.b", (1.0, 1.0, 2.0, 2.0))])


def test_pending_rows_excuse_only_real_misses(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("other:check  not ours\n"
                       "rulecases:Act.a:past  run_drc.py reported no marker\n"
                       "rulecases:Act.a:at  run_drc.py reported LU.b\n")
    rows = read_pending(pending)
    windows = [WINDOW, Window("Act.a", "at", (20.0, 0.0, 30.0, 10.0)),
               Window("Act.b", "past", (40.0, 0.0, 50.0, 10.0))]
    assigned = {window.key: [] for window in windows}
    listed, unlisted, stale = judge(windows, assigned, rows)
    assert list(listed) == ["rulecases:Act.a:past"]
    assert list(unlisted) == ["rulecases:Act.b:past"]
    assert stale == ["rulecases:Act.a:at"]


@pytest.mark.parametrize("row", ["rulecases:Act.a:past",
                                 "rulecases:Act.a:past one space only",
                                 "rulecases:Act.a:before  no such case"])
def test_malformed_pending_row_fails(tmp_path, row):
    pending = tmp_path / "pending"
    pending.write_text(row + "\n")
    with pytest.raises(RulecaseError):
        read_pending(pending)


def test_garbled_result_database_fails(tmp_path):
    database = tmp_path / "garbled.lyrdb"
    database.write_text("<report-database><items><item><category>'Act.a'")
    with pytest.raises(RulecaseError):
        read_markers(database)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(RulecaseError):
        read_pending(tmp_path / "pending")


def test_missing_result_database_fails(tmp_path):
    with pytest.raises(RulecaseError):
        read_markers(tmp_path / "absent.lyrdb")


def test_marker_without_shape_fails(tmp_path):
    database = tmp_path / "empty_value.lyrdb"
    database.write_text("<report-database><categories/><items><item>"
                        "<category>'Act.a'</category><cell>rulecases</cell>"
                        "<values><value>float: 0.1</value></values>"
                        "</item></items></report-database>")
    with pytest.raises(RulecaseError):
        read_markers(database)


def test_markers_are_read_from_a_result_database(tmp_path):
    database = tmp_path / "two.lyrdb"
    database.write_text("<report-database><categories/><items>"
                        "<item><category>'M1.b'</category><cell>rulecases</cell><values>"
                        "<value>edge-pair: (1,2;1,3)|(1.175,3;1.175,2)</value></values></item>"
                        "<item><category>'LU.b'</category><cell>rulecases</cell><values>"
                        "<value>polygon: (20,1;20,1.5;20.5,1.5;20.5,1)</value></values></item>"
                        "</items></report-database>")
    markers = read_markers(database)
    assert markers == [Marker("M1.b", (1.0, 2.0, 1.175, 3.0)),
                       Marker("LU.b", (20.0, 1.0, 20.5, 1.5))]
