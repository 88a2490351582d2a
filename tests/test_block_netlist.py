# ============================================================================
# test_block_netlist.py : flow netlists of the edtree build against its own
# ============================================================================
import re
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "block"))
import netlist_compare  # noqa: E402
from netlist_compare import NetlistError  # noqa: E402

SCRIPT    = ROOT / "block" / "netlist_compare.py"
CASES     = ROOT / "tests" / "cases" / "block_netlist"
GENERATED = CASES / "generated.v"
YOSYS     = CASES / "yosys.v"
ROUTED    = CASES / "routed.v"
EQUAL     = "netlist: 116 instances and 256 nets equal"

LIVE_NETLIST = ROOT / "block" / "generated" / "edtree_ser16.v"
LIVE_RESULTS = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "edtree_ser16" / "base"


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True)


def differences(tmp_path, flow, generated=None):
    """Differences of a flow text against the generated case or text."""
    paths = []
    for name, text in (("generated.v", generated or GENERATED.read_text()), ("flow.v", flow)):
        paths.append(tmp_path / name)
        paths[-1].write_text(text)
    found, _, _ = netlist_compare.compare(*map(netlist_compare.read, paths))
    return found


def replaced(text, old, new):
    assert text.count(old) == 1, f"{old!r} is not in the case exactly once"
    return text.replace(old, new)


def with_cell(text, wire, cell):
    """text with one wire and one instance more."""
    text = replaced(text, "\n wire _0_;", f"\n wire {wire};\n wire _0_;")
    return replaced(text, "\nendmodule", f"\n {cell}\nendmodule")


def remastered(text):
    text, count = re.subn(r"edtree_dff_1(\s+)s1_m0_ffa ", r"edtree_dlat_1\1s1_m0_ffa ", text)
    assert count == 1
    return text


# ----------------------------------------------------------------------------
# Flow netlists of the d5c5f2c run
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("flow", [YOSYS, ROUTED], ids=["yosys", "routed"])
def test_flow_copy_equals_the_generated_netlist(flow):
    result = run(GENERATED, flow)
    assert (result.returncode, result.stdout.strip()) == (0, EQUAL), result.stderr


def test_buffer_on_a_distributor_net_fails(tmp_path):
    flow = with_cell(replaced(ROUTED.read_text(), ".X(ck3));", ".X(ck3_early));"), "ck3_early",
                     "sg13g2_buf_1 inserted (.A(ck3_early), .X(ck3));")
    found = differences(tmp_path, flow)
    assert "extra instance inserted (sg13g2_buf_1) only in flow" in found
    net = [line for line in found if line.startswith("net ck3: split in flow")]
    assert net and "ck3_early holds dccd_buf3.X" in net[0] and "adds inserted.X" in net[0]


@pytest.mark.parametrize("side", ["generated", "flow"])
def test_master_change_on_either_side_fails(tmp_path, side):
    routed = ROUTED.read_text()
    if side == "flow":
        found, masters = differences(tmp_path, remastered(routed)), ("edtree_dff_1", "edtree_dlat_1")
    else:
        found, masters = differences(tmp_path, routed, remastered(GENERATED.read_text())), \
                         ("edtree_dlat_1", "edtree_dff_1")
    assert found == [f"instance s1_m0_ffa: master {masters[0]} in generated, {masters[1]} in flow"]


def test_port_buffer_fails(tmp_path):
    flow = with_cell(replaced(ROUTED.read_text(), "(.D(D[3]),", "(.D(d3_buffered),"), "d3_buffered",
                     "sg13g2_buf_1 port_buffer (.A(D[3]), .X(d3_buffered));")
    found = differences(tmp_path, flow)
    assert "port D[3] is buffered: it reaches port_buffer (sg13g2_buf_1), which is not in generated" in found
    assert any(line.startswith("net D[3]: split in flow") for line in found)


def test_garbled_line_is_unreadable(tmp_path):
    lines = ROUTED.read_text().splitlines()
    number = lines.index("    .X(ck3));") + 1
    lines[number - 1] = "    .X(ck3);"
    flow = tmp_path / "garbled.v"
    flow.write_text("\n".join(lines) + "\n")
    result = run(GENERATED, flow)
    assert result.returncode == 2 and result.stdout == ""
    assert f"{flow}:{number}: expected ','" in result.stderr


