#!/usr/bin/env python3
# ============================================================================
# netlist_compare.py : generated block netlist against a flow netlist
# ============================================================================
import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

FILLERS     = {"sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_decap_4", "sg13g2_decap_8"}
TIES        = {"sg13g2_tielo": ("L_LO", "1'b0"), "sg13g2_tiehi": ("L_HI", "1'b1")}
POWER       = {"VDD", "VSS"}
CONSTANTS   = ("1'b0", "1'b1")
DIRECTIONS  = {"input", "output", "inout"}
NET_KINDS   = {"wire", "tri", "supply0", "supply1"}


class NetlistError(Exception):
    """A netlist that cannot be read."""


# ----------------------------------------------------------------------------
# Tokens
# ----------------------------------------------------------------------------

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][\w$]*)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<symbol>[()\[\]{},;.:=\#])
""", re.S | re.X)


@dataclass
class Token:
    kind: str
    text: str
    line: int


def tokens(text, path):
    found, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            rest = text[position:].split("\n", 1)[0]
            reason = "/* is never closed" if rest.startswith("/*") else f"cannot read {rest.strip()[:40]!r}"
            raise NetlistError(f"{path}:{line}: {reason}")
        if match.lastgroup not in ("space", "comment", "attribute"):
            value = match[0][1:] if match.lastgroup == "escaped" else match[0]
            found.append(Token(match.lastgroup, value, line))
        line += match[0].count("\n")
        position = match.end()
    found.append(Token("end", "", line))
    return found


def constant(token, path):
    """1'b0 or 1'b1 for a one-bit constant."""
    match = re.fullmatch(r"(\d*)'[sS]?([bBoOdDhH])([0-9a-fA-F_]+)", token.text)
    if match and match[1] in ("", "1"):
        base = {"b": 2, "o": 8, "d": 10, "h": 16}[match[2].lower()]
        value = int(match[3].replace("_", ""), base)
        if value in (0, 1):
            return CONSTANTS[value]
    raise NetlistError(f"{path}:{token.line}: {token.text} is not a one-bit 0 or 1")


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

@dataclass
class Instance:
    master: str
    pins:   dict = field(default_factory=dict)


@dataclass
class Module:
    path:      str
    name:      str
    listed:    dict = field(default_factory=dict)
    ports:     dict = field(default_factory=dict)
    buses:     dict = field(default_factory=dict)
    scalars:   set  = field(default_factory=set)
    nets:      set  = field(default_factory=set)
    instances: dict = field(default_factory=dict)
    assigns:   list = field(default_factory=list)


class Reader:
    def __init__(self, text, path):
        self.path   = path
        self.tokens = tokens(text, path)
        self.index  = 0

    def peek(self):
        return self.tokens[self.index]

    def take(self, expected=None):
        token = self.tokens[self.index]
        if expected is not None and token.text != expected:
            self.fail(token, f"expected {expected!r}, found {token.text or 'the end of the file'!r}")
        self.index += 1
        return token

    def fail(self, token, reason):
        raise NetlistError(f"{self.path}:{token.line}: {reason}")

    def identifier(self):
        token = self.take()
        if token.kind not in ("name", "escaped"):
            self.fail(token, f"expected a name, found {token.text or 'the end of the file'!r}")
        return token

    def modules(self):
        found = []
        while self.peek().kind != "end":
            token = self.take()
            if token.text != "module":
                self.fail(token, f"expected module, found {token.text!r}")
            found.append(self.module())
        return found

    def module(self):
        module = Module(self.path, self.identifier().text)
        if self.peek().text == "(":
            self.take()
            self.port_list(module)
            self.take(")")
        self.take(";")
        while self.peek().text != "endmodule":
            self.item(module)
        end = self.take()

        for name, line in module.listed.items():
            if name not in module.ports:
                raise NetlistError(f"{self.path}:{line}: port {name} has no direction")
        if not module.instances:
            raise NetlistError(f"{self.path}:{end.line}: module {module.name} holds no instance")
        return module

    def port_list(self, module):
        while self.peek().text != ")":
            if module.listed:
                self.take(",")
            if self.peek().text in DIRECTIONS:
                self.declaration(module, self.take().text, header=True)
                continue
            token = self.identifier()
            if token.text in module.listed:
                self.fail(token, f"port {token.text} is listed twice")
            module.listed[token.text] = token.line

    def item(self, module):
        token = self.peek()
        if token.kind == "end":
            self.fail(token, f"module {module.name} has no endmodule")
        if token.text in DIRECTIONS or token.text in NET_KINDS:
            self.declaration(module, self.take().text)
            self.take(";")
        elif token.text == "assign":
            self.take()
            self.assignment(module)
        elif token.kind in ("name", "escaped"):
            self.instance(module)
        else:
            self.fail(token, f"cannot read a statement that starts with {token.text!r}")

    def width(self):
        if self.peek().text != "[":
            return None
        self.take("[")
        first = self.take()
        self.take(":")
        last = self.take()
        self.take("]")
        if first.kind != "number" or last.kind != "number" or "'" in first.text + last.text:
            self.fail(first, "a range needs two plain numbers")
        return int(first.text), int(last.text)

    def declaration(self, module, kind, header=False):
        if kind in DIRECTIONS and self.peek().text in NET_KINDS:
            self.take()
        bits = self.width()
        while True:
            token = self.identifier()
            self.declare(module, token, kind, bits, header)
            if self.peek().text != "," or (header and self.tokens[self.index + 1].text in DIRECTIONS):
                return
            self.take(",")

    def declare(self, module, token, kind, bits, header):
        name = token.text
        known = module.buses.get(name) or ("scalar" if name in module.scalars else None)
        if known is None and name in module.nets:
            self.fail(token, f"{name} is declared again as a bit of a bus")
        if known is not None and known != (bits or "scalar"):
            self.fail(token, f"{name} is declared again with another width")
        if bits is None:
            module.scalars.add(name)
            module.nets.add(name)
        else:
            module.buses[name] = bits
            module.nets.update(f"{name}[{bit}]" for bit in bus_bits(bits))
        if kind in ("supply0", "supply1"):
            module.assigns.append((name, CONSTANTS[kind == "supply1"]))
        if kind in DIRECTIONS:
            if header:
                module.listed[name] = token.line
            elif name not in module.listed:
                self.fail(token, f"{name} is declared {kind} but is not in the port list")
            if module.ports.get(name, kind) != kind:
                self.fail(token, f"port {name} is declared {module.ports[name]} and {kind}")
            module.ports[name] = kind

    def reference(self, module):
        """Bits of a net reference, a constant, or None for an empty pin."""
        token = self.peek()
        if token.text == ")":
            return None
        self.take()
        if token.kind == "number":
            return [constant(token, self.path)]
        if token.text == "{":
            self.fail(token, "a concatenation is not read")
        if token.kind not in ("name", "escaped"):
            self.fail(token, f"expected a net, found {token.text!r}")
        name = token.text
        if self.peek().text == "[":
            self.take("[")
            index = self.take()
            if index.kind != "number" or "'" in index.text or self.peek().text != "]":
                self.fail(index, f"only one bit of {name} can be selected")
            self.take("]")
            if name not in module.buses:
                self.fail(token, f"{name} is not a bus")
            if int(index.text) not in bus_bits(module.buses[name]):
                self.fail(index, f"{name}[{index.text}] is outside the bus")
            return [f"{name}[{index.text}]"]
        if name in module.buses:
            return [f"{name}[{bit}]" for bit in bus_bits(module.buses[name])]
        if name not in module.nets:
            self.fail(token, f"net {name} is not declared")
        return [name]

    def assignment(self, module):
        while True:
            start = self.peek()
            left = self.reference(module)
            self.take("=")
            right = self.reference(module)
            if left is None or right is None or left[0] in CONSTANTS or len(left) != len(right):
                self.fail(start, "an assign needs a net on the left and one of its width on the right")
            module.assigns.extend(zip(left, right))
            separator = self.take()
            if separator.text == ";":
                return
            if separator.text != ",":
                self.fail(separator, f"expected ';' after an assign, found {separator.text!r}")

    def instance(self, module):
        master = self.identifier()
        if self.peek().text == "#":
            self.fail(self.peek(), f"{master.text}: parameters are not read")
        name = self.identifier()
        if name.text in module.instances:
            self.fail(name, f"instance {name.text} is declared twice")
        cell = Instance(master.text)
        self.take("(")
        while self.peek().text != ")":
            if cell.pins:
                self.take(",")
            if self.peek().text != ".":
                self.fail(self.peek(), f"instance {name.text}: only named connections are read")
            self.take(".")
            pin = self.identifier()
            self.take("(")
            bits = self.reference(module)
            self.take(")")
            if pin.text in cell.pins:
                self.fail(pin, f"instance {name.text}: pin {pin.text} is connected twice")
            if bits is not None and len(bits) != 1:
                self.fail(pin, f"instance {name.text}: pin {pin.text} takes one bit, not {len(bits)}")
            cell.pins[pin.text] = bits[0] if bits else None
        self.take(")")
        self.take(";")
        module.instances[name.text] = cell


def bus_bits(bits):
    first, last = bits
    step = 1 if last >= first else -1
    return range(first, last + step, step)


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot be read ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise NetlistError(f"{path}: is not a text file") from None
    modules = Reader(text, path).modules()
    if len(modules) != 1:
        raise NetlistError(f"{path}: holds {len(modules)} modules; one flat module is read")
    return modules[0]


# ----------------------------------------------------------------------------
# Connectivity
# ----------------------------------------------------------------------------

@dataclass
class Nets:
    instances: dict                                # name to master, signal cells only
    members:   dict                                # net name to (instance, pin) and ports
    constants: dict                                # net name to 1'b0 or 1'b1
    literal:   set                                 # nets whose constant is written, not a tie
    drivers:   dict                                # net name to its tie cells
    ports:     dict                                # port bit to direction
    problems:  list


def port_bits(module):
    bits = {}
    for name, direction in module.ports.items():
        if name in POWER:
            continue
        if name in module.buses:
            bits.update({f"{name}[{bit}]": direction for bit in bus_bits(module.buses[name])})
        else:
            bits[name] = direction
    return bits


def connect(module):
    """Nets as sets of members, named by a port where one joins, else by
    their first name in sort order, so the name does not hang on the order
    of assigns."""
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for left, right in module.assigns:
        parent[root(left)] = root(right)

    ports = port_bits(module)
    classes = {}
    for net in [*module.nets, *CONSTANTS]:
        classes.setdefault(root(net), []).append(net)
    names = {top: min(group, key=lambda net: (net not in CONSTANTS, net not in ports, net))
             for top, group in classes.items()}

    def name(net):
        return names[root(net)]

    nets = Nets({}, {}, {}, set(), {}, ports, [])
    for value in CONSTANTS:
        nets.constants[name(value)] = value
        nets.literal.add(name(value))
    if name(CONSTANTS[0]) == name(CONSTANTS[1]):
        nets.problems.append("an assign joins 1'b0 and 1'b1")

    for bit in ports:
        nets.members.setdefault(name(bit), set()).add(("port", bit))
    for instance, cell in sorted(module.instances.items()):
        signal = {pin: net for pin, net in cell.pins.items() if pin not in POWER}
        if cell.master in FILLERS:
            for pin in sorted(pin for pin, net in signal.items() if net is not None):
                nets.problems.append(f"filler {instance} ({cell.master}) connects pin {pin}")
            continue
        if cell.master in TIES:
            output, value = TIES[cell.master]
            if signal.get(output) is not None:
                net = name(signal.pop(output))
                nets.drivers.setdefault(net, []).append((instance, value))
                nets.constants.setdefault(net, value)
            for pin, net in signal.items():
                if net is not None:
                    nets.members.setdefault(name(net), set()).add((instance, pin))
            continue
        nets.instances[instance] = cell.master
        for pin, net in signal.items():
            if net is not None:
                nets.members.setdefault(name(net), set()).add((instance, pin))

    for net, drivers in sorted(nets.drivers.items()):
        values = {value for _, value in drivers} | ({nets.constants[net]} if net in nets.literal else set())
        if len(values) > 1:
            nets.problems.append(f"net {net} is driven to both 0 and 1")
        elif len(drivers) > 1:
            nets.problems.append(f"net {net} is driven by {len(drivers)} tie cells: "
                                 + ", ".join(sorted(instance for instance, _ in drivers)))
    return nets


def shown(member):
    instance, pin = member
    return f"port {pin}" if instance == "port" else f"{instance}.{pin}"


def named(members):
    return ", ".join(shown(member) for member in sorted(members))


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(generated, flow):
    """Differences, one line each, and the counts of equal instances and nets."""
    ours, theirs = connect(generated), connect(flow)
    found = [f"{problem} (generated)" for problem in ours.problems]
    found += [f"{problem} (flow)" for problem in theirs.problems]

    # Module and ports
    if generated.name != flow.name:
        found.append(f"module {generated.name} in generated, {flow.name} in flow")
    for bit in sorted(ours.ports.keys() | theirs.ports.keys()):
        mine, other = ours.ports.get(bit), theirs.ports.get(bit)
        if mine is None or other is None:
            found.append(f"port {bit} only in {'flow' if mine is None else 'generated'}")
        elif mine != other:
            found.append(f"port {bit}: {mine} in generated, {other} in flow")

    # Instances
    for instance in sorted(ours.instances.keys() | theirs.instances.keys()):
        mine, other = ours.instances.get(instance), theirs.instances.get(instance)
        if other is None:
            found.append(f"instance {instance} ({mine}) only in generated")
        elif mine is None:
            found.append(f"extra instance {instance} ({other}) only in flow")
        elif mine != other:
            found.append(f"instance {instance}: master {mine} in generated, {other} in flow")

    # Constants
    for net in sorted(theirs.literal & theirs.members.keys()):
        found.append(f"net {net} carries {theirs.constants[net]} as a literal, not from a tie cell (flow)")
    for value in CONSTANTS:
        mine = set().union(*(ours.members.get(net, ()) for net, kind in ours.constants.items() if kind == value))
        other = set().union(*(theirs.members.get(net, ()) for net, kind in theirs.constants.items() if kind == value))
        if mine - other:
            found.append(f"constant {value} only in generated: {named(mine - other)}")
        if other - mine:
            found.append(f"constant {value} only in flow: {named(other - mine)}")

    # Ports buffered
    for net, members in sorted(theirs.members.items()):
        ports = sorted(bit for instance, bit in members if instance == "port")
        extra = sorted({instance for instance, _ in members
                        if instance != "port" and instance not in ours.instances})
        for bit in ports:
            for instance in extra:
                found.append(f"port {bit} is buffered: it reaches {instance} "
                             f"({theirs.instances.get(instance, 'a tie cell')}), which is not in generated")

    # Nets
    signal = {net: members for net, members in ours.members.items() if net not in ours.constants}
    other_signal = {net: members for net, members in theirs.members.items() if net not in theirs.constants}
    where = {member: net for net, members in other_signal.items() for member in members}
    reached, equal = set(), 0
    for net, members in sorted(signal.items()):
        groups = {}
        for member in members:
            groups.setdefault(where.get(member), set()).add(member)
        reached.update(groups)
        if len(groups) == 1 and None not in groups and other_signal[next(iter(groups))] == members:
            equal += 1
            continue
        parts = []
        if None in groups:
            parts.append(f"not on a flow net: {named(groups.pop(None))}")
        if len(groups) > 1:
            parts.append("split in flow: " + "; ".join(
                f"{other} holds {named(held)}" for other, held in sorted(groups.items())))
        for other in sorted(groups):
            if other_signal[other] - members:
                parts.append(f"flow net {other} adds {named(other_signal[other] - members)}")
        found.append(f"net {net}: " + "; ".join(parts))
    for net in sorted(other_signal.keys() - reached):
        found.append(f"net {net} only in flow: {named(other_signal[net])}")
    return found, len(ours.instances), equal


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Requires a flow netlist to equal the generated block netlist, "
                    "apart from tap and filler cells and with constants on tie cells.")
    parser.add_argument("generated", help="netlist written by edtree tree")
    parser.add_argument("flow", help="Yosys or routed netlist of the flow")
    args = parser.parse_args(argv)

    try:
        generated, flow = read(args.generated), read(args.flow)
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 2
    found, instances, nets = compare(generated, flow)
    if found:
        print("\n".join(found))
        print(f"netlist: {len(found)} differences between {args.generated} and {args.flow}")
        return 1
    print(f"netlist: {instances} instances and {nets} nets equal")
    return 0


if __name__ == "__main__":
    sys.exit(main())
