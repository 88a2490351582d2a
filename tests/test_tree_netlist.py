# ============================================================================
# test_tree_netlist.py : clock lines and phases of the generated tree
# ============================================================================
import re
from collections import Counter
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
EDTREE  = ROOT / "block" / "generated" / "edtree_ser16.v"
TD2     = "edtree_td2_1"
FLOP    = "edtree_dff_1"
LATCH   = "edtree_dlat_1"
TD1     = "edtree_td1_1"
OUTPUTS = {"Q", "QN", "Q_N", "Y", "YN", "X"}

# Stage clock lines as block/tree.toml names them
STAGE_LINES = {1: "CK16", 2: "ck8", 3: "ck3", 4: "ck2_td2"}
RETIMER     = ("s5_ret", "ck1_td2b")


# ----------------------------------------------------------------------------
# Structural Verilog reader
# ----------------------------------------------------------------------------

INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*)\);\s*$")
PIN      = re.compile(r"\.(\w+)\(([^()]*)\)")
GAP      = re.compile(r"^\s*//\s*(\w+): (\w+) is a gap, wired through\s*$")
ASSIGN   = re.compile(r"^\s*assign\s+(\S+)\s*=\s*(\S+)\s*;\s*$")
KEEP     = re.compile(r"^\s*\(\*\s*keep\s*\*\)\s*$")


class Cell:
    def __init__(self, name, master, pins, gap=False, keep=False):
        self.name   = name
        self.master = master
        self.pins   = pins
        self.gap    = gap
        self.keep   = keep


def read_netlist(text):
    """Cells by name; a gap's two assigns become one cell with its pins."""
    cells, gap, keep = {}, None, False
    for number, line in enumerate(text.splitlines(), 1):
        if KEEP.match(line):
            keep = True
            continue
        if keep and not INSTANCE.match(line):
            raise ValueError(f"line {number}: a keep attribute without its instance")
        if match := GAP.match(line):
            gap = Cell(match[1], match[2], {}, gap=True)
            continue
        if match := ASSIGN.match(line):
            if gap is None:
                raise ValueError(f"line {number}: assign outside a gap: {line.strip()}")
            legs = ("Y", "A") if "Y" not in gap.pins else ("YN", "AN")
            gap.pins[legs[0]], gap.pins[legs[1]] = match[1], match[2]
            if "YN" in gap.pins:
                cells[gap.name], gap = gap, None
            continue
        if line.strip().startswith(("module", "endmodule", "input", "output", "wire", "//")) or not line.strip():
            continue
        match = INSTANCE.match(line)
        if not match:
            raise ValueError(f"line {number}: unread line: {line.strip()}")
        if match[2] in cells:
            raise ValueError(f"line {number}: instance {match[2]} twice")
        cells[match[2]] = Cell(match[2], match[1], dict(PIN.findall(match[3])), keep=keep)
        keep = False
    if gap is not None:
        raise ValueError(f"gap {gap.name} is not wired through on both legs")
    return cells


def negative(net):
    return net + ("n" if any(c.islower() for c in net) else "N")


def sinks(cells, net):
    return [(cell, pin) for cell in cells.values() for pin, value in cell.pins.items()
            if value == net and pin not in OUTPUTS]


def driver(cells, net):
    found = [cell for cell in cells.values()
             if any(value == net and pin in OUTPUTS for pin, value in cell.pins.items())]
    assert len(found) == 1, f"{net} has {len(found)} drivers"
    return found[0]


def trace_to_buffer(cells, net):
    """td2 cells from a distributor buffer to net, in order, and the buffer."""
    td2 = []
    while True:
        cell = driver(cells, net)
        if cell.name.startswith("dccd_buf"):
            return list(reversed(td2)), cell
        assert cell.master == TD2, f"{net} is driven by {cell.name} ({cell.master}), not a td2 or buffer"
        td2.append(cell)
        net = cell.pins["AN" if net == cell.pins["YN"] else "A"]


@pytest.fixture(scope="module")
def cells():
    return read_netlist(EDTREE.read_text())


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_reader_refuses_a_loose_assign():
    with pytest.raises(ValueError, match="assign outside a gap"):
        read_netlist("module m (a, b);\n  assign a = b;\nendmodule\n")


def test_reader_refuses_a_keep_without_instance():
    with pytest.raises(ValueError, match="keep attribute without its instance"):
        read_netlist("module m (a);\n  (* keep *)\n  wire a;\nendmodule\n")


