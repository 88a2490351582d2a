# ============================================================================
# test_delay_benches.py : td1 and dcd figures and their hand check
# ============================================================================
import os
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
from delay_figures import (DCD_NAMES, TD1_NAMES, FigureError, dcd_figures,  # noqa: E402
                           divider_edges, lines, main, read_log, td1_figures)
from kit_compare import spiceinit  # noqa: E402


def td1_values(**changes):
    values = {"tcq_ffa_rise_ps": 130.0, "tcq_ffa_fall_ps": 120.0,
              "tcq_lat_rise_ps": 100.0, "tcq_lat_fall_ps": 110.0,
              "td1_rise_ps": 200.0, "td1_fall_ps": 190.0}
    return values | changes


def dcd_values(**changes):
    values = {}
    for level in ("a", "b"):
        values |= {f"tcq_4_ps_{level}": 170.0, f"tcq_6_ps_{level}": 180.0,
                   f"dcd_rise_ps_{level}": 175.0, f"dcd_fall_ps_{level}": 185.0,
                   f"after_4_{level}": 1.2}
    return values | changes


def log_of(values):
    return "\n".join(f"{name:<20s}=  {value:.5e}" for name, value in values.items())


# ----------------------------------------------------------------------------
# td1 figure
# ----------------------------------------------------------------------------

def test_td1_takes_the_slower_data_edge_in_either_order():
    rising, falling = td1_figures(td1_values())
    assert rising == (130.0, 200.0, pytest.approx(200.0 / 130.0))
    assert falling == (110.0, 190.0, pytest.approx(190.0 / 110.0))

    swapped = td1_figures(td1_values(tcq_ffa_rise_ps=120.0, tcq_ffa_fall_ps=130.0,
                                     tcq_lat_rise_ps=110.0, tcq_lat_fall_ps=100.0))
    assert swapped[0][0] == 130.0 and swapped[1][0] == 110.0


def test_td1_pairs_each_clock_edge_with_its_own_cell():
    # A slow latch must not be divided into the rising edge's td1.
    rising, falling = td1_figures(td1_values(tcq_lat_rise_ps=150.0))
    assert rising[2] == pytest.approx(200.0 / 130.0)
    assert falling[2] == pytest.approx(190.0 / 150.0)


def test_td1_prints_one_ratio_per_clock_edge():
    printed = lines("td1", log_of(td1_values()))
    ratios = [float(line.split("=")[1]) for line in printed if line.startswith("ratio")]
    assert ratios == [pytest.approx(200.0 / 130.0, rel=1e-5), pytest.approx(190.0 / 110.0, rel=1e-5)]


# ----------------------------------------------------------------------------
# dcd figure
# ----------------------------------------------------------------------------

def test_dcd_takes_the_largest_difference_in_either_order():
    # |185 - 170| / 170 is the worst of the four pairs.
    level_a, level_b = dcd_figures(dcd_values())
    assert level_a == (170.0, 185.0, pytest.approx(15.0 / 170.0 * 100))
    assert level_b == level_a

    swapped = dcd_figures(dcd_values(tcq_4_ps_a=180.0, tcq_6_ps_a=170.0,
                                     dcd_rise_ps_a=185.0, dcd_fall_ps_a=175.0))
    assert swapped[0] == (170.0, 185.0, pytest.approx(15.0 / 170.0 * 100))


def test_dcd_sees_a_cell_faster_than_the_divider():
    level_a, _ = dcd_figures(dcd_values(dcd_rise_ps_a=150.0, dcd_fall_ps_a=160.0))
    assert level_a == (180.0, 150.0, pytest.approx(30.0 / 180.0 * 100))


def test_dcd_levels_are_judged_apart():
    level_a, level_b = dcd_figures(dcd_values(dcd_fall_ps_b=200.0))
    assert level_a[2] == pytest.approx(15.0 / 170.0 * 100)
    assert level_b[2] == pytest.approx(30.0 / 170.0 * 100)


def test_divider_direction_follows_the_level_after_the_first_edge():
    values = dcd_values(tcq_4_ps_a=171.0, tcq_6_ps_a=179.0)
    assert divider_edges(values, "a") == (171.0, 179.0)
    assert divider_edges(values | {"after_4_a": -1.2}, "a") == (179.0, 171.0)


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ("", "no line 'tcq_ffa_rise_ps"),
    (log_of(td1_values()).replace("td1_fall_ps         =  1.90000e+02", "td1_fall_ps = failed"),
     "td1_fall_ps is 'failed'"),
    (log_of(td1_values()).replace("1.90000e+02", "nan"), "td1_fall_ps is 'nan'"),
])
def test_td1_refuses_a_missing_or_failed_measure(text, message):
    with pytest.raises(FigureError, match=message):
        lines("td1", text)


def test_a_negative_delay_is_refused():
    with pytest.raises(FigureError, match="must be positive"):
        td1_figures(td1_values(td1_rise_ps=-5.0))
    with pytest.raises(FigureError, match="must be positive"):
        dcd_figures(dcd_values(tcq_6_ps_b=0.0))


def test_the_last_printed_value_wins():
    text = log_of(td1_values()) + "\ntd1_rise_ps = 2.1e+02\n"
    assert read_log(text, TD1_NAMES)["td1_rise_ps"] == 210.0


