# ============================================================================
# test_char.py : edtree char against a second simulation, and its refusals
# ============================================================================
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import kit_compare as bench    # noqa: E402

CELL   = "edtree_sel_1"
CORNER = bench.CORNERS["tt"]
SLEW   = 0.0966e-9
LOAD   = 0.0234e-12
JOBS   = min(4, os.cpu_count() or 1)
PS     = 1e-12

# At this point A to Y rises in about 191 ps and falls in about 210 ps, and
# YN the other way round, so the 2 ps or 2 % allowed catch a swapped edge
# as well as a factor of 2.
TOLERANCE_PS  = 2.0
TOLERANCE_PCT = 2.0

# Recorded comparison at tt, slew 96.6 ps, load 23.4 fF, slowest side state
# of each edge of A, on the netlist extracted from the layout of the
# branch on which the characteriser was written, in ps:
#
#   edge   second simulation            edtree char
#          crossing   Y own  YN own     crossing   Y own  YN own
#   rise     197.83  190.55  203.74       197.89  190.61  203.81
#   fall     199.36  210.33  185.75       199.44  210.42  185.82


# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------

def second_deck(netlist, ports, rising, b_level, pdk_root):
    """A to Y and YN of the selector with S high, written apart from edtree
    char: sources defined in place, ngspice's own measurements, its default
    integration with a 2 ps step limit."""
    vdd   = CORNER.vdd
    ramp  = SLEW / 0.6
    start = 0.2e-9
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    models = Path(pdk_root) / bench.KIT_NGSPICE / "models" / "cornerMOSlv.lib"
    levels = {"b": b_level * vdd, "bn": (1 - b_level) * vdd, "s": vdd, "sn": 0.0}
    lines = [
        f"* second simulation of {CELL}, A {'rise' if rising else 'fall'}, B={b_level}",
        f".lib {models} {CORNER.section}",
        f".include {Path(netlist).resolve()}",
        f".temp {CORNER.temp}",
        ".options reltol=1e-4",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"va a 0 pwl(0 {low} {start:.6e} {low} {start + ramp:.6e} {high})",
        f"van an 0 pwl(0 {high} {start:.6e} {high} {start + ramp:.6e} {low})",
    ]
    lines += [f"v{pin} {pin} 0 {level}" for pin, level in levels.items()]
    lines += [
        f"x1 {' '.join(port.lower() for port in ports)} {CELL}",
        f"cy y 0 {LOAD:.4e}",
        f"cyn yn 0 {LOAD:.4e}",
        ".tran 1p 2.5n 0 2p",
        ".meas tran tin when v(a)=v(an) cross=1",
        ".meas tran tout when v(y)=v(yn) cross=last",
        f".meas tran ta when v(a)={vdd / 2} cross=1",
        f".meas tran ty when v(y)={vdd / 2} cross=last",
        f".meas tran tyn when v(yn)={vdd / 2} cross=last",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_second(job):
    folder, text, spiceinit = job
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"^\s*error", log, re.I | re.M), log
    values = {}
    for name in ("tin", "tout", "ta", "ty", "tyn"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
        assert match, f"{name} missing from the log of {folder}:\n{log}"
        values[name] = float(match.group(1))
    return values


@pytest.fixture(scope="module")
def second(extracted, pdk_root, tmp_path_factory):
    """Slowest side state of each edge: crossing delay and both legs' own delays, in ps."""
    work      = tmp_path_factory.mktemp("second")
    netlist   = extracted / f"{CELL}.spice"
    ports     = bench.read_ports(netlist, CELL)
    spiceinit = bench.spiceinit(pdk_root)
    jobs = [(work / f"{edge}_{b_level}", second_deck(netlist, ports, edge == "rise", b_level, pdk_root),
             spiceinit)
            for edge in ("rise", "fall") for b_level in (0, 1)]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        runs = list(pool.map(run_second, jobs))

    figures = {}
    for (folder, _, _), values in zip(jobs, runs):
        edge = folder.name.split("_")[0]
        delays = {"crossing": values["tout"] - values["tin"],
                  "positive": values["ty"] - values["ta"],
                  "negative": values["tyn"] - values["ta"]}
        held = figures.setdefault(edge, {key: float("-inf") for key in delays})
        for key, value in delays.items():
            held[key] = max(held[key], value / PS)
    return figures


# ----------------------------------------------------------------------------
# edtree char
# ----------------------------------------------------------------------------

def char(run_edtree, out, *cells, netlists=ROOT / "build" / "extracted", sizing=ROOT / "sizing",
         lef=ROOT / "views" / "lef"):
    return run_edtree("char", "--corner", "tt", "--jobs", JOBS, "--sizing", sizing, "--netlists", netlists,
                      "--lef", lef, "--out", out, "--work", out / "runs", *cells)


@pytest.fixture(scope="module")
def summary(extracted, edtree, tmp_path_factory):
    out = tmp_path_factory.mktemp("char")
    result = subprocess.run([str(edtree), "char", "--corner", "tt", "--jobs", str(JOBS),
                             "--netlists", str(extracted), "--out", str(out), "--work", str(out / "runs"),
                             CELL], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"edtree char failed:\n{result.stdout}{result.stderr}")
    assert re.search(r"tt: \d+ simulations in \d+ decks", result.stdout), result.stdout
    assert (out / "edtree_typ_1p20V_25C.lib").is_file()
    return read_summary(out / "summary.tt.txt")


def read_summary(path):
    """(cell, from, to, when, edge, slew ns, load pF) to the three delays in ps."""
    rows = {}
    for line in path.read_text().splitlines():
        if line.startswith("#") or line.startswith("cell "):
            continue
        fields = line.split()
        assert len(fields) == 10, f"{path}: unreadable line {line!r}"
        key = tuple(fields[:5]) + (float(fields[5]), float(fields[6]))
        rows[key] = {"crossing": float(fields[7]), "positive": float(fields[8]), "negative": float(fields[9])}
    assert rows, f"{path} holds no delay"
    return rows


def allowed(reference):
    return max(TOLERANCE_PS, abs(reference) * TOLERANCE_PCT / 100)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pair_crossing_delay_matches_a_second_simulation(summary, second, edge):
    key = (CELL, "A", "Y", "-", edge, round(SLEW * 1e9, 4), round(LOAD * 1e12, 4))
    assert key in summary, f"{key} missing from the summary"
    ours, theirs = summary[key], second[edge]
    for name in ("crossing", "positive", "negative"):
        assert abs(ours[name] - theirs[name]) <= allowed(theirs[name]), (
            f"A {edge} {name}: edtree char {ours[name]:.1f} ps, second simulation {theirs[name]:.1f} ps")


def test_crossing_lies_between_the_legs(summary):
    for key, row in summary.items():
        low, high = sorted((row["positive"], row["negative"]))
        assert low - TOLERANCE_PS <= row["crossing"] <= high + TOLERANCE_PS, f"{key}: {row}"


# ----------------------------------------------------------------------------
# Buffer-like pairs
# ----------------------------------------------------------------------------

CASES = ROOT / "tests" / "cases" / "char"


def block(text, head):
    """The group that starts with head, braces included."""
    start = text.index(head)
    depth = 0
    for at in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        if depth == 0:
            return text[start:at + 1]
    raise AssertionError(f"{head} is not closed")


def test_delay_cells_of_schematic_netlists(run_edtree, tmp_path):
    """td1 and the distributor delay cell follow A on Y and its complement
    on YN; their schematic netlists stand in for the layouts."""
    out = tmp_path / "out"
    result = char(run_edtree, out, "test_td1_1", "test_dcd_1", netlists=CASES, sizing=CASES, lef=CASES)
    assert result.returncode == 0, result.stderr
    text = (out / "edtree_typ_1p20V_25C.lib").read_text()
    rows = read_summary(out / "summary.tt.txt")
    for cell in ("test_td1_1", "test_dcd_1"):
        cell_text = block(text, f"cell ({cell})")
        assert cell_text.count("leakage_power ()") == 2
        assert "latch" not in cell_text and "ff (" not in cell_text and "timing_type : setup" not in cell_text
        for pin, sense, function in (("Y", "positive_unate", "A"), ("YN", "negative_unate", "!A")):
            pin_text = block(cell_text, f"pin ({pin})")
            assert f'function : "{function}";' in pin_text
            assert pin_text.count("timing ()") == 1
            assert f"timing_sense : {sense};" in pin_text and 'related_pin : "A";' in pin_text
        for edge in ("rise", "fall"):
            crossing = rows[(cell, "A", "Y", "-", edge, 0.0966, 0.0234)]["crossing"]
            assert 50 < crossing < 1000, f"{cell} {edge}: {crossing} ps"


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_missing_netlist_stops_before_any_run(run_edtree, tmp_path):
    result = char(run_edtree, tmp_path / "out", CELL, netlists=tmp_path / "none")
    assert result.returncode != 0
    assert f"{CELL}.spice" in result.stderr and "signoff extract" in result.stderr
    assert not (tmp_path / "out").exists()


def test_garbled_netlist_stops(run_edtree, tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / f"{CELL}.spice").write_text(f".subckt {CELL} A AN B BN S SN Y YN VDD VSS\nX0 a b\n")
    result = char(run_edtree, tmp_path / "out", CELL, netlists=netlists)
    assert result.returncode != 0
    assert "cut short" in result.stderr


def test_netlist_with_other_ports_stops(run_edtree, tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / f"{CELL}.spice").write_text(f".subckt {CELL} A AN B BN S Y YN VDD VSS\n.ends\n")
    result = char(run_edtree, tmp_path / "out", CELL, netlists=netlists)
    assert result.returncode != 0
    assert "differ from the sizing file" in result.stderr


def test_cell_without_function_stops(run_edtree, workspace, tmp_path, extracted):
    path = workspace / "sizing" / f"{CELL}.toml"
    text = path.read_text()
    path.write_text(text[:text.index("[function]")])
    result = char(run_edtree, tmp_path / "out", CELL, netlists=extracted, sizing=workspace / "sizing")
    assert result.returncode != 0
    assert "function: table missing" in result.stderr


def test_missing_ngspice_stops(edtree, extracted, tmp_path):
    result = subprocess.run([str(edtree), "char", "--corner", "tt", "--netlists", str(extracted),
                             "--out", str(tmp_path / "out"), "--work", str(tmp_path / "runs"), CELL],
                            cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, PATH=str(tmp_path)))
    assert result.returncode != 0
    assert "ngspice is not on PATH" in result.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("options, words", [
    (["--jobs", "0"], "--jobs needs a whole number"),
    (["--jobs", "two"], "--jobs needs a whole number"),
    (["--corner", "ff"], "unknown corner ff"),
])
def test_bad_options_are_refused(run_edtree, options, words):
    result = run_edtree("char", *options, CELL)
    assert result.returncode == 2
    assert words in result.stderr
