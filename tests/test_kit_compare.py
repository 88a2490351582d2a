# ============================================================================
# test_kit_compare.py : kit comparison bench, its readers and its gate
# ============================================================================
import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import kit_compare as bench    # noqa: E402
import liberty_table as liberty  # noqa: E402

CASES    = ROOT / "tests" / "cases" / "kit_compare"
KIT_LIB  = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_SLEW = 0.040
KIT_LOAD = 0.005

# The kit's A1 to X delays at 40 ps and 5 fF are 96 ps rising and 119 ps
# falling, 19 % of the larger apart, so 9 %, under half of that, fails a
# swapped edge even when the bench is honestly 9 % off.
LIBERTY_TOLERANCE = 0.09

PS = 1e-12


# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def report(extracted, pdk_root, tmp_path_factory):
    try:
        return bench.run_bench(extracted, tmp_path_factory.mktemp("kit_compare"),
                               pdk_root=pdk_root)
    except bench.BenchError as error:
        pytest.fail(f"kit_compare: {error}")


def entry_of(report, ours, corner):
    entries = [entry for entry in report["pairs"]
               if entry["ours"] == ours and entry["corner"] == corner]
    assert len(entries) == 1, f"{ours} at {corner}: {len(entries)} entries"
    return entries[0]


def load_module(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def event(arc_class, edge, output, step, delay_ps, slew_ps=30.0):
    return bench.Event(arc_class, edge, output, step, delay_ps * PS, slew_ps * PS)


def write_netlist(folder, cell, ports):
    path = folder / f"{cell}.spice"
    path.write_text(f"* {cell}\n.subckt {cell} {' '.join(ports)}\n.ends {cell}\n")
    return path


PORTS = {
    "edtree_sel_1":  "A AN B BN S SN Y YN VDD VSS".split(),
    "sg13g2_mux2_1": "X A0 A1 S VDD VSS".split(),
    "edtree_dlat_1": "D DN CK CKN Q QN VDD VSS".split(),
    "sg13g2_dlhq_1": "Q D GATE VDD VSS".split(),
}


# ----------------------------------------------------------------------------
# ngspice log
# ----------------------------------------------------------------------------

EXPECTED = ("d1_x", "t1_x", "v0_x", "v1_x")


def test_log_read():
    values = bench.parse_log((CASES / "measured.txt").read_text(), 0, EXPECTED, "case.sp")
    assert values == {"d1_x": 9.9502e-11, "t1_x": 3.585676e-11,
                      "v0_x": 5.37078e-08, "v1_x": 1.2}


@pytest.mark.parametrize("case, words", [
    ("garbled.txt",     ["t1_x", "not a number"]),
    ("one_missing.txt", ["t1_x", "missing"]),
    ("failed.txt",      ["d1_x", "failed"]),
    ("failed_quiet.txt", ["d1_x", "failed"]),
    ("twice.txt",       ["d1_x", "twice"]),
])
def test_log_refused(case, words):
    with pytest.raises(bench.BenchError) as caught:
        bench.parse_log((CASES / case).read_text(), 0, EXPECTED, "case.sp")
    for word in ["case.sp", *words]:
        assert word in str(caught.value)


@pytest.mark.parametrize("text", ["", "  \n\n"])
def test_empty_log_refused(text):
    with pytest.raises(bench.BenchError, match="case.sp: empty"):
        bench.parse_log(text, 0, EXPECTED, "case.sp")


def test_exit_code_refused():
    with pytest.raises(bench.BenchError, match="case.sp: ngspice exited with 1"):
        bench.parse_log((CASES / "measured.txt").read_text(), 1, EXPECTED, "case.sp")


# ----------------------------------------------------------------------------
# Limits of a measurement
# ----------------------------------------------------------------------------

def test_level_band():
    vdd = 1.2
    band = bench.LEVEL_BAND * vdd
    outputs = {"Y": True, "YN": False}
    bench.check_levels({"v0_y": vdd - band, "v0_yn": band}, [1], outputs, vdd, "case.sp")
    with pytest.raises(bench.BenchError, match="case.sp: YN"):
        bench.check_levels({"v0_y": vdd - band, "v0_yn": band * 1.001}, [1], outputs, vdd,
                           "case.sp")


@pytest.mark.parametrize("delay, accepted", [
    (1e-15, True),
    ((bench.SLOT - bench.RAMP) * 0.999, True),
    (bench.SLOT - bench.RAMP, False),
    (0.0, False),
    (-1e-12, False),
])
def test_delay_within_step(delay, accepted):
    probe = bench.Probe(1, "A", "X", "rise", "A1", "rise")
    values = {"d1_x": delay, "t1_x": 30e-12}
    if accepted:
        assert bench.events_of(values, [probe], "case.sp")[0].delay == delay
    else:
        with pytest.raises(bench.BenchError, match="case.sp: delay d1_x"):
            bench.events_of(values, [probe], "case.sp")


# ----------------------------------------------------------------------------
# Worst picking
# ----------------------------------------------------------------------------

def test_arc_takes_slowest_event_in_either_order():
    events = [event("A", "rise", "Y", 1, 120.0), event("A", "rise", "YN", 4, 121.0)]
    for ordered in (events, events[::-1]):
        picked = bench.arc_delays(ordered)["A rise"]
        assert (picked.output, picked.step) == ("YN", 4)


def test_arc_tie_picks_same_event_in_either_order():
    events = [event("S", "fall", "Y", 6, 130.0), event("S", "fall", "YN", 9, 130.0)]
    picks = {bench.arc_delays(ordered)["S fall"] for ordered in (events, events[::-1])}
    assert len(picks) == 1


@pytest.mark.parametrize("delays, worst", [
    ({"A rise": 150.0, "B fall": 149.0}, "A rise"),
    ({"A rise": 149.0, "B fall": 150.0}, "B fall"),
    ({"A rise": 150.0, "B fall": 150.0}, "B fall"),
])
def test_slowest_in_either_order(delays, worst):
    assert bench.slowest(delays) == worst
    assert bench.slowest(dict(reversed(delays.items()))) == worst


def test_slowest_of_nothing_refused():
    with pytest.raises(bench.BenchError):
        bench.slowest({})


def test_compare_in_either_order():
    ours = [event("A", "rise", "Y", 1, 150.0), event("B", "fall", "YN", 7, 120.0)]
    kit = [event("A", "rise", "X", 1, 140.0), event("B", "fall", "X", 7, 60.0)]
    results = []
    for ours_order, kit_order in ((ours, kit), (ours[::-1], kit[::-1])):
        result = bench.compare(bench.arc_delays(ours_order), bench.arc_delays(kit_order))
        results.append(result)
    assert results[0] == results[1]

    result = results[0]
    assert result["worst"]["arc"] == "A rise"
    assert result["worst"]["kit_ps"] == pytest.approx(140.0)
    assert not result["worst"]["holds"]
    assert result["largest_ratio"] == {"arc": "B fall", "ratio": pytest.approx(2.0)}


def test_compare_refuses_unmatched_arcs():
    ours = bench.arc_delays([event("A", "rise", "Y", 1, 150.0)])
    kit = bench.arc_delays([event("A", "fall", "X", 2, 140.0)])
    with pytest.raises(bench.BenchError, match="arcs differ"):
        bench.compare(ours, kit)


def test_gate_at_and_past_limit():
    assert bench.gate_holds(100 * PS, 100 * PS)
    assert not bench.gate_holds(100 * PS * (1 + 1e-9), 100 * PS)


# ----------------------------------------------------------------------------
# Netlists and decks
# ----------------------------------------------------------------------------

def test_missing_netlist_named(tmp_path, pdk_root):
    for cell in ("edtree_sel_1", "sg13g2_mux2_1", "edtree_dlat_1"):
        write_netlist(tmp_path, cell, PORTS[cell])
    with pytest.raises(bench.BenchError, match="sg13g2_dlhq_1.spice"):
        bench.run_bench(tmp_path, tmp_path / "runs", pdk_root=pdk_root)
    assert not (tmp_path / "runs").exists()


def test_command_names_missing_netlist(tmp_path):
    result = subprocess.run([sys.executable, "benches/kit_compare.py", "--netlists",
                             str(tmp_path), str(tmp_path / "report.json")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "edtree_sel_1.spice" in result.stderr and "missing" in result.stderr
    assert not (tmp_path / "report.json").exists()


def test_command_prints_netlists_and_writes_report(tmp_path, extracted):
    output = tmp_path / "report.json"
    result = subprocess.run([sys.executable, "benches/kit_compare.py", "--corner", "tt",
                             "--work", str(tmp_path / "runs"), str(output)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for ours, kit in bench.PAIRS:
        for cell in (ours, kit):
            assert f"read build/extracted/{cell}.spice" in result.stdout.splitlines()
    written = json.loads(output.read_text())
    assert [(entry["ours"], entry["corner"]) for entry in written["pairs"]] == [
        ("edtree_sel_1", "tt"), ("edtree_dlat_1", "tt"), ("edtree_dff_1", "tt")]
    assert "worst arc" in result.stdout and "largest ratio" in result.stdout


def test_netlist_without_cell_refused(tmp_path):
    path = write_netlist(tmp_path, "edtree_sel_1", PORTS["edtree_sel_1"])
    with pytest.raises(bench.BenchError, match="no .subckt line for edtree_sel_2"):
        bench.read_ports(path, "edtree_sel_2")


def test_foreign_ports_refused(tmp_path):
    path = write_netlist(tmp_path, "sg13g2_mux2_1", "X A0 A1 S VDD VSS VNB".split())
    with pytest.raises(bench.BenchError, match="VNB"):
        bench.check_ports(bench.read_ports(path, "sg13g2_mux2_1"),
                          bench.CELLS["sg13g2_mux2_1"], path)


def test_deck_follows_netlist_port_order(tmp_path):
    ports = list(reversed(PORTS["edtree_sel_1"]))
    path = write_netlist(tmp_path, "edtree_sel_1", ports)
    deck, _, _ = bench.write_deck("edtree_sel_1", bench.CELLS["edtree_sel_1"],
                                  bench.read_ports(path, "edtree_sel_1"), path,
                                  bench.CORNERS["ss"], tmp_path)
    lines = deck.splitlines()
    assert lines[0].startswith("* kit_compare")
    assert f"xdut {' '.join(ports)} edtree_sel_1" in lines
    assert any(line.startswith(".lib ") and line.endswith(" mos_ss") for line in lines)
    assert ".temp 125" in lines and "vsupply VDD 0 1.08" in lines


def test_ramp_is_40ps_from_20_to_80_percent():
    points = [float(word) for word in bench.pwl([0, 1], 1.2).split()]
    times, volts = points[0::2], points[1::2]
    assert volts == [0.0, 0.0, 1.2]
    assert (times[2] - times[1]) * 0.6 == pytest.approx(40e-12, rel=1e-9)


@pytest.mark.parametrize("cell, classes", [
    ("edtree_sel_1",  "A B S"),
    ("sg13g2_mux2_1", "A B S"),
    ("edtree_dlat_1", "D CK"),
    ("sg13g2_dlhq_1", "D CK"),
    ("edtree_dff_1",  "CK"),
    ("sg13g2_dfrbp_1", "CK"),
])
def test_every_arc_planned_on_every_output(cell, classes):
    binding = bench.CELLS[cell]
    _, probes = bench.plan(binding)
    wanted = {(name, edge, output) for name in classes.split() for edge in ("rise", "fall")
              for output in binding.outputs}
    assert {(probe.arc_class, probe.edge, probe.output) for probe in probes} == wanted


def test_flip_flop_state_unknown_until_first_capture():
    levels, probes = bench.plan(bench.CELLS["edtree_dff_1"])
    assert levels[0] is None
    assert levels[1] == 0
    assert min(probe.step for probe in probes) > 1


def test_flip_flop_data_moves_switch_nothing():
    sequence = bench.FLIP_FLOP.sequence
    _, probes = bench.plan(bench.CELLS["edtree_dff_1"])
    for probe in probes:
        before, after = sequence[probe.step - 1], sequence[probe.step]
        assert (before["CK"], after["CK"], before["D"]) == (0, 1, after["D"])


def test_kit_flip_flop_reset_held_high():
    levels = bench.pin_levels(bench.CELLS["sg13g2_dfrbp_1"])
    assert set(levels["RESET_B"]) == {1}


def test_selector_side_states():
    sequence = bench.SELECTOR.sequence
    _, probes = bench.plan(bench.CELLS["sg13g2_mux2_1"])
    seen = {(probe.arc_class, probe.edge, tuple(sequence[probe.step][name] for name in "AB"))
            for probe in probes}
    for edge in ("rise", "fall"):
        assert {state[1] for arc, e, state in seen if arc == "A" and e == edge} == {0, 1}
        assert {state[0] for arc, e, state in seen if arc == "B" and e == edge} == {0, 1}
    assert {state for arc, e, state in seen if arc == "S"} == {(1, 0), (0, 1)}


# ----------------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def small():
    return liberty.read_library(CASES / "small.lib")


@pytest.mark.parametrize("slew, load, value", [
    (0.01,  0.001,  0.10),
    (0.1,   0.1,    0.90),
    (0.1,   0.001,  0.30),
    (0.055, 0.0055, 0.275),
])
def test_liberty_interpolation(small, slew, load, value):
    table = liberty.timing_table(small, "mux", "X", "A1", "cell_rise")
    assert liberty.interpolate(table, slew, load) == pytest.approx(value)


@pytest.mark.parametrize("slew, load", [(0.1001, 0.01), (0.05, 0.0009), (0.0099, 0.01)])
def test_liberty_no_extrapolation(small, slew, load):
    table = liberty.timing_table(small, "mux", "X", "A1", "cell_rise")
    with pytest.raises(liberty.LibertyError, match="lies outside"):
        liberty.interpolate(table, slew, load)


@pytest.mark.parametrize("cell, pin, related, name, words", [
    ("mux2", "X", "A1", "cell_rise",  "0 cell groups"),
    ("mux",  "Z", "A1", "cell_rise",  "0 pin groups"),
    ("mux",  "X", "S",  "cell_rise",  "0 timing groups"),
    ("mux",  "X", "A1", "cell_fall",  "not 2 by 3"),
    ("mux",  "X", "A1", "fall_power", "0 tables"),
    ("mux",  "X", "A0", "cell_rise",  "template variables"),
])
def test_liberty_table_refused(small, cell, pin, related, name, words):
    with pytest.raises(liberty.LibertyError, match=words):
        liberty.timing_table(small, cell, pin, related, name)


def test_liberty_truncated_refused():
    with pytest.raises(liberty.LibertyError, match="ends inside a group"):
        liberty.read_library(CASES / "truncated.lib")


def test_liberty_missing_refused(tmp_path):
    with pytest.raises(liberty.LibertyError, match="nokit.lib is missing"):
        liberty.read_library(tmp_path / "nokit.lib")


# ----------------------------------------------------------------------------
# Cross-check against the kit's Liberty
# ----------------------------------------------------------------------------

def agrees(measured, reference, tolerance):
    return abs(measured - reference) <= tolerance * reference


def test_agreement_at_and_past_limit():
    assert agrees(109.0, 100.0, 0.09) and agrees(91.0, 100.0, 0.09)
    assert not agrees(109.001, 100.0, 0.09) and not agrees(90.999, 100.0, 0.09)


@pytest.fixture(scope="module")
def kit_delays(pdk_root):
    """The kit's A1 to X delays in ps at the bench's point, from the typical Liberty."""
    library = liberty.read_library(pdk_root / KIT_LIB)
    return {edge: 1000 * liberty.interpolate(
                liberty.timing_table(library, "sg13g2_mux2_1", "X", "A1", f"cell_{edge}"),
                KIT_SLEW, KIT_LOAD)
            for edge in ("rise", "fall")}


def disagreements(bench_delays, kit_delays):
    return [f"A {edge}: bench {bench_delays[edge]:.1f} ps, Liberty {kit_delays[edge]:.1f} ps"
            for edge in ("rise", "fall")
            if not agrees(bench_delays[edge], kit_delays[edge], LIBERTY_TOLERANCE)]


def test_bench_against_kit_liberty(report, kit_delays):
    assert bench.LOAD == pytest.approx(KIT_LOAD * 1e-12)
    assert bench.SLEW == pytest.approx(KIT_SLEW * 1e-9)
    arcs = entry_of(report, "edtree_sel_1", "tt")["arcs"]
    measured = {edge: arcs[f"A {edge}"]["kit_ps"] for edge in ("rise", "fall")}
    assert disagreements(measured, kit_delays) == []


def test_cross_check_catches_swapped_edge(tmp_path, extracted, pdk_root, kit_delays):
    source = (ROOT / "benches" / "kit_compare.py").read_text()
    original = "events.append(Event(probe.arc_class, probe.edge,"
    planted = ('events.append(Event(probe.arc_class, '
               '{"rise": "fall", "fall": "rise"}[probe.edge],')
    assert source.count(original) == 1
    copy = tmp_path / "kit_compare_swapped.py"
    copy.write_text(source.replace(original, planted))
    swapped = load_module(copy, "kit_compare_swapped")

    paths = swapped.netlist_paths(extracted, ["sg13g2_mux2_1"])
    arcs = swapped.run_cells(paths, tmp_path / "runs", ["tt"], pdk_root)[("sg13g2_mux2_1", "tt")]
    measured = {edge: arcs[f"A {edge}"].delay / PS for edge in ("rise", "fall")}
    assert len(disagreements(measured, kit_delays)) == 2


# ----------------------------------------------------------------------------
# Gate: our worst arc against the kit's delay of that arc
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("ours, kit", bench.PAIRS)
def test_worst_arc_no_slower_than_kit(report, pending, ours, kit, corner):
    entry = entry_of(report, ours, corner)
    assert entry["kit"] == kit
    worst = entry["worst"]
    failure = None
    if not bench.gate_holds(worst["ours_ps"], worst["kit_ps"]):
        failure = (f"{ours} worst arc {worst['arc']} at {corner}: {worst['ours_ps']:.1f} ps, "
                   f"{kit} {worst['kit_ps']:.1f} ps, ratio {worst['ratio']:.3f}")
    pending(f"kit:{ours}:{corner}", failure)
