# ============================================================================
# test_bad_input.py : refused inputs name their fault and write nothing
# ============================================================================
import re
import tomllib
from decimal import Decimal

import pytest

CELL       = "edtree_sel_1"
COMMANDS   = ("cdl", "gds", "lef")
KIT_LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def draw(run_edtree, workspace, command, out, *options, cell=CELL):
    return run_edtree(command, "--sizing", workspace / "sizing",
                      "--rules", workspace / "rules" / "sg13g2.rules",
                      "--out", out, *options, cell)


def contents(folder):
    return {path.name: path.read_bytes() for path in folder.iterdir()}


@pytest.fixture
def earlier(run_edtree, workspace):
    """Folder of the outputs of good runs, made before the input is broken."""
    out = workspace / "out"
    for command in COMMANDS:
        result = draw(run_edtree, workspace, command, out)
        assert result.returncode == 0, result.stderr
    assert sorted(contents(out)) == sorted(f"{CELL}.{command}" for command in COMMANDS)
    return out


def check_refused(run_edtree, workspace, earlier, words, *options, commands=COMMANDS):
    """Every command refuses with one message naming words and writes nothing."""
    before = contents(earlier)
    messages = {}
    for command in commands:
        fresh = workspace / "fresh" / command
        for out in (earlier, fresh):
            result = draw(run_edtree, workspace, command, out, *options)
            assert result.returncode != 0, f"{command} accepted, writing into {out}"
            for word in words:
                assert word in result.stderr, f"{command}: {word!r} missing from: {result.stderr}"
            messages.setdefault(command, result.stderr)
        assert not fresh.exists() or not any(fresh.iterdir()), f"a refused {command} run wrote output"

    assert contents(earlier) == before, "the earlier output was changed"
    assert len(set(messages.values())) == 1, f"the commands differ: {messages}"
    return next(iter(messages.values()))


def check_accepted(run_edtree, workspace, cell=CELL):
    out = workspace / "accepted"
    for command in COMMANDS:
        result = draw(run_edtree, workspace, command, out, cell=cell)
        assert result.returncode == 0, f"{command}: {result.stderr}"
        assert (out / f"{cell}.{command}").is_file()


# ----------------------------------------------------------------------------
# Input edits
# ----------------------------------------------------------------------------

def sizing_file(workspace):
    return workspace / "sizing" / f"{CELL}.toml"


def edit(path, pattern, replacement):
    """Changes the first match in path and returns its line number."""
    text = path.read_text()
    match = re.search(pattern, text, flags=re.M)
    assert match, f"{pattern!r} not found in {path}"
    path.write_text(text[:match.start()] + match.expand(replacement) + text[match.end():])
    return text.count("\n", 0, match.start()) + 1


def device_line(sizing, name):
    for number, line in enumerate(sizing.read_text().splitlines(), 1):
        if re.match(rf'\s*\[\s*"{name}"\s*,', line):
            return number
    raise AssertionError(f"{name} is not a device of {sizing}")


def without_block(lines, marker, start, end):
    at = next(n for n, line in enumerate(lines) if marker in line)
    first = max(n for n in range(at) if lines[n].strip() == start)
    last = min(n for n in range(at, len(lines)) if lines[n].strip() == end)
    return lines[:first] + lines[last + 1:]


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

def test_missing_sizing_file(run_edtree, workspace, earlier):
    sizing = sizing_file(workspace)
    sizing.unlink()
    check_refused(run_edtree, workspace, earlier, [str(sizing)])


def test_garbled_sizing_file(run_edtree, workspace, earlier):
    sizing = sizing_file(workspace)
    line = edit(sizing, r"^outputs\s*=.*$", 'outputs = "Y')
    check_refused(run_edtree, workspace, earlier, [f"{sizing}:{line}:"])


@pytest.mark.parametrize("rule", ["Cnt.f", "Gat.c"])
def test_missing_rule(run_edtree, workspace, earlier, rule):
    table = workspace / "rules" / "sg13g2.rules"
    lines = table.read_text().splitlines(keepends=True)
    kept = [line for line in lines if line.split()[:1] != [rule]]
    assert len(kept) == len(lines) - 1, f"{rule} is not one line of {table}"
    table.write_text("".join(kept))
    check_refused(run_edtree, workspace, earlier, [str(table), rule])


