#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

FREQUENCY = 2e6

# differential nodes of the model and their nets in the extracted core
NODES = {
    "x1": ("xfilter_x1p", "xfilter_x1n"),
    "y1": ("xfilter_y1p", "xfilter_y1n"),
    "x2": ("x2p", "x2n"),
    "y2": ("xfilter_y2p", "xfilter_y2n"),
    "hp": ("hpp", "hpn"),
    "yr": ("xreplica_yp", "xreplica_yn"),
    "in": ("inp", "inn"),
    "ref": ("refp", "refn"),
    "out": ("outp", "outn"),
    "twin": ("twinp", "twinn"),
}
ORDER = ["x1", "y1", "x2", "y2", "hp", "yr", "in", "ref", "out", "twin"]
RAILS = ("vss", "vdd", "vcm", "vctl", "vbp")

MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
TRANSISTOR_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
FOLLOWER_MODEL = "sky130_fd_pr__nfet_05v0_nvt"
PAIR_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
PAIR_LENGTHS = ("7", "14")

# code lines, least significant first
CODE_LINES = ("b0", "b1", "b2", "b3", "b4")
RAIL_LEVELS = {"vss": 0, "vdd": 1}
RAIL_NAMES = {0: "vss", 1: "vdd"}

# the detector's hp and reference pins see only capacitors, so this level sets no bias
PIN_LEVEL = 1.0

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$")


class CapsError(Exception):
    pass


