#!/usr/bin/env python3
# ============================================================================
# delay_figures.py : td1 and dcd figures from a bench log
# ============================================================================
import argparse
import math
import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE   = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")

LEVELS    = ("a", "b")
TD1_NAMES = ("tcq_ffa_rise_ps", "tcq_ffa_fall_ps", "tcq_lat_rise_ps", "tcq_lat_fall_ps",
             "td1_rise_ps", "td1_fall_ps")
DCD_NAMES = tuple(f"{name}_{level}" for level in LEVELS
                  for name in ("tcq_4_ps", "tcq_6_ps", "dcd_rise_ps", "dcd_fall_ps", "after_4"))


class FigureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

def read_log(text, names):
    """The last value of each wanted measure; a missing or failed one is an error."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match[1].lower() in names:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise FigureError(f"the log has no line '{name} = number'")
        if not re.fullmatch(NUMBER, found[name]) or not math.isfinite(float(found[name])):
            raise FigureError(f"{name} is '{found[name]}', not a finite number")
        values[name] = float(found[name])
    return values


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def positive(values):
    for name, value in values.items():
        if not value > 0:
            raise FigureError(f"{name} is {value:g} ps; a delay must be positive")


def td1_figures(values):
    """One (tcq, td1, ratio) per clock edge: td1 over the slower data edge
    that the same clock edge launches."""
    positive(values)
    rising  = max(values["tcq_ffa_rise_ps"], values["tcq_ffa_fall_ps"])
    falling = max(values["tcq_lat_rise_ps"], values["tcq_lat_fall_ps"])
    return [(rising, values["td1_rise_ps"], values["td1_rise_ps"] / rising),
            (falling, values["td1_fall_ps"], values["td1_fall_ps"] / falling)]


def dcd_figures(values):
    """One (tcq, dcd, track_pct) per distributor level: the largest
    difference between either delay-cell edge and either divider edge,
    over that divider edge."""
    figures = []
    for level in LEVELS:
        level_values = {name: values[f"{name}_{level}"] for name in
                        ("tcq_4_ps", "tcq_6_ps", "dcd_rise_ps", "dcd_fall_ps")}
        positive(level_values)
        dividers = (level_values["tcq_4_ps"], level_values["tcq_6_ps"])
        cells    = (level_values["dcd_rise_ps"], level_values["dcd_fall_ps"])
        worst = max(((abs(cell - divider) / divider * 100, divider, cell)
                     for divider in dividers for cell in cells), key=lambda item: item[0])
        figures.append((worst[1], worst[2], worst[0]))
    return figures


def divider_edges(values, level):
    """(rise, fall) clock-to-Q of one level's divider."""
    up_first = values[f"after_4_{level}"] > 0
    first, second = values[f"tcq_4_ps_{level}"], values[f"tcq_6_ps_{level}"]
    return (first, second) if up_first else (second, first)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def lines(bench, text):
    out = []
    if bench == "td1":
        values = read_log(text, TD1_NAMES)
        for tcq, td1, ratio in td1_figures(values):
            out += [f"tcq_ps = {tcq:.4f}", f"td1_ps = {td1:.4f}", f"ratio = {ratio:.6f}"]
    else:
        values = read_log(text, DCD_NAMES)
        for level, (tcq, dcd, track) in zip(LEVELS, dcd_figures(values)):
            rise, fall = divider_edges(values, level)
            out += [f"tcq_rise_ps = {rise:.4f}", f"tcq_fall_ps = {fall:.4f}",
                    f"tcq_ps = {tcq:.4f}", f"dcd_ps = {dcd:.4f}", f"track_pct = {track:.4f}"]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="td1 and dcd figures from a bench log")
    parser.add_argument("bench", choices=("td1", "dcd"))
    parser.add_argument("--log", help="ngspice log (default $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)

    if args.log:
        log = Path(args.log)
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("delay_figures: give --log or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        if not log.is_file():
            raise FigureError(f"{log} is missing")
        print("\n".join(lines(args.bench, log.read_text(errors="replace"))))
    except FigureError as error:
        print(f"delay_figures: {log}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