def test_unknown_layer(run_edtree, workspace, earlier, pdk_root):
    layers = workspace / "sg13g2.lyp"
    lines = (pdk_root / KIT_LAYERS).read_text().splitlines(keepends=True)
    kept = without_block(lines, "<name>Metal2.drawing</name>", "<properties>", "</properties>")
    assert not any("<name>Metal2.drawing<" in line for line in kept)
    layers.write_text("".join(kept))
    # Only the GDS writer reads the layer properties.
    check_refused(run_edtree, workspace, earlier, [str(layers), "Metal2"], "--layers", layers,
                  commands=("gds",))


def test_port_that_no_device_uses(run_edtree, workspace, earlier):
    sizing = sizing_file(workspace)
    line = edit(sizing, r"^(outputs\s*=\s*\[)", r'\1"Z", ')
    check_refused(run_edtree, workspace, earlier, [f"{sizing}:{line}:", "Z"])


def test_device_placed_twice(run_edtree, workspace, earlier):
    sizing = sizing_file(workspace)
    row = [name for name in tomllib.loads(sizing.read_text())["placement"]["pmos"] if name]
    line = edit(sizing, rf'^(pmos\s*=.*?)"{row[1]}"', rf'\1"{row[0]}"')
    check_refused(run_edtree, workspace, earlier, [f"{sizing}:{line}:", row[0]])


def widen_first_device(sizing, step):
    """Adds step (um, may be negative) to the first device's w and returns its name and line."""
    name = tomllib.loads(sizing.read_text())["devices"][0][0]
    pattern = rf'^(\s*\[\s*"{name}"\s*,\s*"[^"]*"\s*,\s*)([0-9.]+)'
    width = Decimal(re.search(pattern, sizing.read_text(), flags=re.M).group(2)) + Decimal(step)
    return name, edit(sizing, pattern, rf"\g<1>{width}")


def test_off_grid_width(run_edtree, workspace, earlier):
    sizing = sizing_file(workspace)
    name, line = widen_first_device(sizing, "0.001")
    check_refused(run_edtree, workspace, earlier, [f"{sizing}:{line}:", name])


# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------

# Widest devices the row holds with the rule table of rules/: NW.d and pSD.j
# bound the NMOS, NW.c and pSD.i the PMOS, and the gate contact rows between
# them (Gat.b, Cnt.e) bound the sum of the two.
NMOS_MOST  = "0.96"
PMOS_MOST  = "1.24"
SUM_MOST   = "1.9"
GATE_MOST  = "0.25"   # l, from Act.c between gate columns one site apart
LARGEST    = "1000"   # any w or l, in um


def device_names(sizing, model):
    return [row[0] for row in tomllib.loads(sizing.read_text())["devices"] if row[1] == model]


def column_partner(sizing, name):
    placement = tomllib.loads(sizing.read_text())["placement"]
    for mine, other in (("pmos", "nmos"), ("nmos", "pmos")):
        if name in placement[mine]:
            return placement[other][placement[mine].index(name)]
    raise AssertionError(f"{name} is not placed in {sizing}")


def set_size(sizing, name, field, value):
    """Sets w or l of one device and returns the device's line number."""
    skipped = r",\s*[^,]+" if field == "l" else ""
    pattern = rf'^(\s*\[\s*"{name}"\s*,\s*"[^"]*"{skipped}\s*,\s*)([^,\s]+)'
    return edit(sizing, pattern, rf"\g<1>{value}")


def set_all_widths(sizing, model, value):
    for name in device_names(sizing, model):
        set_size(sizing, name, "w", value)


def set_column_length(sizing, name, value):
    """Sets l of a device and of the device sharing its gate column."""
    set_size(sizing, column_partner(sizing, name), "l", value)
    return set_size(sizing, name, "l", value)


def step(value, steps):
    """value (um) plus steps of the 5 nm grid, written as the generator prints it."""
    return format((Decimal(value) + Decimal("0.005") * steps).normalize(), "f")


