# ========================================================================
# kit.py: Liberty reader and the kit Liberty's facts
# ========================================================================

import re
from pathlib import Path

from char import corners

SLEW_TEMPLATE  = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"
PIN_TEMPLATE   = "passive_POWER_7x1ds1"
TEMPLATES      = (("lu_table_template", SLEW_TEMPLATE, 2),
                  ("power_lut_template", POWER_TEMPLATE, 2),
                  ("power_lut_template", PIN_TEMPLATE, 1))
POINTS         = 7

# header attributes our libraries copy, in the kit's order
UNITS      = ("current_unit", "leakage_power_unit", "pulling_resistance_unit", "time_unit", "voltage_unit")
THRESHOLDS = ("input_threshold_pct_fall", "input_threshold_pct_rise",
              "output_threshold_pct_fall", "output_threshold_pct_rise", "slew_derate_from_library",
              "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
              "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise")
NOMINAL    = ("nom_process", "nom_temperature", "nom_voltage")
CONDITIONS = ("process", "temperature", "voltage")

UNIT_VALUES      = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1pW"}
CAPACITANCE_UNIT = ["1", "pf"]

TOKEN = re.compile(r"""
    (?P<space>\s+|\\[ \t]*\r?\n|/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<mark>[(){}:;,])
  | (?P<word>[^\s(){}:;,"\\]+)
""", re.S | re.X)


class LibertyError(Exception):
    pass


# ========================================================================
# reader
# ========================================================================

class Group:
    def __init__(self, kind, args, where):
        self.kind, self.args, self.where = kind, args, where
        self.attributes = {}
        self.raw        = {}                # attribute values as written, quotes kept
        self.complex    = []                # (name, args, args as written)
        self.groups     = []

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def get(self, key):
        if key not in self.attributes:
            raise LibertyError(f"{self.where}: {self.kind} ({self.name}) has no {key}")
        return self.attributes[key]

    def number(self, key):
        return to_number(self.get(key), f"{self.where}: {key}")

    def values(self, key):
        """Arguments of the first complex attribute named key."""
        for name, args, _ in self.complex:
            if name == key:
                return args
        raise LibertyError(f"{self.where}: {self.kind} ({self.name}) has no {key}")

    def written(self, key):
        """Arguments of the first complex attribute named key, as written."""
        for name, _, raw in self.complex:
            if name == key:
                return raw
        raise LibertyError(f"{self.where}: {self.kind} ({self.name}) has no {key}")

    def numbers(self, key):
        found = [to_number(word.strip(), f"{self.where}: {key}") for arg in self.values(key) for word in arg.split(",")]
        if not found:
            raise LibertyError(f"{self.where}: {key} of {self.kind} ({self.name}) is empty")
        return found

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or group.name == name]
        if len(found) != 1:
            what = f"{kind} ({name})" if name is not None else kind
            raise LibertyError(f"{self.where}: {self.kind} ({self.name}) has {len(found)} {what}, not one")
        return found[0]


def to_number(text, where):
    try:
        return float(text)
    except ValueError:
        raise LibertyError(f"{where}: '{text}' is no number") from None


class Tokens:
    def __init__(self, text, source, start=0):
        self.text, self.source, self.position = text, source, start
        self.ahead = None

    def line(self, position):
        number = self.text.count("\n", 0, position) + 1
        return f"{self.source}:{number}"

    def _scan(self):
        while self.position < len(self.text):
            match = TOKEN.match(self.text, self.position)
            if not match:
                raise LibertyError(f"{self.line(self.position)}: garbled text "
                                   f"'{self.text[self.position:self.position + 20]}'")
            self.position = match.end()
            if match.lastgroup != "space":
                return match.lastgroup, match.group(), match.start()
        return "end", "", self.position

    def peek(self):
        if self.ahead is None:
            self.ahead = self._scan()
        return self.ahead

    def next(self):
        token = self.peek()
        self.ahead = None
        return token

    def expect(self, mark):
        kind, text, at = self.next()
        if text != mark or kind != "mark":
            raise LibertyError(f"{self.line(at)}: expected '{mark}', found '{text or 'the end'}'")


def _value(tokens):
    """(value, its text as written)."""
    kind, text, at = tokens.next()
    if kind == "string":
        return text[1:-1], text
    if kind == "word":
        return text, text
    raise LibertyError(f"{tokens.line(at)}: expected a value, found '{text or 'the end'}'")


def _args(tokens):
    tokens.expect("(")
    args = []
    while tokens.peek()[1] != ")":
        args.append(_value(tokens))
        if tokens.peek()[1] == ",":
            tokens.next()
        elif tokens.peek()[1] != ")":
            kind, text, at = tokens.peek()
            raise LibertyError(f"{tokens.line(at)}: expected ',' or ')', found '{text or 'the end'}'")
    tokens.expect(")")
    return args


def _statement(tokens, group):
    """One attribute or group into group; returns a new group, unfilled, or None."""
    kind, name, at = tokens.next()
    if kind != "word":
        raise LibertyError(f"{tokens.line(at)}: expected a name, found '{name or 'the end'}'")
    mark = tokens.peek()[1]
    if mark == ":":
        tokens.next()
        value, raw = _value(tokens)
        tokens.expect(";")
        if name in group.attributes:
            raise LibertyError(f"{tokens.line(at)}: {name} given twice in {group.kind} ({group.name})")
        group.attributes[name], group.raw[name] = value, raw
        return None
    if mark != "(":
        raise LibertyError(f"{tokens.line(at)}: expected ':' or '(' after {name}, found '{mark or 'the end'}'")
    pairs = _args(tokens)
    args = [value for value, _ in pairs]
    if tokens.peek()[1] == ";":
        tokens.next()
        group.complex.append((name, args, ", ".join(raw for _, raw in pairs)))
        return None
    tokens.expect("{")
    child = Group(name, args, tokens.line(at))
    group.groups.append(child)
    return child


