# ============================================================================
# test_prbs.py : PRBS run of both serialiser builds and its judgement
# ============================================================================
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "block"))
import prbs  # noqa: E402
from prbs import PrbsError  # noqa: E402

CASES    = ROOT / "tests" / "cases" / "prbs"
SHIFTER  = CASES / "case_shifter.v"
EXPECTED = prbs.reference(prbs.PERIOD)
SHORT    = 2048


def stream_at(latency, tail=prbs.BOUND, lead="x"):
    """A correct stream that starts after latency bits of lead."""
    return lead * latency + EXPECTED + EXPECTED[:tail]


def flipped(text, index):
    return text[:index] + ("1" if text[index] == "0" else "0") + text[index + 1:]


def swap_lanes(text, first, second):
    """The stream with two lanes of every word exchanged."""
    bits = list(text)
    for start in range(0, len(bits) - 15, 16):
        bits[start + first], bits[start + second] = bits[start + second], bits[start + first]
    return "".join(bits)


# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------

def test_reference_period_is_exactly_one_sequence_length():
    bits = prbs.reference(prbs.PERIOD + 16)
    states = {bits[n:n + 16] for n in range(prbs.PERIOD)}
    assert len(states) == prbs.PERIOD
    assert "0" * 16 not in states
    assert bits[prbs.PERIOD:] == bits[:16]


def test_reference_holds_one_more_one_than_zeros():
    assert EXPECTED.count("1") == 32768
    assert EXPECTED.count("0") == 32767


def test_reference_starts_with_the_seed_bit_zero_first():
    assert EXPECTED[:16] == format(prbs.SEED, "016b")[::-1]


@pytest.mark.parametrize("seed", [0, 2 ** 16])
def test_seed_outside_sixteen_bits_is_refused(seed):
    with pytest.raises(PrbsError, match="seed"):
        prbs.reference(16, seed)


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def test_correct_stream_passes():
    result = prbs.judge(stream_at(37))
    assert (result.latency, result.mismatches, result.unknown) == (37, 0, 0)
    assert result.compared == prbs.PERIOD + prbs.BOUND
    assert prbs.failure(result) is None


@pytest.mark.parametrize("index", [40000, prbs.PERIOD - 1])
def test_reference_with_one_flipped_bit_fails(index):
    result = prbs.judge(stream_at(37), flipped(EXPECTED, index))
    assert result.mismatches == 1
    assert f"lane {index % 16}" in prbs.failure(result)


def test_bits_past_one_period_are_compared_too():
    stream = stream_at(37)
    result = prbs.judge(flipped(stream, 37 + prbs.PERIOD + 100))
    assert (result.mismatches, result.first[0][0]) == (1, prbs.PERIOD + 100)


def test_stuck_lane_is_named():
    stream = list(stream_at(37))
    for index in range(37 + 16 * 10 + 5, len(stream), 16):
        stream[index] = "0"
    result = prbs.judge("".join(stream))
    problem = prbs.failure(result)
    assert set(result.slots) == {5}
    assert "by slot 5:" in problem and "slot 5 matches no lane" in problem


def test_flipped_bit_inside_the_window_finds_no_offset():
    with pytest.raises(PrbsError, match="no offset"):
        prbs.judge(stream_at(37), flipped(EXPECTED, 10))


@pytest.mark.parametrize("bad", ["x", "z"])
def test_unknown_bit_fails(bad):
    stream = stream_at(37)
    stream = stream[:37 + 30000] + bad + stream[37 + 30001:]
    result = prbs.judge(stream)
    assert (result.mismatches, result.unknown) == (1, 1)
    assert f"got {bad}" in prbs.failure(result)


def test_empty_stream_fails():
    with pytest.raises(PrbsError, match="no bits"):
        prbs.judge("")


def test_stream_one_bit_short_of_a_period_fails():
    with pytest.raises(PrbsError, match=f"only {prbs.PERIOD - 1} bits"):
        prbs.judge(stream_at(37, tail=0)[:-1])


def test_stream_of_exactly_one_period_passes():
    result = prbs.judge(stream_at(37, tail=0))
    assert (result.compared, result.mismatches) == (prbs.PERIOD, 0)


