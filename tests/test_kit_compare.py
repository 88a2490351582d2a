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
from test_delay_benches import crossing  # noqa: E402

CASES    = ROOT / "tests" / "cases" / "kit_compare"
KIT_LIB  = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_SLEW = 0.040
KIT_LOAD = 0.005

# The kit's A1 to X delays at 40 ps and 5 fF are 96 ps rising and 119 ps
# falling, 19 % of the larger apart, so 9 %, under half of that, fails a
# swapped edge even when the bench is honestly 9 % off.
LIBERTY_TOLERANCE = 0.09

# The transient reading interpolates the same time points as .meas, so the
# two agree to well under 0.1 ps. Legs or edges more than twice this apart
# cannot pass for each other.
READING_TOLERANCE_PS = 0.5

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


def event(arc, output, step, delay_ps, slew_ps=30.0):
    """One measured edge; an output named ...N is a complement leg."""
    arc_class, arc_edge = arc.split()
    edge = bench.opposite(arc_edge) if output.endswith("N") else arc_edge
    return bench.Event(arc_class, arc_edge, output, edge, step, delay_ps * PS, slew_ps * PS)


SEL_LEGS = bench.CELLS["edtree_sel_1"].outputs
MUX_LEGS = bench.CELLS["sg13g2_mux2_1"].outputs
DFF_LEGS = bench.CELLS["edtree_dff_1"].outputs
KIT_LEGS = bench.CELLS["sg13g2_dfrbp_1"].outputs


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


TWO_LEGS = """
  Measurements for Transient Analysis

d5_q                =  9.994012e-11 targ=  5.133274e-09 trig=  5.033334e-09
t5_q                =  3.634760e-11 targ=  5.146861e-09 trig=  5.110513e-09
d5_qn               =  1.201604e-10 targ=  5.153494e-09 trig=  5.033334e-09
t5_qn               =  3.431778e-11 targ=  5.170040e-09 trig=  5.135722e-09
"""
TWO_LEGS_EXPECTED = ("d5_q", "t5_q", "d5_qn", "t5_qn")


def test_log_read_both_legs():
    values = bench.parse_log(TWO_LEGS, 0, TWO_LEGS_EXPECTED, "case.sp")
    assert values["d5_qn"] == pytest.approx(120.1604 * PS, rel=1e-9)
    assert values["t5_qn"] == pytest.approx(34.31778 * PS, rel=1e-9)
    assert values["d5_q"] == pytest.approx(99.94012 * PS, rel=1e-9)


@pytest.mark.parametrize("name, old, new, words", [
    ("d5_qn", "1.201604e-10", None,           ["missing"]),
    ("t5_qn", "3.431778e-11", "3.43l778e-11", ["not a number"]),
    ("d5_qn", "1.201604e-10", "nan",          ["not finite"]),
])
def test_log_refuses_bad_complement_leg(name, old, new, words):
    line = f"{name:<20}=  {old}"
    assert TWO_LEGS.count(line) == 1
    text = TWO_LEGS.replace(line, "" if new is None else f"{name:<20}=  {new}")
    with pytest.raises(bench.BenchError) as caught:
        bench.parse_log(text, 0, TWO_LEGS_EXPECTED, "case.sp")
    for word in ["case.sp", name, *words]:
        assert word in str(caught.value)


def test_every_leg_measured_in_deck(tmp_path):
    ports = "D DN CK CKN Q QN VDD VSS".split()
    path = write_netlist(tmp_path, "edtree_dlat_1", ports)
    deck, _, probes = bench.write_deck("edtree_dlat_1", bench.CELLS["edtree_dlat_1"], ports,
                                       path, bench.CORNERS["tt"], tmp_path)
    for probe in probes:
        delay, slew = bench.measure_names(probe)
        assert f".meas tran {delay} " in deck and f".meas tran {slew} " in deck
    assert {probe.output for probe in probes} == {"Q", "QN"}
    slews = [line for line in deck.splitlines() if line.startswith(".meas tran t5_qn ")]
    assert slews == [".meas tran t5_qn trig v(QN) val=0.9600 td=5.000000e-09 fall=1 "
                     "targ v(QN) val=0.2400 td=5.000000e-09 fall=1"]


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
    probe = bench.Probe(1, "A", "rise", "X", "rise", "A1", "rise")
    values = {"d1_x": delay, "t1_x": 30e-12}
    if accepted:
        assert bench.events_of(values, [probe], "case.sp")[0].delay == delay
    else:
        with pytest.raises(bench.BenchError, match="case.sp: delay d1_x"):
            bench.events_of(values, [probe], "case.sp")


