#!/usr/bin/env python3
# ========================================================================
# sta_path.py: OpenSTA against ngspice on paths of kit and chw cells
# ========================================================================

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "str"))
sys.path.insert(0, str(ROOT / "benches"))

import command_bench                  # noqa: E402
from command_bench import BenchError  # noqa: E402
from kit_deck import PDK              # noqa: E402

KIT_SPICE = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
KIT_LIB   = PDK / "libs.ref" / "sg13g2_stdcell" / "lib"
LIBERTY   = {"tt": ("sg13g2_stdcell_typ_1p20V_25C.lib",  "lib/chw_typ_1p20V_25C.lib"),
             "ss": ("sg13g2_stdcell_slow_1p08V_125C.lib", "lib/chw_slow_1p08V_125C.lib")}

# input edges
SLEW_NS  = 0.080                      # 20 to 80 % time of the straight ramp into each sg13g2_buf_2
RISE_NS  = 1.0
FALL_NS  = 4.0
STOP_NS  = 7.0
STEP_PS  = 0.5

# Below 40 ps a path's 2 ps allowance is wider than its 5 %, and the figure would not say which bound binds.
SHORTEST_PS = 40.0

INVERTING = {"chw_inv_4", "sg13g2_inv_4"}
PINS      = {"sg13g2_buf_2": ("A", "X"), "sg13g2_inv_4": ("A", "Y"), "sg13g2_buf_8": ("A", "X"),
             "chw_inv_4":    ("A", "Y"), "chw_buf_8":    ("A", "X")}
KIT_CELLS = {"sg13g2_buf_2", "sg13g2_inv_4", "sg13g2_buf_8"}


class PathError(Exception):
    pass


# ========================================================================
# circuits
# ========================================================================

def repeater_chain(prefix, cell, stages=6, wire_pf=0.040):
    """sg13g2_buf_2, then stages of cell, each output with wire and one sg13g2_inv_4."""
    instances = [(f"{prefix}_drv", "sg13g2_buf_2", "a", f"{prefix}0")]
    loads = {}
    for stage in range(1, stages + 1):
        net = f"{prefix}{stage}"
        instances += [(f"{prefix}_rep{stage}", cell, f"{prefix}{stage - 1}", net),
                      (f"{prefix}_side{stage}", "sg13g2_inv_4", net, f"{prefix}{stage}_side")]
        loads[net] = wire_pf
    return instances, loads


def buffer_then_inverter(prefix, buffer="chw_buf_8", inverter="chw_inv_4"):
    """sg13g2_buf_2, a buffer into 150 fF and three sg13g2_inv_4, an inverter into 40 fF and two."""
    instances = [(f"{prefix}_drv", "sg13g2_buf_2", "a",         f"{prefix}0"),
                 (f"{prefix}_buf", buffer,         f"{prefix}0", f"{prefix}1"),
                 (f"{prefix}_inv", inverter,       f"{prefix}1", f"{prefix}2")]
    instances += [(f"{prefix}_side1_{k}", "sg13g2_inv_4", f"{prefix}1", f"{prefix}1_side{k}") for k in range(3)]
    instances += [(f"{prefix}_side2_{k}", "sg13g2_inv_4", f"{prefix}2", f"{prefix}2_side{k}") for k in range(2)]
    return instances, {f"{prefix}1": 0.150, f"{prefix}2": 0.040}


def circuit():
    """Instances (name, cell, input net, output net), wire loads {net: pF} and paths.

    A path is (name, first net, last net, judged). The kit paths, read with the kit's Liberty
    alone, are printed as the bench's own reference and judge nothing."""
    chain,    chain_loads    = repeater_chain("c", "chw_inv_4")
    kit,      kit_loads      = repeater_chain("k", "sg13g2_inv_4")
    pair,     pair_loads     = buffer_then_inverter("s")
    kit_pair, kit_pair_loads = buffer_then_inverter("t", "sg13g2_buf_8", "sg13g2_inv_4")
    paths = [("chain",         "c0", "c6", True),
             ("buf_inv",       "s0", "s2", True),
             ("inv_stage",     "s1", "s2", True),
             ("kit_chain",     "k0", "k6", False),
             ("kit_buf_inv",   "t0", "t2", False),
             ("kit_inv_stage", "t1", "t2", False)]
    return chain + kit + pair + kit_pair, chain_loads | kit_loads | pair_loads | kit_pair_loads, paths


def drivers(instances):
    """{net: (instance, cell)} of every driven net."""
    found = {}
    for name, cell, _, output in instances:
        if output in found:
            raise PathError(f"net {output} has two drivers")
        found[output] = (name, cell)
    return found


