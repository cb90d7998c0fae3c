# ========================================================================
# libread.py: Liberty reader for the kit's subset
# ========================================================================

import re
from dataclasses import dataclass, field

from lefread import ReadError


# ========================================================================
# tokens
# ========================================================================

# every character falls in some group, so nothing is skipped unread
TOKEN = re.compile(r"""
      (?P<space>   (?: [ \t\r\n]+ | \\[ \t]*\r?\n )+ )
    | (?P<comment> /\*.*?\*/ )
    | (?P<string>  "(?:[^"\\]|\\.)*" )
    | (?P<word>    (?: [^\s(){}:;,"\\/] | /(?!\*) )+ )
    | (?P<mark>    [(){}:;,] )
    | (?P<bad>     /\*|"|\\|. )
""", re.S | re.X)

CAUSES = {"/*": "unterminated comment", '"': "unterminated string", "\\": "stray backslash"}


def tokens(text, path):
    """(kind, text, line) of every word, string and mark."""
    found = []
    line  = 1
    for match in TOKEN.finditer(text):
        kind  = match.lastgroup
        value = match.group()
        if kind == "bad":
            cause = CAUSES.get(value, f"unexpected '{value}'")
            raise ReadError(f"{path}:{line}: {cause}")
        if kind in ("word", "mark"):
            found.append((kind, value, line))
        elif kind == "string":
            found.append((kind, value[1:-1], line))
            line += value.count("\n")
        else:
            line += value.count("\n")
    return found


# ========================================================================
# groups
# ========================================================================

@dataclass
class Group:
    kind:       str
    args:       list
    line:       int
    attributes: dict = field(default_factory=dict)
    complex:    dict = field(default_factory=dict)
    groups:     list = field(default_factory=list)

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


class Parser:
    def __init__(self, text, path):
        self.path     = path
        self.tokens   = tokens(text, path)
        self.position = 0

    def fail(self, message, line=None):
        if line is None:
            line = self.tokens[min(self.position, len(self.tokens) - 1)][2] if self.tokens else 1
        raise ReadError(f"{self.path}:{line}: {message}")

    def next(self, what):
        if self.position >= len(self.tokens):
            self.fail(f"file ends where {what} was expected")
        token = self.tokens[self.position]
        self.position += 1
        return token

    def expect(self, mark):
        kind, value, line = self.next(f"'{mark}'")
        if kind != "mark" or value != mark:
            self.fail(f"expected '{mark}', found '{value}'", line)

    def arguments(self):
        """Words and strings up to the closing bracket."""
        values = []
        while True:
            kind, value, line = self.next("')'")
            if kind == "mark" and value == ")" and not values:
                return values
            if kind == "mark":
                self.fail(f"expected a value, found '{value}'", line)
            values.append(value)
            kind, value, line = self.next("')'")
            if (kind, value) == ("mark", ")"):
                return values
            if (kind, value) != ("mark", ","):
                self.fail(f"expected ',' or ')', found '{value}'", line)

    def body(self, group):
        """Statements of group up to its closing brace."""
        while True:
            kind, name, line = self.next("'}'")
            if (kind, name) == ("mark", "}"):
                return
            if kind != "word":
                self.fail(f"expected a statement, found '{name}'", line)
            self.statement(group, name, line)

    def statement(self, group, name, line):
        kind, mark, mark_line = self.next("':' or '('")

        # simple attribute
        if (kind, mark) == ("mark", ":"):
            kind, value, value_line = self.next("a value")
            if kind == "mark":
                self.fail(f"expected a value after '{name} :', found '{value}'", value_line)
            self.expect(";")
            if name in group.attributes:
                self.fail(f"{name} is given twice in {group.kind} ({group.name})", line)
            group.attributes[name] = value
            return

        if (kind, mark) != ("mark", "("):
            self.fail(f"expected ':' or '(' after '{name}', found '{mark}'", mark_line)
        args = self.arguments()
        kind, mark, mark_line = self.next("'{' or ';'")

        # group
        if (kind, mark) == ("mark", "{"):
            child = Group(name, args, line)
            self.body(child)
            group.groups.append(child)
            return

        # complex attribute
        if (kind, mark) != ("mark", ";"):
            self.fail(f"expected '{{' or ';' after '{name} (...)', found '{mark}'", mark_line)
        group.complex.setdefault(name, []).append((args, line))

    def library(self):
        kind, name, line = self.next("'library'")
        if (kind, name) != ("word", "library"):
            self.fail(f"expected 'library', found '{name}'", line)
        self.expect("(")
        args = self.arguments()
        self.expect("{")
        root = Group(name, args, line)
        self.body(root)
        if self.position < len(self.tokens):
            self.fail(f"text after the library group: '{self.tokens[self.position][1]}'")
        return root


# ========================================================================
# library
# ========================================================================

@dataclass
class Table:
    index_1: list
    index_2: list
    values:  list
    line:    int


class Library:
    def __init__(self, path):
        self.path = str(path)
        try:
            with open(path, encoding="utf-8") as stream:
                text = stream.read()
        except (OSError, UnicodeDecodeError) as error:
            raise ReadError(f"{path}: cannot read Liberty ({error})") from None
        self.root = Parser(text, self.path).library()

        self.cells     = {}
        self.templates = {}
        for group in self.root.groups:
            if group.kind == "cell":
                if group.name in self.cells:
                    self.fail(group, f"cell {group.name} is given twice")
                self.cells[group.name] = group
            elif group.kind in ("lu_table_template", "power_lut_template"):
                self.templates[group.name] = group

    def fail(self, group, message):
        raise ReadError(f"{self.path}:{group.line}: {message}")

    def attribute(self, group, name):
        """Simple attribute of group; a missing one fails."""
        if name not in group.attributes:
            self.fail(group, f"{group.kind} ({group.name}) has no {name}")
        return group.attributes[name]

    def number(self, group, name):
        text = self.attribute(group, name)
        try:
            return float(text)
        except ValueError:
            self.fail(group, f"{name} '{text}' is not a number")

    def numbers(self, text, line):
        try:
            return [float(word) for word in text.replace(",", " ").split()]
        except ValueError:
            raise ReadError(f"{self.path}:{line}: '{text}' is not a list of numbers") from None

    def template(self, table):
        if table.name not in self.templates:
            self.fail(table, f"{table.kind} names no known template ('{table.name}')")
        return self.templates[table.name]

    def index(self, table, name):
        """Index of a table, else of its template."""
        for group in (table, self.template(table)):
            if name in group.complex:
                args, line = group.complex[name][-1]
                values     = self.numbers(" ".join(args), line)
                if not values:
                    self.fail(group, f"{name} of {table.kind} is empty")
                if any(low >= high for low, high in zip(values, values[1:])):
                    self.fail(group, f"{name} of {table.kind} does not rise")
                return values
        self.fail(table, f"{table.kind} has no {name}")

    def table(self, group):
        """Two-index table of a group such as cell_rise."""
        index_1 = self.index(group, "index_1")
        index_2 = self.index(group, "index_2")
        if "values" not in group.complex:
            self.fail(group, f"{group.kind} has no values")
        args, line = group.complex["values"][-1]
        rows       = [self.numbers(text, line) for text in args]
        shape      = [len(row) for row in rows]
        if len(rows) != len(index_1) or any(count != len(index_2) for count in shape):
            self.fail(group, f"{group.kind} values are {len(rows)} rows of {shape}, "
                              f"its indices {len(index_1)} by {len(index_2)}")
        return Table(index_1, index_2, rows, group.line)