def spice_number(token):
    match = NUMBER.match(token.lower())
    if not match:
        raise CapsError(f"not a number: {token}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CapsError(f"continuation without a line: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(text, name):
    ports = None
    body = []
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name:
                ports = [token.lower() for token in tokens[2:] if "=" not in token]
            continue
        if keyword == ".ends":
            return ports, body
        if keyword.startswith("."):
            raise CapsError(f"unexpected control line in {name}: {line}")
        body.append(line)
    if ports is None:
        raise CapsError(f"no subckt {name}")
    raise CapsError(f"subckt {name} has no .ends")


def parse_devices(body):
    """Capacitor and instance lines as (line, kind, model, terminals), with every value checked."""
    parsed = []
    for line in body:
        tokens = line.lower().split()
        kind = tokens[0][0]

        if kind == "c":
            if len(tokens) != 4:
                raise CapsError(f"garbled capacitor: {line}")
            spice_number(tokens[3])
            parsed.append((line, "c", None, tokens[1:3]))
            continue

        if kind != "x":
            raise CapsError(f"unexpected element: {line}")
        first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        positional = tokens[1:first]
        parameters = tokens[first:]
        if len(positional) < 2 or any("=" not in token for token in parameters):
            raise CapsError(f"garbled instance: {line}")
        model = positional[-1]
        terminals = positional[:-1]
        for parameter in parameters:
            key, _, value = parameter.partition("=")
            if not key or not value:
                raise CapsError(f"garbled parameter in: {line}")
            spice_number(value)

        if model in MIM_MODELS:
            if len(terminals) != 2:
                raise CapsError(f"capacitor with {len(terminals)} terminals: {line}")
            parsed.append((line, "mim", model, terminals))
        elif TRANSISTOR_MODEL.match(model):
            if len(terminals) != 4:
                raise CapsError(f"transistor with {len(terminals)} terminals: {line}")
            parsed.append((line, "fet", model, terminals))
        else:
            raise CapsError(f"unknown model {model}: {line}")
    return parsed


def logic_levels(parsed, fixed):
    """Static levels of the nets that inverters drive, starting from the rails and the code lines.

    A net is an inverter's output when an nfet pulls it to vss and a pfet to vdd from one gate.
    """
    levels = dict(fixed)
    pulls = {}
    for line, kind, model, terminals in parsed:
        if kind != "fet":
            continue
        drain, gate, source, _ = terminals
        polarity = "n" if "nfet" in model else "p"
        rail = "vss" if polarity == "n" else "vdd"
        for output, other in ((drain, source), (source, drain)):
            if other == rail and output not in RAIL_LEVELS:
                pulls.setdefault(output, {"n": set(), "p": set()})[polarity].add(gate)

    changed = True
    while changed:
        changed = False
        for net, gates in pulls.items():
            if net in levels:
                continue
            inputs = {levels[gate] for gate in gates["n"] & gates["p"] if gate in levels}
            if len(inputs) == 1:
                levels[net] = 1 - inputs.pop()
                changed = True
    return levels


def passive_elements(body, fixed=None):
    """The capacitors and the bank switches, with every logic net on the rail it sits at.

    fixed gives the levels of the rails and the code lines. A switch (a transistor whose gate has
    a static level, on a net that is not logic) is kept with its gate on that rail, so the
    operating point closes or opens it: an on switch ties its plate to the far net, and an off
    one leaves the plate on its own junction and overlap capacitance. Every other transistor is
    dropped.
    """
    parsed = parse_devices(body)
    levels = logic_levels(parsed, fixed) if fixed else {}

    def net(name):
        return RAIL_NAMES[levels[name]] if name in levels else name

    kept = []
    nets = set()
    dropped = 0
    for line, kind, model, terminals in parsed:
        tokens = line.split()
        if kind in ("c", "mim"):
            ends = [net(name) for name in terminals]
            if ends[0] != ends[1]:
                kept.append(" ".join([tokens[0]] + ends + tokens[3:]))
                nets.update(ends)
            continue
        drain, gate, source, bulk = terminals
        if gate in levels and not (drain in levels and source in levels):
            wired = [net(name) for name in terminals]
            kept.append(" ".join([tokens[0]] + wired + tokens[5:]))
            nets.update((wired[0], wired[2]))
        else:
            dropped += 1
    if not any(item[1] in ("c", "mim") for item in parsed):
        raise CapsError("no capacitors in the subckt")
    return kept, nets, dropped


def code_levels(code, lines=CODE_LINES):
    if not 0 <= code < 2 ** len(lines):
        raise CapsError(f"code {code} is outside 0 to {2 ** len(lines) - 1}")
    levels = dict(RAIL_LEVELS)
    levels.update({line: (code >> bit) & 1 for bit, line in enumerate(lines)})
    return levels


def _devices(body):
    devices = []
    for line in body:
        tokens = line.lower().split()
        if tokens[0][0] != "x":
            continue
        first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        terminals, model = tokens[1:first - 1], tokens[first - 1]
        sizes = dict(token.partition("=")[::2] for token in tokens[first:])
        devices.append((model, terminals, sizes))
    return devices


def _one(found, what):
    found = sorted(set(found))
    if len(found) != 1:
        raise CapsError(f"{what}: found {len(found)} candidate nets ({' '.join(found) or 'none'})")
    return found[0]


def find_nodes(body):
    """The model's differential nodes in the extracted core, found from its devices.

    Internal nets keep their schematic names only where lvs matched the layout, so each node is
    found by what it connects: the followers from out and twin back to x2 and hp, and the lvt
    pairs' drains from their gates, x1 from the input transconductor's.
    """
    devices = _devices(body)
    native = [(terminals, sizes) for model, terminals, sizes in devices if model == FOLLOWER_MODEL]
    pairs = [(terminals, sizes) for model, terminals, sizes in devices
             if model == PAIR_MODEL and sizes.get("l") in PAIR_LENGTHS]

    # extraction may swap drain and source, and tails (gated by vctl) sit on the pairs' sources
    tails = {net for model, terminals, sizes in devices if terminals[1] == "vctl" for net in (terminals[0], terminals[2])}

    def ends(terminals):
        return {terminals[0], terminals[2]}

    def follower_gate(source):
        return _one([t[1] for t, z in native if ends(t) == {"vdd", source}], f"follower gate of {source}")

    def follower_source(gate):
        return _one([net for t, z in native if t[1] == gate and "vdd" in ends(t) for net in ends(t) - {"vdd"}],
                    f"follower source of {gate}")

    def pair_drain(gate, exclude):
        return _one([net for t, z in pairs if t[1] == gate for net in ends(t) - exclude - tails],
                    f"pair drain gated by {gate}")

    x2 = (follower_gate("outp"), follower_gate("outn"))
    twin = (follower_source("hpp"), follower_source("hpn"))
    x1 = (pair_drain("inn", {"inp", "inn", "vdd"}), pair_drain("inp", {"inp", "inn", "vdd"}))
    y1 = (pair_drain(x1[1], set(x1) | {"vdd"}), pair_drain(x1[0], set(x1) | {"vdd"}))
    y2 = (pair_drain(x2[1], set(x2) | {"vdd"}), pair_drain(x2[0], set(x2) | {"vdd"}))
    yr = (pair_drain("hpn", {"hpp", "hpn", "vdd"}), pair_drain("hpp", {"hpp", "hpn", "vdd"}))
    return {"x1": x1, "y1": y1, "x2": x2, "y2": y2, "hp": ("hpp", "hpn"), "yr": yr, "in": ("inp", "inn"),
            "ref": ("refp", "refn"), "out": ("outp", "outn"), "twin": twin}


def node_nets(nodes, order):
    nets = []
    for name in order:
        nets.extend(nodes[name])
    return nets


def run_ngspice(deck_path, data_path, columns):
    if os.path.exists(data_path):
        os.remove(data_path)
    log_path = os.path.splitext(deck_path)[0] + ".log"

    # one solver thread a run
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        code = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT,
                              cwd=os.path.dirname(deck_path), env=environment).returncode
    if code != 0:
        raise CapsError(f"ngspice exited with {code}, see {log_path}")
    return read_currents(data_path, columns)