def test_command_fails_without_a_log(tmp_path, capsys):
    assert main(["dcd", "--log", str(tmp_path / "run.log")]) == 1
    assert "is missing" in capsys.readouterr().err
    (tmp_path / "run.log").write_text(log_of(dcd_values()).replace("after_4_b", "later_b"))
    assert main(["dcd", "--log", str(tmp_path / "run.log")]) == 1
    assert "after_4_b" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Hand check on one transient
# ----------------------------------------------------------------------------

PROBES = {"td1": ("qa", "qan", "ql", "qln", "s", "sn"),
          "dcd": ("qa", "qan", "ya", "yan", "qb", "qbn", "yb", "ybn")}


def run_bench(bench, extracted, pdk_root, folder):
    """The bench at tt on our extracted cells, with every probe written out."""
    body = (ROOT / "benches" / f"{bench}.sp").read_text().replace("$ROOT", str(ROOT))
    body = body.rsplit(".end", 1)[0]
    probes = " ".join(f"v({name})" for name in PROBES[bench])
    cells = "\n".join(f".include {extracted / f'{cell}.spice'}"
                      for cell in ("edtree_dff_1", "edtree_dlat_1", "edtree_td1_1", "edtree_dcd_1"))
    deck = (f"{body}\n"
            f".lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
            f"{cells}\n.temp 25\n.param vdd=1.2\n"
            f".control\nrun\nwrdata waves.txt {probes}\nquit\n.endc\n.end\n")
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))
    # Batch mode would evaluate the measures a second time after the control
    # block's run, so the deck quits from its own control block.
    result = subprocess.run(["ngspice", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    if result.returncode != 0 or not (folder / "waves.txt").is_file():
        pytest.fail(f"ngspice failed on the {bench} bench:\n{result.stdout[-3000:]}{result.stderr[-2000:]}")
    rows = [list(map(float, line.split())) for line in (folder / "waves.txt").read_text().splitlines()
            if line.strip()]
    # wrdata writes a time column before every vector.
    times = [row[0] for row in rows]
    waves = {name: [row[2 * k + 1] for row in rows] for k, name in enumerate(PROBES[bench])}
    return result.stdout, times, waves


def crossing(times, waves, positive, negative, start, stop, rising):
    """First crossing of the pair in [start, stop], by straight interpolation."""
    difference = [p - n for p, n in zip(waves[positive], waves[negative])]
    for k in range(1, len(times)):
        if not start <= times[k] <= stop or times[k - 1] < start:
            continue
        before, after = difference[k - 1], difference[k]
        if (before < 0 <= after) if rising else (before > 0 >= after):
            return times[k - 1] + (times[k] - times[k - 1]) * before / (before - after)
    pytest.fail(f"{positive}/{negative} has no {'rising' if rising else 'falling'} crossing "
                f"between {start} and {stop}")


def test_td1_ratio_by_hand(extracted, pdk_root, tmp_path):
    log, times, waves = run_bench("td1", extracted, pdk_root, tmp_path)
    ns = 1e-9
    ffa = max(crossing(times, waves, "qa", "qan", 4 * ns, 5 * ns, True) - 4 * ns,
              crossing(times, waves, "qa", "qan", 6 * ns, 7 * ns, False) - 6 * ns)
    latch = max(crossing(times, waves, "ql", "qln", 5 * ns, 6 * ns, True) - 5 * ns,
                crossing(times, waves, "ql", "qln", 7 * ns, 8 * ns, False) - 7 * ns)
    td1_rise = crossing(times, waves, "s", "sn", 4 * ns, 5 * ns, True) - 4 * ns
    td1_fall = crossing(times, waves, "s", "sn", 5 * ns, 6 * ns, False) - 5 * ns

    printed = [float(line.split("=")[1]) for line in lines("td1", log) if line.startswith("ratio")]
    assert printed == [pytest.approx(td1_rise / ffa, rel=0.005),
                       pytest.approx(td1_fall / latch, rel=0.005)]


def test_dcd_track_by_hand(extracted, pdk_root, tmp_path):
    log, times, waves = run_bench("dcd", extracted, pdk_root, tmp_path)
    ns = 1e-9
    tracks = []
    for q, y in (("qa", "ya"), ("qb", "yb")):
        up_first = waves[q][min(range(len(times)), key=lambda k: abs(times[k] - 5.9 * ns))] > 0.6
        divider = [crossing(times, waves, q, q + "n", 4 * ns, 5 * ns, up_first) - 4 * ns,
                   crossing(times, waves, q, q + "n", 6 * ns, 7 * ns, not up_first) - 6 * ns]
        cell = [crossing(times, waves, y, y + "n", 4 * ns, 5 * ns, True) - 4 * ns,
                crossing(times, waves, y, y + "n", 5 * ns, 6 * ns, False) - 5 * ns]
        tracks.append(max(abs(c - d) / d * 100 for c in cell for d in divider))

    printed = [float(line.split("=")[1]) for line in lines("dcd", log) if line.startswith("track_pct")]
    assert printed == [pytest.approx(track, abs=0.1) for track in tracks]
