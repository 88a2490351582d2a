# ============================================================================
# test_orientation.py : both rows are oriented for the fewest columns
# ============================================================================
import re

SITE = 0.48


def width_of(run_edtree, root, tmp_path, cell):
    sizing = tmp_path / "sizing"
    sizing.mkdir()
    (sizing / f"{cell}.toml").write_text((root / "tests" / "cases" / f"{cell}.toml").read_text())
    run_edtree("lef", "--sizing", sizing, "--out", tmp_path, cell, check=True)
    size = re.search(r"SIZE\s+([\d.]+)\s+BY", (tmp_path / f"{cell}.lef").read_text())
    assert size, "LEF has no SIZE"
    return float(size.group(1))


def test_breaks_of_both_rows_share_columns(run_edtree, root, tmp_path):
    # Three gate columns and six diffusion columns, three of them the break
    # that both rows share after the first gate, and half a site at each
    # edge. A break of the NMOS row after the second gate would add two.
    columns = 3 + 1 + 3 + 1 + 1
    assert width_of(run_edtree, root, tmp_path, "test_align_1") == round((columns + 1) * SITE, 3)