def read_currents(data_path, columns):
    if not os.path.exists(data_path):
        raise CapsError(f"no results in {data_path}")
    rows = []
    with open(data_path) as data:
        for line in data:
            if line.strip():
                rows.append([float(token) for token in line.split()])
    if len(rows) != 1 or len(rows[0]) != 1 + 2 * columns:
        raise CapsError(f"unexpected table in {data_path}")
    values = np.array(rows[0][1:])
    if not np.all(np.isfinite(values)):
        raise CapsError(f"non-finite result in {data_path}")
    if not math.isclose(rows[0][0], FREQUENCY, rel_tol=1e-9):
        raise CapsError(f"wrong frequency in {data_path}")
    return values[0::2] + 1j * values[1::2]


def passive_deck(header, cells, folder, nodes=NODES, order=ORDER, name="core_lvt", rails=RAILS, code=None,
                 level=0.0):
    with open(cells) as handle:
        ports, body = subckt(handle.read(), name)
    listed = node_nets(nodes, order)
    levels = None
    if code is not None:
        absent = [line for line in CODE_LINES if line not in ports]
        if absent:
            raise CapsError(f"code lines not among the ports of {name}: {' '.join(absent)}")
        levels = code_levels(code)
    kept, nets, transistors = passive_elements(body, levels)

    missing = [net for net in listed if net not in nets]
    if missing:
        raise CapsError(f"nets not in the capacitors of {name}: {' '.join(missing)}")
    absent = [rail for rail in rails if rail not in ports]
    if absent:
        raise CapsError(f"rails not among the ports of {name}: {' '.join(absent)}")

    terminals = listed + list(rails)
    lines = ["* passive differential capacitance of the extracted core", f".include {header}", "",
             f".subckt passive {' '.join(terminals)}"]
    lines += kept
    lines += [".ends passive", ""]

    # One copy a driven node, rails at ac ground as in the circuit and every other net floating.
    # The nodes sit at the common mode and vdd at the supply, so the open switches are biased as
    # in the circuit.
    sources = []
    supply = ["supply" if rail == "vdd" else "0" for rail in rails]
    if "vdd" in rails:
        lines += ["vsupply supply 0 dc {vdd}", ""]
    for drive, driven in enumerate(order):
        lines.append(f"* drive {driven}")
        wired = [f"d{drive}_{net}" for net in listed] + supply
        lines.append(f"xcopy{drive} {' '.join(wired)} passive")
        for node in order:
            positive, negative = nodes[node]
            if node == driven:
                lines.append(f"vd{drive}_{positive} d{drive}_{positive} 0 dc {level:.6g} ac 0.5")
                lines.append(f"vd{drive}_{negative} d{drive}_{negative} 0 dc {level:.6g} ac 0.5 180")
            else:
                lines.append(f"vd{drive}_{positive} d{drive}_{positive} 0 dc {level:.6g} ac 0")
                lines.append(f"vd{drive}_{negative} d{drive}_{negative} 0 dc {level:.6g} ac 0")
            sources += [f"vd{drive}_{positive}", f"vd{drive}_{negative}"]
        lines.append("")

    # Floating nets hold only capacitors and open switches, so every node gets 1 Tohm to ground
    # for the operating point. At 2 MHz that is 1e-4 of the admittance of a single femtofarad, and
    # it leaves an open switch's plate at vss, where the switch's leakage takes it.
    data_path = os.path.join(folder, "passive.txt")
    currents = " ".join(f"i({source})" for source in sources)
    lines += [".option rshunt=1e12", "", ".control", "set wr_singlescale", f"save {currents}",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"wrdata {data_path} {currents}", ".endc", ".end"]

    deck_path = os.path.join(folder, "passive.sp")
    with open(deck_path, "w") as deck:
        deck.write("\n".join(lines) + "\n")
    return deck_path, data_path, len(sources), transistors


