# ============================================================================
# test_verilog.py : Verilog view against its Liberty, read independently
# ============================================================================
import itertools
import random
import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases" / "liberty"
LIBERTIES = sorted(CASES.glob("*.lib"))
FORMS     = CASES / "forms_typ_1p20V_25C.lib"
KIT_LIB   = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# The stated grid point, counted from zero.
DELAY_POINT      = {"input_net_transition": 1, "total_output_net_capacitance": 1}
CONSTRAINT_POINT = {"constrained_pin_transition": 1, "related_pin_transition": 1}


# ----------------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------------

class Group:
    def __init__(self, kind, names):
        self.kind       = kind
        self.names      = names
        self.attributes = {}
        self.groups     = []

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind):
        found = self.children(kind)
        return found[0] if found else None


TOKEN = re.compile(r'\s*(?:"((?:[^"\\]|\\.)*)"|([{}():;,])|([^\s{}():;,"]+))')


def liberty_tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\[ \t\r]*\n", " ", text)
    at, tokens = 0, []
    while True:
        match = TOKEN.match(text, at)
        if not match:
            if text[at:].strip():
                raise ValueError(f"unreadable Liberty text: {text[at:at + 40]!r}")
            return tokens
        quoted, punct, word = match.groups()
        tokens.append(("punct", punct) if punct else ("value", quoted if quoted is not None else word))
        at = match.end()


def read_liberty(text):
    tokens = liberty_tokens(text)
    position = 0

    def take(kind=None, value=None):
        nonlocal position
        if position >= len(tokens):
            raise ValueError("Liberty ends early")
        token = tokens[position]
        if (kind and token[0] != kind) or (value and token[1] != value):
            raise ValueError(f"expected {value or kind}, found {token[1]!r}")
        position += 1
        return token[1]

    def body(group):
        while tokens[position] != ("punct", "}"):
            name = take("value")
            if take("punct") == ":":
                group.attributes[name] = take("value")
                take("punct", ";")
                continue
            values = []
            while tokens[position] != ("punct", ")"):
                values.append(take("value"))
                if tokens[position] == ("punct", ","):
                    take()
            take("punct", ")")
            if tokens[position] == ("punct", "{"):
                take()
                child = Group(name, values)
                body(child)
                group.groups.append(child)
            else:
                take("punct", ";")
                group.attributes.setdefault(name, []).append(values)
        take("punct", "}")

    take("value", "library")
    take("punct", "(")
    library = Group("library", [take("value")])
    take("punct", ")")
    take("punct", "{")
    body(library)
    return library


def numbers(text):
    return [float(word) for word in text.split(",")]


def table_entry(library, table, point):
    """Entry of a two-axis table at the point given by variable name."""
    template = next(group for group in library.groups
                    if group.kind.endswith("_template") and group.names == table.names)
    variables = [template.attributes[f"variable_{axis}"] for axis in (1, 2)]
    indices   = []
    for axis in (1, 2):
        own = table.attributes.get(f"index_{axis}") or template.attributes[f"index_{axis}"]
        indices.append(numbers(own[0][0]))
    rows = [numbers(row) for row in table.attributes["values"][0]]
    assert len(rows) == len(indices[0]) and all(len(row) == len(indices[1]) for row in rows)
    return rows[point[variables[0]]][point[variables[1]]]


# ----------------------------------------------------------------------------
# Liberty functions
# ----------------------------------------------------------------------------

