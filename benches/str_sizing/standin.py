#!/usr/bin/env python3
# ========================================================================
# standin.py: STR stand-in, schematic plus extracted wire capacitance
# ========================================================================

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "str"))
sys.path.insert(0, str(ROOT / "benches"))

import kit_deck  # noqa: E402
from find_device import FindError, net, number, subckt_lines  # noqa: E402

SUPPLIES = {"vdd", "vss", "0", "gnd"}
KIT      = ("sg13g2_inv_4", "sg13g2_inv_1")
OTHER    = {"chw_str_1": "chw_str_2", "chw_str_2": "chw_str_1"}
MODES    = ("drawn", "lumped")
RUN_LIMIT_S = 1800

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.2,  "temp": 25},
    "ss": {"process": "ss", "vdd": 1.08, "temp": 125},
}

RUN_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector")


class StandinError(Exception):
    pass


# ========================================================================
# extracted netlist
# ========================================================================

def read_extracted(text, cell):
    """(capacitors [(net, net, farads)], transistors [{...}]) of an extracted subcircuit."""
    try:
        body = subckt_lines(text, cell)
    except FindError as error:
        raise StandinError(str(error)) from None

    capacitors, transistors = [], []
    for line in body:
        words = re.sub(r"\s*=\s*", "=", line).split()
        head  = words[0][0].lower()
        where = f"{cell}: {words[0]}"
        try:
            if head in "xm":
                nodes  = [word for word in words[1:] if "=" not in word]
                params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                if len(nodes) == 5 and "mos" in nodes[4].lower():
                    transistors.append({
                        "drain": net(nodes[0]), "gate": net(nodes[1]), "source": net(nodes[2]),
                        "model": nodes[4].lower(), "w": number(params["w"], where),
                        "ad": number(params.get("ad", "0"), where), "as": number(params.get("as", "0"), where),
                        "pd": number(params.get("pd", "0"), where), "ps": number(params.get("ps", "0"), where)})
                continue
            if head != "c":
                continue
            if len(words) < 4 or "=" in words[1] or "=" in words[2]:
                raise StandinError(f"{cell}: capacitor line {line!r} is not 'C n1 n2 value'")
            farads = number(words[3], where)
        except KeyError:
            raise StandinError(f"{where} has no w") from None
        except FindError as error:
            raise StandinError(str(error)) from None
        if farads < 0:
            raise StandinError(f"{where} is negative ({words[3]})")
        capacitors.append((net(words[1]), net(words[2]), farads))
    if not capacitors:
        raise StandinError(f"{cell}: the extracted netlist holds no wire capacitance")
    return capacitors, transistors


def wire_caps(text, cell):
    """{net: farads} summed over every capacitor that touches the net.

    A capacitor between two signal nets counts once for each of them, and one
    to a supply once for its signal net, so each net sees all of its wiring
    as a load to ground.
    """
    capacitors, transistors = read_extracted(text, cell)
    nets = {device[end] for device in transistors for end in ("drain", "gate", "source")}
    caps = {}
    for first, second, farads in capacitors:
        for end in {first, second} - SUPPLIES:
            caps[end] = caps.get(end, 0.0) + farads
            nets.add(end)
    return {name: caps.get(name, 0.0) for name in nets - SUPPLIES}


def diffusion_per_um(transistors, kind, gate, drain, source):
    """{net: (area m2/m, perimeter m/m)} of the drawn fingers of one device, or None."""
    found = [device for device in transistors
             if device["model"] == kind and device["gate"] == gate
             and {device["drain"], device["source"]} == {drain, source}]
    if not found:
        return None
    width = sum(device["w"] for device in found)
    sides = {drain: [0.0, 0.0], source: [0.0, 0.0]}
    for device in found:
        sides[device["drain"]][0] += device["ad"]
        sides[device["drain"]][1] += device["pd"]
        sides[device["source"]][0] += device["as"]
        sides[device["source"]][1] += device["ps"]
    return {side: (area / width, perimeter / width) for side, (area, perimeter) in sides.items()}


# ========================================================================
# schematic and stand-in
# ========================================================================

def schematic_devices(text, cell):
    """MOS devices of the CDL subcircuit as word lists, and the nets they use."""
    try:
        body = subckt_lines(text, cell)
    except FindError as error:
        raise StandinError(str(error)) from None
    devices, nets = [], set()
    for line in body:
        words = line.split()
        if words[0][0].lower() != "m":
            raise StandinError(f"{cell}: schematic line {line!r} is not a MOS device")
        if len(words) < 6:
            raise StandinError(f"{cell}: {words[0]} has too few terminals")
        devices.append(words)
        nets.update(words[1:5])
    return devices, nets - {"VDD", "VSS"}


