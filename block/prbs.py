#!/usr/bin/env python3
# ============================================================================
# prbs.py : Icarus PRBS run of the 16:1 serialiser builds
# ============================================================================
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
BENCH     = ROOT / "block" / "tb" / "prbs_tb.v"
NETLISTS  = ROOT / "block" / "generated"
MODELS    = ROOT / "views" / "verilog"
KIT_FILES = ("sg13g2_stdcell.v", "sg13g2_udp.v")

SEED      = 0xACE1
TAPS      = (16, 14, 13, 11)
PERIOD    = 2 ** 16 - 1
WINDOW    = 64
BOUND     = 256
BITS      = PERIOD + BOUND
SHOWN     = 8

DIVIDER   = "edtree_dff_1"
PATTERNS  = ("zeros", "ones", "alternate")

# Top module and the edge of CK at which each build's retimer moves Q; the
# bench samples on the other edge. The edtree retimer receives the clock pair
# crossed, so it moves Q on the falling edge of CK.
BUILDS = {
    "edtree": {"top": "edtree_ser16", "define": "BUILD_EDTREE", "moves": "fall"},
    "kit":    {"top": "kit_ser16",    "define": "BUILD_KIT",    "moves": "rise"},
}

# Icarus parses the kit's specify blocks even without -gspecify and says this
# of every conditional edge path; the run uses no specify delays.
TOLERATED = re.compile(r"^\S*sg13g2_stdcell\.v:\d+: sorry: ifnone with an edge-sensitive "
                       r"path is not supported\.$")
SUMMARY   = re.compile(r"^prbs_tb: bits (\d+) words (\d+) cycles (\d+) changes rise (\d+) "
                       r"fall (\d+) between (\d+) legs (\d+)$", re.M)


class PrbsError(Exception):
    """A run that cannot be judged, or a stream that is not the reference."""


# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------

def reference(count, seed=SEED):
    """The first count bits of the sequence a[n] = a[n-16] ^ a[n-14] ^
    a[n-13] ^ a[n-11], whose first 16 bits are the seed, bit 0 first."""
    if not 0 < seed < 2 ** 16:
        raise PrbsError(f"seed {seed:#x} is not a nonzero 16-bit value")
    bits = [(seed >> k) & 1 for k in range(16)]
    while len(bits) < count:
        n = len(bits)
        value = 0
        for tap in TAPS:
            value ^= bits[n - tap]
        bits.append(value)
    return "".join(map(str, bits[:count]))


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

KEYWORDS   = {"input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1",
              "tri", "wand", "wor", "parameter", "localparam"}
INSTANCE   = re.compile(r"^(?P<master>[A-Za-z_][\w$]*)\s*(?:#\s*\(.*?\)\s*)?"
                        r"(?P<name>\\\S+|[A-Za-z_][\w$]*)\s*(?:\[[^\]]*\]\s*)?"
                        r"\((?P<pins>.*)\)$", re.S)
CONNECTION = re.compile(r"\.\s*(?P<pin>[A-Za-z_][\w$]*)\s*\((?P<net>[^()]*)\)")