# ----------------------------------------------------------------------------
# Worst picking
# ----------------------------------------------------------------------------

def test_leg_takes_slowest_step_in_either_order():
    events = [event("A rise", "Y", 1, 120.0), event("A rise", "Y", 4, 121.0),
              event("A rise", "YN", 1, 131.0), event("A rise", "YN", 4, 130.0)]
    for ordered in (events, events[::-1]):
        legs = bench.arc_legs(ordered, SEL_LEGS)["A rise"]
        assert (legs["Y"].step, legs["YN"].step) == (4, 1)
        assert list(legs) == ["Y", "YN"]


def test_leg_tie_picks_same_step_in_either_order():
    events = [event("S fall", "YN", 6, 130.0), event("S fall", "YN", 9, 130.0),
              event("S fall", "Y", 6, 120.0)]
    picks = {bench.arc_legs(ordered, SEL_LEGS)["S fall"]["YN"]
             for ordered in (events, events[::-1])}
    assert len(picks) == 1


def test_arc_without_complement_leg_refused():
    events = [event("CK rise", "Q", 4, 135.0), event("CK fall", "Q", 7, 160.0),
              event("CK fall", "QN", 7, 110.0)]
    with pytest.raises(bench.BenchError, match="CK rise has no event on QN"):
        bench.arc_legs(events, DFF_LEGS)


def test_leg_with_wrong_edge_refused():
    wrong = bench.Event("CK", "rise", "QN", "rise", 4, 130 * PS, 30 * PS)
    with pytest.raises(bench.BenchError, match="QN gives a rise edge, not fall"):
        bench.arc_legs([event("CK rise", "Q", 4, 135.0), wrong], DFF_LEGS)


def test_foreign_leg_refused():
    with pytest.raises(bench.BenchError, match="Q_N is no output of Q QN"):
        bench.arc_legs([event("CK rise", "Q_N", 4, 135.0)], DFF_LEGS)


@pytest.mark.parametrize("q, qn, later", [
    (135.0, 134.0, "Q"),
    (134.0, 135.0, "QN"),
    (135.0, 135.0, "QN"),
])
def test_later_leg_in_either_order(q, qn, later):
    legs = {"Q": event("CK rise", "Q", 4, q), "QN": event("CK rise", "QN", 4, qn)}
    assert bench.later_leg(legs) == later
    assert bench.later_leg(dict(reversed(legs.items()))) == later


def test_later_leg_of_nothing_refused():
    with pytest.raises(bench.BenchError):
        bench.later_leg({})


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


def compare_both_orders(ours, kit, ours_legs, kit_legs, kit_main):
    results = [bench.compare(bench.arc_legs(ours_order, ours_legs),
                             bench.arc_legs(kit_order, kit_legs), kit_main)
               for ours_order, kit_order in ((ours, kit), (ours[::-1], kit[::-1]))]
    assert results[0] == results[1]
    return results[0]


def test_compare_judges_later_leg():
    ours = [event("A rise", "Y", 1, 150.0), event("A rise", "YN", 1, 140.0),
            event("B fall", "Y", 7, 100.0), event("B fall", "YN", 7, 120.0, slew_ps=41.0)]
    kit = [event("A rise", "X", 1, 140.0), event("B fall", "X", 7, 60.0)]
    result = compare_both_orders(ours, kit, SEL_LEGS, MUX_LEGS, "X")

    late_q, late_qn = result["arcs"]["A rise"], result["arcs"]["B fall"]
    assert (late_q["later_leg"], late_q["ours_ps"]) == ("Y", pytest.approx(150.0))
    assert (late_qn["later_leg"], late_qn["ours_ps"]) == ("YN", pytest.approx(120.0))
    assert late_qn["ours_legs"]["Y"] == {"edge": "fall", "delay_ps": pytest.approx(100.0),
                                         "slew_ps": pytest.approx(30.0), "step": 7}
    assert late_qn["ours_legs"]["YN"] == {"edge": "rise", "delay_ps": pytest.approx(120.0),
                                          "slew_ps": pytest.approx(41.0), "step": 7}
    assert result["worst"] == {"arc": "A rise", "leg": "Y", "ours_ps": pytest.approx(150.0),
                               "kit_ps": pytest.approx(140.0), "ratio": pytest.approx(150 / 140),
                               "holds": False}
    assert result["largest_ratio"] == {"arc": "B fall", "ratio": pytest.approx(2.0)}