def function_python(text):
    """Python expression of a Liberty function: ! and ' invert, ^ xor,
    & * and space and, | + or."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!'^&*|+()]", text)
    if "".join(tokens) != re.sub(r"\s+", "", text):
        raise ValueError(f"unreadable function {text!r}")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def either():
        nonlocal position
        left = every()
        while peek() in ("|", "+"):
            position += 1
            left = f"({left} or {every()})"
        return left

    def every():
        nonlocal position
        left = exclusive()
        while peek() in ("&", "*") or (peek() and peek() not in ("|", "+", ")", "^", "'")):
            if peek() in ("&", "*"):
                position += 1
            left = f"({left} and {exclusive()})"
        return left

    def exclusive():
        nonlocal position
        left = inverted()
        while peek() == "^":
            position += 1
            left = f"({left} != {inverted()})"
        return left

    def inverted():
        nonlocal position
        if peek() == "!":
            position += 1
            return f"(not {inverted()})"
        node = primary()
        while peek() == "'":
            position += 1
            node = f"(not {node})"
        return node

    def primary():
        nonlocal position
        token = peek()
        position += 1
        if token == "(":
            inner = either()
            if peek() != ")":
                raise ValueError(f"unbalanced function {text!r}")
            position += 1
            return inner
        if token in ("0", "1"):
            return "True" if token == "1" else "False"
        if token is None or not re.fullmatch(r"[A-Za-z_]\w*", token):
            raise ValueError(f"unreadable function {text!r}")
        return f"v[{token!r}]"

    result = either()
    if position != len(tokens):
        raise ValueError(f"unreadable function {text!r}")
    return result


def evaluate(text, values):
    return eval(function_python(text), {}, {"v": values})


def truth_table(text, names):
    return tuple(evaluate(text, dict(zip(names, bits)))
                 for bits in itertools.product((False, True), repeat=len(names)))


def verilog_condition(text):
    """A specify condition in Liberty's syntax."""
    return text.replace("~", "!")


# ----------------------------------------------------------------------------
# Expected specify entries
# ----------------------------------------------------------------------------

EDGES = {"rising_edge": "posedge", "falling_edge": "negedge"}


def pins(cell):
    return [(group.names[0], group.attributes["direction"]) for group in cell.children("pin")]


def expected_specify(library, cell):
    """Paths as (source, edge, output, condition) and limits as
    (check, data edge, data, clock edge, clock), each with its values."""
    inputs = [name for name, direction in pins(cell) if direction == "input"]
    paths, limits = [], []
    for pin in cell.children("pin"):
        conditioned = {timing.attributes["related_pin"] for timing in pin.children("timing")
                       if "when" in timing.attributes}
        for timing in pin.children("timing"):
            kind    = timing.attributes.get("timing_type", "combinational")
            related = timing.attributes["related_pin"]
            if kind in ("combinational", "rising_edge", "falling_edge"):
                if "when" in timing.attributes:
                    condition = truth_table(timing.attributes["when"], inputs)
                else:
                    condition = "ifnone" if related in conditioned else None
                values = tuple(table_entry(library, timing.child(name), DELAY_POINT)
                               for name in ("cell_rise", "cell_fall"))
                paths.append(((related, EDGES.get(kind), pin.names[0], condition), values))
                continue
            check, edge = kind.split("_")
            clock = "posedge" if edge == "rising" else "negedge"
            rise  = table_entry(library, timing.child("rise_constraint"), CONSTRAINT_POINT)
            fall  = table_entry(library, timing.child("fall_constraint"), CONSTRAINT_POINT)
            if rise == fall:
                limits.append(((check, None, pin.names[0], clock, related), rise))
            else:
                limits.append(((check, "posedge", pin.names[0], clock, related), rise))
                limits.append(((check, "negedge", pin.names[0], clock, related), fall))
    return paths, limits


# ----------------------------------------------------------------------------
# Verilog reader and comparison
# ----------------------------------------------------------------------------

NUMBER = r"(-?\d+(?:\.\d+)?)"
PATH   = re.compile(r"(?:if \((?P<condition>[^()]*(?:\([^()]*\)[^()]*)*)\) |(?P<ifnone>ifnone) )?"
                    r"\((?:(?P<edge>posedge|negedge) )?(?P<source>\w+) => "
                    r"(?:\((?P<sink>\w+) : [^()]+\)|(?P<plain>\w+))\) = "
                    r"\((?P<rise>-?\d+(?:\.\d+)?), (?P<fall>-?\d+(?:\.\d+)?)\);")
SETUP  = re.compile(rf"\$setup\((?:(posedge|negedge) )?(\w+), (posedge|negedge) (\w+), {NUMBER}\);")
HOLD   = re.compile(rf"\$hold\((posedge|negedge) (\w+), (?:(posedge|negedge) )?(\w+), {NUMBER}\);")


def specify_lines(text):
    block = re.search(r"^\s*specify\s*$(.*?)^\s*endspecify\s*$", text, re.M | re.S)
    if not block:
        raise ValueError("no specify block")
    return [line.strip() for line in block.group(1).splitlines() if line.strip()]