def strip_comments(text):
    """Comments and attributes such as (* keep *), which carry no connection."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    return re.sub(r"\(\*\s*[A-Za-z_][^*]*\*\)", " ", text)


def read_modules(text):
    """Module name to its instances, each (master, name, {pin: net})."""
    modules = {}
    text = strip_comments(text)
    for match in re.finditer(r"\bmodule\s+([A-Za-z_][\w$]*)(.*?)\bendmodule\b", text, re.S):
        name, body = match.group(1), match.group(2)
        statements = body.split(";")[1:]
        instances = []
        for statement in statements:
            statement = statement.strip()
            words = statement.split(None, 1)
            if not words or words[0] in KEYWORDS or words[0].startswith("`"):
                continue
            found = INSTANCE.match(statement)
            if not found:
                raise PrbsError(f"module {name}: cannot read {statement[:60]!r}")
            pins = {}
            for connection in CONNECTION.finditer(found["pins"]):
                pins[connection["pin"]] = re.sub(r"\s+", "", connection["net"])
            if not pins and found["pins"].strip():
                raise PrbsError(f"module {name}: instance {found['name']} connects by "
                                "position; only named connections are read")
            instances.append((found["master"], found["name"], pins))
        modules[name] = instances
    return modules


def dividers(text, top):
    """Hierarchical names of the divider flip-flops below top, in netlist
    order: each an edtree_dff_1 whose D is its own QN."""
    modules = read_modules(text)
    if top not in modules:
        raise PrbsError(f"the netlist holds no module {top}")
    found = []

    def walk(module, path, depth):
        if depth > 16:
            raise PrbsError(f"module {module} nests too deep")
        for master, name, pins in modules[module]:
            if master == DIVIDER and pins.get("D") is not None and pins.get("D") == pins.get("QN"):
                found.append(path + [name])
            elif master in modules and master != module:
                walk(master, path + [name], depth + 1)

    walk(top, [], 0)
    return found


def hierarchical(path):
    """A Verilog reference to the state of the flip-flop at path."""
    parts = [part + " " if part.startswith("\\") else part for part in path]
    return ".".join(["dut", *parts, "IQ"])


def pattern_values(pattern, count):
    if pattern == "zeros":
        return [0] * count
    if pattern == "ones":
        return [1] * count
    if pattern == "alternate":
        return [k % 2 for k in range(count)]
    raise PrbsError(f"unknown start pattern {pattern!r}; choose from {', '.join(PATTERNS)}")


def start_block(paths, pattern):
    """An initial block that gives every divider its start state at time zero."""
    if not paths:
        raise PrbsError(f"no divider found: no {DIVIDER} has its D on its own QN")
    # Setting a state at time zero is an edge at every clock pin that the
    # divider drives, and the flip-flops behind it would store x. Each state is
    # therefore forced until every divider is set, and released before the
    # first edge of CK.
    values = pattern_values(pattern, len(paths))
    lines  = [f"// Divider start states, pattern {pattern}", "initial begin"]
    lines += [f"  force {hierarchical(path)} = 1'b{value};" for path, value in zip(paths, values)]
    lines += ["  #1;"]
    lines += [f"  release {hierarchical(path)};" for path in paths]
    lines += ["end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

@dataclass
class Result:
    latency:    int
    compared:   int
    mismatches: int
    unknown:    int
    first:      list = field(default_factory=list)
    slots:      dict = field(default_factory=dict)
    lanes:      dict = field(default_factory=dict)


def read_stream(path):
    """The sampled bits of a run, one character a bit, line breaks removed."""
    path = Path(path)
    if not path.is_file():
        raise PrbsError(f"{path} is missing")
    stream = "".join(path.read_text().split())
    bad = sorted(set(stream) - set("01xzXZ"))
    if bad:
        raise PrbsError(f"{path}: unreadable characters {''.join(bad)!r}")
    return stream.lower()


def find_latency(stream, expected, window=WINDOW, bound=BOUND):
    """The smallest offset below bound at which the stream starts with the
    first window bits of the reference, or None."""
    head = expected[:window]
    for offset in range(bound):
        if stream[offset:offset + window] == head:
            return offset
    return None


def lane_map(stream, expected, offset, words=WINDOW):
    """Reference lane carried in each output slot of the words that start at
    offset, or None where no lane fits every word."""
    slots = {}
    for slot in range(16):
        column = stream[offset + slot:offset + 16 * words:16]
        if len(column) < words:
            return {}
        slots[slot] = next((lane for lane in range(16)
                            if expected[lane:16 * words:16] == column), None)
    return slots


def describe_lanes(slots):
    moved = [f"slot {slot} matches no lane" if lane is None else f"slot {slot} carries lane {lane}"
             for slot, lane in slots.items() if lane != slot]
    return ", ".join(moved) if moved else "every slot carries its own lane"


def judge(stream, expected=None, window=WINDOW, bound=BOUND, period=PERIOD):
    """Latency and mismatches of every bit from the latency to the end of the
    stream, which must hold at least one full period."""
    if expected is None:
        expected = reference(period)
    if not stream:
        raise PrbsError("the run wrote no bits")
    latency = find_latency(stream, expected, window, bound)
    if latency is None:
        for offset in range(bound):
            slots = lane_map(stream, expected, offset)
            if slots and None not in slots.values():
                raise PrbsError(f"no offset below {bound} matches the first {window} reference "
                                f"bits; from offset {offset} the words hold permuted lanes: "
                                f"{describe_lanes(slots)}")
        seen = stream[:window + 16]
        raise PrbsError(f"no offset below {bound} matches the first {window} reference bits "
                        f"(stream begins {seen})")
    compared = len(stream) - latency
    if compared < period:
        raise PrbsError(f"only {compared} bits follow the latency of {latency}; one period "
                        f"is {period}")

    # The source runs on past one period, so the reference repeats
    repeated = expected[:period] * (compared // period + 1)
    first, slots, unknown, mismatches = [], {}, 0, 0
    for index in range(compared):
        got = stream[latency + index]
        want = repeated[index]
        if got in "xz":
            unknown += 1
        if got != want:
            mismatches += 1
            slots[index % 16] = slots.get(index % 16, 0) + 1
            if len(first) < SHOWN:
                first.append((index, want, got))
    lanes = lane_map(stream, repeated, latency, words=compared // 16) if mismatches else {}
    return Result(latency, compared, mismatches, unknown, first, dict(sorted(slots.items())),
                  lanes)


def failure(result):
    """A description of a judged stream that is not the reference, or None."""
    if result.mismatches == 0:
        return None
    text = (f"{result.mismatches} of {result.compared} bits differ, {result.unknown} of them "
            "x or z; first at bit " +
            ", ".join(f"{index} (lane {index % 16}, want {want} got {got})"
                      for index, want, got in result.first) +
            "; by slot " + ", ".join(f"{slot}: {count}" for slot, count in result.slots.items()))
    if result.lanes:
        text += f"; {describe_lanes(result.lanes)}"
    return text


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass
class Run:
    build:   str
    pattern: str
    result:  Result
    wall:    float
    cpu:     float


def tool(arguments, folder):
    try:
        return subprocess.run(arguments, cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise PrbsError(f"{arguments[0]} is not on PATH")


def kit_models(pdk_root):
    if not pdk_root:
        raise PrbsError("PDK_ROOT is not set")
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    files = [folder / name for name in KIT_FILES]
    for path in files:
        if not path.is_file():
            raise PrbsError(f"{path} is missing")
    return files


def edtree_models():
    files = sorted(MODELS.glob("*.v"))
    if not files:
        raise PrbsError(f"{MODELS} holds no cell model")
    return files


def check_summary(stdout, build, bits):
    """The bench's closing line: the bit count, the edges at which Q moved
    and the samples at which a negative output leg was not the complement of
    its positive leg."""
    found = SUMMARY.findall(stdout)
    if len(found) != 1:
        raise PrbsError(f"the bench printed no summary line:\n{stdout[-2000:]}")
    written, words, cycles, rise, fall, between, legs = map(int, found[0])
    if written < bits:
        raise PrbsError(f"the bench wrote {written} of {bits} bits in {cycles} cycles "
                        f"({words} words)")
    moves = BUILDS[build]["moves"]
    other = fall if moves == "rise" else rise
    if other or between:
        raise PrbsError(f"Q moved {rise} times at the rising edge of CK, {fall} at the falling "
                        f"edge and {between} between edges; the {build} retimer moves it only "
                        f"at the {'rising' if moves == 'rise' else 'falling'} edge")
    if legs:
        raise PrbsError(f"at {legs} samples QN was not the complement of Q or CK16N not the "
                        "complement of CK16")


def run_build(build, netlist, folder, pattern=None, pdk_root=None, bits=BITS, models=()):
    """Compiles and runs the bench in its own folder and judges the stream.
    models are further sources that the netlist instantiates."""
    if build not in BUILDS:
        raise PrbsError(f"unknown build {build!r}")
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise PrbsError(f"{netlist} is missing")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    setting = BUILDS[build]
    kit = kit_models(pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT"))

    arguments = ["iverilog", "-o", "sim.vvp", "-s", "prbs_tb", f"-D{setting['define']}",
                 f"-DBITS={bits}", f"-DSEED=16'h{SEED:04X}", "-I", "."]
    if setting["moves"] == "rise":
        arguments.append("-DSAMPLE_FALL")
    arguments += [str(BENCH), str(netlist), *(str(Path(model).resolve()) for model in models)]
    if build == "edtree":
        text = netlist.read_text()
        (folder / "start.vh").write_text(start_block(dividers(text, setting["top"]), pattern))
        for model in edtree_models():
            arguments += ["-l", str(model)]
    for model in kit:
        arguments += ["-l", str(model)]

    start = time.perf_counter()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    compiled = tool(arguments, folder)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    unknown = [line for line in compiled.stderr.splitlines()
               if line.strip() and not TOLERATED.match(line.strip())]
    if compiled.returncode != 0 or unknown:
        raise PrbsError(f"iverilog exited {compiled.returncode}:\n" +
                        "\n".join(unknown or compiled.stderr.splitlines()[-20:]))
    simulated = tool(["vvp", "-n", "sim.vvp"], folder)
    (folder / "vvp.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0 or simulated.stderr.strip():
        raise PrbsError(f"vvp exited {simulated.returncode}:\n{simulated.stderr[-2000:]}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.perf_counter() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    check_summary(simulated.stdout, build, bits)
    result = judge(read_stream(folder / "serial.txt"))
    return Run(build, pattern or "reset", result, wall, cpu)


def report(run):
    result = run.result
    return (f"{run.build:<7} {run.pattern:<10} latency {result.latency:>4} bits  "
            f"compared {result.compared:>6}  mismatches {result.mismatches:>5}  "
            f"wall {run.wall:5.2f} s  cpu {run.cpu:5.2f} s")


def plan(builds, patterns):
    for build in builds:
        if build == "edtree":
            for pattern in patterns:
                yield build, pattern
        else:
            yield build, None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus PRBS run of the 16:1 serialiser builds")
    parser.add_argument("--build", choices=[*BUILDS, "all"], default="all")
    parser.add_argument("--pattern", choices=[*PATTERNS, "all"], default="all",
                        help="divider start states of the edtree build")
    parser.add_argument("--netlists", default=str(NETLISTS))
    parser.add_argument("--work", default=str(ROOT / "build" / "prbs"))
    args = parser.parse_args(argv)
    builds = list(BUILDS) if args.build == "all" else [args.build]
    patterns = PATTERNS if args.pattern == "all" else (args.pattern,)

    failed = False
    for build, pattern in plan(builds, patterns):
        netlist = Path(args.netlists) / f"{BUILDS[build]['top']}.v"
        folder = Path(args.work) / build / (pattern or "reset")
        try:
            run = run_build(build, netlist, folder, pattern)
        except PrbsError as error:
            print(f"{build:<7} {pattern or 'reset':<10} FAIL  {error}")
            failed = True
            continue
        print(report(run))
        problem = failure(run.result)
        if problem:
            print(f"{build:<7} {run.pattern:<10} FAIL  {problem}")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
