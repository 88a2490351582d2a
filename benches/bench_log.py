#!/usr/bin/env python3
# ============================================================================
# bench_log.py : measures of an ngspice bench log
# ============================================================================
import math
import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE   = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class FigureError(Exception):
    pass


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


def leg_names(events):
    """Measures of each event: positive leg, negative leg and pair crossing."""
    return tuple(f"{event}_{leg}_ps" for event in events for leg in "pnx")


def positive(values):
    for name, value in values.items():
        if not value > 0:
            raise FigureError(f"{name} is {value:g} ps; a delay must be positive")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def run(program, log_argument, produce):
    """Prints the lines that produce() makes of the log; 1 on a bad log, 2 on
    no log given."""
    if log_argument:
        log = Path(log_argument)
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print(f"{program}: give --log or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        if not log.is_file():
            raise FigureError(f"{log} is missing")
        print("\n".join(produce(log.read_text(errors="replace"))))
    except FigureError as error:
        print(f"{program}: {log}: {error}", file=sys.stderr)
        return 1
    return 0