def test_latency_at_the_last_offset_below_the_bound_is_found():
    assert prbs.judge(stream_at(prbs.BOUND - 1)).latency == prbs.BOUND - 1


def test_latency_at_the_bound_is_refused():
    with pytest.raises(PrbsError, match="no offset"):
        prbs.judge(stream_at(prbs.BOUND))


def test_smallest_matching_offset_is_taken():
    head = EXPECTED[:prbs.WINDOW]
    assert prbs.find_latency("1" * 5 + head + "0" * 30 + head, EXPECTED) == 5
    assert prbs.find_latency("0" * 3 + head + "1" * 30 + head, EXPECTED) == 3


def test_adjacent_lanes_swapped_fail_and_are_named():
    stream = "x" * 20 + swap_lanes(EXPECTED + EXPECTED[:prbs.BOUND], 6, 7)
    with pytest.raises(PrbsError, match="slot 6 carries lane 7, slot 7 carries lane 6"):
        prbs.judge(stream)


def test_repeated_word_fails():
    stream = stream_at(20)
    stream = stream[:20 + 1600] + stream[20 + 1584:]
    result = prbs.judge(stream)
    assert result.mismatches > 1000


def test_missing_output_file_fails(tmp_path):
    with pytest.raises(PrbsError, match="missing"):
        prbs.read_stream(tmp_path / "serial.txt")


def test_garbled_output_file_fails(tmp_path):
    path = tmp_path / "serial.txt"
    path.write_text("0101\n01?1\n")
    with pytest.raises(PrbsError, match="unreadable"):
        prbs.read_stream(path)


def test_output_file_lines_are_joined(tmp_path):
    path = tmp_path / "serial.txt"
    path.write_text("0101\n1X1z\n")
    assert prbs.read_stream(path) == "01011x1z"


# ----------------------------------------------------------------------------
# Bench summary
# ----------------------------------------------------------------------------

def summary(bits=prbs.BITS, rise=0, fall=100, between=0, legs=0):
    return (f"prbs_tb: bits {bits} words 4112 cycles {bits + 40} changes rise {rise} "
            f"fall {fall} between {between} legs {legs}\n")


def test_summary_of_a_good_run_passes():
    prbs.check_summary(summary(), "edtree", prbs.BITS)
    prbs.check_summary(summary(rise=100, fall=0), "kit", prbs.BITS)


@pytest.mark.parametrize("build, moves", [("edtree", {"rise": 1}), ("kit", {"fall": 1}),
                                          ("edtree", {"between": 1}), ("kit", {"between": 1})])
def test_q_moving_at_the_sampling_edge_fails(build, moves):
    counts = {"rise": 100 if build == "kit" else 0, "fall": 100 if build == "edtree" else 0}
    counts.update({"between": 0, **moves})
    with pytest.raises(PrbsError, match="Q moved"):
        prbs.check_summary(summary(**counts), build, prbs.BITS)


def test_negative_leg_that_is_not_the_complement_fails():
    prbs.check_summary(summary(legs=0), "edtree", prbs.BITS)
    with pytest.raises(PrbsError, match="complement"):
        prbs.check_summary(summary(legs=1), "edtree", prbs.BITS)


def test_bench_that_stopped_short_fails():
    with pytest.raises(PrbsError, match=f"{prbs.BITS - 1} of {prbs.BITS}"):
        prbs.check_summary(summary(bits=prbs.BITS - 1), "edtree", prbs.BITS)


def test_missing_summary_fails():
    with pytest.raises(PrbsError, match="no summary"):
        prbs.check_summary("prbs_tb: bits 12\n", "edtree", prbs.BITS)


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

NESTED = """
module stage (CK, CKN, Y);
  input CK, CKN; output Y;
  wire q, qn;
  edtree_dff_1 \\div[0]  (.D(qn), .DN(q), .CK(CK), .CKN(CKN), .Q(q), .QN(qn));
  edtree_dff_1 keep (.D(q), .DN(qn), .CK(CK), .CKN(CKN), .Q(Y), .QN());
endmodule
module top (CK, CKN, Y);
  input CK, CKN; output Y;
  wire a, an, y1;
  // edtree_dff_1 commented (.D(an), .QN(an));
  edtree_dff_1 first (.D( an ), .DN(a), .CK(CK), .CKN(CKN), .Q(a), .QN(an));
  stage inner (.CK(a), .CKN(an), .Y(y1));
  assign Y = y1;
endmodule
"""


