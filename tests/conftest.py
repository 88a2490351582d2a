# ============================================================================
# conftest.py : shared fixtures for the edtree tests
# ============================================================================
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
EXTRACT = ("edtree_dlat_1", "edtree_sel_1", "edtree_dff_1", "edtree_td1_1", "edtree_dcd_1",
           "sg13g2_mux2_1", "sg13g2_dlhq_1", "sg13g2_dfrbp_1")


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def pdk_root():
    value = os.environ.get("PDK_ROOT", "")
    kit = Path(value) / "ihp-sg13g2"
    if not value or not kit.is_dir():
        pytest.fail("PDK_ROOT must name a folder holding ihp-sg13g2")
    return Path(value)


@pytest.fixture(scope="session")
def edtree():
    binary = ROOT / "build" / "cmake" / "edtree"
    if not binary.is_file():
        pytest.fail(f"{binary} is missing; run make first")
    return binary


@pytest.fixture
def run_edtree(edtree):
    def run(*args, cwd=ROOT, check=False):
        result = subprocess.run([str(edtree), *map(str, args)], cwd=cwd,
                                capture_output=True, text=True)
        if check and result.returncode != 0:
            pytest.fail(f"edtree {' '.join(map(str, args))} failed:\n{result.stderr}")
        return result
    return run


@pytest.fixture(scope="session")
def icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")


@pytest.fixture
def workspace(tmp_path):
    """A copy of the sources that edtree reads, for tests that change them."""
    for folder in ("sizing", "rules"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


@pytest.fixture(scope="session")
def extracted(pdk_root):
    """Our cells as make extracted them for the characteriser, and their kit
    counterparts extracted once here."""
    folder = ROOT / "build" / "extracted"
    for cell in EXTRACT:
        if cell.startswith("edtree_"):
            gds, netlist = ROOT / "build" / "gds" / f"{cell}.gds", folder / f"{cell}.spice"
            if not gds.is_file():
                pytest.fail(f"{gds} is missing; run make views first")
            if not netlist.is_file() or netlist.stat().st_mtime < gds.stat().st_mtime:
                pytest.fail(f"{netlist} is missing or older than its layout; run make liberty first")
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")

    kit = [cell for cell in EXTRACT if not cell.startswith("edtree_")]
    result = subprocess.run(["signoff", "extract", "signoff/edtree.toml", *kit],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"signoff extract failed:\n{result.stdout}{result.stderr}")
    return folder


# Each kit DRC run costs about 20 s however small its layout, so the drawn
# test cases share one run.
DRC_CASES = ("test_tie_1", "test_shield_1", "test_stub_1")


@pytest.fixture(scope="session")
def cases_under_kit_drc(pdk_root, edtree, tmp_path_factory):
    """Markers of one kit DRC run over the drawn cases, and each case's window."""
    from test_rulecases import read_markers
    from test_ties import DRC, SLIVER, kit_tool, tapped_together

    folder = tmp_path_factory.mktemp("cases_drc")
    sizing = folder / "sizing"
    sizing.mkdir()
    for cell in DRC_CASES:
        (sizing / f"{cell}.toml").write_text((ROOT / "tests" / "cases" / f"{cell}.toml").read_text())
        result = subprocess.run([str(edtree), "gds", "--sizing", str(sizing), "--out",
                                 str(folder / "out"), cell], capture_output=True, text=True)
        if result.returncode != 0:
            pytest.fail(f"edtree gds refused {cell}:\n{result.stderr}")
    gds = folder / "drc.gds"
    top, windows = tapped_together(pdk_root, [(folder / "out" / f"{cell}.gds", cell)
                                              for cell in DRC_CASES], gds, sliver=SLIVER)
    run_dir = folder / "drc"
    result, output = kit_tool(pdk_root, DRC, f"--path={gds}", f"--topcell={top}",
                              f"--run_dir={run_dir}", "--no_density", "--mp=1")
    if result.returncode not in (0, 1):
        pytest.fail(f"run_drc.py exited {result.returncode}:\n{output[-4000:]}")
    databases = sorted(run_dir.glob("*.lyrdb"))
    if len(databases) != 1:
        pytest.fail(f"expected one result database in {run_dir}, found {len(databases)}")
    return read_markers(databases[0], top_cell=top), windows


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

class PendingError(Exception):
    """A row of signoff/pending that cannot be read."""


def read_pending(text):
    """Key to reason of every row; comments and blank lines are passed over."""
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2 or fields[0].count(":") < 1:
            raise PendingError(f"signoff/pending:{number}: expected KEY and a reason: {line!r}")
        if fields[0] in rows:
            raise PendingError(f"signoff/pending:{number}: {fields[0]} is listed twice")
        rows[fields[0]] = fields[1].strip()
    return rows


def judge(rows, key, failure):
    """Fails an unlisted miss, reports a listed one as expected, and fails a
    listed row whose figure is met, so that its row is removed."""
    if key in rows and failure is None:
        pytest.fail(f"{key} is met now; remove its row from signoff/pending")
    if key in rows:
        pytest.xfail(f"listed miss {key}: {failure}")
    if failure is not None:
        pytest.fail(failure)


@pytest.fixture(scope="session")
def pending():
    if not PENDING.is_file():
        pytest.fail(f"{PENDING} is missing")
    try:
        rows = read_pending(PENDING.read_text())
    except PendingError as error:
        pytest.fail(str(error))
    return lambda key, failure: judge(rows, key, failure)
