# ============================================================================
# test_block_placement.py : distributor sites of the routed block
# ============================================================================
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "block"))
import distributor_sites as sites_check  # noqa: E402

ODB   = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "edtree_ser16" / "base" / "6_final.odb"
PATHS = sites_check.read_paths()
PITCH = 7560


def placed(shift=None):
    """Sites as place_distributor.tcl gives them: rows two apart, 30 um columns."""
    sites = {}
    for row, (path, cells) in enumerate(sorted(PATHS.items())):
        for column, name in enumerate(cells):
            if name:
                sites[name] = [column * 30000, 49140 + row * PITCH, "R0", "FIRM"]
    for name, index, value in shift or []:
        sites[name][index] = value
    return {name: tuple(site) for name, site in sites.items()}


def test_routed_block_has_the_distributor_on_mirrored_rows():
    assert sites_check.main([str(ODB)]) == 0


def test_mirrored_aligned_and_fixed_sites_pass():
    assert sites_check.check_sites(placed(), PATHS) == []


@pytest.mark.parametrize("shift, fault", [
    ([("dccd_buf3", 0, 30000 + 480)], "column 1 starts"),
    ([("dccd_buf1", 0, 30000 - 480)], "column 1 starts"),
    ([("dccd_b3_div", 2, "MX")], "orientations"),
    ([("dccd_a23_div", 3, "PLACED")], "not fixed"),
])
def test_one_moved_cell_fails(shift, fault):
    faults = sites_check.check_sites(placed(shift), PATHS)
    assert any(fault in text for text in faults), faults


@pytest.mark.parametrize("path, offset", [("ck1", -PITCH), ("ck3", PITCH)])
def test_rows_not_mirrored_about_ck2_fail_in_either_direction(path, offset):
    sites = placed()
    for name in PATHS[path]:
        if name:
            x, y, orient, status = sites[name]
            sites[name] = (x, y + offset, orient, status)
    faults = sites_check.check_sites(sites, PATHS)
    assert any("not mirrored" in text for text in faults), faults


def test_unlisted_and_missing_instances_fail():
    sites = placed()
    sites["dccd_extra_buf"] = (0, 49140, "R0", "PLACED")
    del sites["dccd_buf2"]
    faults = sites_check.check_sites(sites, PATHS)
    assert "dccd_extra_buf is a distributor instance with no column" in faults
    assert "dccd_buf2 is not in the block" in faults


def test_missing_database_fails(tmp_path):
    assert sites_check.main([str(tmp_path / "absent.odb")]) == 2


def test_garbled_paths_table_fails(tmp_path):
    placer = tmp_path / "place_distributor.tcl"
    placer.write_text("set paths {\n  ck1 {a b}\n  ck2 {c\n}\n")
    with pytest.raises(sites_check.SiteError, match="unread row"):
        sites_check.read_paths(placer)
