#!/usr/bin/env python3
# ============================================================================
# delay_figures.py : td1 and dcd figures from a bench log
# ============================================================================
import argparse
import sys

from bench_log import leg_names, positive, read_log, run

LEVELS = ("a", "b")
LEGS   = ("p", "n")


# Clock edge: the td1 event and the data events that the same edge launches
TD1_EDGES = {"rising": ("td14", ("ffa4", "ffa6")), "falling": ("td15", ("lat5", "lat7"))}
TD1_NAMES = leg_names(("ffa4", "ffa6", "lat5", "lat7", "td14", "td15"))

# Level: the delay-cell events and the divider events
DCD_LEVELS = {level: ((f"dly{level}4", f"dly{level}5"), (f"div{level}4", f"div{level}6"))
              for level in LEVELS}
DCD_NAMES  = leg_names(event for cells, dividers in DCD_LEVELS.values() for event in cells + dividers)


def legs(values, events):
    return [values[f"{event}_{leg}_ps"] for event in events for leg in LEGS]


def crossings(values, events):
    return [values[f"{event}_x_ps"] for event in events]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def td1_figures(values):
    """One (tcq, td1, ratio, crossing ratio) per clock edge: td1's earlier
    leg over the latest data leg that the same clock edge launches."""
    positive(values)
    figures = []
    for td1_event, data_events in TD1_EDGES.values():
        tcq = max(legs(values, data_events))
        td1 = min(legs(values, (td1_event,)))
        crossing = values[f"{td1_event}_x_ps"] / max(crossings(values, data_events))
        figures.append((tcq, td1, td1 / tcq, crossing))
    return figures


def worst_track(cells, dividers):
    """(divider, cell, percent) of the largest abs(cell - divider) / divider."""
    return max(((divider, cell, abs(cell - divider) / divider * 100)
                for divider in dividers for cell in cells), key=lambda item: item[2])


def dcd_figures(values):
    """One (tcq, dcd, track_pct, crossing track_pct) per distributor level:
    the largest difference between any delay-cell leg and any divider leg,
    over that divider leg."""
    positive(values)
    figures = []
    for cell_events, divider_events in DCD_LEVELS.values():
        tcq, dcd, track = worst_track(legs(values, cell_events), legs(values, divider_events))
        crossing = worst_track(crossings(values, cell_events), crossings(values, divider_events))[2]
        figures.append((tcq, dcd, track, crossing))
    return figures


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def lines(bench, text):
    out = []
    if bench == "td1":
        for tcq, td1, ratio, crossing in td1_figures(read_log(text, TD1_NAMES)):
            out += [f"tcq_ps = {tcq:.4f}", f"td1_ps = {td1:.4f}", f"ratio = {ratio:.6f}",
                    f"ratio_crossing = {crossing:.6f}"]
    else:
        for tcq, dcd, track, crossing in dcd_figures(read_log(text, DCD_NAMES)):
            out += [f"tcq_ps = {tcq:.4f}", f"dcd_ps = {dcd:.4f}", f"track_pct = {track:.4f}",
                    f"track_crossing_pct = {crossing:.4f}"]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="td1 and dcd figures from a bench log")
    parser.add_argument("bench", choices=("td1", "dcd"))
    parser.add_argument("--log", help="ngspice log (default $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)
    return run("delay_figures", args.log, lambda text: lines(args.bench, text))


if __name__ == "__main__":
    sys.exit(main())