def inverted(instances, first, last):
    """Whether the edge at last is the opposite of the one at first, along the single driver chain."""
    driven, net, flips = drivers(instances), last, 0
    inputs = {name: net_in for name, _, net_in, _ in instances}
    while net != first:
        if net not in driven:
            raise PathError(f"no chain of drivers from {first} to {last}")
        name, cell = driven[net]
        flips += cell in INVERTING
        net = inputs[name]
    return flips % 2 == 1


# ========================================================================
# ngspice
# ========================================================================

def subckt_ports(text, cells):
    """{cell: [port]} of the .subckt lines in a netlist text."""
    found = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", text):
        if match.group(1) in cells:
            found[match.group(1)] = match.group(2).split()
    return found


def instance_lines(instances, ports):
    """Subcircuit calls, ports in each cell's own order."""
    lines = []
    for name, cell, net_in, net_out in instances:
        if cell not in ports:
            raise PathError(f"no netlist has a .subckt {cell}")
        pin_in, pin_out = PINS[cell]
        nets = {pin_in: net_in, pin_out: net_out, "VDD": "vdd", "VSS": "vss"}
        if sorted(ports[cell]) != sorted(nets):
            raise PathError(f"{cell} has ports {' '.join(ports[cell])}, not {' '.join(sorted(nets))}")
        lines.append(f"x{name} {' '.join(nets[port] for port in ports[cell])} {cell}")
    return lines


def deck_text(header, netlist, ports, instances, loads, paths, vdd):
    ramp = SLEW_NS / (0.8 - 0.2)
    lines = ["* STA path bench: delays of kit and chw cell paths for OpenSTA to match",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{KIT_SPICE}"', "",
             "VDD vdd 0 {vdd}", "VSS vss 0 0",
             f"VIN a 0 PWL(0 0 {RISE_NS}n 0 {RISE_NS + ramp:.6f}n {{vdd}} {FALL_NS}n {{vdd}} "
             f"{FALL_NS + ramp:.6f}n 0)", ""]
    lines += instance_lines(instances, ports)
    lines += [f"cwire_{net} {net} 0 {pf * 1e3:g}f" for net, pf in loads.items()]
    lines += ["", f".tran 0.1p {STOP_NS}n 0 {STEP_PS}p"]
    half = vdd / 2
    for name, first, last, _ in paths:
        flip = inverted(instances, first, last)
        for edge in ("rise", "fall"):
            target = {"rise": "fall", "fall": "rise"}[edge] if flip else edge
            lines.append(f".meas tran {name}_{edge} trig v({first}) val={half:g} {edge}=1 "
                         f"targ v({last}) val={half:g} {target}=1")
    return "\n".join(lines + [".end", ""])


MEAS_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)


def spice_delays(log, paths):
    """{(path, edge): ps} from the ngspice log."""
    found = {}
    for name, value in MEAS_LINE.findall(log):
        found.setdefault(name.lower(), value)
    delays = {}
    for path, _, _, _ in paths:
        for edge in ("rise", "fall"):
            key = f"{path}_{edge}"
            if key not in found:
                raise PathError(f"ngspice printed no {key}")
            try:
                seconds = float(found[key])
            except ValueError:
                raise PathError(f"ngspice printed {key} = {found[key]}, no number") from None
            if not 0 < seconds < 1e-6:
                raise PathError(f"ngspice printed {key} = {found[key]}, no delay")
            delays[path, edge] = seconds * 1e12
    return delays


def run_spice(folder, deck):
    """The log of the deck's run, which holds the .meas lines."""
    command_bench.simulate(folder, "paths", deck)
    return (folder / "paths.log").read_text(errors="replace")


# ========================================================================
# OpenSTA
# ========================================================================

def verilog_text(instances):
    nets = sorted({net for _, _, net_in, net_out in instances for net in (net_in, net_out)} - {"a"})
    lines = ["module sta_paths (a);", "  input a;"] + [f"  wire {net};" for net in nets]
    for name, cell, net_in, net_out in instances:
        pin_in, pin_out = PINS[cell]
        lines.append(f"  {cell} {name} (.{pin_in}({net_in}), .{pin_out}({net_out}));")
    return "\n".join(lines + ["endmodule", ""])


def sta_script(kit_lib, chw_lib, instances, loads, paths):
    driven = drivers(instances)
    lines = [f"read_liberty {kit_lib}", f"read_liberty {chw_lib}", "read_verilog paths.v", "link_design sta_paths",
             f"set_input_transition {SLEW_NS} [get_ports a]"]
    lines += [f"set_load {pf} [get_nets {net}]" for net, pf in loads.items()]
    for net in dict.fromkeys(net for _, first, last, _ in paths for net in (first, last)):
        name, cell = driven[net]
        lines += [f'puts "arrival {net}"', f"report_arrival -digits 6 {name}/{PINS[cell][1]}"]
    return "\n".join(lines + ["exit", ""])


ARRIVAL = re.compile(r"^\s*r\s+(\S+):(\S+)\s+f\s+(\S+):(\S+)\s*$")