@pytest.mark.parametrize("width, refused", [("0.145", True), ("0.15", False)])
def test_width_at_act_a(run_edtree, workspace, earlier, width, refused):
    sizing = sizing_file(workspace)
    line = set_size(sizing, "MN0", "w", width)
    if refused:
        check_refused(run_edtree, workspace, earlier,
                      [f"{sizing}:{line}: MN0: w {width} um is below Act.a (0.15 um)"])
    else:
        check_accepted(run_edtree, workspace)


# Each refused length has its accepted neighbour on the other side of the limit.
@pytest.mark.parametrize("length, message", [
    ("0.125",   "is below Gat.a (0.13 um)"),
    ("0.13",    None),
    ("0.26",    f"is above the {GATE_MOST} um that Act.c"),
    (GATE_MOST, None),
    ("0.135",   "is not a multiple of 0.01 um"),
    ("0.14",    None),
])
def test_length_limits(run_edtree, workspace, earlier, length, message):
    sizing = sizing_file(workspace)
    line = set_column_length(sizing, "MN0", length)
    if message:
        check_refused(run_edtree, workspace, earlier, [f"{sizing}:{line}: MN0: l {length} um {message}"])
    else:
        check_accepted(run_edtree, workspace)


ROWS = {
    "nmos": ("MN4", "sg13_lv_pmos", NMOS_MOST, "NMOS row; NW.d and pSD.j"),
    "pmos": ("MP4", "sg13_lv_nmos", PMOS_MOST, "PMOS row; NW.c and pSD.i"),
}


@pytest.mark.parametrize("row", sorted(ROWS))
@pytest.mark.parametrize("steps, refused", [(1, True), (0, False)])
def test_width_at_the_row(run_edtree, workspace, earlier, row, steps, refused):
    device, other, most, rules = ROWS[row]
    sizing = sizing_file(workspace)
    set_all_widths(sizing, other, step(str(Decimal(SUM_MOST) - Decimal(most)), 0))
    width = step(most, steps)
    line = set_size(sizing, device, "w", width)
    if refused:
        check_refused(run_edtree, workspace, earlier,
                      [f"{sizing}:{line}: {device}: w {width} um, the widest in its row, does not fit "
                       f"the {rules} allow {most} um"])
    else:
        check_accepted(run_edtree, workspace)


@pytest.mark.parametrize("steps, refused", [(1, True), (0, False)])
def test_nmos_and_pmos_widths_at_the_gate_contacts(run_edtree, workspace, earlier, steps, refused):
    sizing = sizing_file(workspace)
    set_all_widths(sizing, "sg13_lv_pmos", "1.12")
    width = step(str(Decimal(SUM_MOST) - Decimal("1.12")), steps)
    line = set_size(sizing, "MN4", "w", width)
    partner = device_names(sizing, "sg13_lv_pmos")[0]
    if refused:
        check_refused(run_edtree, workspace, earlier,
                      [f"{sizing}:{line}: MN4: w {width} um, the widest in its row, leaves no room "
                       f"for gate contacts with w 1.12 um of {partner} "
                       f"(line {device_line(sizing, partner)}) (Gat.b, Cnt.e); 0.005 um too wide"])
    else:
        check_accepted(run_edtree, workspace)


@pytest.mark.parametrize("model, most, rules", [("sg13_lv_nmos", NMOS_MOST, "NW.d and pSD.j"),
                                                ("sg13_lv_pmos", PMOS_MOST, "NW.c and pSD.i")])
@pytest.mark.parametrize("wider_first", [True, False])
def test_widest_device_is_named(run_edtree, workspace, earlier, model, most, rules, wider_first):
    sizing = sizing_file(workspace)
    other = "sg13_lv_pmos" if model == "sg13_lv_nmos" else "sg13_lv_nmos"
    set_all_widths(sizing, other, "0.15")
    first, second = device_names(sizing, model)[:2]
    widths = (step(most, 2), step(most, 1))
    if not wider_first:
        widths = widths[::-1]
    set_size(sizing, first, "w", widths[0])
    set_size(sizing, second, "w", widths[1])
    wider = first if wider_first else second
    check_refused(run_edtree, workspace, earlier,
                  [f"{sizing}:{device_line(sizing, wider)}: {wider}: w {step(most, 2)} um, "
                   f"the widest in its row, does not fit", rules])


