# ========================================================================
# lefread.py: LEF and template header readers
# ========================================================================

import re
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation


class ReadError(Exception):
    pass


# ========================================================================
# template header
# ========================================================================

FIGURE_LINE = re.compile(r"^\s*constexpr\s+int\s+(\w+)\s*=\s*(-?\d+)\s*;")
LAYER_LINE  = re.compile(r"^\s*constexpr\s+gds_layer\s+(\w+)\s*\{\s*(\d+)\s*,\s*(\d+)\s*\}\s*;")


def read_header(path, figure_names, layer_names=()):
    """Named integer figures (nm) and GDS layers of the template header."""
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise ReadError(f"{path}: cannot read header ({error})") from None

    figures = {}
    layers  = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match[1]] = int(match[2])
        match = LAYER_LINE.match(line)
        if match:
            layers[match[1]] = (int(match[2]), int(match[3]))

    missing = [name for name in figure_names if name not in figures]
    missing += [name for name in layer_names if name not in layers]
    if missing:
        raise ReadError(f"{path}: header has no {', '.join(missing)}")
    return ({name: figures[name] for name in figure_names},
            {name: layers[name] for name in layer_names})


# ========================================================================
# LEF views
# ========================================================================

@dataclass
class Pin:
    name:      str
    direction: str  = ""
    use:       str  = ""
    shape:     str  = ""
    antenna:   dict = field(default_factory=dict)
    rects:     dict = field(default_factory=dict)

    @property
    def signal(self):
        # LEF's default use is SIGNAL
        return self.use in ("", "SIGNAL")


@dataclass
class Macro:
    name:       str
    cls:        str   = ""
    foreign:    str   = ""
    origin:     tuple = (0, 0)
    size:       tuple = None
    symmetry:   tuple = ()
    site:       str   = ""
    pins:       dict  = field(default_factory=dict)
    obs:        dict  = field(default_factory=dict)
    properties: dict  = field(default_factory=dict)


@dataclass
class Site:
    name:     str
    cls:      str   = ""
    symmetry: tuple = ()
    size:     tuple = None


@dataclass
class Library:
    path:   str
    sites:  dict = field(default_factory=dict)
    macros: dict = field(default_factory=dict)


# ========================================================================
# LEF parser
# ========================================================================

TOKEN = re.compile(r'"[^"]*"|"|;|[^\s;"]+')

HEADER_STATEMENTS = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE",
                     "MANUFACTURINGGRID"}
HEADER_BLOCKS     = {"PROPERTYDEFINITIONS", "UNITS"}


def tokenize(path, text):
    items = []
    for number, line in enumerate(text.splitlines(), 1):
        for match in TOKEN.finditer(line):
            token = match[0]
            if token.startswith("#"):
                break
            if token == '"':
                raise ReadError(f"{path}:{number}: unterminated string")
            items.append((token, number))
    return items