def test_dividers_are_found_through_the_hierarchy():
    assert prbs.dividers(NESTED, "top") == [["first"], ["inner", "\\div[0]"]]


def test_escaped_names_end_with_a_space():
    assert prbs.hierarchical(["inner", "\\div[0]"]) == "dut.inner.\\div[0] .IQ"


def test_case_netlist_dividers():
    found = prbs.dividers((CASES / "edtree_ser16.v").read_text(), "edtree_ser16")
    assert found == [["div2"], ["div4"], ["div8"], ["div16"]]


def test_start_block_patterns():
    paths = [["a"], ["b"], ["c"]]
    assert prbs.pattern_values("alternate", 3) == [0, 1, 0]
    block = prbs.start_block(paths, "ones")
    assert block.count("force") == 3 and block.count("release") == 3
    assert "force dut.b.IQ = 1'b1;" in block


def test_netlist_without_dividers_fails():
    with pytest.raises(PrbsError, match="no divider"):
        prbs.start_block(prbs.dividers(NESTED.replace(".D(qn)", ".D(q)")
                                       .replace(".D( an )", ".D(a)"), "top"), "zeros")


def test_unknown_pattern_fails():
    with pytest.raises(PrbsError, match="unknown start pattern"):
        prbs.start_block([["a"]], "random")


def test_missing_top_fails():
    with pytest.raises(PrbsError, match="no module edtree_ser16"):
        prbs.dividers(NESTED, "edtree_ser16")


def test_positional_connections_fail():
    text = NESTED.replace("stage inner (.CK(a), .CKN(an), .Y(y1));", "stage inner (a, an, y1);")
    with pytest.raises(PrbsError, match="by position"):
        prbs.dividers(text, "top")


def test_unreadable_statement_fails():
    with pytest.raises(PrbsError, match="cannot read"):
        prbs.dividers(NESTED.replace("assign Y = y1;", "always @(a) y1 = a;"), "top")


# ----------------------------------------------------------------------------
# Bench on the case serialisers
# ----------------------------------------------------------------------------

def run_planted_case(old, new, folder, pdk_root, **options):
    """Runs the case serialiser with one edit applied to a copy of it."""
    text = (CASES / "edtree_ser16.v").read_text()
    assert text.count(old) == 1, old
    netlist = folder / "edtree_ser16.v"
    netlist.write_text(text.replace(old, new))
    return prbs.run_build("edtree", netlist, folder / "run", "zeros", pdk_root, models=[SHIFTER],
                          **options)


def test_case_serialiser_passes(icarus, pdk_root, tmp_path):
    run = prbs.run_build("edtree", CASES / "edtree_ser16.v", tmp_path / "run", "alternate",
                         pdk_root, models=[SHIFTER])
    assert prbs.failure(run.result) is None
    assert run.result.compared >= prbs.PERIOD


def test_case_serialiser_with_lanes_swapped_fails(icarus, pdk_root, tmp_path):
    with pytest.raises(PrbsError, match="slot 3 carries lane 4, slot 4 carries lane 3"):
        run_planted_case(".D(D),", ".D({D[15:5], D[3], D[4], D[2:0]}),", tmp_path, pdk_root,
                         bits=SHORT)


def test_unknown_compiler_message_fails(icarus, pdk_root, tmp_path):
    with pytest.raises(PrbsError, match="iverilog exited 0"):
        run_planted_case(".D(D),", ".D(D[7:0]),", tmp_path, pdk_root, bits=SHORT)


def test_compiler_error_fails(icarus, pdk_root, tmp_path):
    with pytest.raises(PrbsError, match="iverilog exited [1-9]"):
        run_planted_case("wire c2, c2n,", "wire c2 c2n,", tmp_path, pdk_root)