def test_widest_of_equal_widths_is_the_first_in_the_file(run_edtree, workspace, earlier):
    sizing = sizing_file(workspace)
    set_all_widths(sizing, "sg13_lv_pmos", "0.15")
    first, second = device_names(sizing, "sg13_lv_nmos")[:2]
    for name in (second, first):
        set_size(sizing, name, "w", step(NMOS_MOST, 1))
    check_refused(run_edtree, workspace, earlier,
                  [f"{sizing}:{device_line(sizing, first)}: {first}: w {step(NMOS_MOST, 1)} um"])


@pytest.mark.parametrize("longer", ["pmos", "nmos"])
def test_unequal_lengths_in_one_column(run_edtree, workspace, earlier, longer):
    sizing = sizing_file(workspace)
    lengths = {"pmos": "0.13", "nmos": "0.13", longer: "0.14"}
    set_size(sizing, "MP0", "l", lengths["pmos"])
    set_size(sizing, "MN0", "l", lengths["nmos"])
    assert column_partner(sizing, "MP0") == "MN0"
    check_refused(run_edtree, workspace, earlier,
                  [f"{sizing}:{device_line(sizing, 'MP0')}: MP0: l {lengths['pmos']} um differs from "
                   f"l {lengths['nmos']} um of MN0 (line {device_line(sizing, 'MN0')}), "
                   "which shares its gate column"])


def test_equal_lengths_in_one_column_are_drawn(run_edtree, workspace, earlier):
    set_column_length(sizing_file(workspace), "MN0", "0.14")
    check_accepted(run_edtree, workspace)


@pytest.mark.parametrize("field", ["w", "l"])
@pytest.mark.parametrize("value", ["inf", "+inf", "-inf", "nan", "-nan"])
def test_size_that_is_not_finite(run_edtree, workspace, earlier, field, value):
    sizing = sizing_file(workspace)
    line = set_size(sizing, "MN0", field, value)
    message = check_refused(run_edtree, workspace, earlier,
                            [f"{sizing}:{line}: MN0: {field} ", " is not a finite number"])
    assert value.lstrip("+-") in message and "grid" not in message


@pytest.mark.parametrize("field", ["w", "l"])
@pytest.mark.parametrize("value", [step(LARGEST, 1), "1e300", "1.7976931348623157e308"])
def test_size_beyond_the_largest(run_edtree, workspace, earlier, field, value):
    sizing = sizing_file(workspace)
    line = set_column_length(sizing, "MN0", value) if field == "l" else set_size(sizing, "MN0", field, value)
    message = check_refused(run_edtree, workspace, earlier,
                            [f"{sizing}:{line}: MN0: {field} ", f" um is beyond the {LARGEST} um"])
    assert "grid" not in message


def test_width_at_the_largest_is_refused_by_the_row(run_edtree, workspace, earlier):
    sizing = sizing_file(workspace)
    line = set_size(sizing, "MN4", "w", LARGEST)
    message = check_refused(run_edtree, workspace, earlier,
                            [f"{sizing}:{line}: MN4: w {LARGEST} um, the widest in its row, "
                             "does not fit the NMOS row"])
    assert "beyond" not in message


def test_length_at_the_largest_is_refused_by_the_column_pitch(run_edtree, workspace, earlier):
    sizing = sizing_file(workspace)
    line = set_column_length(sizing, "MN0", LARGEST)
    message = check_refused(run_edtree, workspace, earlier,
                            [f"{sizing}:{line}: MN0: l {LARGEST} um is above the {GATE_MOST} um"])
    assert "beyond" not in message


# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------

def test_net_of_one_gate(run_edtree, workspace, earlier):
    sizing = sizing_file(workspace)
    line = edit(sizing, r'^(\s*\["MN1",(?:\s*[^,]+,){5}\s*)"A"', r'\1"Ax"')
    check_refused(run_edtree, workspace, earlier,
                  [f"{sizing}:{line}: MN1: net Ax reaches only the gate of MN1"])


