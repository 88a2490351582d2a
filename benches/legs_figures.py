#!/usr/bin/env python3
# ============================================================================
# legs_figures.py : leg skew of every cell from the legs bench log
# ============================================================================
import argparse
import sys
from dataclasses import dataclass

from bench_log import FigureError, leg_names, positive, read_log, run


@dataclass(frozen=True)
class Event:
    name:   str
    cell:   str
    arc:    str
    legs:   tuple   # positive and negative output pins
    edge:   str     # edge of the positive leg; "" where a divider decides it


EVENTS = (
    Event("ffa4",   "edtree_dff_1",  "module flip-flop A, CK rise",   ("Q", "QN"), "rise"),
    Event("ffa6",   "edtree_dff_1",  "module flip-flop A, CK rise",   ("Q", "QN"), "fall"),
    Event("ffb4",   "edtree_dff_1",  "module flip-flop B, CK rise",   ("Q", "QN"), "fall"),
    Event("ffb6",   "edtree_dff_1",  "module flip-flop B, CK rise",   ("Q", "QN"), "rise"),
    Event("lat5",   "edtree_dlat_1", "module latch, CK rise",         ("Q", "QN"), "rise"),
    Event("lat7",   "edtree_dlat_1", "module latch, CK rise",         ("Q", "QN"), "fall"),
    Event("td14",   "edtree_td1_1",  "A rise",                        ("Y", "YN"), "rise"),
    Event("td15",   "edtree_td1_1",  "A fall",                        ("Y", "YN"), "fall"),
    Event("sel25",  "edtree_sel_1",  "S rise with A = 1, B = 0",      ("Y", "YN"), "rise"),
    Event("sel35",  "edtree_sel_1",  "S fall with A = 1, B = 0",      ("Y", "YN"), "fall"),
    Event("sel55",  "edtree_sel_1",  "S rise with A = 0, B = 1",      ("Y", "YN"), "fall"),
    Event("sel65",  "edtree_sel_1",  "S fall with A = 0, B = 1",      ("Y", "YN"), "rise"),
    Event("dlya4",  "edtree_dcd_1",  "level a, A rise",               ("Y", "YN"), "rise"),
    Event("dlya5",  "edtree_dcd_1",  "level a, A fall",               ("Y", "YN"), "fall"),
    Event("dlyb4",  "edtree_dcd_1",  "level b, A rise",               ("Y", "YN"), "rise"),
    Event("dlyb5",  "edtree_dcd_1",  "level b, A fall",               ("Y", "YN"), "fall"),
    Event("diva4",  "edtree_dff_1",  "level-a divider, CK rise",      ("Q", "QN"), ""),
    Event("diva6",  "edtree_dff_1",  "level-a divider, CK rise",      ("Q", "QN"), ""),
    Event("divb4",  "edtree_dff_1",  "level-b divider, CK rise",      ("Q", "QN"), ""),
    Event("divb6",  "edtree_dff_1",  "level-b divider, CK rise",      ("Q", "QN"), ""),
    Event("div84",  "edtree_dff_1",  "R/8 divider, CK rise",          ("Q", "QN"), ""),
    Event("div86",  "edtree_dff_1",  "R/8 divider, CK rise",          ("Q", "QN"), ""),
    Event("div164", "edtree_dff_1",  "R/16 divider, CK rise",         ("Q", "QN"), ""),
    Event("div166", "edtree_dff_1",  "R/16 divider, CK rise",         ("Q", "QN"), ""),
)

# Each divider toggles on both measured edges; the sign of Q - QN after the
# first one gives the direction of both.
DIVIDERS = {"diva": ("diva4", "diva6"), "divb": ("divb4", "divb6"),
            "div8": ("div84", "div86"), "div16": ("div164", "div166")}


def measure_names():
    return (leg_names(event.name for event in EVENTS)
            + tuple(f"after_{first}" for first, _ in DIVIDERS.values()))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Skew:
    event:    Event
    edge:     str
    positive: float
    negative: float
    pair:     float

    @property
    def percent(self):
        return abs(self.positive - self.negative) / self.pair * 100

    def describe(self):
        late = self.event.legs[0] if self.positive > self.negative else self.event.legs[1]
        return (f"{self.event.cell}, {self.event.arc}, {self.event.legs[0]} {self.edge}: "
                f"{self.event.legs[0]} {self.positive:.1f} ps, {self.event.legs[1]} "
                f"{self.negative:.1f} ps, pair {self.pair:.1f} ps, {late} late")


def divider_edges(values):
    edges = {}
    for first, second in DIVIDERS.values():
        level = values[f"after_{first}"]
        if level == 0:
            raise FigureError(f"after_{first} is 0; the divider's direction is unknown")
        edges[first], edges[second] = ("rise", "fall") if level > 0 else ("fall", "rise")
    return edges


def skews(values):
    """One skew per event, in the order of EVENTS."""
    positive({name: value for name, value in values.items() if name.endswith("_ps")})
    edges = divider_edges(values)
    return [Skew(event, event.edge or edges[event.name], values[f"{event.name}_p_ps"],
                 values[f"{event.name}_n_ps"], values[f"{event.name}_x_ps"])
            for event in EVENTS]


def worst(found):
    return max(found, key=lambda skew: skew.percent)


def lines(text):
    found = skews(read_log(text, measure_names()))
    out = [f"* {skew.percent:6.2f} %  {skew.describe()}" for skew in found]
    largest = worst(found)
    out += [f"* worst: {largest.describe()}", f"skew_pct = {largest.percent:.4f}"]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="leg skew from the legs bench log")
    parser.add_argument("--log", help="ngspice log (default $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)
    return run("legs_figures", args.log, lines)


if __name__ == "__main__":
    sys.exit(main())