def test_run_shorter_than_a_period_fails(icarus, pdk_root, tmp_path):
    with pytest.raises(PrbsError, match=r"only \d+ bits follow the latency of \d+; one period"):
        prbs.run_build("kit", prbs.NETLISTS / "kit_ser16.v", tmp_path / "run", None, pdk_root,
                       bits=SHORT)


def test_missing_netlist_fails(pdk_root, tmp_path):
    with pytest.raises(PrbsError, match="missing"):
        prbs.run_build("kit", tmp_path / "kit_ser16.v", tmp_path / "run", None, pdk_root)


def test_missing_simulator_fails(pdk_root, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PrbsError, match="iverilog is not on PATH"):
        prbs.run_build("edtree", CASES / "edtree_ser16.v", tmp_path / "run", "zeros", pdk_root,
                       models=[SHIFTER])


def test_missing_kit_fails(tmp_path):
    with pytest.raises(PrbsError, match="missing"):
        prbs.run_build("edtree", CASES / "edtree_ser16.v", tmp_path / "run", "zeros", tmp_path,
                       models=[SHIFTER])


# ----------------------------------------------------------------------------
# Generated serialisers
# ----------------------------------------------------------------------------

def run_failure(build, pattern, folder, pdk_root):
    """None for a run that serialises every bit, otherwise what went wrong."""
    netlist = prbs.NETLISTS / f"{prbs.BUILDS[build]['top']}.v"
    try:
        run = prbs.run_build(build, netlist, folder, pattern, pdk_root)
    except PrbsError as error:
        return str(error)
    return prbs.failure(run.result)


@pytest.mark.parametrize("pattern", prbs.PATTERNS)
def test_edtree_build_serialises_the_sequence(icarus, pdk_root, pending, tmp_path, pattern):
    pending(f"prbs:edtree:{pattern}", run_failure("edtree", pattern, tmp_path, pdk_root))


def test_kit_build_serialises_the_sequence(icarus, pdk_root, pending, tmp_path):
    pending("prbs:kit", run_failure("kit", None, tmp_path, pdk_root))


# Each planted edit exchanges the connections of lanes 3 and 4 in a copy of
# the generated netlist.
PLANTED = {
    "edtree": [(".D(D[3]), .DN(DN[3])", ".D(D[4]), .DN(DN[4])")],
    "kit":    [(".D(D[3])", ".D(D[4])")],
}


@pytest.mark.parametrize("build", sorted(PLANTED))
def test_generated_build_with_lanes_swapped_fails(icarus, pdk_root, tmp_path, build):
    top = prbs.BUILDS[build]["top"]
    text = (prbs.NETLISTS / f"{top}.v").read_text()
    for first, second in PLANTED[build]:
        assert text.count(first) == 1 and text.count(second) == 1, f"{first} or {second}"
        text = text.replace(first, "\0").replace(second, first).replace("\0", second)
    netlist = tmp_path / f"{top}.v"
    netlist.write_text(text)
    with pytest.raises(PrbsError, match="slot 3 carries lane 4, slot 4 carries lane 3"):
        prbs.run_build(build, netlist, tmp_path / "run", "zeros" if build == "edtree" else None,
                       pdk_root, bits=SHORT)


def test_generated_build_with_a_negative_leg_miswired_fails(icarus, pdk_root, tmp_path):
    text = (prbs.NETLISTS / "edtree_ser16.v").read_text()
    old = ".A(div16_qn), .X(CK16N)"
    assert text.count(old) == 1, old
    netlist = tmp_path / "edtree_ser16.v"
    netlist.write_text(text.replace(old, ".A(div16_q), .X(CK16N)"))
    with pytest.raises(PrbsError, match="CK16N not the complement"):
        prbs.run_build("edtree", netlist, tmp_path / "run", "zeros", pdk_root, bits=SHORT)


def test_reader_passes_over_attributes_and_keeps_their_instances():
    text = "module m (a, y);\n  input a;\n  output y;\n  (* keep *)\n  inv_1 u0 (.A(a), .Y(y));\nendmodule\n"
    assert prbs.read_modules(text) == {"m": [("inv_1", "u0", {"A": "a", "Y": "y"})]}