def specify_problems(text, library, cell_name):
    """Every way in which the Verilog's specify block differs from the
    Liberty's arcs at the stated point; empty when they agree."""
    cell   = next(group for group in library.children("cell") if group.names == [cell_name])
    inputs = [name for name, direction in pins(cell) if direction == "input"]
    paths, limits = expected_specify(library, cell)
    expected = Counter(key for key, _ in paths) + Counter(key for key, _ in limits)
    values   = dict(paths + limits)

    problems, found = [], []
    for line in specify_lines(text):
        if match := PATH.fullmatch(line):
            condition = match["condition"]
            condition = ("ifnone" if match["ifnone"] else
                         truth_table(verilog_condition(condition), inputs) if condition else None)
            key  = (match["source"], match["edge"], match["sink"] or match["plain"], condition)
            seen = (float(match["rise"]), float(match["fall"]))
        elif match := SETUP.fullmatch(line):
            key  = ("setup", match[1], match[2], match[3], match[4])
            seen = float(match[5])
        elif match := HOLD.fullmatch(line):
            key  = ("hold", match[3], match[4], match[1], match[2])
            seen = float(match[5])
        else:
            problems.append(f"unread specify line: {line}")
            continue
        found.append(key)
        if key in values and seen != values[key]:
            problems.append(f"{line}: Liberty gives {values[key]}")
    for key, number in (expected - Counter(found)).items():
        problems.append(f"missing from Verilog: {key}")
    for key, number in (Counter(found) - expected).items():
        problems.append(f"not in Liberty: {key}")
    return problems


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def cell_names(library):
    return [group.names[0] for group in library.children("cell")]


@pytest.fixture
def written(run_edtree, tmp_path):
    """Runs edtree verilog on one Liberty and returns its reading and the folder."""
    def write(liberty, *cells):
        out = tmp_path / "verilog"
        result = run_edtree("verilog", "--lib", liberty, "--out", out, *cells)
        assert result.returncode == 0, result.stderr
        return read_liberty(Path(liberty).read_text()), out
    return write


# ----------------------------------------------------------------------------
# Specify values
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("liberty", LIBERTIES, ids=lambda path: path.name)
def test_every_specify_value_is_the_stated_entry(written, liberty):
    library, out = written(liberty)
    assert cell_names(library), f"{liberty.name} holds no cell"
    for cell in cell_names(library):
        text = (out / f"{cell}.v").read_text()
        assert specify_problems(text, library, cell) == [], cell


@pytest.mark.parametrize("liberty", LIBERTIES, ids=lambda path: path.name)
def test_header_names_liberty_and_grid_point(written, liberty):
    library, out = written(liberty)
    for cell in cell_names(library):
        text  = (out / f"{cell}.v").read_text()
        lines = text.splitlines()
        assert lines[0] == f"// Generated by edtree verilog from {liberty.name}. Do not edit."
        assert "`timescale 1ns/1ps" in lines
        prose = " ".join(line[3:] for line in lines if line.startswith("// "))
        assert "Each path delay is the Liberty entry at the second input slew and the second output load" in prose
        if "$setup" in text or "$hold" in text:
            assert "Each setup and hold limit is the entry at the second point of both axes" in prose


def test_forms_cover_every_arc_kind(written):
    library, out = written(FORMS)
    text = "".join((out / f"{cell}.v").read_text() for cell in cell_names(library))
    assert set(cell_names(library)) == {"edtree_dlat_1", "edtree_sel_1", "edtree_dff_1",
                                        "edtree_td1_1", "edtree_dcd_1"}
    for form in ("if (A & ~B) (S => Y)", "(posedge CK => (Q : D))", "(negedge CKN => (Q : D))",
                 "$setup(posedge D, posedge CK,", "$setup(D, negedge CKN,", "$hold(posedge CK, negedge D,",
                 "always @(posedge CK)", "always @*"):
        assert form in text, form


def neighbour_point(library, text):
    """The selector's A to Y delays taken one input slew further along."""
    cell   = next(group for group in library.children("cell") if group.names == ["edtree_sel_1"])
    output = next(pin for pin in cell.children("pin") if pin.names == ["Y"])
    timing = next(timing for timing in output.children("timing") if timing.attributes["related_pin"] == "A")
    point  = {"input_net_transition": 2, "total_output_net_capacitance": 1}
    rise, fall = (table_entry(library, timing.child(name), point) for name in ("cell_rise", "cell_fall"))
    return re.subn(r"\(A => Y\) = \([\d.]+, [\d.]+\)", f"(A => Y) = ({rise!r}, {fall!r})", text, count=1)