@pytest.mark.parametrize("missing", ["generated", "flow"])
def test_missing_file_is_unreadable(tmp_path, missing):
    absent = tmp_path / "absent.v"
    result = run(absent, ROUTED) if missing == "generated" else run(GENERATED, absent)
    assert result.returncode == 2
    assert f"{absent}: cannot be read" in result.stderr


# ----------------------------------------------------------------------------
# Reader and rules on small netlists
# ----------------------------------------------------------------------------

SMALL = """module top (D, Q);
  input [1:0] D;
  output Q;
  wire a, b, c;
  // a gap wired through
  assign c = b;
  (* keep *)
  edtree_dlat_1 l0 (.D(D[0]), .DN(D[1]), .CK(a), .CKN(b), .Q(Q), .QN());
  (* keep *)
  edtree_dlat_1 l1 (.D(1'b0), .DN(1'b1), .CK(c), .CKN(a), .Q(), .QN());
  edtree_dlat_1 l2 (.D(1'b0), .DN(1'b1), .CK(a), .CKN(c), .Q(), .QN());
endmodule
"""

# Escaped names, power pins, taps and two low ties sharing the constant pins
SMALL_FLOW = """/* flow
   netlist */
module top (VDD, VSS, Q, D);
  inout VDD; inout VSS;
  output Q;
  input [1:0] D;
  wire \\a ; wire \\b[0] ; wire lo0, lo1, hi;
  sg13g2_tielo tie_0 (.L_LO(lo0), .VDD(VDD), .VSS(VSS));
  sg13g2_tielo tie_1 (.L_LO(lo1));
  sg13g2_tiehi tie_2 (.L_HI(hi));
  edtree_dlat_1 \\l2  (.D(lo1), .DN(hi), .CK(\\a ), .CKN(\\b[0] ), .VDD(VDD), .VSS(VSS));
  (* keep = 32'b1 *)
  edtree_dlat_1 \\l0  (.D(D[0]), .DN(D[1]), .CK(\\a ), .CKN(\\b[0] ), .Q(Q), .QN());
  edtree_dlat_1 l1 (.D(lo0), .DN(hi), .CK(\\b[0] ), .CKN(\\a ));
  sg13g2_fill_2 tap_0 (.VDD(VDD), .VSS(VSS));
  sg13g2_decap_8 fill_0 ();
endmodule
"""


def test_small_flow_equals_small_netlist(tmp_path):
    assert differences(tmp_path, SMALL_FLOW, SMALL) == []


def test_counts_leave_out_ties_and_taps(tmp_path):
    (tmp_path / "small.v").write_text(SMALL)
    (tmp_path / "flow.v").write_text(SMALL_FLOW)
    result = run(tmp_path / "small.v", tmp_path / "flow.v")
    assert result.stdout.strip() == "netlist: 3 instances and 5 nets equal"


@pytest.mark.parametrize("old, new, expected", [
    (".CK(\\b[0] ), .CKN(\\a ));", ".CK(\\b[0] ), .CKN(lo1));",
     ["constant 1'b0 only in flow: l1.CKN", "net a: not on a flow net: l1.CKN"]),
    (".D(lo0), .DN(hi)", ".D(hi), .DN(lo0)",
     ["constant 1'b0 only in generated: l1.D", "constant 1'b0 only in flow: l1.DN",
      "constant 1'b1 only in generated: l1.DN", "constant 1'b1 only in flow: l1.D"]),
    (".D(lo0), .DN(hi)", ".D(D[0]), .DN(hi)",
     ["constant 1'b0 only in generated: l1.D", "net D[0]: flow net D[0] adds l1.D"]),
    ("sg13g2_decap_8 fill_0 ();", "sg13g2_fill_2 fill_0 (.A(\\a ));",
     ["filler fill_0 (sg13g2_fill_2) connects pin A (flow)"]),
    ("sg13g2_decap_8 fill_0 ();", "sg13g2_antennanp diode_0 (.A(\\a ));",
     ["extra instance diode_0 (sg13g2_antennanp) only in flow", "net a: flow net a adds diode_0.A"]),
    ("sg13g2_tielo tie_1 (.L_LO(lo1));", "sg13g2_tielo tie_1 (.L_LO(lo1));\n  assign lo0 = lo1;",
     ["net lo0 is driven by 2 tie cells: tie_0, tie_1 (flow)"]),
    (".D(lo0), .DN(hi)", ".D(1'b0), .DN(hi)",
     ["net 1'b0 carries 1'b0 as a literal, not from a tie cell (flow)"]),
], ids=["pin_tied", "ties_swapped", "tie_missing", "filler_pin", "antenna", "ties_joined", "literal"])
def test_small_flow_change_fails(tmp_path, old, new, expected):
    assert differences(tmp_path, replaced(SMALL_FLOW, old, new), SMALL) == expected