def drawn_device(words, transistors, cell):
    """X lines of a schematic device, one a finger, with the drawn diffusion of its last layout.

    The extraction gives each finger as a device of its own, and the model's
    fringe and overlap terms depend on the finger count of one instance, so the
    stand-in does the same. Returns the lines and whether drawn fingers were found.
    """
    name, drain, gate, source, bulk, model = words[:6]
    params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
    for key in ("w", "l"):
        if key not in params:
            raise StandinError(f"{cell}: {name} has no {key}")
    try:
        width = number(params["w"], f"{cell}: {name}")
        count = int(number(params.get("ng", "1"), f"{cell}: {name}"))
    except FindError as error:
        raise StandinError(str(error)) from None
    if count < 1:
        raise StandinError(f"{cell}: {name} has {count} fingers")
    sides = diffusion_per_um(transistors, model.lower(), gate.lower(), drain.lower(), source.lower())
    finger = width / count

    # The wiring comes from the extraction, so the model must leave out its own
    # estimate of the gate overlap and fringe, as it does for extracted devices.
    lines = []
    for i in range(count):
        line = (f"X{name}_{i + 1} {drain} {gate} {source} {bulk} {model} "
                f"w={finger * 1e6:.5g}u l={params['l']} ng=1 pre_layout=0")
        if sides is not None:
            (ad, pd), (as_, ps) = sides[drain.lower()], sides[source.lower()]
            line += (f" ad={ad * finger * 1e12:.5g}p as={as_ * finger * 1e12:.5g}p"
                     f" pd={pd * finger * 1e6:.5g}u ps={ps * finger * 1e6:.5g}u")
        lines.append(line)
    return lines, sides is not None


def standin_text(cdl_text, extracted_text, cell, name=None, mode="drawn"):
    """Stand-in subcircuit: the schematic's devices with the wiring of the last extracted layout.

    mode "lumped" is the first method: each net's wire capacitance summed to VSS,
    on the schematic's devices as the model takes them. mode "drawn" keeps every
    wiring capacitor between the nets it joins, gives each device the drain and
    source diffusion per micron of its drawn fingers, and sets pre_layout=0 as
    the extracted netlist does.
    """
    devices, nets = schematic_devices(cdl_text, cell)
    caps    = wire_caps(extracted_text, cell)
    missing = sorted(name for name in nets if name.lower() not in caps)
    if missing:
        raise StandinError(f"{cell}: the extracted netlist has no net {', '.join(missing)}")
    capacitors, transistors = read_extracted(extracted_text, cell)
    known = {net.lower(): net for net in nets} | {"a": "A", "vdd": "VDD", "vss": "VSS"}

    lines = [f"* {name or cell}: schematic of {cell} with the wiring of its last extracted layout ({mode})",
             f".subckt {name or cell} A VDD VSS"]
    if mode == "lumped":
        lines += ["X" + " ".join(words) for words in devices]
        for node in sorted(nets, key=str.lower):
            lines.append(f"Cwire_{node} {node} VSS {caps[node.lower()] * 1e15:.4f}f")
    elif mode == "drawn":
        matched = [drawn_device(words, transistors, cell) for words in devices]
        lines += [line for fingers, _ in matched for line in fingers]
        unmatched = [words[0] for words, (_, found) in zip(devices, matched) if not found]
        if unmatched:
            lines.insert(1, f"* no drawn fingers for {' '.join(unmatched)}; the model sets their diffusion")
        # a wire to a net that the schematic no longer has is dropped with it
        for i, (first, second, farads) in enumerate(capacitors):
            if first in known and second in known:
                lines.append(f"Cwire{i} {known[first]} {known[second]} {farads * 1e15:.5g}f")
    else:
        raise StandinError(f"unknown stand-in mode {mode!r}")
    lines.append(f".ends {name or cell}")
    return "\n".join(lines) + "\n"


def read(path, what):
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise StandinError(f"{path}: cannot read {what} ({error})") from None


def write_standin(cell, cdl, extracted, out, name=None, mode="drawn"):
    text = standin_text(read(cdl, "schematic"), read(extracted, "extracted netlist"), cell, name, mode)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return text


# ========================================================================
# bench runs
# ========================================================================

def header(corner):
    spec = CORNERS[corner]
    lines = [f"* run at {corner}, {spec['vdd']} V, {spec['temp']} C"]
    return "\n".join(lines + kit_deck.header_lines(spec["process"], spec["vdd"], spec["temp"])) + "\n"


def kit_cells(extracted_dir):
    texts = []
    for cell in KIT:
        path = Path(extracted_dir) / f"{cell}.spice"
        if not path.exists():
            raise StandinError(f"{path} is missing (signoff extract signoff/central.toml {' '.join(KIT)})")
        texts.append(path.read_text())
    return "".join(texts)


