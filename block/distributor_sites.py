#!/usr/bin/env python3
# ============================================================================
# distributor_sites.py : distributor placement of the routed block
# ============================================================================
"""Reads the distributor's instances from a block database with OpenROAD and
requires the three paths on mirrored rows with their columns alike."""
import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

class SiteError(Exception):
    pass


PLACER = Path(__file__).resolve().parent / "place_distributor.tcl"
TABLE  = re.compile(r"^set paths \{\n(.*?)^\}", re.S | re.M)
ROW    = re.compile(r"^\s*(ck\d)\s+\{([^{}]*)\}\s*$")


def read_paths(placer=PLACER):
    """Path rows of the placement step, columns from left to right."""
    match = TABLE.search(Path(placer).read_text())
    if not match:
        raise SiteError(f"{placer} has no paths table")
    paths = {}
    for line in match[1].splitlines():
        row = ROW.match(line)
        if not row:
            raise SiteError(f"{placer}: unread row of the paths table: {line.strip()}")
        paths[row[1]] = [None if name == "-" else name for name in row[2].split()]
    if sorted(paths) != ["ck1", "ck2", "ck3"] or len({len(cells) for cells in paths.values()}) != 1:
        raise SiteError(f"{placer}: the paths table needs rows ck1, ck2 and ck3 of one length")
    return paths


READER = """
read_db {odb}
foreach inst [[ord::get_db_block] getInsts] {{
  if {{ [string match dccd_* [$inst getName]] && ![string match dccd_load* [$inst getName]] }} {{
    set box [$inst getBBox]
    puts "site [$inst getName] [$box xMin] [$box yMin] [$inst getOrient] [$inst getPlacementStatus]"
  }}
}}
"""


def read_sites(odb):
    """Instance name to (x, y, orientation, status) in database units."""
    if not Path(odb).is_file():
        raise SiteError(f"{odb} is missing; run make block")
    with tempfile.NamedTemporaryFile("w", suffix=".tcl") as script:
        script.write(READER.format(odb=odb))
        script.flush()
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", script.name],
                                capture_output=True, text=True)
    if result.returncode != 0:
        raise SiteError(f"openroad could not read {odb}:\n{result.stderr[-2000:]}")
    sites = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[:1] != ["site"]:
            continue
        if len(fields) != 6:
            raise SiteError(f"unread line from openroad: {line}")
        sites[fields[1]] = (int(fields[2]), int(fields[3]), fields[4], fields[5])
    return sites


def check_sites(sites, paths):
    """Faults of the distributor group, one string each."""
    faults = []
    listed = {name for cells in paths.values() for name in cells if name}
    for name in sorted(set(sites) - listed):
        faults.append(f"{name} is a distributor instance with no column")
    for name in sorted(listed - set(sites)):
        faults.append(f"{name} is not in the block")
    if faults:
        return faults

    # Rows and their mirror about the CK2 row
    rows = {path: {sites[name][1] for name in cells if name} for path, cells in paths.items()}
    for path, ys in rows.items():
        if len(ys) != 1:
            faults.append(f"the {path} path spans rows at {sorted(ys)}")
    if faults:
        return faults
    y1, y2, y3 = (rows[path].pop() for path in ("ck1", "ck2", "ck3"))
    if y2 - y1 != y3 - y2 or y2 - y1 <= 0:
        faults.append(f"the ck1 and ck3 rows ({y1}, {y3}) are not mirrored about the ck2 row ({y2})")

    # Columns, orientation and status
    for column in range(len(paths["ck1"])):
        xs = {sites[cells[column]][0] for cells in paths.values() if cells[column]}
        if len(xs) != 1:
            faults.append(f"column {column} starts at {sorted(xs)}")
    orients = {sites[name][2] for name in listed}
    if len(orients) != 1:
        faults.append(f"the distributor rows have orientations {sorted(orients)}")
    for name in sorted(listed):
        if sites[name][3] not in ("FIRM", "LOCKED", "COVER"):
            faults.append(f"{name} is {sites[name][3]}, not fixed")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("odb")
    args = parser.parse_args(argv)
    try:
        paths = read_paths()
        sites = read_sites(args.odb)
    except SiteError as error:
        print(f"distributor_sites: {error}", file=sys.stderr)
        return 2
    faults = check_sites(sites, paths)
    for fault in faults:
        print(f"distributor_sites: {fault}")
    if not faults:
        print(f"distributor_sites: {len(sites)} instances on mirrored rows with aligned columns")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