class Parser:
    def __init__(self, path, text):
        self.path  = path
        self.items = tokenize(path, text)
        self.index = 0

    def fail(self, line, message):
        raise ReadError(f"{self.path}:{line}: {message}")

    def last_line(self):
        return self.items[-1][1] if self.items else 1

    def next(self, context):
        if self.index >= len(self.items):
            self.fail(self.last_line(), f"file ends inside {context}")
        token = self.items[self.index]
        self.index += 1
        return token

    def arguments(self, keyword, line):
        values = []
        while True:
            token, _ = self.next(f"{keyword} statement of line {line} (no ';')")
            if token == ";":
                return values
            values.append(token)

    def count(self, keyword, line, values, expected):
        if len(values) != expected:
            self.fail(line, f"{keyword} takes {expected} values, found {len(values)}")

    def number(self, token, line):
        try:
            value = Decimal(token)
        except InvalidOperation:
            self.fail(line, f"'{token}' is not a number")
        if not value.is_finite():
            self.fail(line, f"'{token}' is not a number")
        return value

    def nm(self, token, line):
        value = self.number(token, line) * 1000
        if value != value.to_integral_value():
            self.fail(line, f"{token} is not a whole number of nm")
        return int(value)

    def close(self, opener, name, line):
        """Read the name after END and check that it closes opener."""
        token, end_line = self.next(f"{opener} {name} of line {line}")
        if token != name:
            self.fail(end_line, f"END {token} does not close {opener} {name} of line {line}")

    # ---- library ----

    def library(self):
        library = Library(self.path)
        while self.index < len(self.items):
            keyword, line = self.next("library")
            if keyword in HEADER_STATEMENTS:
                self.arguments(keyword, line)
            elif keyword in HEADER_BLOCKS:
                self.skip_block(keyword, line)
            elif keyword == "SITE":
                site = self.site()
                library.sites[site.name] = site
            elif keyword == "MACRO":
                macro = self.macro(line)
                if macro.name in library.macros:
                    self.fail(line, f"MACRO {macro.name} defined twice")
                library.macros[macro.name] = macro
            elif keyword == "END":
                token, _ = self.next("END LIBRARY")
                if token != "LIBRARY":
                    self.fail(line, f"END {token} closes nothing")
                if self.index < len(self.items):
                    self.fail(self.items[self.index][1], "text after END LIBRARY")
            else:
                self.fail(line, f"unknown statement '{keyword}'")
        return library

    def skip_block(self, opener, line):
        while True:
            keyword, statement_line = self.next(f"{opener} of line {line}")
            if keyword == "END":
                self.close(opener, opener, line)
                return
            self.arguments(keyword, statement_line)

    def site(self):
        name, line = self.next("SITE")
        site = Site(name)
        while True:
            keyword, statement_line = self.next(f"SITE {name} of line {line}")
            if keyword == "END":
                self.close("SITE", name, line)
                return site
            values = self.arguments(keyword, statement_line)
            if keyword == "CLASS":
                site.cls = " ".join(values)
            elif keyword == "SYMMETRY":
                site.symmetry = tuple(values)
            elif keyword == "SIZE":
                site.size = self.size(values, statement_line)
            else:
                self.fail(statement_line, f"unknown statement '{keyword}' in SITE {name}")

    def size(self, values, line):
        if len(values) != 3 or values[1] != "BY":
            self.fail(line, "SIZE must read 'SIZE width BY height'")
        return (self.nm(values[0], line), self.nm(values[2], line))

    # ---- macro ----

    def macro(self, line):
        name, _ = self.next("MACRO")
        macro = Macro(name)
        while True:
            keyword, statement_line = self.next(f"MACRO {name} of line {line}")
            if keyword == "END":
                self.close("MACRO", name, line)
                return macro
            if keyword == "PIN":
                pin = self.pin(statement_line)
                if pin.name in macro.pins:
                    self.fail(statement_line, f"PIN {pin.name} defined twice in MACRO {name}")
                macro.pins[pin.name] = pin
                continue
            if keyword == "OBS":
                self.geometry("OBS", statement_line, macro.obs)
                continue

            values = self.arguments(keyword, statement_line)
            if keyword == "CLASS":
                macro.cls = " ".join(values)
            elif keyword == "FOREIGN":
                if not values:
                    self.fail(statement_line, "FOREIGN needs a cell name")
                macro.foreign = values[0]
            elif keyword == "ORIGIN":
                self.count(keyword, statement_line, values, 2)
                macro.origin = tuple(self.nm(value, statement_line) for value in values)
            elif keyword == "SIZE":
                macro.size = self.size(values, statement_line)
            elif keyword == "SYMMETRY":
                macro.symmetry = tuple(values)
            elif keyword == "SITE":
                self.count(keyword, statement_line, values, 1)
                macro.site = values[0]
            elif keyword == "PROPERTY":
                self.count(keyword, statement_line, values, 2)
                macro.properties[values[0]] = values[1].strip('"')
            else:
                self.fail(statement_line, f"unknown statement '{keyword}' in MACRO {name}")

    def pin(self, line):
        name, _ = self.next("PIN")
        pin = Pin(name)
        while True:
            keyword, statement_line = self.next(f"PIN {name} of line {line}")
            if keyword == "END":
                self.close("PIN", name, line)
                return pin
            if keyword == "PORT":
                self.geometry("PORT", statement_line, pin.rects)
                continue

            values = self.arguments(keyword, statement_line)
            if keyword in ("DIRECTION", "USE", "SHAPE"):
                self.count(keyword, statement_line, values, 1)
                setattr(pin, keyword.lower(), values[0])
            elif keyword in ("NETEXPR", "ANTENNAMODEL", "PROPERTY"):
                pass
            elif keyword.startswith("ANTENNA"):
                pin.antenna.setdefault(keyword, []).append(self.antenna(values, statement_line))
            else:
                self.fail(statement_line, f"unknown statement '{keyword}' in PIN {name}")

    def antenna(self, values, line):
        if len(values) == 1:
            return (self.number(values[0], line), "")
        if len(values) == 3 and values[1] == "LAYER":
            return (self.number(values[0], line), values[2])
        self.fail(line, "antenna figures must read 'value [LAYER name]'")

    def geometry(self, opener, line, rects):
        layer = None
        while True:
            keyword, statement_line = self.next(f"{opener} of line {line}")
            if keyword == "END":
                return
            values = self.arguments(keyword, statement_line)
            if keyword == "LAYER":
                if not values:
                    self.fail(statement_line, "LAYER needs a name")
                layer = values[0]
                rects.setdefault(layer, [])
            elif keyword == "RECT":
                if layer is None:
                    self.fail(statement_line, "RECT before any LAYER")
                self.count(keyword, statement_line, values, 4)
                x1, y1, x2, y2 = (self.nm(value, statement_line) for value in values)
                rects[layer].append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
            else:
                self.fail(statement_line, f"unknown statement '{keyword}' in {opener}")


def read_lef(path):
    """Sites and macros of a LEF file, lengths in nm."""
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except FileNotFoundError:
        raise ReadError(f"{path}: no such LEF file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ReadError(f"{path}: cannot read LEF ({error})") from None
    return Parser(str(path), text).library()