def test_every_instance_of_the_edtree_build_is_kept(cells):
    loose = [cell.name for cell in cells.values() if not cell.gap and not cell.keep]
    assert cells and not loose, f"instances without (* keep *): {loose}"


def test_reader_refuses_an_unread_line():
    with pytest.raises(ValueError, match="unread line"):
        read_netlist("module m (a);\n  edtree_dff_1 x (.D(a)\nendmodule\n")


# ----------------------------------------------------------------------------
# td2 lines and dummy loads
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("leg", ["CK", "CKN"])
def test_stage_4_line_has_one_td2(cells, leg):
    td2, buffer = trace_to_buffer(cells, cells["s4_m0_ffa"].pins[leg])
    assert [cell.name for cell in td2] == ["s4_td2"]
    assert buffer.name in ("dccd_buf2", "dccd_buf2n")


@pytest.mark.parametrize("leg", ["CK", "CKN"])
def test_retimer_line_has_two_td2_with_the_stage_4_load_between(cells, leg):
    td2, buffer = trace_to_buffer(cells, cells[RETIMER[0]].pins[leg])
    assert [cell.name for cell in td2] == ["s5_td2a", "s5_td2b"]
    assert buffer.name in ("dccd_buf1", "dccd_buf1n")

    between = td2[0].pins["Y" if td2[1].pins["A"] == td2[0].pins["Y"] else "YN"]
    others  = Counter(cell.master for cell, pin in sinks(cells, between) if cell is not td2[1])
    assert others == Counter({FLOP: 2, LATCH: 1})


@pytest.mark.parametrize("line", ["ck1", "ck2"])
def test_dummy_load_makes_up_ck3(cells, line):
    """With the td2 input standing for a td1, each leg carries CK3's pins."""
    for leg in (line, negative(line)):
        other = "ck3" + leg[3:]
        here  = Counter((TD1 if cell.master == TD2 else cell.master, pin) for cell, pin in sinks(cells, leg))
        there = Counter((cell.master, pin) for cell, pin in sinks(cells, other))
        assert here == there, f"{leg}: {dict(here)} against {other}: {dict(there)}"
        assert sum(1 for cell, _ in sinks(cells, leg) if cell.master == TD2) == 1


def test_no_gap_in_the_edtree_build(pending, cells):
    gaps = sorted({cell.master for cell in cells.values() if cell.gap})
    pending("block:td2_gap", f"wired through: {', '.join(gaps)}" if gaps else None)


# ----------------------------------------------------------------------------
# Phases
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("stage", sorted(STAGE_LINES))
def test_stage_phases(cells, stage):
    line    = STAGE_LINES[stage]
    crossed = stage == 4
    modules = [cell for name, cell in cells.items() if re.fullmatch(rf"s{stage}_m\d+_ffa", name)]
    assert len(modules) == 2 ** (4 - stage)
    for ffa in modules:
        base = ffa.name[:-4]
        ck, ckn = (negative(line), line) if crossed else (line, negative(line))
        for cell in ("ffa", "ffb"):
            assert (cells[f"{base}_{cell}"].pins["CK"], cells[f"{base}_{cell}"].pins["CKN"]) == (ck, ckn)
        assert (cells[f"{base}_td1"].pins["A"], cells[f"{base}_td1"].pins["AN"]) == (ck, ckn)
        assert (cells[f"{base}_lat"].pins["CK"], cells[f"{base}_lat"].pins["CKN"]) == (ckn, ck), \
            f"{base}_lat is not crossed against its module clock"


def test_retimer_is_crossed(cells):
    name, line = RETIMER
    assert (cells[name].pins["CK"], cells[name].pins["CKN"]) == (negative(line), line)


# ----------------------------------------------------------------------------
# Distributor
# ----------------------------------------------------------------------------

def test_one_level_a_divider_serves_ck2_and_ck3(cells):
    # Two level-a dividers could start in opposite states, so CK3 would
    # change on the falling edges of CK2.
    clocked = [cell for cell, pin in sinks(cells, "CK") if pin == "CK" and cell.master == FLOP]
    assert [cell.name for cell in clocked] == ["dccd_a23_div"]
    divider = clocked[0]
    assert (divider.pins["D"], divider.pins["DN"]) == (divider.pins["QN"], divider.pins["Q"])

    feeds = {(cell.name, pin) for cell, pin in sinks(cells, divider.pins["Q"])}
    assert ("dccd_b2_dly", "A") in feeds and ("dccd_b3_div", "CK") in feeds
    assert driver(cells, "dccd_b2").name == "dccd_b2_dly"
    assert driver(cells, "dccd_b3").name == "dccd_b3_div"
