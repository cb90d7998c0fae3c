# ========================================================================
# find_device.py: MOS devices of a netlist by terminal nets
# ========================================================================

import re
from dataclasses import dataclass, field

SCALE  = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*")
MOS    = re.compile(r"\w*([np])mos\w*")
PIECE  = re.compile(r"(.+?)__\w+")


class FindError(Exception):
    pass


@dataclass
class Instance:
    """One device line: a single finger group of a transistor."""

    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    fingers: int

    @property
    def polarity(self):
        return MOS.fullmatch(self.model)[1] + "mos"


@dataclass
class Device:
    """Instances with the same nets, summed as one device."""

    label: str
    instances: list = field(default_factory=list)

    @property
    def w(self):
        return sum(instance.w for instance in self.instances)

    @property
    def fingers(self):
        return sum(instance.fingers for instance in self.instances)


# ========================================================================
# netlist reading
# ========================================================================

def number(word, where):
    match = NUMBER.fullmatch(word.lower())
    if not match:
        raise FindError(f"{where}: {word!r} is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def net(name):
    """Net of a terminal, folding the pieces NET__n of a resistive extraction."""
    match = PIECE.fullmatch(name)
    return (match[1] if match else name).lower()


def subckt_lines(text, cell):
    """Body lines of one subcircuit, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)

    body, inside, seen = [], False, False
    for line in joined:
        words = line.split()
        head  = words[0].lower()
        if head == ".subckt" and inside:
            raise FindError(f"subcircuit {cell} holds a nested .subckt")
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if seen:
                raise FindError(f"subcircuit {cell} is defined twice")
            inside = seen = True
        elif inside and head == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if inside:
        raise FindError(f"subcircuit {cell} has no .ends")
    if not seen:
        raise FindError(f"netlist has no subcircuit {cell}")
    return body


def instances(text, cell):
    """Every MOS device line of the subcircuit."""
    found = []
    for line in subckt_lines(text, cell):
        line  = re.sub(r"\s*=\s*", "=", line)
        words = line.split()
        if words[0][0].lower() not in "xm":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if len(nodes) < 2 or not MOS.fullmatch(nodes[-1].lower()):
            continue
        if len(nodes) != 5:
            raise FindError(f"{cell}: {words[0]} has {len(nodes) - 1} terminals, not 4")
        for key in ("w", "l"):
            if key not in params:
                raise FindError(f"{cell}: {words[0]} has no {key}")
        where = f"{cell}: {words[0]}"
        count = number(params.get("ng", "1"), where) * number(params.get("m", "1"), where)
        if count < 1 or count != int(count):
            raise FindError(f"{where}: finger count {count:g} is not a whole number")
        drain, gate, source, bulk, model = nodes
        found.append(Instance(words[0], model.lower(), net(drain), net(gate), net(source), net(bulk),
                              number(params["w"], where) * number(params.get("m", "1"), where),
                              number(params["l"], where), int(count)))
    return found


# ========================================================================
# search
# ========================================================================

def find(found, label, polarity, drain, source, gates):
    """The device of one polarity between drain and source, gated by one of gates.

    Instances with the same nets, model and length are fingers of one device. A
    second group that also fits, by another gate, model or length, is ambiguous.
    """
    drain, source = drain.lower(), source.lower()
    gates  = [gate.lower() for gate in gates]
    fits   = [instance for instance in found
              if instance.polarity == polarity and instance.gate in gates
              and {instance.drain, instance.source} == {drain, source}]
    return one_device(label, fits, lambda instance: (instance.gate, instance.model, instance.l),
                      f"{label}: no {polarity} from {source} to {drain} gated by {' or '.join(gates)}")


def find_by_terminals(found, label, polarity, drain, source):
    """The device of one polarity between drain and source, whatever its gate.

    The gate is not compared, because a driver cut from its pulse node has its
    gate on a net of its own, which can differ between fingers. Instances of
    another model or length are a second device, which is ambiguous.
    """
    drain, source = drain.lower(), source.lower()
    fits   = [instance for instance in found
              if instance.polarity == polarity and {instance.drain, instance.source} == {drain, source}]
    return one_device(label, fits, lambda instance: (instance.model, instance.l),
                      f"{label}: no {polarity} from {source} to {drain}")


def one_device(label, fits, key, missing):
    """The fitting instances as one device, when they share one key."""
    groups = {}
    for instance in fits:
        groups.setdefault(key(instance), []).append(instance)
    if not groups:
        raise FindError(missing)
    if len(groups) > 1:
        names = "; ".join(" ".join(instance.name for instance in group) for group in groups.values())
        raise FindError(f"{label}: {len(groups)} devices fit and cannot be told apart ({names})")
    return Device(label, next(iter(groups.values())))
