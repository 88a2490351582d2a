# ============================================================================
# test_concurrent_writes.py : two runs writing one output at once
# ============================================================================
import os
import re
import shutil
import subprocess

import pytest

CELL     = "edtree_sel_1"
ROUNDS   = 40
COMMANDS = ("cdl", "lef", "gds")


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def sizing_variant(root, folder, about, width):
    """A copy of the sizing folder whose cell differs in about and one width."""
    shutil.copytree(root / "sizing", folder)
    path = folder / f"{CELL}.toml"
    text = path.read_text()
    text, about_count = re.subn(r'^about\s*=.*$', f'about   = "{about}"', text, flags=re.M)
    text, width_count = re.subn(r'(\["MN4",\s*"sg13_lv_nmos",\s*)[0-9.]+', rf"\g<1>{width}", text)
    assert about_count == 1 and width_count == 1, f"{path} no longer has the edited lines"
    path.write_text(text)
    return folder


@pytest.fixture
def variants(root, tmp_path):
    return (sizing_variant(root, tmp_path / "first", "first run", "0.74"),
            sizing_variant(root, tmp_path / "second", "second run", "0.78"))


def command_line(edtree, root, command, sizing, out):
    return [str(edtree), command, "--sizing", str(sizing),
            "--rules", str(root / "rules" / "sg13g2.rules"), "--out", str(out), CELL]


def start_together(commands):
    """Starts the commands so that they leave one shared gate at once."""
    gate, opener = os.pipe()
    try:
        runs = [subprocess.Popen(["sh", "-c", 'read go && exec "$@"', "sh", *command],
                                 stdin=gate, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                 text=True)
                for command in commands]
    finally:
        os.close(gate)
    # every shell waits in read until all are started
    os.write(opener, b"go\n" * len(runs))
    os.close(opener)
    return runs


# ----------------------------------------------------------------------------
# Test
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("command", COMMANDS)
def test_concurrent_runs_leave_one_whole_output(edtree, root, tmp_path, variants, command):
    name = f"{CELL}.{command}"
    references = []
    for index, sizing in enumerate(variants):
        folder = tmp_path / f"reference_{index}"
        result = subprocess.run(command_line(edtree, root, command, sizing, folder),
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        references.append((folder / name).read_bytes())
    assert references[0] != references[1], "the two inputs give the same output"

    out = tmp_path / "shared"
    for round_number in range(ROUNDS):
        order = variants if round_number % 2 == 0 else variants[::-1]
        runs = start_together([command_line(edtree, root, command, sizing, out) for sizing in order])
        errors = [run.communicate()[1] for run in runs]
        for run, error in zip(runs, errors):
            assert run.returncode == 0, f"round {round_number}: {error}"

        left = sorted(path.name for path in out.iterdir())
        assert left == [name], f"round {round_number}: {left}"
        assert (out / name).read_bytes() in references, \
            f"round {round_number}: the output matches neither run"
