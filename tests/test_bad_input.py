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
    """Adds step (um) to the first device's w and returns its name and line."""
    name = tomllib.loads(sizing.read_text())["devices"][0][0]
    pattern = rf'^(\s*\[\s*"{name}"\s*,\s*"[^"]*"\s*,\s*)([0-9.]+)'
    width = Decimal(re.search(pattern, sizing.read_text(), flags=re.M).group(2)) + Decimal(step)
    return name, edit(sizing, pattern, rf"\g<1>{width}")


def test_off_grid_width(run_edtree, workspace, earlier):
    sizing = sizing_file(workspace)
    name, line = widen_first_device(sizing, "0.001")
    check_refused(run_edtree, workspace, earlier, [f"{sizing}:{line}:", name])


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
    widen_first_device(sizing_file(workspace), "0.005")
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
