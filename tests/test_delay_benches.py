# ============================================================================
# test_delay_benches.py : td1 and dcd figures and their hand check
# ============================================================================
import os
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
from bench_log import FigureError, read_log  # noqa: E402
from delay_figures import (DCD_NAMES, TD1_NAMES, dcd_figures, lines, main,  # noqa: E402
                           td1_figures)
from kit_compare import spiceinit  # noqa: E402

NS = 1e-9


def event(name, positive, negative, crossing=None):
    crossing = (positive + negative) / 2 if crossing is None else crossing
    return {f"{name}_p_ps": positive, f"{name}_n_ps": negative, f"{name}_x_ps": crossing}


def td1_values(**events):
    values = (event("ffa4", 130.0, 126.0) | event("ffa6", 120.0, 124.0)
              | event("lat5", 100.0, 104.0) | event("lat7", 110.0, 106.0)
              | event("td14", 200.0, 204.0) | event("td15", 190.0, 186.0))
    for name, legs in events.items():
        values |= event(name, *legs)
    return values


def dcd_values(**events):
    values = {}
    for level in ("a", "b"):
        values |= (event(f"div{level}4", 170.0, 172.0) | event(f"div{level}6", 180.0, 178.0)
                   | event(f"dly{level}4", 175.0, 176.0) | event(f"dly{level}5", 185.0, 184.0))
    for name, legs in events.items():
        values |= event(name, *legs)
    return values


def log_of(values):
    return "\n".join(f"{name:<20s}=  {value:.5e}" for name, value in values.items())


def locked_limit(row, bound):
    limits = tomllib.loads((ROOT / "signoff" / "edtree.limits.toml").read_text())
    found = [spec[bound] for spec in limits["spec"] if spec["name"] == row]
    assert len(found) == 1, f"the locked limits hold {row} {len(found)} times"
    return found[0]


def printed(name, text_lines):
    return [float(line.split("=")[1]) for line in text_lines if line.split("=")[0].strip() == name]


# ----------------------------------------------------------------------------
# td1 figure
# ----------------------------------------------------------------------------

def test_td1_takes_the_latest_data_leg_in_either_order():
    rising, falling = td1_figures(td1_values())
    assert rising[:3] == (130.0, 200.0, pytest.approx(200.0 / 130.0))
    assert falling[:3] == (110.0, 186.0, pytest.approx(186.0 / 110.0))

    swapped = td1_figures(td1_values(ffa4=(126.0, 131.0), lat7=(106.0, 111.0)))
    assert swapped[0][0] == 131.0 and swapped[1][0] == 111.0
    later_edge = td1_figures(td1_values(ffa6=(120.0, 135.0), lat5=(112.0, 104.0)))
    assert later_edge[0][0] == 135.0 and later_edge[1][0] == 112.0


def test_td1_takes_its_earlier_leg_in_either_order():
    rising, _ = td1_figures(td1_values(td14=(210.0, 195.0)))
    assert rising[1] == 195.0
    rising, _ = td1_figures(td1_values(td14=(195.0, 210.0)))
    assert rising[1] == 195.0


def test_td1_pairs_each_clock_edge_with_its_own_cell():
    # A slow latch must not be divided into the rising edge's td1.
    rising, falling = td1_figures(td1_values(lat5=(150.0, 104.0)))
    assert rising[2] == pytest.approx(200.0 / 130.0)
    assert falling[2] == pytest.approx(186.0 / 150.0)


def test_td1_crossing_ratio_is_printed_beside_and_judges_nothing():
    values = td1_values(ffa4=(150.0, 110.0, 128.0), td14=(200.0, 204.0, 202.0))
    text_lines = lines("td1", log_of(values))
    assert printed("ratio", text_lines)[0] == pytest.approx(200.0 / 150.0, rel=1e-5)
    assert printed("ratio_crossing", text_lines)[0] == pytest.approx(202.0 / 128.0, rel=1e-5)


def test_td1_ratio_just_past_the_lower_limit():
    lower = locked_limit("td1_ratio", "min")
    at = td1_values(td14=(130.0 * lower, 130.0 * lower + 5))
    past = td1_values(td14=(130.0 * lower - 0.01, 130.0 * lower + 5))
    assert printed("ratio", lines("td1", log_of(at)))[0] >= lower
    assert printed("ratio", lines("td1", log_of(past)))[0] < lower


