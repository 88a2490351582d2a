#!/usr/bin/env python3
# ============================================================================
# density.py : kit fill and density deck on the routed block
# ============================================================================
import argparse
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

ROOT       = Path(__file__).resolve().parent.parent
ROUTED     = ROOT / "build/block/results/ihp-sg13g2/edtree_ser16/base/6_final.gds"
OUT        = ROOT / "build" / "density"
TOP        = "edtree_ser16"
KIT        = "ihp-sg13g2"
FILLER     = "libs.tech/klayout/tech/scripts/filler.py"
RUN_DRC    = "libs.tech/klayout/tech/drc/run_drc.py"
TECHNOLOGY = "sg13g2"
THREADS    = 1
TIME_OUT_S = 600

# Layers in the order of the deck's density report
LAYERS = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
          "TopMetal1", "TopMetal2", "LBE")

# Every rule of the density deck. A global rule judges the layer's density
# over the chip and the deck logs that figure; a window rule judges 800 um
# windows and gives a figure only on its markers; a plate rule judges slits
# and always has a category in the result database.
RULES = (
    # rule         layer        kind      bound
    ("AFil.g",     "Activ",     "global", "min"),
    ("AFil.g1",    "Activ",     "global", "max"),
    ("AFil.g2",    "Activ",     "window", "min"),
    ("AFil.g3",    "Activ",     "window", "max"),
    ("GFil.g",     "GatPoly",   "global", "min"),
    ("M1.j",       "Metal1",    "global", "min"),
    ("M1.k",       "Metal1",    "global", "max"),
    ("M2.j",       "Metal2",    "global", "min"),
    ("M2.k",       "Metal2",    "global", "max"),
    ("M3.j",       "Metal3",    "global", "min"),
    ("M3.k",       "Metal3",    "global", "max"),
    ("M4.j",       "Metal4",    "global", "min"),
    ("M4.k",       "Metal4",    "global", "max"),
    ("M5.j",       "Metal5",    "global", "min"),
    ("M5.k",       "Metal5",    "global", "max"),
    ("M1Fil.h",    "Metal1",    "window", "min"),
    ("M1Fil.k",    "Metal1",    "window", "max"),
    ("M2Fil.h",    "Metal2",    "window", "min"),
    ("M2Fil.k",    "Metal2",    "window", "max"),
    ("M3Fil.h",    "Metal3",    "window", "min"),
    ("M3Fil.k",    "Metal3",    "window", "max"),
    ("M4Fil.h",    "Metal4",    "window", "min"),
    ("M4Fil.k",    "Metal4",    "window", "max"),
    ("M5Fil.h",    "Metal5",    "window", "min"),
    ("M5Fil.k",    "Metal5",    "window", "max"),
    ("TM1.c",      "TopMetal1", "global", "min"),
    ("TM1.d",      "TopMetal1", "global", "max"),
    ("TM2.c",      "TopMetal2", "global", "min"),
    ("TM2.d",      "TopMetal2", "global", "max"),
    ("LBE.i",      "LBE",       "global", "max"),
    ("Slt.i_M1",   "Metal1",    "plate",  None),
    ("Slt.i_M2",   "Metal2",    "plate",  None),
    ("Slt.i_M3",   "Metal3",    "plate",  None),
    ("Slt.i_M4",   "Metal4",    "plate",  None),
    ("Slt.i_M5",   "Metal5",    "plate",  None),
    ("Slt.i_TM1",  "TopMetal1", "plate",  None),
    ("Slt.i_TM2",  "TopMetal2", "plate",  None),
)

EXECUTED  = re.compile(r": Executing rule (\S+)\s*$", re.M)
AREA      = re.compile(r": (\w+)\s+Area\s+=\s+([0-9.]+) \S+\s*$", re.M)
DENSITY   = re.compile(r": (\w+)\s+Density % =\s+([0-9.]+)%\s+\[(.*)\]\s*$", re.M)
LIMIT     = re.compile(r"(Min|Max) = ([0-9.]+)%")
TOTAL     = re.compile(r": Total Area\s+=\s+([0-9.]+) um\^2\s*$", re.M)
CHIP      = re.compile(r": (Using prBoundary|Using EdgeSeal\.boundary|No prBoundary found)", re.M)
FILLED    = re.compile(r": (\w+)_filler has (\d+) polygons\s*$", re.M)
COMPLETED = re.compile(r": KLayout DRC run for density table completed", re.M)
MARKER    = re.compile(r"^text: '(ratio_percent|limit_percent)\s*:\s*([0-9.]+)")

CHIP_SOURCES = {
    "Using prBoundary":          "prBoundary 189/0",
    "Using EdgeSeal.boundary":   "EdgeSeal.boundary 39/4",
    "No prBoundary found":       "layout extent",
}