def edit(pattern, to):
    return lambda library, text: re.subn(pattern, to, text, count=1)


# Each edit stands for a writer fault: another grid point, a swapped edge or
# value, a lost check, a condition on the wrong arc, a 1 % change.
PLANTED = {
    "one_percent": ("edtree_sel_1", edit(r"\(A => Y\) = \(([\d.]+),",
                                         lambda match: f"(A => Y) = ({float(match[1]) * 1.01!r},")),
    "other_point": ("edtree_sel_1", neighbour_point),
    "swapped":     ("edtree_sel_1", edit(r"\(B => Y\) = \(([\d.]+), ([\d.]+)\)", r"(B => Y) = (\2, \1)")),
    "condition":   ("edtree_sel_1", edit(r"if \(A & ~B\) \(S => Y\)", "if (~A & B) (S => Y)")),
    "extra_path":  ("edtree_sel_1", edit(r"\(A => Y\)", "(AN => Y)")),
    "edge":        ("edtree_dff_1", edit(r"\(negedge CKN => \(Q", "(posedge CKN => (Q")),
    "lost_check":  ("edtree_dff_1", edit(r"\s*\$setup\(D, negedge CKN, [\d.]+\);", "")),
    "check_edge":  ("edtree_dff_1", edit(r"\$hold\(posedge CK, posedge D", "$hold(posedge CK, negedge D")),
    "latch_value": ("edtree_dlat_1", edit(r"\$hold\(negedge CK, D, ([\d.]+)\)",
                                          lambda match: f"$hold(negedge CK, D, {float(match[1]) * 0.99!r})")),
}


@pytest.mark.parametrize("fault", sorted(PLANTED))
def test_planted_edit_is_caught(written, fault):
    library, out = written(FORMS)
    cell, plant  = PLANTED[fault]
    text         = (out / f"{cell}.v").read_text()
    planted, count = plant(library, text)
    assert count == 1, f"the edit {fault} found nothing to change"
    assert specify_problems(text, library, cell) == []
    assert specify_problems(planted, library, cell), f"the edit {fault} passed"


def test_garbled_specify_line_is_caught(written):
    library, out = written(FORMS)
    text = (out / "edtree_sel_1.v").read_text().replace("(A => Y) = (", "(A => Y) = (0.1 ", 1)
    assert any("unread specify line" in problem for problem in specify_problems(text, library, "edtree_sel_1"))


def test_missing_specify_block_is_caught(written):
    library, out = written(FORMS)
    text = (out / "edtree_td1_1.v").read_text().replace("endspecify", "")
    with pytest.raises(ValueError, match="no specify block"):
        specify_problems(text, library, "edtree_td1_1")


def test_kit_cells_match_their_liberty(written, pdk_root):
    kit = pdk_root / KIT_LIB
    library, out = written(kit, "sg13g2_mux2_1", "sg13g2_inv_1", "sg13g2_nand2_1")
    for cell in ("sg13g2_mux2_1", "sg13g2_inv_1", "sg13g2_nand2_1"):
        text = (out / f"{cell}.v").read_text()
        assert specify_problems(text, library, cell) == [], cell
    assert "ifnone (S => X)" in (out / "sg13g2_mux2_1.v").read_text()


# ----------------------------------------------------------------------------
# Behaviour in Icarus
# ----------------------------------------------------------------------------

def negative_legs(inputs):
    return {name for name in inputs if name.endswith("N") and name[:-1] in inputs}


def model_steps(cell, count, seed):
    """Input vectors of the positive legs: every vector for a cell without
    state, else a fixed random sequence."""
    inputs = [name for name, direction in pins(cell) if direction == "input"]
    legs   = [name for name in inputs if name not in negative_legs(inputs)]
    if not (cell.child("latch") or cell.child("ff")):
        return legs, [dict(zip(legs, bits)) for bits in itertools.product((0, 1), repeat=len(legs))]
    chooser = random.Random(seed)
    return legs, [{name: chooser.randint(0, 1) for name in legs} for _ in range(count)]


def clock_pins(cell):
    """Inputs that the latch enable or the ff clock reads."""
    clocks = set()
    for kind, key in (("latch", "enable"), ("ff", "clocked_on")):
        group = cell.child(kind)
        if group:
            clocks |= set(re.findall(r"[A-Za-z_]\w*", group.attributes[key]))
    return clocks


