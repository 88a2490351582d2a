# ============================================================================
# conftest.py : shared fixtures for the edtree tests
# ============================================================================
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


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


@pytest.fixture
def workspace(tmp_path):
    """A copy of the sources that edtree reads, for tests that change them."""
    for folder in ("sizing", "rules"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path
