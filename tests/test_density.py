# ============================================================================
# test_density.py : density report of the filled routed block
# ============================================================================
import re
import sys
import time
from pathlib import Path

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "block"))
import density  # noqa: E402
from density import DensityError  # noqa: E402

CASES    = ROOT / "tests" / "cases" / "density"
CASE_TOP = "density_case"
CHIP_UM  = 1000.0
PITCH_UM = 25.0

# Hand densities of the case layout in percent. Every layer is a grating of
# full-height strips at a 25 um pitch, so a strip of w um gives 4 w percent,
# globally and in every 800 um window of the deck, whose windows start at
# multiples of 200 um. Metal3 lies just below M3Fil.h's window limit of 25 %
# and far below M3.j's 35 %.
HAND = {
    "Activ":     ((1, 0),   41.3),
    "GatPoly":   ((5, 0),   17.2),
    "Metal1":    ((8, 0),   44.1),
    "Metal2":    ((10, 0),  38.7),
    "Metal3":    ((30, 0),  24.96),
    "Metal4":    ((50, 0),  52.6),
    "Metal5":    ((67, 0),  47.5),
    "TopMetal1": ((126, 0), 29.4),
    "TopMetal2": ((134, 0), 63.8),
    "LBE":       ((157, 0), 0.0),
}
NWELL = (31, 0)


def hand_layout(path, top=CASE_TOP, densities=None):
    """Strips no wider than 16 um, below the 35 um plates of Slt.i, and an
    NWell over the whole chip, which sets the layout extent that the deck
    takes as chip area and counts in no density."""
    import klayout.db

    layout = klayout.db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    cell.shapes(layout.layer(*NWELL)).insert(klayout.db.DBox(0, 0, CHIP_UM, CHIP_UM))
    for name, (layer, percent) in HAND.items():
        width = (densities or {}).get(name, percent) * PITCH_UM / 100.0
        shapes = cell.shapes(layout.layer(*layer))
        for step in range(round(CHIP_UM / PITCH_UM) if width else 0):
            shapes.insert(klayout.db.DBox(step * PITCH_UM, 0, step * PITCH_UM + width, CHIP_UM))
    layout.write(str(path))
    return path


def case_text(name):
    return (CASES / name).read_text()


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def fake_kit(tmp_path, deck):
    """A kit folder whose filler copies the layout and whose run_drc.py is
    the given Python text."""
    tech = tmp_path / "kit" / density.KIT / "libs.tech" / "klayout" / "tech"
    (tech / "scripts").mkdir(parents=True)
    (tech / "drc").mkdir(parents=True)
    (tech / "scripts" / "filler.py").write_text(
        "import pya\npya.CellView.active().layout().write(output_file)\n")
    (tech / "drc" / "run_drc.py").write_text(deck)
    return tmp_path / "kit"


# ----------------------------------------------------------------------------
# Result database and log
# ----------------------------------------------------------------------------

def test_database_without_marker_passes():
    judgement = density.judge(CASES / "pass.lyrdb", CASES / "pass_log.txt", CASE_TOP)
    assert judgement.markers == 0
    assert {line.result for line in judgement.lines} == {"pass"}
    report = density.format_report(judgement, "case.gds", CASE_TOP, 1)
    assert report.endswith("result: pass, no marker\n")


def test_database_with_one_marker_fails():
    judgement = density.judge(CASES / "past.lyrdb", CASES / "past_log.txt", CASE_TOP)
    assert judgement.markers == 1
    failed = [line for line in judgement.lines if line.markers]
    assert [(line.rule, line.markers) for line in failed] == [("M3.j", 1)]
    report = density.format_report(judgement, "case.gds", CASE_TOP, 1)
    assert re.search(r"^M3\.j\s+fail\s+1\s+34\.96\s+min 35\.00\s+Metal3\s+global$", report, re.M)
    assert report.endswith("result: fail, 1 marker in M3.j\n")


def test_every_rule_of_the_deck_has_one_line():
    judgement = density.judge(CASES / "pass.lyrdb", CASES / "pass_log.txt", CASE_TOP)
    rules = [line.rule for line in judgement.lines]
    assert rules == [rule for rule, _, _, _ in density.RULES]
    assert sorted(rules) == sorted(judgement.log.executed)


def test_missing_database_fails(tmp_path):
    with pytest.raises(DensityError, match="no result database"):
        density.judge(tmp_path / "absent.lyrdb", CASES / "pass_log.txt", CASE_TOP)