def phases(steps, clocks):
    """Each step in two phases: data inputs change first, clocks after."""
    current = {}
    for values in steps:
        for phase in (False, True):
            changed = {name: bit for name, bit in values.items() if (name in clocks) == phase}
            current.update(changed)
            yield changed, dict(current), phase


def expected_outputs(cell, steps):
    """Outputs after every step by the Liberty's function, latch and ff; None
    where the state is still unknown."""
    latch, flop = cell.child("latch"), cell.child("ff")
    state_group = latch or flop
    clocks      = clock_pins(cell)
    outputs     = [name for name, direction in pins(cell) if direction == "output"]
    functions   = {pin.names[0]: pin.attributes["function"] for pin in cell.children("pin")
                   if pin.attributes["direction"] == "output"}
    state, previous, result = None, None, []
    for _, current, phase in phases(steps, clocks):
        values = {name: bool(bit) for name, bit in current.items()}
        if not clocks <= values.keys():
            continue
        if latch and evaluate(latch.attributes["enable"], values):
            state = evaluate(latch.attributes["data_in"], values)
        if flop:
            clock = evaluate(flop.attributes["clocked_on"], values)
            if previous is not None and not previous and clock:
                state = evaluate(flop.attributes["next_state"], values)
            previous = clock
        if not phase:
            continue
        row = []
        for name in outputs:
            if state_group and state is None:
                row.append(None)
                continue
            known = dict(values)
            if state_group:
                known[state_group.names[0]] = state
                if len(state_group.names) > 1:
                    known[state_group.names[1]] = not state
            row.append(int(evaluate(functions[name], known)))
        result.append(row)
    return outputs, result


def icarus_outputs(model, cell, inputs, outputs, steps, negative, folder):
    """Outputs after every step in Icarus, with the specify delays. Each
    phase lasts 1 ns, longer than every delay of the test library. negative
    is 'pair' for legal pairs, or 0 or 1 to hold every negative leg there."""
    legs  = negative_legs(inputs)
    lines = ["module bench;", f"  reg {', '.join(inputs)};",
             f"  wire {', '.join(outputs)};",
             f"  {cell.names[0]} dut ({', '.join(f'.{name}({name})' for name in inputs + outputs)});",
             "  initial begin"]
    for changed, _, phase in phases(steps, clock_pins(cell)):
        for name, bit in changed.items():
            lines.append(f"    {name} = {bit};")
            if name + "N" in legs:
                lines.append(f"    {name}N = {1 - bit if negative == 'pair' else negative};")
        lines.append("    #1;")
        if phase:
            lines.append(f'    $display("%b" {"".join(", " + name for name in outputs)});')
    lines += ["  end", "endmodule"]
    bench = folder / "bench.v"
    bench.write_text("\n".join(lines) + "\n")
    binary = folder / "bench.vvp"
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(binary), str(bench), str(model)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    rows = [line for line in run.stdout.splitlines() if re.fullmatch(r"[01xz]+", line)]
    assert len(rows) == len(steps), run.stdout
    return rows


def behaviour_problems(model, cell, folder):
    """Steps at which the model's outputs differ from the Liberty's, with
    legal pairs and with every negative leg held at 0 and at 1."""
    inputs = [name for name, direction in pins(cell) if direction == "input"]
    legs, steps = model_steps(cell, count=60, seed=7)
    outputs, expected = expected_outputs(cell, steps)
    compared = sum(value is not None for row in expected for value in row)
    if compared < len(steps):
        return [f"only {compared} outputs could be compared"]

    runs = {}
    for negative in ("pair", 0, 1):
        run_folder = folder / f"run_{negative}"
        run_folder.mkdir(parents=True)
        runs[negative] = icarus_outputs(model, cell, inputs, outputs, steps, negative, run_folder)

    problems = []
    for step, (row, seen) in enumerate(zip(expected, runs["pair"])):
        for name, want, got in zip(outputs, row, seen):
            if want is not None and got != str(want):
                problems.append(f"step {step} {steps[step]}: {name} is {got}, Liberty says {want}")
    for negative in (0, 1):
        if runs[negative] != runs["pair"]:
            problems.append(f"negative legs held at {negative} change the outputs")
    return problems


STATE_CELLS = ["edtree_dlat_1", "edtree_sel_1", "edtree_dff_1", "edtree_td1_1", "edtree_dcd_1"]