def test_worst_arc_follows_late_complement_leg():
    ours = [event("CK rise", "Q", 4, 130.0), event("CK rise", "QN", 4, 170.0),
            event("CK fall", "Q", 7, 160.0), event("CK fall", "QN", 7, 100.0)]
    kit = [event("CK rise", "Q", 4, 165.0), event("CK rise", "Q_N", 4, 150.0),
           event("CK fall", "Q", 7, 180.0), event("CK fall", "Q_N", 7, 150.0)]
    result = compare_both_orders(ours, kit, DFF_LEGS, KIT_LEGS, "Q")
    assert (result["worst"]["arc"], result["worst"]["leg"]) == ("CK rise", "QN")
    assert result["worst"]["ours_ps"] == pytest.approx(170.0)
    assert not result["worst"]["holds"]


def test_kit_judged_on_true_output_only():
    ours = [event("CK rise", "Q", 4, 150.0), event("CK rise", "QN", 4, 140.0)]
    kit = [event("CK rise", "Q", 4, 145.0, slew_ps=32.0),
           event("CK rise", "Q_N", 4, 160.0, slew_ps=48.0)]
    result = compare_both_orders(ours, kit, DFF_LEGS, KIT_LEGS, "Q")
    row = result["arcs"]["CK rise"]
    assert (row["kit_leg"], row["kit_ps"]) == ("Q", pytest.approx(145.0))
    assert row["kit_legs"]["Q_N"] == {"edge": "fall", "delay_ps": pytest.approx(160.0),
                                      "slew_ps": pytest.approx(48.0), "step": 4}
    assert not result["worst"]["holds"]


@pytest.mark.parametrize("qn, holds", [
    (100.0, True),
    (100.0 * (1 + 1e-9), False),
])
def test_later_leg_at_and_past_kit(qn, holds):
    ours = [event("D rise", "Q", 1, 90.0), event("D rise", "QN", 1, qn)]
    kit = [event("D rise", "Q", 1, 100.0)]
    result = compare_both_orders(ours, kit, DFF_LEGS, {"Q": True}, "Q")
    assert result["worst"]["leg"] == "QN"
    assert result["worst"]["holds"] is holds


def test_compare_refuses_unmatched_arcs():
    ours = bench.arc_legs([event("A rise", "Y", 1, 150.0), event("A rise", "YN", 1, 150.0)],
                          SEL_LEGS)
    kit = bench.arc_legs([event("A fall", "X", 2, 140.0)], MUX_LEGS)
    with pytest.raises(bench.BenchError, match="arcs differ"):
        bench.compare(ours, kit, "X")


def test_compare_refuses_kit_without_true_output():
    ours = bench.arc_legs([event("A rise", "Y", 1, 150.0), event("A rise", "YN", 1, 150.0)],
                          SEL_LEGS)
    kit = {"A rise": {"XN": event("A rise", "XN", 1, 140.0)}}
    with pytest.raises(bench.BenchError, match="no kit event on X"):
        bench.compare(ours, kit, "X")


def test_true_output_of_every_cell():
    assert {cell: binding.main for cell, binding in bench.CELLS.items()} == {
        "edtree_sel_1": "Y", "sg13g2_mux2_1": "X", "edtree_dlat_1": "Q",
        "sg13g2_dlhq_1": "Q", "edtree_dff_1": "Q", "sg13g2_dfrbp_1": "Q"}
    with pytest.raises(bench.BenchError, match="2 true outputs"):
        bench.Binding(bench.LATCH, {}, {"Q": True, "QN": True}).main


@pytest.mark.parametrize("jobs, workers, count", [(6, 2, 2), (1, 2, 1), (12, 20, 8)])
def test_worker_count(jobs, workers, count):
    assert bench.worker_count(jobs, workers) == count