def test_net_of_one_diffusion(run_edtree, workspace, earlier):
    # MN1's drain NA is misspelt, so MN0's source NA is left alone and named first.
    sizing = sizing_file(workspace)
    edit(sizing, r'^(\s*\["MN1",(?:\s*[^,]+,){4}\s*)"NA"', r'\1"NAx"')
    check_refused(run_edtree, workspace, earlier,
                  [f"{sizing}:{device_line(sizing, 'MN0')}: MN0: net NA reaches only the source of MN0"])


def test_net_of_two_terminals_is_drawn(run_edtree, workspace, earlier):
    sizing = sizing_file(workspace)
    text = sizing.read_text()
    assert text.count('"NA"') == 2
    sizing.write_text(text.replace('"NA"', '"NQ"'))
    check_accepted(run_edtree, workspace)


# ----------------------------------------------------------------------------
# Cell names
# ----------------------------------------------------------------------------

BAD_NAMES = ["../x", "edtree sel_1", "edtree.sel_1"]


def with_cell_name(sizing, name):
    """Sets the cell key and returns its line number."""
    return edit(sizing, r'^cell\s*=.*$', f'cell    = "{name}"')


@pytest.mark.parametrize("name", BAD_NAMES)
def test_cell_name_on_the_command_line_is_refused(run_edtree, workspace, earlier, name):
    # A sizing file where the name leads, naming itself, so only the name check refuses.
    reached = workspace / "sizing" / f"{name}.toml"
    reached.write_text(sizing_file(workspace).read_text())
    with_cell_name(reached, name)
    before = contents(earlier)
    names = workspace / "names"
    for command in COMMANDS:
        result = draw(run_edtree, workspace, command, names / "out", cell=name)
        assert result.returncode != 0, f"{command} accepted {name!r}"
        assert f'"{name}" is not a cell name' in result.stderr, result.stderr
    assert not names.exists(), f"refused runs wrote {sorted(names.rglob('*'))}"
    assert contents(earlier) == before


@pytest.mark.parametrize("name", BAD_NAMES)
def test_cell_name_in_the_sizing_file_is_refused(run_edtree, workspace, earlier, name):
    sizing = sizing_file(workspace)
    line = with_cell_name(sizing, name)
    check_refused(run_edtree, workspace, earlier,
                  [f"{sizing}:{line}: cell: ", f'"{name}" is not a cell name'])


def test_cell_name_of_letters_digits_and_underscores_is_drawn(run_edtree, workspace):
    name = "edtree_sel_2x_09"
    renamed = workspace / "sizing" / f"{name}.toml"
    renamed.write_text(sizing_file(workspace).read_text())
    with_cell_name(renamed, name)
    check_accepted(run_edtree, workspace, cell=name)
    out = workspace / "accepted"
    assert f".SUBCKT {name} " in (out / f"{name}.cdl").read_text()
    assert f"MACRO {name}\n" in (out / f"{name}.lef").read_text()


# ----------------------------------------------------------------------------
# Check that must fail
# ----------------------------------------------------------------------------

def test_good_input_is_not_taken_for_refused(run_edtree, workspace, earlier):
    with pytest.raises(AssertionError, match="accepted"):
        check_refused(run_edtree, workspace, earlier, [])


def test_on_grid_width_next_to_the_limit_is_drawn(run_edtree, workspace, earlier):
    # The first device sits at the widest NMOS the gate contacts allow, so
    # the step that stays on the grid goes down.
    widen_first_device(sizing_file(workspace), "-0.005")
    check_accepted(run_edtree, workspace)


def test_placement_that_columns_cannot_route(run_edtree, tmp_path, root):
    # S drives an NMOS gate in one column and a PMOS gate in the next, and SN
    # the reverse, so no assignment of Metal2 tracks joins them.
    case = root / "tests" / "cases" / "test_tsel_1.toml"
    sizing = tmp_path / "sizing"
    sizing.mkdir()
    (sizing / case.name).write_text(case.read_text())
    for command in COMMANDS:
        out = tmp_path / command
        result = run_edtree(command, "--sizing", sizing, "--out", out, "test_tsel_1")
        assert result.returncode != 0, f"{command} accepted"
        assert str(sizing / case.name) in result.stderr
        assert "placement" in result.stderr and "no routing fits" in result.stderr
        assert not out.exists() or not any(out.iterdir())