@pytest.mark.parametrize("cell_name", STATE_CELLS)
def test_model_follows_liberty_function(written, icarus, tmp_path, cell_name):
    library, out = written(FORMS, cell_name)
    cell = next(group for group in library.children("cell") if group.names == [cell_name])
    assert behaviour_problems(out / f"{cell_name}.v", cell, tmp_path) == []


# Each edit stands for a model fault: the wrong enable level or clock edge, a
# function on the negative leg where it is not the complement, an inverted
# output.
MODEL_FAULTS = {
    "latch_level":  ("edtree_dlat_1", "if (CK)", "if (~CK)"),
    "clock_edge":   ("edtree_dff_1", "@(posedge CK)", "@(negedge CK)"),
    "reads_leg":    ("edtree_sel_1", "assign Y  = (S & A) | (~S & B);", "assign Y  = (~SN & A) | (SN & B);"),
    "inverted":     ("edtree_td1_1", "assign Y  = A;", "assign Y  = ~A;"),
}


@pytest.mark.parametrize("fault", sorted(MODEL_FAULTS))
def test_model_fault_is_caught(written, icarus, tmp_path, fault):
    cell_name, old, new = MODEL_FAULTS[fault]
    library, out = written(FORMS, cell_name)
    cell  = next(group for group in library.children("cell") if group.names == [cell_name])
    model = out / f"{cell_name}.v"
    text  = model.read_text()
    assert old in text, f"the edit {fault} found nothing to change"
    planted = tmp_path / "planted" / model.name
    planted.parent.mkdir()
    planted.write_text(text.replace(old, new, 1))
    assert behaviour_problems(planted, cell, tmp_path / "runs"), f"the model fault {fault} passed"


# ----------------------------------------------------------------------------
# Refused input
# ----------------------------------------------------------------------------

def test_missing_liberty_is_refused(run_edtree, tmp_path):
    result = run_edtree("verilog", "--lib", tmp_path / "none.lib", "--out", tmp_path, "edtree_sel_1")
    assert result.returncode == 1
    assert "none.lib: cannot open the Liberty file" in result.stderr
    assert not list(tmp_path.glob("*.v"))


GARBLED = {
    "semicolon": ("      direction : output;\n", "      direction : output\n", "missing ';'"),
    "brace":     ("    pin (YN) {\n", "    pin (YN) {\n    {\n", "expected an attribute or a group"),
    "template":  ("cell_rise (DELAY_4x4)", "cell_rise (DELAY_5x5)", "unknown table template DELAY_5x5"),
    "row":       ('"0.15193, 0.20345, 0.23933, 0.29867"', '"0.15193, 0.20345, 0.23933"', "holds 3 numbers"),
}


@pytest.mark.parametrize("fault", sorted(GARBLED))
def test_garbled_liberty_keeps_earlier_output(run_edtree, tmp_path, fault):
    out = tmp_path / "out"
    result = run_edtree("verilog", "--lib", FORMS, "--out", out)
    assert result.returncode == 0, result.stderr
    before = {path.name: path.read_bytes() for path in out.iterdir()}

    old, new, words = GARBLED[fault]
    text = FORMS.read_text()
    assert old in text
    garbled = tmp_path / FORMS.name
    garbled.write_text(text.replace(old, new, 1))
    line = text[:text.index(old)].count("\n") + 1

    result = run_edtree("verilog", "--lib", garbled, "--out", out)
    assert result.returncode == 1
    assert words in result.stderr
    assert re.search(rf"{re.escape(FORMS.name)}:(\d+):", result.stderr), result.stderr
    reported = int(re.search(rf"{re.escape(FORMS.name)}:(\d+):", result.stderr)[1])
    assert abs(reported - line) <= 2, f"error at line {reported}, the fault at {line}"
    assert {path.name: path.read_bytes() for path in out.iterdir()} == before


def test_cell_not_in_liberty_is_refused(run_edtree, tmp_path):
    result = run_edtree("verilog", "--lib", FORMS, "--out", tmp_path, "edtree_td2_1")
    assert result.returncode == 1
    assert "edtree_td2_1: cell is not in library forms_typ_1p20V_25C" in result.stderr
    assert not (tmp_path / "edtree_td2_1.v").exists()


def test_every_cell_without_names(run_edtree, tmp_path):
    result = run_edtree("verilog", "--lib", FORMS, "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    assert sorted(path.stem for path in tmp_path.glob("*.v")) == sorted(
        cell_names(read_liberty(FORMS.read_text())))