def test_worker_count_of_zero_refused():
    with pytest.raises(bench.BenchError, match="0 workers"):
        bench.worker_count(6, 0)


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

    heads = [line.split() for line in result.stdout.splitlines()
             if line.strip().startswith("arc ")]
    assert heads == [["arc", "Y", "YN", "kit", "X", "later", "ps", "kit", "ps", "ratio"],
                     ["arc", "Q", "QN", "kit", "Q", "later", "ps", "kit", "ps", "ratio"],
                     ["arc", "Q", "QN", "kit", "Q", "kit", "Q_N", "later", "ps", "kit", "ps",
                      "ratio"]]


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
    assert {(probe.arc_class, probe.arc_edge, probe.output) for probe in probes} == wanted
    for probe in probes:
        flipped = not binding.outputs[probe.output]
        assert probe.edge == (bench.opposite(probe.arc_edge) if flipped else probe.arc_edge)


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
    original = "Event(probe.arc_class, probe.arc_edge, probe.output, probe.edge,"
    planted = ("Event(probe.arc_class, opposite(probe.arc_edge), probe.output, "
               "opposite(probe.edge),")
    assert source.count(original) == 1
    copy = tmp_path / "kit_compare_swapped.py"
    copy.write_text(source.replace(original, planted))
    swapped = load_module(copy, "kit_compare_swapped")

    paths = swapped.netlist_paths(extracted, ["sg13g2_mux2_1"])
    arcs = swapped.run_cells(paths, tmp_path / "runs", ["tt"], pdk_root)[("sg13g2_mux2_1", "tt")]
    measured = {edge: arcs[f"A {edge}"]["X"].delay / PS for edge in ("rise", "fall")}
    assert len(disagreements(measured, kit_delays)) == 2


# ----------------------------------------------------------------------------
# Complement leg against a reading of the transient
# ----------------------------------------------------------------------------

def read_raw(path):
    """Every vector of an ASCII ngspice raw file, by name."""
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:"))
                    .split(":")[1])
        names = [lines[lines.index("Variables:") + 1 + index].split()[1]
                 for index in range(count)]
        first = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        pytest.fail(f"{path}: no raw header: {error}")

    # Each point starts with its index, then one value a line, time first
    numbers = []
    for line in lines[first:]:
        fields = line.split()
        if fields:
            numbers.append(float(fields[-1]))
    if not numbers or len(numbers) % count:
        pytest.fail(f"{path}: {len(numbers)} values do not fill rows of {count}")
    rows = [numbers[start:start + count] for start in range(0, len(numbers), count)]
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def test_complement_leg_against_transient(report, extracted, pdk_root, tmp_path):
    # The selector's A arcs keep their legs and edges far apart, while the
    # balanced latch and flip-flop bring them within a few ps of each other.
    cell, corner, arc = "edtree_sel_1", bench.CORNERS["tt"], "A rise"
    entry = entry_of(report, cell, corner.name)
    row = entry["arcs"][arc]
    leg = row["ours_legs"]["YN"]
    assert leg["edge"] == "fall"

    netlist = extracted / f"{cell}.spice"
    ports = bench.read_ports(netlist, cell)
    deck, _, _ = bench.write_deck(cell, bench.CELLS[cell], ports, netlist, corner, pdk_root)
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(bench.spiceinit(pdk_root) + "set filetype=ascii\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp", "-r", "deck.raw"], cwd=tmp_path,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    vectors = read_raw(tmp_path / "deck.raw")

    times = vectors["time"]
    start, stop = leg["step"] * bench.SLOT, (leg["step"] + 1) * bench.SLOT
    half = [corner.vdd / 2] * len(times)
    rises = crossing(times, vectors["v(a)"], half, start, stop, rising=True)
    falls = crossing(times, vectors["v(yn)"], half, start, stop, rising=False)
    reading = (falls - rises) / PS
    assert abs(leg["delay_ps"] - reading) <= READING_TOLERANCE_PS, (leg, reading)

    # A swapped leg would report Y of this arc, a swapped edge YN of the other
    for name, wrong in (("Y", row["ours_legs"]["Y"]["delay_ps"]),
                        ("YN rising", entry["arcs"]["A fall"]["ours_legs"]["YN"]["delay_ps"])):
        assert abs(wrong - reading) > 2 * READING_TOLERANCE_PS, (name, wrong, reading)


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
        failure = (f"{ours} worst arc {worst['arc']} on {worst['leg']} at {corner}: "
                   f"{worst['ours_ps']:.1f} ps, {kit} {worst['kit_ps']:.1f} ps, "
                   f"ratio {worst['ratio']:.3f}")
    pending(f"kit:{ours}:{corner}", failure)