def _body(tokens, group):
    while tokens.peek()[1] != "}":
        if tokens.peek()[0] == "end":
            raise LibertyError(f"{group.where}: {group.kind} ({group.name}) is never closed")
        child = _statement(tokens, group)
        if child:
            _body(tokens, child)
    tokens.expect("}")


def _open_library(tokens):
    library = _statement(tokens, Group("file", [], tokens.source))
    if not library or library.kind != "library":
        raise LibertyError(f"{tokens.source}: does not start with a library group")
    return library


def parse(text, source):
    """The library group of a whole Liberty text."""
    tokens = Tokens(text, source)
    library = _open_library(tokens)
    _body(tokens, library)
    if tokens.peek()[0] != "end":
        raise LibertyError(f"{tokens.line(tokens.peek()[2])}: text after the library group")
    return library


def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read ({error})") from None


def read(path):
    return parse(read_text(path), str(path))


def read_header(text, source):
    """The library group with what comes before its first cell."""
    tokens = Tokens(text, source)
    library = _open_library(tokens)
    while True:
        kind, word, at = tokens.peek()
        if kind == "end":
            raise LibertyError(f"{source}: the library group is never closed")
        if word == "}" or word == "cell":
            return library
        child = _statement(tokens, library)
        if child:
            _body(tokens, child)


def read_cell(text, source, cell):
    """One cell group, found by its name without reading the others."""
    starts = [match.start() for match in re.finditer(rf'(?m)^[ \t]*cell[ \t]*\([ \t]*"?{re.escape(cell)}"?[ \t]*\)', text)]
    if len(starts) != 1:
        raise LibertyError(f"{source}: {len(starts)} cell groups named {cell}, not one")
    tokens = Tokens(text, source, starts[0])
    holder = Group("library", [], source)
    group = _statement(tokens, holder)
    if not group:
        raise LibertyError(f"{tokens.line(starts[0])}: cell {cell} is no group")
    _body(tokens, group)
    return group


def table(group, rows, columns):
    """values of a table group as rows, checked against its size."""
    lines = group.values("values")
    found = [[to_number(word.strip(), f"{group.where}: values") for word in line.split(",")] for line in lines]
    if len(found) != rows or any(len(row) != columns for row in found):
        raise LibertyError(f"{group.where}: {group.kind} is not {rows} by {columns}")
    return found


def increasing(values, where):
    if len(values) != POINTS or any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
        raise LibertyError(f"{where}: not {POINTS} increasing positive values: {values}")
    return values


# ========================================================================
# kit facts
# ========================================================================

class KitLibrary:
    """The facts that characterisation and our Liberty take from one kit Liberty."""

    def __init__(self, path, vdd, temp):
        self.path   = Path(path)
        self.text   = read_text(self.path)
        self.header = read_header(self.text, str(self.path))
        header      = self.header

        # units our records are written in
        for key in ("delay_model",) + UNITS + THRESHOLDS + NOMINAL:
            header.get(key)
        for key in THRESHOLDS + NOMINAL:
            header.number(key)
        stated = {key: header.get(key) for key in UNIT_VALUES} | {"capacitive_load_unit": header.values("capacitive_load_unit")}
        if stated != UNIT_VALUES | {"capacitive_load_unit": CAPACITANCE_UNIT}:
            raise LibertyError(f"{self.path}: units {stated} are not ns, V, pW and pF")

        # conditions of the corner
        self.conditions = header.one("operating_conditions", header.get("default_operating_conditions"))
        for key in CONDITIONS:
            self.conditions.number(key)
        for key, wanted in (("voltage", vdd), ("temperature", temp)):
            for stated in (header.number(f"nom_{key}"), self.conditions.number(key)):
                if abs(stated - wanted) > 1e-6:
                    raise LibertyError(f"{self.path}: {key} is {stated:g}, and the corner has {wanted:g}")

        # table templates
        self.templates = {}
        for kind, name, axes in TEMPLATES:
            template = header.one(kind, name)
            for at in range(1, axes + 1):
                increasing(template.numbers(f"index_{at}"), f"{template.where}: index_{at}")
            self.templates[name] = template
        self.slews = self.templates[SLEW_TEMPLATE].numbers("index_1")
        if self.templates[PIN_TEMPLATE].numbers("index_1") != self.slews:
            raise LibertyError(f"{self.path}: {PIN_TEMPLATE} and {SLEW_TEMPLATE} differ in index_1")
        self.cells = {}

    def cell(self, name):
        if name not in self.cells:
            self.cells[name] = read_cell(self.text, str(self.path), name)
        return self.cells[name]

    def arc(self, name):
        """The one timing group of a one-output kit cell."""
        outputs = [pin for pin in self.cell(name).all("pin") if pin.attributes.get("direction") == "output"]
        if len(outputs) != 1:
            raise LibertyError(f"{self.path}: {name} has {len(outputs)} outputs, not one")
        return outputs[0].one("timing")

    def loads(self, name):
        """index_2 of the kit cell's cell_rise table, in pF."""
        rise = self.arc(name).one("cell_rise")
        if rise.numbers("index_1") != self.slews:
            raise LibertyError(f"{rise.where}: index_1 differs from {SLEW_TEMPLATE}")
        return increasing(rise.numbers("index_2"), f"{rise.where}: index_2")

    def table(self, name, kind):
        return table(self.arc(name).one(kind), POINTS, POINTS)


def open_corner(corner):
    facts = corners.CORNERS[corner]
    return KitLibrary(corners.kit_liberty(corner), facts["vdd"], facts["temp"])
