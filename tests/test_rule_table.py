# ============================================================================
# test_rule_table.py : committed rule table against the kit
# ============================================================================
import os
import re
import subprocess
from pathlib import Path

import pytest

RULE_DECKS = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"
OUTPUT     = re.compile(r"""\.?output\(\s*(["'])(.+?)\1""")
INTERPOLATION = re.compile(r"#\{[^}]*\}")


class TableError(Exception):
    """A rule table or deck folder that cannot be read."""


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def table_rules(path):
    names = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 3:
            raise TableError(f"{path}:{number}: expected 'rule key value': {line}")
        names.append(fields[0])
    if not names:
        raise TableError(f"{path} holds no rule")
    return names


def deck_outputs(folder):
    """Patterns of every rule name that a deck file outputs."""
    decks = sorted(Path(folder).rglob("*.drc"))
    if not decks:
        raise TableError(f"no deck file under {folder}")
    patterns = set()
    for deck in decks:
        for match in OUTPUT.finditer(deck.read_text(errors="replace")):
            # Names built in a loop, such as "M#{met_no}.a", match any word there.
            pieces = INTERPOLATION.split(match.group(2))
            patterns.add(r"\w+".join(re.escape(piece) for piece in pieces))
    return patterns


def unknown_rules(names, patterns):
    return [name for name in names if not any(re.fullmatch(pattern, name) for pattern in patterns)]


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

def test_generated_table_equals_the_committed_one(root, run_edtree, tmp_path):
    generated = tmp_path / "sg13g2.rules"
    run_edtree("rules", "--out", generated, check=True)
    assert generated.read_bytes() == (root / "rules" / "sg13g2.rules").read_bytes()


def test_every_rule_is_one_the_kit_deck_outputs(root, pdk_root):
    patterns = deck_outputs(pdk_root / RULE_DECKS)
    assert unknown_rules(table_rules(root / "rules" / "sg13g2.rules"), patterns) == []


# ----------------------------------------------------------------------------
# Checks that must fail
# ----------------------------------------------------------------------------

def test_generation_without_the_kit_fails_and_writes_nothing(edtree, tmp_path):
    generated = tmp_path / "sg13g2.rules"
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "no_kit"))
    result = subprocess.run([str(edtree), "rules", "--out", str(generated)],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "sg13g2_tech_default.json" in result.stderr
    assert not generated.exists()


def test_changed_value_differs_from_the_committed_table(root, run_edtree, tmp_path):
    generated = tmp_path / "sg13g2.rules"
    run_edtree("rules", "--out", generated, check=True)
    committed = (root / "rules" / "sg13g2.rules").read_text()
    changed = re.sub(r"^(Gat\.c\s+\S+\s+)0\.18$", r"\g<1>0.185", committed, flags=re.M)
    assert changed != committed
    assert generated.read_text() != changed


def test_unknown_rule_names_are_caught(pdk_root):
    patterns = deck_outputs(pdk_root / RULE_DECKS)
    assert unknown_rules(["M2.a", "Gat.c", "LU.b"], patterns) == []
    assert unknown_rules(["Gat.zz", "M2.q", "Act"], patterns) == ["Gat.zz", "M2.q", "Act"]


def test_garbled_table_is_refused(tmp_path):
    table = tmp_path / "sg13g2.rules"
    table.write_text("Act.a    Act_a    0.15\nGat.a    Gat_a\n")
    with pytest.raises(TableError, match=":2:"):
        table_rules(table)


def test_folder_without_decks_is_refused(tmp_path):
    with pytest.raises(TableError):
        deck_outputs(tmp_path)