class DensityError(Exception):
    """A run that cannot be judged: missing input, crash, unreadable output."""


# ----------------------------------------------------------------------------
# Result database
# ----------------------------------------------------------------------------

@dataclass
class Marker:
    ratio: float = None
    limit: float = None


def category_name(text):
    return ".".join(part.strip("'") for part in re.findall(r"'[^']*'|[^.]+", text.strip()))


def read_database(path, top):
    """Category names and the markers of each category of a KLayout lyrdb."""
    path = Path(path)
    if not path.is_file():
        raise DensityError(f"the deck wrote no result database {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise DensityError(f"{path} is unreadable: {error}")
    if root.tag != "report-database":
        raise DensityError(f"{path} is no KLayout result database (root <{root.tag}>)")
    sections = {name: root.find(name) for name in ("top-cell", "categories", "items")}
    missing = [name for name, element in sections.items() if element is None]
    if missing:
        raise DensityError(f"{path} lacks <{'>, <'.join(missing)}>")
    found_top = (sections["top-cell"].text or "").strip()
    if found_top != top:
        raise DensityError(f"{path} judges top cell {found_top!r}, not {top!r}")

    categories = set()
    for category in sections["categories"].iter("category"):
        name = category.find("name")
        if name is None or not (name.text or "").strip():
            raise DensityError(f"{path} holds a category without a name")
        categories.add(name.text.strip())

    markers = {}
    for item in sections["items"].findall("item"):
        element = item.find("category")
        if element is None or not (element.text or "").strip():
            raise DensityError(f"{path} holds a marker without a category")
        marker = Marker()
        for value in item.iter("value"):
            found = MARKER.match((value.text or "").strip())
            if found and found[1] == "ratio_percent":
                marker.ratio = float(found[2])
            elif found:
                marker.limit = float(found[2])
        markers.setdefault(category_name(element.text), []).append(marker)
    return categories, markers


# ----------------------------------------------------------------------------
# Deck log
# ----------------------------------------------------------------------------

@dataclass
class Figure:
    area:    float
    density: float
    limits:  dict


@dataclass
class DeckLog:
    executed: list
    chip:     str
    total:    float
    figures:  dict
    filled:   dict


def read_log(path):
    """Rules executed, chip area and layer figures from the deck's own log."""
    path = Path(path)
    if not path.is_file():
        raise DensityError(f"the deck wrote no log {path}")
    text = path.read_text(errors="replace")
    if not COMPLETED.search(text):
        raise DensityError(f"{path} does not end with the deck's completion line")
    total = TOTAL.findall(text)
    chip = CHIP.findall(text)
    if len(total) != 1 or len(chip) != 1:
        raise DensityError(f"{path} gives no single chip area")

    areas = dict(AREA.findall(text))
    figures = {}
    for layer, density, limits in DENSITY.findall(text):
        if layer not in areas:
            raise DensityError(f"{path} gives a density but no area for {layer}")
        bounds = {bound.lower(): float(value) for bound, value in LIMIT.findall(limits)}
        figures[layer] = Figure(float(areas[layer]), float(density), bounds)
    lacking = [layer for layer in LAYERS if layer not in figures]
    if lacking:
        raise DensityError(f"{path} gives no figure for {', '.join(lacking)}")

    filled = {layer.lower(): int(count) for layer, count in FILLED.findall(text)}
    return DeckLog(EXECUTED.findall(text), CHIP_SOURCES[chip[0]], float(total[0]), figures,
                   filled)


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

@dataclass
class Line:
    rule:    str
    layer:   str
    kind:    str
    markers: int
    density: float = None
    limit:   str = "-"

    @property
    def result(self):
        return "fail" if self.markers else "pass"


@dataclass
class Judgement:
    lines:  list
    log:    DeckLog
    stray:  dict = field(default_factory=dict)

    @property
    def markers(self):
        return sum(line.markers for line in self.lines) + sum(self.stray.values())


def judge(database, log_path, top):
    """One line per rule of the deck, with its markers and figure."""
    categories, markers = read_database(database, top)
    log = read_log(log_path)
    executed = set(log.executed)

    unrun = [rule for rule, _, _, _ in RULES if rule not in executed]
    if unrun:
        raise DensityError(f"the deck's log shows no run of {', '.join(unrun)}")
    lacking = [rule for rule, _, kind, _ in RULES if kind == "plate" and rule not in categories]
    if lacking:
        raise DensityError(f"{database} lacks the categories {', '.join(lacking)}")

    lines = []
    for rule, layer, kind, bound in RULES:
        found = markers.get(rule, [])
        line = Line(rule, layer, kind, len(found))
        if kind == "global":
            figure = log.figures[layer]
            if bound not in figure.limits:
                raise DensityError(f"the deck's log gives no {bound} limit for {layer}")
            line.density = figure.density
            line.limit = f"{bound} {figure.limits[bound]:.2f}"
        elif kind == "window":
            ratios = [marker.ratio for marker in found if marker.ratio is not None]
            if ratios:
                line.density = min(ratios) if bound == "min" else max(ratios)
            limits = {marker.limit for marker in found if marker.limit is not None}
            if len(limits) == 1:
                line.limit = f"{bound} {limits.pop():.2f}"
        lines.append(line)

    listed = {rule for rule, _, _, _ in RULES}
    for rule in log.executed:
        if rule not in listed:
            lines.append(Line(rule, "-", "unlisted", len(markers.get(rule, []))))
            listed.add(rule)
    stray = {rule: len(found) for rule, found in markers.items() if rule not in listed}
    return Judgement(lines, log, stray)


def format_report(judgement, layout, top, threads):
    log = judgement.log
    text  = [f"layout     {layout}", f"top cell   {top}",
             f"chip area  {log.total:.2f} um2, the {log.chip}",
             f"threads    {threads}", ""]

    text += ["Layer densities of the filled copy, from the deck's log:", ""]
    text += [f"{'layer':<10} {'area um2':>12} {'density %':>10} {'fill polygons':>14}"]
    for layer in LAYERS:
        figure = log.figures[layer]
        fill = log.filled.get(layer.lower())
        text.append(f"{layer:<10} {figure.area:>12.2f} {figure.density:>10.2f} "
                    f"{'-' if fill is None else fill:>14}")
    text.append("")

    text += ["Rules of the density deck:", ""]
    text += [f"{'rule':<10} {'result':<6} {'markers':>7} {'density %':>10}  {'limit %':<10} "
             f"{'layer':<10} kind"]
    for line in judgement.lines:
        density = "-" if line.density is None else f"{line.density:.2f}"
        text.append(f"{line.rule:<10} {line.result:<6} {line.markers:>7} {density:>10}  "
                    f"{line.limit:<10} {line.layer:<10} {line.kind}")
    for rule, count in sorted(judgement.stray.items()):
        text.append(f"{rule:<10} {'fail':<6} {count:>7} {'-':>10}  {'-':<10} {'-':<10} stray")
    text += ["", "A window rule gives its density and limit only on its markers, and a slit "
             "rule gives none.", ""]

    failed = [line.rule for line in judgement.lines if line.markers] + sorted(judgement.stray)
    if failed:
        count = judgement.markers
        plural = "s" if count > 1 else ""
        text.append(f"result: fail, {count} marker{plural} in {', '.join(failed)}")
    else:
        text.append("result: pass, no marker")
    return "\n".join(text) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass
class Usage:
    wall: float
    cpu:  float


def end_group(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def tool(arguments, folder, log, time_out, environment=None):
    """Runs one command in its own process group, which a time-out ends
    whole, because run_drc.py leaves its KLayout behind when killed alone."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        process = subprocess.Popen(arguments, cwd=folder, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True,
                                   start_new_session=True)
    except FileNotFoundError:
        raise DensityError(f"{arguments[0]} is not on PATH")
    try:
        output, _ = process.communicate(timeout=time_out)
    except subprocess.TimeoutExpired:
        end_group(process)
        output, _ = process.communicate()
        Path(log).write_text(output or "")
        raise DensityError(f"{Path(arguments[0]).name} took more than {time_out} s; "
                           f"its output is in {log}")
    finally:
        if process.poll() is None:
            end_group(process)
            process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    Path(log).write_text(output or "")
    usage = Usage(time.monotonic() - start,
                  (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime))
    return process.returncode, output or "", usage


def kit_file(pdk_root, relative):
    if not pdk_root:
        raise DensityError("PDK_ROOT is not set")
    path = Path(pdk_root) / KIT / relative
    if not path.is_file():
        raise DensityError(f"{path} is missing")
    return path


def check_top(gds, top):
    import klayout.db

    layout = klayout.db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DensityError(f"{gds} is unreadable: {error}")
    names = [cell.name for cell in layout.top_cells()]
    # The filler fills the cell that KLayout shows, the only top cell
    if names != [top]:
        raise DensityError(f"{gds} must hold the one top cell {top}, "
                           f"not {', '.join(names) or 'none'}")


def fill(copy, filled, pdk_root, time_out):
    script = kit_file(pdk_root, FILLER)
    # The filler finds its macros through PDK, which may name another kit here
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK=KIT)
    arguments = ["klayout", "-n", TECHNOLOGY, "-zz", "-r", str(script),
                 "-rd", f"output_file={filled}", str(copy)]
    log = copy.parent / "fill.log"
    code, output, usage = tool(arguments, copy.parent, log, time_out, environment)
    if code != 0 or re.search(r"^ERROR", output, re.M):
        raise DensityError(f"the kit's filler exited {code}:\n{output[-2000:]}")
    if not filled.is_file() or filled.stat().st_size == 0:
        raise DensityError(f"the kit's filler wrote no {filled}")
    return usage


def run_deck(filled, top, run_dir, threads, pdk_root, time_out):
    """The kit's density deck on the filled copy; the lyrdb and the deck's
    log, and whether run_drc.py itself found violations."""
    script = kit_file(pdk_root, RUN_DRC)
    python = os.environ.get("PYTHON_EXE", "")
    if not python or not Path(python).is_file():
        raise DensityError("PYTHON_EXE must name the Python that runs the kit's run_drc.py")
    arguments = [python, str(script), f"--path={filled}", f"--topcell={top}",
                 f"--run_dir={run_dir}", "--density_only", f"--density_thr={threads}"]
    log = run_dir.parent / "deck.log"
    code, output, usage = tool(arguments, run_dir.parent, log, time_out)

    # run_drc.py exits 1 both for violations and for a run that broke down
    for sign in ("Traceback", "generated an exception", "did not generate"):
        if sign in output:
            raise DensityError(f"run_drc.py broke down ({sign}); see {log}:\n{output[-2000:]}")
    violated = code == 1 and "Violations were detected" in output
    if code != 0 and not violated:
        raise DensityError(f"run_drc.py exited {code}; see {log}:\n{output[-2000:]}")
    stem = f"{filled.stem}_{top}_density"
    return run_dir / f"{stem}.lyrdb", run_dir / f"{stem}.log", violated, usage


def run(gds, top, out, threads, pdk_root, time_out=TIME_OUT_S):
    gds = Path(gds)
    out = Path(out)
    if not gds.is_file():
        raise DensityError(f"the routed layout {gds} is missing")
    if threads < 1:
        raise DensityError(f"thread count {threads} is below 1")
    out.mkdir(parents=True, exist_ok=True)
    report = out / "report.txt"
    run_dir = out / "drc"
    copy = out / f"{top}.gds"
    filled = out / f"{top}_filled.gds"
    if gds.resolve() in (copy.resolve(), filled.resolve()):
        raise DensityError(f"{gds} lies where the run writes its copies; choose another --out")
    for stale in (report, copy, filled):
        stale.unlink(missing_ok=True)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir()

    check_top(gds, top)
    shutil.copyfile(gds, copy)
    fill_usage = fill(copy.resolve(), filled.resolve(), pdk_root, time_out)
    print(f"density: fill took {fill_usage.wall:.1f} s wall, {fill_usage.cpu:.1f} s CPU")

    database, log, violated, deck_usage = run_deck(filled.resolve(), top, run_dir.resolve(),
                                                   threads, pdk_root, time_out)
    print(f"density: deck took {deck_usage.wall:.1f} s wall, {deck_usage.cpu:.1f} s CPU "
          f"on {threads} thread{'s' if threads > 1 else ''}")

    judgement = judge(database, log, top)
    if violated != bool(judgement.markers):
        raise DensityError(f"run_drc.py {'found' if violated else 'found no'} violations, "
                           f"but {database} holds {judgement.markers} markers")
    report.write_text(format_report(judgement, filled, top, threads))
    return judgement, fill_usage, deck_usage


def main(argv=None):
    parser = argparse.ArgumentParser(description="Kit fill and density deck on the routed block")
    parser.add_argument("--gds", default=str(ROUTED), help="routed layout, never written")
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--threads", type=int, default=THREADS)
    parser.add_argument("--time-out", type=int, default=TIME_OUT_S,
                        help="seconds for each of the fill and the deck")
    args = parser.parse_args(argv)

    try:
        judgement, fill_usage, deck_usage = run(args.gds, args.top, args.out, args.threads,
                                                os.environ.get("PDK_ROOT"), args.time_out)
    except DensityError as error:
        print(f"density: error: {error}", file=sys.stderr)
        return 2
    report = Path(args.out) / "report.txt"
    print(report.read_text(), end="")
    print(f"density: {fill_usage.wall + deck_usage.wall:.1f} s wall, "
          f"{fill_usage.cpu + deck_usage.cpu:.1f} s CPU in all; report in {report}")
    return 1 if judgement.markers else 0


if __name__ == "__main__":
    sys.exit(main())