# ----------------------------------------------------------------------------
# dcd figure
# ----------------------------------------------------------------------------

def test_dcd_takes_the_largest_leg_difference_in_either_order():
    # |185 - 170| / 170 is the worst of the sixteen leg pairs.
    level_a, level_b = dcd_figures(dcd_values())
    assert level_a[:3] == (170.0, 185.0, pytest.approx(15.0 / 170.0 * 100))
    assert level_b == level_a

    swapped = dcd_figures(dcd_values(diva4=(180.0, 178.0), diva6=(172.0, 170.0),
                                     dlya4=(176.0, 185.0), dlya5=(184.0, 175.0)))
    assert swapped[0][:3] == (170.0, 185.0, pytest.approx(15.0 / 170.0 * 100))


def test_dcd_negative_legs_are_judged():
    level_a, _ = dcd_figures(dcd_values(diva6=(180.0, 150.0, 178.0)))
    assert level_a[:3] == (150.0, 185.0, pytest.approx(35.0 / 150.0 * 100))
    level_a, _ = dcd_figures(dcd_values(dlya5=(184.0, 200.0, 185.0)))
    assert level_a[:3] == (170.0, 200.0, pytest.approx(30.0 / 170.0 * 100))


def test_dcd_sees_a_cell_faster_than_the_divider():
    level_a, _ = dcd_figures(dcd_values(dlya4=(150.0, 151.0), dlya5=(160.0, 159.0)))
    assert level_a[:3] == (180.0, 150.0, pytest.approx(30.0 / 180.0 * 100))


def test_dcd_levels_are_judged_apart():
    level_a, level_b = dcd_figures(dcd_values(dlyb5=(200.0, 184.0)))
    assert level_a[2] == pytest.approx(15.0 / 170.0 * 100)
    assert level_b[2] == pytest.approx(30.0 / 170.0 * 100)


def test_dcd_crossing_figure_is_printed_beside():
    values = dcd_values(diva6=(200.0, 160.0, 180.0))
    text_lines = lines("dcd", log_of(values))
    assert printed("track_pct", text_lines)[0] == pytest.approx(25.0 / 160.0 * 100, rel=1e-5)
    assert printed("track_crossing_pct", text_lines)[0] == pytest.approx(
        abs(184.5 - 171.0) / 171.0 * 100, rel=1e-5)


def test_dcd_track_just_past_the_limit():
    limit = locked_limit("dcd_tracking", "max")
    at = dcd_values(dlya5=(170.0 * (1 + limit / 100), 180.0))
    past = dcd_values(dlya5=(170.0 * (1 + limit / 100) + 0.01, 180.0))
    assert printed("track_pct", lines("dcd", log_of(at)))[0] <= limit
    assert printed("track_pct", lines("dcd", log_of(past)))[0] > limit


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ("", "no line 'ffa4_p_ps"),
    (log_of(td1_values()).replace("td15_n_ps           =  1.86000e+02", "td15_n_ps = failed"),
     "td15_n_ps is 'failed'"),
    (log_of(td1_values()).replace("1.86000e+02", "nan"), "td15_n_ps is 'nan'"),
    (log_of(td1_values()).replace("lat7_x_ps", "lat7_y_ps"), "no line 'lat7_x_ps"),
])
def test_td1_refuses_a_missing_or_failed_measure(text, message):
    with pytest.raises(FigureError, match=message):
        lines("td1", text)


def test_a_negative_delay_is_refused():
    with pytest.raises(FigureError, match="must be positive"):
        td1_figures(td1_values(td14=(-5.0, 204.0)))
    with pytest.raises(FigureError, match="must be positive"):
        dcd_figures(dcd_values(divb6=(180.0, 0.0)))


def test_the_last_printed_value_wins():
    text = log_of(td1_values()) + "\ntd14_p_ps = 2.1e+02\n"
    assert read_log(text, TD1_NAMES)["td14_p_ps"] == 210.0