def passive_matrix(currents, order=ORDER):
    count = len(order)
    omega = 2 * math.pi * FREQUENCY

    # Source currents leave the network, so the current into a node is -i(v). The drive is
    # 1 V differential, half of it a side, so p minus n current is the per-side charge per volt.
    into = -np.asarray(currents).reshape(count, count, 2)
    matrix = np.zeros((count, count))
    for drive in range(count):
        for node in range(count):
            matrix[node, drive] = (into[drive, node, 0] - into[drive, node, 1]).imag / omega

    if not np.all(np.isfinite(matrix)):
        raise CapsError("non-finite capacitance")
    if np.any(np.diag(matrix) <= 0):
        raise CapsError("a node without capacitance")
    scale = np.max(np.abs(matrix))
    if np.max(np.abs(matrix - matrix.T)) > 1e-6 * scale:
        raise CapsError("capacitance matrix not symmetric")
    conductance = np.abs(into.real).max() / omega
    if conductance > 1e-3 * scale:
        raise CapsError("passive network draws in-phase current")
    return matrix


def detector_deck(header, cells, folder):
    data_path = os.path.join(folder, "detector.txt")
    lines = [
        "* phase detector input capacitance at hp",
        f".include {header}",
        f".include {cells}",
        "",
        "vsupply vdd 0 {vdd}",
        "* an ideal 5 uA in place of the bias block's output",
        "ibias vdd vbias 5u",
        f"vrefp refp 0 dc {PIN_LEVEL}",
        f"vrefn refn 0 dc {PIN_LEVEL}",
        f"vhpp hpp 0 dc {PIN_LEVEL} ac 0.5",
        f"vhpn hpn 0 dc {PIN_LEVEL} ac 0.5 180",
        "* outputs unloaded, five limiter stages lie between them and hp",
        "xdetector refp refn hpp hpn outp outn vbias vdd 0 pdet",
        "",
        ".control",
        "set wr_singlescale",
        "save i(vhpp) i(vhpn)",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"wrdata {data_path} i(vhpp) i(vhpn)",
        ".endc",
        ".end",
    ]
    deck_path = os.path.join(folder, "detector.sp")
    with open(deck_path, "w") as deck:
        deck.write("\n".join(lines) + "\n")
    return deck_path, data_path