GARBLED = {
    "truncated": (lambda text: text[:900], "unreadable"),
    "foreign":   (lambda text: "<?xml version='1.0'?><netlist/>", "no KLayout result database"),
    "no items":  (lambda text: text.replace("<items>", "<list>").replace("</items>", "</list>"),
                  "lacks <items>"),
}


@pytest.mark.parametrize("kind", GARBLED)
def test_garbled_database_fails(tmp_path, kind):
    change, message = GARBLED[kind]
    database = written(tmp_path, "garbled.lyrdb", change(case_text("pass.lyrdb")))
    with pytest.raises(DensityError, match=message):
        density.judge(database, CASES / "pass_log.txt", CASE_TOP)


def test_database_of_another_top_cell_fails():
    with pytest.raises(DensityError, match="judges top cell 'density_case'"):
        density.judge(CASES / "pass.lyrdb", CASES / "pass_log.txt", "edtree_ser16")


def test_database_lacking_an_expected_rule_fails(tmp_path):
    text = re.sub(r"\s*<category>\s*<name>Slt\.i_M3</name>.*?</category>", "",
                  case_text("pass.lyrdb"), count=1, flags=re.S)
    database = written(tmp_path, "lacking.lyrdb", text)
    with pytest.raises(DensityError, match="lacks the categories Slt.i_M3"):
        density.judge(database, CASES / "pass_log.txt", CASE_TOP)


def test_marker_of_an_unknown_rule_fails(tmp_path):
    item = ("<item><tags/><category>'X.y'</category><cell>density_case</cell>"
            "<values><value>box: (0,0;1,1)</value></values></item>")
    text = case_text("pass.lyrdb").replace("</items>", item + "</items>")
    database = written(tmp_path, "stray.lyrdb", text)
    judgement = density.judge(database, CASES / "pass_log.txt", CASE_TOP)
    assert judgement.stray == {"X.y": 1}
    assert judgement.markers == 1
    report = density.format_report(judgement, "case.gds", CASE_TOP, 1)
    assert re.search(r"^X\.y\s+fail\s+1\b.*stray$", report, re.M)


def test_log_without_a_rule_fails(tmp_path):
    text = case_text("pass_log.txt")
    assert text.count("Executing rule M2Fil.k\n") == 1
    log = written(tmp_path, "unrun.log", text.replace("Executing rule M2Fil.k\n", ""))
    with pytest.raises(DensityError, match="no run of M2Fil.k"):
        density.judge(CASES / "pass.lyrdb", log, CASE_TOP)


def test_log_of_a_run_that_stopped_fails(tmp_path):
    text = case_text("pass_log.txt")
    log = written(tmp_path, "stopped.log", text[:text.index("Density Report")])
    with pytest.raises(DensityError, match="completion line"):
        density.judge(CASES / "pass.lyrdb", log, CASE_TOP)


# ----------------------------------------------------------------------------
# Runs that cannot be judged
# ----------------------------------------------------------------------------

def test_missing_layout_fails(tmp_path, capsys):
    code = density.main(["--gds", str(tmp_path / "6_final.gds"), "--out", str(tmp_path / "out")])
    assert code == 2
    assert "routed layout" in capsys.readouterr().err
    assert not (tmp_path / "out" / "report.txt").exists()


def test_layout_without_the_top_cell_fails(tmp_path, pdk_root):
    gds = hand_layout(tmp_path / "case.gds", top="other")
    with pytest.raises(DensityError, match="one top cell density_case, not other"):
        density.run(gds, CASE_TOP, tmp_path / "out", 1, pdk_root)


def test_crash_of_the_filler_fails(tmp_path):
    kit = fake_kit(tmp_path, "raise SystemExit(0)\n")
    (kit / density.KIT / density.FILLER).write_text("raise RuntimeError('filler broke')\n")
    gds = hand_layout(tmp_path / "case.gds")
    with pytest.raises(DensityError, match="filler exited 1"):
        density.run(gds, CASE_TOP, tmp_path / "out", 1, kit)


def deck_run(tmp_path, deck, time_out=60):
    run_dir = tmp_path / "out" / "drc"
    run_dir.mkdir(parents=True)
    return density.run_deck(tmp_path / "case.gds", CASE_TOP, run_dir, 1,
                            fake_kit(tmp_path, deck), time_out)


@pytest.mark.parametrize("deck, message", [
    ("raise RuntimeError('deck broke')\n", "broke down"),
    ("import sys\nsys.exit(3)\n", "run_drc.py exited 3"),
])
def test_crash_of_the_deck_fails(tmp_path, deck, message):
    with pytest.raises(DensityError, match=message):
        deck_run(tmp_path, deck)