# ----------------------------------------------------------------------------
# Gates tied to a rail
# ----------------------------------------------------------------------------

TIE_REACH = 8   # columns from a tied gate's pad to the rail contact it joins


def draw_case(run_edtree, folder, cell, text):
    """Runs every command on one sizing text and returns the results."""
    sizing = folder / "sizing"
    sizing.mkdir(parents=True, exist_ok=True)
    path = sizing / f"{cell}.toml"
    path.write_text(text)
    results = {}
    for command in COMMANDS:
        out = folder / command
        results[command] = (run_edtree(command, "--sizing", sizing, "--out", out, cell), out)
    return path, results


@pytest.mark.parametrize("distance, refused", [(TIE_REACH, False), (TIE_REACH + 1, True)])
def test_tied_gate_at_and_past_its_reach(run_edtree, tmp_path, root, distance, refused):
    cell = f"test_reach_{distance}"
    text = (root / "tests" / "cases" / f"{cell}.toml").read_text()
    sizing, results = draw_case(run_edtree, tmp_path, cell, text)
    message = (f"{sizing}:{device_line(sizing, 'MP0')}: MP0: gate tied to VSS reaches it neither by "
               f"Metal1 in its own column nor over Metal2 to a VSS contact within {TIE_REACH} columns, "
               "each keeping M1.b from other Metal1")
    for command, (result, out) in results.items():
        if refused:
            assert result.returncode != 0, f"{command} accepted"
            assert message in result.stderr, result.stderr
            assert not out.exists() or not any(out.iterdir()), f"a refused {command} run wrote output"
        else:
            assert result.returncode == 0, f"{command}: {result.stderr}"
            assert (out / f"{cell}.{command}").is_file()


def test_latch_with_its_clock_tied_in_its_own_placement_is_refused(run_edtree, tmp_path, root):
    # In the latch's placement each tied PMOS shares its column with a tied
    # NMOS, so neither pad can be strapped, and no contact of its rail has
    # room for the other row's diffusion contact beside a stretched strip.
    # The [function] table names the clock pair, which the case removes.
    text = (root / "sizing" / "edtree_dlat_1.toml").read_text().split("[function]")[0]
    text = re.sub(r'^(\s*\["M[PN][13]",(?:\s*[^,]+,){5}\s*)"CKN"', r'\1"VSS"', text, flags=re.M)
    text = re.sub(r'^(\s*\["M[PN][13]",(?:\s*[^,]+,){5}\s*)"CK"', r'\1"VDD"', text, flags=re.M)
    text = re.sub(r'^inputs\s*=.*$', 'inputs  = ["D", "DN"]', text, flags=re.M)
    text = re.sub(r'^apart\s*=.*$', 'apart = [["X", "XN"]]', text, flags=re.M)
    assert not re.search(r'^\s*\[.*"CKN?"', text, flags=re.M), "a clock gate is left"
    sizing, results = draw_case(run_edtree, tmp_path, "edtree_dlat_1", text)
    for command, (result, out) in results.items():
        assert result.returncode != 0, f"{command} accepted"
        match = re.search(rf"{re.escape(str(sizing))}:(\d+): (M[PN][13]): gate tied to (VDD|VSS) "
                          r"reaches it neither", result.stderr)
        assert match, result.stderr
        assert int(match.group(1)) == device_line(sizing, match.group(2))
        assert not out.exists() or not any(out.iterdir())


@pytest.mark.parametrize("source, refused", [("VSS", True), ("VDD", False)])
def test_pmos_diffusion_on_a_rail(run_edtree, workspace, earlier, source, refused):
    sizing = sizing_file(workspace)
    line = edit(sizing, r'^(\s*\["MP0",(?:\s*[^,]+,){6}\s*)"VDD"', rf'\1"{source}"')
    if refused:
        check_refused(run_edtree, workspace, earlier,
                      [f"{sizing}:{line}: MP0: diffusion on the opposite rail is not drawn"])
    else:
        check_accepted(run_edtree, workspace)