def detector_capacitance(currents):
    into = -np.asarray(currents)
    capacitance = (into[0] - into[1]).imag / (2 * math.pi * FREQUENCY)
    if not math.isfinite(capacitance) or capacitance <= 0:
        raise CapsError(f"detector input capacitance {capacitance}")
    return float(capacitance)


def passive(header, cells, folder, nodes=None, order=ORDER, rails=RAILS, name="core_lvt", code=None, level=0.0):
    check_files(header, cells)
    if nodes is None:
        with open(cells) as handle:
            nodes = find_nodes(subckt(handle.read(), name)[1])
    os.makedirs(folder, exist_ok=True)
    deck_path, data_path, columns, transistors = passive_deck(header, cells, folder, nodes, order, name, rails,
                                                              code, level)
    return passive_matrix(run_ngspice(deck_path, data_path, columns), order), transistors


def detector(header, cells, folder):
    check_files(header, cells)
    os.makedirs(folder, exist_ok=True)
    deck_path, data_path = detector_deck(header, cells, folder)
    return detector_capacitance(run_ngspice(deck_path, data_path, 2))


def check_files(*paths):
    for path in paths:
        if not os.path.isfile(path):
            raise CapsError(f"missing file {path}")


def write_parameters(path, matrix, detector_cin, corner=None, vdd=None, temp=None, order=ORDER, code=None):
    matrix = np.asarray(matrix, dtype=float)
    if matrix.shape != (len(order), len(order)) or not np.all(np.isfinite(matrix)):
        raise CapsError("passive matrix is incomplete")
    if detector_cin is None or not math.isfinite(detector_cin):
        raise CapsError("detector capacitance is missing")

    parameters = {}
    if os.path.exists(path):
        with open(path) as handle:
            parameters = json.load(handle)
        if not isinstance(parameters, dict):
            raise CapsError(f"{path} does not hold an object")

    # a parameter file holds one corner, so a mismatch means a wrong path
    for key, value in (("corner", corner), ("vdd", vdd), ("temp", temp)):
        if value is None:
            continue
        if key in parameters and parameters[key] != value:
            raise CapsError(f"{path} has {key} {parameters[key]}, this run {value}")
        parameters[key] = value

    parameters["passive"] = {"nodes": list(order), "c": matrix.tolist()}
    if code is not None:
        parameters["passive"]["code"] = int(code)
    parameters["detector_cin"] = float(detector_cin)

    temporary = path + ".tmp"
    with open(temporary, "w") as handle:
        json.dump(parameters, handle, indent=2, allow_nan=False)
        handle.write("\n")
    os.replace(temporary, path)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise CapsError(f"{name} is not set")
    return value


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", help="parameter file (JSON), merged")
    parser.add_argument("--code", type=int, required=True, help="band code that the transistor lock reached")
    parser.add_argument("--level", type=float, required=True, help="common mode of the nodes at that lock (V)")
    arguments = parser.parse_args()

    try:
        header = environment("SIGNOFF_HEADER")
        cells = environment("SIGNOFF_NETLIST")
        folder = os.path.join(environment("SIGNOFF_DIR"), "caps")
        corner = os.environ.get("SIGNOFF_CORNER") or None
        vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else None
        temp = float(os.environ["SIGNOFF_TEMP"]) if os.environ.get("SIGNOFF_TEMP") else None

        matrix, transistors = passive(header, cells, folder, code=arguments.code, level=arguments.level)
        detector_cin = detector(header, cells, folder)
        write_parameters(arguments.parameters, matrix, detector_cin, corner, vdd, temp, code=arguments.code)
    except (CapsError, OSError, ValueError) as error:
        print(f"model_caps: {error}", file=sys.stderr)
        return 1

    print(f"corner {corner}, code {arguments.code}, nodes at {arguments.level:.4g} V")
    print(f"{transistors} transistors dropped, capacitance per side (fF)")
    print("      " + "".join(f"{name:>9}" for name in ORDER))
    for name, row in zip(ORDER, matrix):
        print(f"{name:<6}" + "".join(f"{value * 1e15:9.2f}" for value in row))
    print(f"detector_cin {detector_cin * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