def run_deck(folder, deck, corner, cells_text, params):
    """Runs one bench deck with the given cells, signoff's way; returns the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit_deck.spice_init())
    (folder / "cells.spice").write_text(cells_text)
    body = read(deck, "bench deck").replace("$ROOT", str(ROOT))
    title, _, rest = body.partition("\n")
    overrides = "".join(f".param {key}={value}\n" for key, value in params.items())
    (folder / "run.sp").write_text(f"{title}\n{header(corner)}.include cells.spice\n{rest}\n{overrides}.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise StandinError(f"ngspice did not finish in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or RUN_ERROR.search(log):
        raise StandinError(f"ngspice failed (exit {done.returncode}) in {folder}")
    return folder


def post(script, args):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "str" / script)] + args,
                          capture_output=True, text=True, cwd=ROOT)
    if done.returncode != 0:
        raise StandinError(f"{script} failed: {done.stderr.strip()}")
    return done.stdout.splitlines()


FIGURE = re.compile(r"^(\w+) = (\S+)(?: (.*))?$")
MESSAGE = re.compile(r"^chw_str_\d: ")


def figures(lines):
    """[(name, value, label)] of printed figure lines; a bench's own remarks on a cell are passed over."""
    found = []
    for line in lines:
        match = FIGURE.match(line)
        if not match and MESSAGE.match(line):
            continue
        if not match:
            raise StandinError(f"unparsed figure line {line!r}")
        found.append((match[1], float(match[2]), match[3] or ""))
    return found


def line_figures(folder, cell_name, cell_index, corner, cells_text):
    """Figures of the line bench (0.5, 2 and 5 mm) for one cell."""
    run_deck(folder, ROOT / "benches" / "str" / "line.sp", corner, cells_text, {"cell": cell_index})
    return figures(post("line_figures.py", [str(Path(folder) / "line.txt"), cell_name,
                                            "--vdd", str(CORNERS[corner]["vdd"])]))


def widths(found, length=None, node=None):
    """Pulse widths, optionally of one line length ('2mm') and pulse node ('B' or 'C')."""
    picked = []
    for name, value, label in found:
        words = label.split()
        if name != "pulse_width_ps":
            continue
        if length and words[1] != length:
            continue
        if node and words[-1] != node:
            continue
        picked.append(value)
    if not picked:
        raise StandinError(f"no pulse width for {length or 'any line'} {node or ''}".strip())
    return picked


# ========================================================================
# comparison with the extracted netlist
# ========================================================================

def compare(cell, cell_index, corner="ss", length="2mm", folder=None, extracted_dir=None, mode="drawn"):
    """{node: (stand-in ps, extracted ps)} of the isolated-edge pulse widths on one line."""
    extracted_dir = Path(extracted_dir or ROOT / "build" / "extracted")
    folder = Path(folder or ROOT / "build" / "standin" / "compare" / cell / mode)
    netlist = read(extracted_dir / f"{cell}.spice", "extracted netlist")
    standin = standin_text(read(ROOT / "cells" / f"{cell}.cdl", "schematic"), netlist, cell, mode=mode)
    # the bench decks name both cells, so the other one comes from its extracted netlist
    other = read(extracted_dir / f"{OTHER[cell]}.spice", "extracted netlist")
    kit = kit_cells(extracted_dir) + other

    result = {}
    runs = {"standin": standin, "extracted": netlist}
    found = {kind: line_figures(folder / kind, cell, cell_index, corner, kit + text) for kind, text in runs.items()}
    for node in ("B", "C"):
        pair = []
        for kind in ("standin", "extracted"):
            isolated = [value for name, value, label in found[kind]
                        if name == "pulse_width_ps" and label.split()[1] == length
                        and label.split()[-1] == node and " at " not in label]
            if len(isolated) != 1:
                raise StandinError(f"{kind} {cell}: {len(isolated)} isolated {node} pulses on {length}")
            pair.append(isolated[0])
        result[node] = tuple(pair)
    return result


def error_pct(standin, extracted):
    if not extracted > 0:
        raise StandinError(f"extracted width {extracted} is not positive")
    return 100.0 * (standin - extracted) / extracted


# ========================================================================
# command line
# ========================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write an STR stand-in, or compare it with its extracted netlist.")
    sub = parser.add_subparsers(dest="command", required=True)
    write = sub.add_parser("write")
    write.add_argument("--cell", required=True)
    write.add_argument("--cdl", required=True)
    write.add_argument("--extracted", required=True)
    write.add_argument("--out", required=True)
    write.add_argument("--mode", default="drawn", choices=MODES)
    check = sub.add_parser("compare")
    check.add_argument("--cell", required=True, choices=("chw_str_1", "chw_str_2"))
    check.add_argument("--corner", default="ss", choices=sorted(CORNERS))
    check.add_argument("--mode", default="drawn", choices=MODES)
    check.add_argument("--limit-pct", type=float, default=5.0)
    args = parser.parse_args(argv)

    try:
        if args.command == "write":
            write_standin(args.cell, args.cdl, args.extracted, args.out, mode=args.mode)
            print(f"wrote {args.out}")
            return 0
        index = int(args.cell[-1])
        worst = 0.0
        for node, (standin, extracted) in compare(args.cell, index, args.corner, mode=args.mode).items():
            error = error_pct(standin, extracted)
            worst = max(worst, abs(error))
            print(f"{args.cell} {args.corner} 2mm {node}: {args.mode} stand-in {standin:.1f} ps, extracted {extracted:.1f} ps, "
                  f"{error:+.2f} %")
    except StandinError as error:
        print(f"standin: {error}", file=sys.stderr)
        return 1
    return 0 if worst <= args.limit_pct else 1


if __name__ == "__main__":
    sys.exit(main())
