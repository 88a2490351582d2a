# ============================================================================
# test_bad_input.py : refused inputs name their fault and write nothing
# ============================================================================
import re
import tomllib
from decimal import Decimal

import pytest

CELL       = "edtree_sel_1"
KIT_LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def draw(run_edtree, workspace, out, *options):
    return run_edtree("gds", "--sizing", workspace / "sizing",
                      "--rules", workspace / "rules" / "sg13g2.rules",
                      "--out", out, *options, CELL)


@pytest.fixture
def earlier(run_edtree, workspace):
    """Output of a good run, made before the input is broken."""
    result = draw(run_edtree, workspace, workspace / "out")
    assert result.returncode == 0, result.stderr
    return workspace / "out" / f"{CELL}.gds"


def check_refused(run_edtree, workspace, earlier, words, *options):
    before = earlier.read_bytes()
    fresh = workspace / "fresh"
    for out in (earlier.parent, fresh):
        result = draw(run_edtree, workspace, out, *options)
        assert result.returncode != 0, f"accepted, writing into {out}"
        for word in words:
            assert word in result.stderr, f"{word!r} missing from: {result.stderr}"

    assert earlier.read_bytes() == before, "the earlier output was changed"
    assert [path.name for path in earlier.parent.iterdir()] == [earlier.name]
    assert not fresh.exists() or not any(fresh.iterdir()), "a refused run wrote output"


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
    check_refused(run_edtree, workspace, earlier, [str(layers), "Metal2"], "--layers", layers)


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
# Check that must fail
# ----------------------------------------------------------------------------

def test_good_input_is_not_taken_for_refused(run_edtree, workspace, earlier):
    with pytest.raises(AssertionError, match="accepted"):
        check_refused(run_edtree, workspace, earlier, [])


def test_on_grid_width_next_to_the_limit_is_drawn(run_edtree, workspace, earlier):
    widen_first_device(sizing_file(workspace), "0.005")
    result = draw(run_edtree, workspace, workspace / "fresh")
    assert result.returncode == 0, result.stderr
    assert (workspace / "fresh" / f"{CELL}.gds").is_file()


def test_placement_that_columns_cannot_route(run_edtree, tmp_path, root):
    # S drives an NMOS gate in one column and a PMOS gate in the next, and SN
    # the reverse, so no assignment of Metal2 tracks joins them.
    case = root / "tests" / "cases" / "test_tsel_1.toml"
    sizing = tmp_path / "sizing"
    sizing.mkdir()
    (sizing / case.name).write_text(case.read_text())
    out = tmp_path / "out"
    result = run_edtree("gds", "--sizing", sizing, "--out", out, "test_tsel_1")
    assert result.returncode != 0
    assert str(sizing / case.name) in result.stderr
    assert "placement" in result.stderr and "no routing fits" in result.stderr
    assert not out.exists() or not any(out.iterdir())