def test_command_fails_without_a_log(tmp_path, capsys):
    assert main(["dcd", "--log", str(tmp_path / "run.log")]) == 1
    assert "is missing" in capsys.readouterr().err
    (tmp_path / "run.log").write_text(log_of(dcd_values()).replace("dlyb5_n_ps", "dlyb5_m_ps"))
    assert main(["dcd", "--log", str(tmp_path / "run.log")]) == 1
    assert "dlyb5_n_ps" in capsys.readouterr().err
    assert set(DCD_NAMES) == set(dcd_values())


# ----------------------------------------------------------------------------
# Hand check on one transient
# ----------------------------------------------------------------------------

PROBES = {"td1":  ("qa", "qan", "ql", "qln", "s", "sn"),
          "dcd":  ("qa", "qan", "ya", "yan", "qb", "qbn", "yb", "ybn"),
          "legs": ("qa", "qan", "y", "yn", "yb", "ybn")}


def run_bench(bench, extracted, pdk_root, folder):
    """The bench at tt on our extracted cells, with every probe written out."""
    body = (ROOT / "benches" / f"{bench}.sp").read_text().replace("$ROOT", str(ROOT))
    body = body.rsplit(".end", 1)[0]
    probes = " ".join(f"v({name})" for name in PROBES[bench])
    cells = "\n".join(f".include {extracted / f'{cell}.spice'}" for cell in
                      ("edtree_dff_1", "edtree_dlat_1", "edtree_sel_1", "edtree_td1_1", "edtree_dcd_1"))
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


def crossing(times, first, second, start, stop, rising=None):
    """First time in [start, stop] where first - second changes sign (in the
    given direction), by straight interpolation."""
    difference = [a - b for a, b in zip(first, second)]
    for k in range(1, len(times)):
        if not start <= times[k] <= stop or times[k - 1] < start:
            continue
        before, after = difference[k - 1], difference[k]
        up, down = before < 0 <= after, before > 0 >= after
        if (up or down) if rising is None else (up if rising else down):
            return times[k - 1] + (times[k] - times[k - 1]) * before / (before - after)
    pytest.fail(f"no {'crossing' if rising is None else 'rising' if rising else 'falling'} "
                f"crossing between {start} and {stop}")


def leg(times, waves, name, start, rising=None, vdd=1.2):
    """Delay in s of one leg's 50 % time after an input crossing at start."""
    return crossing(times, waves[name], [vdd / 2] * len(times), start, start + NS, rising) - start


def test_td1_ratio_by_hand(extracted, pdk_root, tmp_path):
    log, times, waves = run_bench("td1", extracted, pdk_root, tmp_path)
    ffa = max(leg(times, waves, "qa", 4 * NS, True), leg(times, waves, "qan", 4 * NS, False),
              leg(times, waves, "qa", 6 * NS, False), leg(times, waves, "qan", 6 * NS, True))
    latch = max(leg(times, waves, "ql", 5 * NS, True), leg(times, waves, "qln", 5 * NS, False),
                leg(times, waves, "ql", 7 * NS, False), leg(times, waves, "qln", 7 * NS, True))
    td1_rise = min(leg(times, waves, "s", 4 * NS, True), leg(times, waves, "sn", 4 * NS, False))
    td1_fall = min(leg(times, waves, "s", 5 * NS, False), leg(times, waves, "sn", 5 * NS, True))

    assert printed("ratio", lines("td1", log)) == [pytest.approx(td1_rise / ffa, rel=0.005),
                                                   pytest.approx(td1_fall / latch, rel=0.005)]


def test_dcd_track_by_hand(extracted, pdk_root, tmp_path):
    log, times, waves = run_bench("dcd", extracted, pdk_root, tmp_path)
    tracks = []
    for q, y in (("qa", "ya"), ("qb", "yb")):
        divider = [leg(times, waves, name, start) for name in (q, q + "n")
                   for start in (4 * NS, 6 * NS)]
        cell = [leg(times, waves, y, 4 * NS, True), leg(times, waves, y + "n", 4 * NS, False),
                leg(times, waves, y, 5 * NS, False), leg(times, waves, y + "n", 5 * NS, True)]
        tracks.append(max(abs(c - d) / d * 100 for c in cell for d in divider))

    assert printed("track_pct", lines("dcd", log)) == [pytest.approx(track, abs=0.1) for track in tracks]