@pytest.mark.parametrize("assign", ["assign c = b;", "assign b = c;"])
def test_net_name_does_not_hang_on_assign_order(tmp_path, assign):
    generated = replaced(SMALL, "assign c = b;", assign)
    flow = replaced(SMALL_FLOW, ".CKN(\\b[0] ), .VDD(VDD)", ".CKN(\\b[0] ), .Q(\\b[0] ), .VDD(VDD)")
    assert differences(tmp_path, flow, generated) == ["net b: flow net b[0] adds l2.Q"]


def test_ports_declared_in_the_header_read_alike(tmp_path):
    header = replaced(SMALL, "module top (D, Q);\n  input [1:0] D;\n  output Q;\n",
                      "module top (input wire [1:0] D, output Q);\n")
    assert differences(tmp_path, SMALL_FLOW, header) == []


def test_instance_order_is_free(tmp_path):
    lines = SMALL.splitlines(keepends=True)
    body = [line for line in lines if line.startswith("  edtree_")]
    reordered = "".join(line for line in lines if line not in body and "keep" not in line)
    reordered = reordered.replace("endmodule", "".join(reversed(body)) + "endmodule")
    assert differences(tmp_path, SMALL_FLOW, reordered) == []


@pytest.mark.parametrize("text, reason", [
    ("module top (a);\n  input a;\nendmodule\n", r":3: module top holds no instance"),
    ("", r": holds 0 modules"),
    ("module top (a);\n  input a;\n  x y (a);\nendmodule\n", r":3: instance y: only named connections"),
    ("module top (a);\n  input a;\n  x y (.A(b));\nendmodule\n", r":3: net b is not declared"),
    ("module top (a);\n  input [1:0] a;\n  x y (.A(a));\nendmodule\n", r":3: .* takes one bit, not 2"),
    ("module top (a);\n  input a;\n  x y (.A(a[0]));\nendmodule\n", r":3: a is not a bus"),
    ("module top (a);\n  input a; /* open\n  x y (.A(a));\nendmodule\n", r":2: /\* is never closed"),
    ("module top (a);\n  input a;\n  x y (.A(a));\n", r":4: module top has no endmodule"),
    ("module top (a);\n  input a, b;\n  x y (.A(a));\nendmodule\n", r":2: b is declared input but is not"),
], ids=["empty_module", "no_module", "by_position", "undeclared", "whole_bus", "scalar_index",
        "open_comment", "no_endmodule", "port_not_listed"])
def test_unreadable_netlist_names_file_and_line(tmp_path, text, reason):
    path = tmp_path / "bad.v"
    path.write_text(text)
    with pytest.raises(NetlistError, match=re.escape(str(path)) + reason):
        netlist_compare.read(path)


# ----------------------------------------------------------------------------
# Netlists of this checkout's own flow run
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("stage", ["1_2_yosys.v", "6_final.v"])
def test_flow_keeps_the_generated_netlist(stage):
    flow = LIVE_RESULTS / stage
    if not flow.is_file():
        pytest.fail(f"{flow} is missing; run make block")
    result = run(LIVE_NETLIST, flow)
    assert result.returncode == 0, result.stdout + result.stderr