def test_deck_that_writes_no_database_fails(tmp_path):
    database, log, violated, _ = deck_run(tmp_path, "pass\n")
    assert not violated
    with pytest.raises(DensityError, match="no result database"):
        density.judge(database, log, CASE_TOP)


def test_time_out_ends_the_deck_and_its_children(tmp_path):
    record = tmp_path / "child.pid"
    deck = ("import subprocess\n"
            "child = subprocess.Popen(['sleep', '300'])\n"
            f"open({str(record)!r}, 'w').write(str(child.pid))\n"
            "child.wait()\n")
    with pytest.raises(DensityError, match="took more than 2 s"):
        deck_run(tmp_path, deck, time_out=2)

    # A killed child that nobody reaps stays a zombie
    stat = Path(f"/proc/{record.read_text()}/stat")
    for _ in range(50):
        if not stat.exists() or stat.read_text().split(")")[-1].split()[0] == "Z":
            break
        time.sleep(0.1)
    else:
        pytest.fail("the deck's child outlived the time-out")


# ----------------------------------------------------------------------------
# Hand-calculated densities through the kit's filler and deck
# ----------------------------------------------------------------------------

def test_densities_equal_the_hand_calculation(tmp_path, pdk_root, capsys):
    gds = hand_layout(tmp_path / "case.gds")
    out = tmp_path / "out"
    code = density.main(["--gds", str(gds), "--top", CASE_TOP, "--out", str(out),
                         "--threads", "1"])
    printed = capsys.readouterr()
    assert code == 1, printed.err
    report = (out / "report.txt").read_text()

    assert re.search(r"^chip area  1000000\.00 um2, the layout extent$", report, re.M)
    for name, (_, percent) in HAND.items():
        found = re.search(rf"^{name}\s+([0-9.]+)\s+([0-9.]+)\s+(\S+)$", report, re.M)
        assert found, f"the report has no row for {name}"
        area, measured, fill = float(found[1]), float(found[2]), found[3]
        assert area == pytest.approx(percent / 100 * CHIP_UM ** 2, abs=0.005), name
        assert measured == pytest.approx(percent, abs=0.005), name
        # The kit's filler fills only inside an EdgeSeal ring, which the case lacks
        assert fill in ("0", "-"), name

    # Metal3 just past the window limit of M3Fil.h, and past M3.j
    rows = re.findall(r"^(\S+)\s+(pass|fail)\s+(\d+)\s+(\S+)\s+(-|min \S+|max \S+)\s", report, re.M)
    assert len(rows) == len(density.RULES)
    failed = {rule: (density_text, limit) for rule, result, _, density_text, limit in rows
              if result == "fail"}
    assert failed == {"M3.j": ("24.96", "min 35.00"), "M3Fil.h": ("24.96", "min 25.00")}
    assert all(count == "1" for rule, result, count, _, _ in rows if rule == "M3.j")
    database = out / "drc" / f"{CASE_TOP}_filled_{CASE_TOP}_density.lyrdb"
    _, markers = density.read_database(database, CASE_TOP)
    assert {marker.ratio for marker in markers["M3Fil.h"]} == {24.96}
    assert "density: fill took" in printed.out and "density: deck took" in printed.out


# ----------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------

REPORT     = ROOT / "build" / "density" / "report.txt"
RULE_NAMES = [rule[0] for rule in density.RULES]


def block_rules():
    """Rule to (result, markers, density, limit) from the routed block's report."""
    if not REPORT.is_file():
        pytest.fail(f"{REPORT} is missing; run make density")
    rules = {}
    for line in REPORT.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 5 and fields[0] in RULE_NAMES and fields[1] in ("pass", "fail"):
            limit = " ".join(fields[4:6]) if fields[4] in ("min", "max") else "-"
            rules[fields[0]] = (fields[1], int(fields[2]), fields[3], limit)
    missing = sorted(set(RULE_NAMES) - set(rules))
    if missing:
        pytest.fail(f"{REPORT} lacks the rules {missing}")
    return rules


@pytest.mark.parametrize("rule", RULE_NAMES)
def test_routed_block_density(pending, rule):
    result, markers, density, limit = block_rules()[rule]
    failure = None
    if result != "pass" or markers:
        failure = f"{rule}: {markers} markers at {density} % against {limit} %"
    pending(f"block:density:{rule}", failure)