def arrivals(text, nets):
    """{net: {rise, fall: ns}}, the late arrivals that OpenSTA reports after each 'arrival NET' line."""
    found, lines = {}, text.splitlines()
    for index, line in enumerate(lines):
        marker = re.fullmatch(r"arrival (\S+)", line.strip())
        if not marker:
            continue
        net = marker.group(1)
        match = ARRIVAL.match(lines[index + 1]) if index + 1 < len(lines) else None
        if not match:
            raise PathError(f"OpenSTA printed no arrival line for {net}")
        try:
            rise, fall = float(match.group(2)), float(match.group(4))
        except ValueError:
            raise PathError(f"OpenSTA's arrival of {net} is garbled: {lines[index + 1].strip()}") from None
        if net in found:
            raise PathError(f"OpenSTA reported {net} twice")
        found[net] = {"rise": rise, "fall": fall}
    if missing := [net for net in nets if net not in found]:
        raise PathError(f"OpenSTA reported no arrival for {', '.join(missing)}")
    return found


def sta_delays(found, instances, paths):
    """{(path, edge): ps}: late arrival at the last net less that at the first."""
    delays = {}
    for name, first, last, _ in paths:
        flip = inverted(instances, first, last)
        for edge in ("rise", "fall"):
            target = {"rise": "fall", "fall": "rise"}[edge] if flip else edge
            delays[name, edge] = (found[last][target] - found[first][edge]) * 1e3
    return delays


def run_sta(folder, script, verilog):
    (folder / "paths.v").write_text(verilog)
    (folder / "paths.tcl").write_text(script)
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "paths.tcl"], cwd=folder,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise PathError(f"OpenSTA did not start ({error})") from None
    text = done.stdout + done.stderr
    (folder / "paths.sta.log").write_text(text)
    if done.returncode != 0 or re.search(r"(?m)^(Error|Warning)", text):
        raise PathError(f"OpenSTA failed or warned (exit {done.returncode}); see {folder / 'paths.sta.log'}")
    return text


# ========================================================================
# figures
# ========================================================================

def errors(spice, sta):
    """{(path, edge): (error %, sta ps, ngspice ps)}."""
    table = {}
    for key, simulated in spice.items():
        if key not in sta:
            raise PathError(f"OpenSTA gave no delay for {key[0]} {key[1]}")
        if simulated < SHORTEST_PS:
            raise PathError(f"{key[0]} {key[1]} is {simulated:.1f} ps in ngspice, under {SHORTEST_PS:g} ps")
        table[key] = ((sta[key] - simulated) / simulated * 100, sta[key], simulated)
    return table


def worst(table, keys):
    """Key of the greatest error in size; the first of equal ones."""
    if not keys:
        raise PathError("no path to judge")
    return max(keys, key=lambda key: abs(table[key][0]))


def figure_lines(table, paths):
    lines = []
    for (path, edge), (error, sta, simulated) in table.items():
        lines.append(f"{path}_{edge}_error_pct = {error:.3f} OpenSTA {sta:.2f} ps, ngspice {simulated:.2f} ps")
    for figure, judged in (("path_error_pct", True), ("kit_path_error_pct", False)):
        key = worst(table, [key for key in table if any(key[0] == name and flag == judged
                                                        for name, _, _, flag in paths)])
        error, sta, simulated = table[key]
        lines.append(f"{figure} = {error:.3f} at {key[0]} {key[1]}, OpenSTA {sta:.2f} ps, ngspice {simulated:.2f} ps")
    return lines


# ========================================================================
# command line
# ========================================================================

def run(corner):
    if corner not in LIBERTY:
        raise PathError(f"corner {corner!r} has no Liberty here")
    vdd = float(command_bench.environment("SIGNOFF_VDD"))
    header, netlist, text, folder = command_bench.inputs()
    kit_name, chw_name = LIBERTY[corner]
    instances, loads, paths = circuit()
    nets = [net for _, first, last, _ in paths for net in (first, last)]
    try:
        kit_text = KIT_SPICE.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise PathError(f"{KIT_SPICE}: cannot read ({error})") from None
    ports = subckt_ports(kit_text, KIT_CELLS) | subckt_ports(text, set(PINS) - KIT_CELLS)

    log = run_spice(folder, deck_text(header, netlist, ports, instances, loads, paths, vdd))
    report = run_sta(folder, sta_script(KIT_LIB / kit_name, ROOT / chw_name, instances, loads, paths),
                     verilog_text(instances))
    table = errors(spice_delays(log, paths), sta_delays(arrivals(report, nets), instances, paths))
    return figure_lines(table, paths)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print OpenSTA's path delays against ngspice's at this corner.")
    parser.parse_args(argv)
    try:
        lines = run(command_bench.environment("SIGNOFF_CORNER"))
    except (PathError, BenchError) as error:
        print(f"sta_path: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
