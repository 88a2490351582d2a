# ============================================================================
# liberty_table.py : timing tables read from a Liberty file
# ============================================================================
import re
from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')


class LibertyError(Exception):
    """A Liberty file, group or table that cannot be read."""


@dataclass
class Group:
    kind:       str
    arguments:  list
    attributes: dict = field(default_factory=dict)
    groups:     list = field(default_factory=list)

    def children(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.arguments[:1] == [name])]


@dataclass
class Table:
    slews:  list
    loads:  list
    values: list


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\s*\n", " ", text)
    return TOKEN.findall(text)


def parse(text, origin="Liberty text"):
    stream = tokens(text)
    position = 0

    def peek():
        return stream[position] if position < len(stream) else None

    def take(expected=None):
        nonlocal position
        token = peek()
        if token is None:
            raise LibertyError(f"{origin}: ends inside a group")
        if expected and token != expected:
            raise LibertyError(f"{origin}: {expected!r} expected, {token!r} found")
        position += 1
        return token

    def arguments():
        take("(")
        values = []
        while peek() != ")":
            token = take()
            if token != ",":
                values.append(unquote(token))
        take(")")
        return values

    def body(group):
        while (token := take()) != "}":
            if peek() == ":":
                take(":")
                words = []
                while peek() != ";":
                    words.append(unquote(take()))
                take(";")
                group.attributes[token] = " ".join(words)
                continue
            values = arguments()
            if peek() == "{":
                take("{")
                group.groups.append(body(Group(token, values)))
                continue
            if peek() == ";":
                take(";")
            group.attributes[token] = values
        return group

    kind = take()
    values = arguments()
    take("{")
    library = body(Group(kind, values))
    if peek() is not None:
        raise LibertyError(f"{origin}: text follows the library group")
    return library


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} is missing")
    return parse(path.read_text(), str(path))


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def numbers(text, origin):
    try:
        return [float(item) for item in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{origin}: not a list of numbers: {text!r}")


def timing_table(library, cell, pin, related_pin, name):
    """The table of the one timing group of pin from related_pin without a when."""
    origin = f"{cell}/{pin} from {related_pin} {name}"
    cells = library.children("cell", cell)
    if len(cells) != 1:
        raise LibertyError(f"{origin}: {len(cells)} cell groups named {cell}")
    pins = cells[0].children("pin", pin)
    if len(pins) != 1:
        raise LibertyError(f"{origin}: {len(pins)} pin groups named {pin}")
    timings = [group for group in pins[0].children("timing")
               if group.attributes.get("related_pin") == related_pin
               and "when" not in group.attributes]
    if len(timings) != 1:
        raise LibertyError(f"{origin}: {len(timings)} timing groups without a when")
    tables = timings[0].children(name)
    if len(tables) != 1:
        raise LibertyError(f"{origin}: {len(tables)} tables")

    table = tables[0]
    templates = library.children("lu_table_template", table.arguments[0])
    if len(templates) != 1:
        raise LibertyError(f"{origin}: template {table.arguments[0]} not found")
    variables = (templates[0].attributes.get("variable_1"),
                 templates[0].attributes.get("variable_2"))
    if variables != ("input_net_transition", "total_output_net_capacitance"):
        raise LibertyError(f"{origin}: template variables {variables}")

    for key in ("index_1", "index_2", "values"):
        if key not in table.attributes:
            raise LibertyError(f"{origin}: {key} missing")
    slews = numbers(" ".join(table.attributes["index_1"]), origin)
    loads = numbers(" ".join(table.attributes["index_2"]), origin)
    values = [numbers(row, origin) for row in table.attributes["values"]]
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise LibertyError(f"{origin}: values are not {len(slews)} by {len(loads)}")
    return Table(slews, loads, values)


def bracket(axis, value, origin):
    if not axis[0] <= value <= axis[-1]:
        raise LibertyError(f"{origin} {value} lies outside {axis[0]} to {axis[-1]}")
    upper = min(bisect_right(axis, value), len(axis) - 1)
    lower = upper - 1
    return lower, upper, (value - axis[lower]) / (axis[upper] - axis[lower])


def interpolate(table, slew, load):
    """Bilinear value of the table, without extrapolation."""
    i, i_next, u = bracket(table.slews, slew, "input transition")
    j, j_next, v = bracket(table.loads, load, "load")
    rows = table.values
    near = rows[i][j] + v * (rows[i][j_next] - rows[i][j])
    far = rows[i_next][j] + v * (rows[i_next][j_next] - rows[i_next][j])
    return near + u * (far - near)
