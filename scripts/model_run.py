#!/usr/bin/env python3
"""Lock the Hadvane behavioural model on one corner's parameter file and print its figures."""

import argparse
import concurrent.futures
import json
import math
import os
import subprocess

import numpy as np

import measure
import post_ac
from measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCE = os.path.join(ROOT, "model", "hadvane.va")
MODEL_NETLIST = os.path.join(ROOT, "model", "hadvane_model.spice")

INTEGRATOR_KEYS = ("iu", "gu", "fp", "go", "cin", "cout", "vod", "vn2")
BUFFER_KEYS = ("iu", "gain", "fp", "cin")
NODES = ("x1", "y1", "x2", "y2", "hp", "yr", "in", "ref", "out", "twin")

LOCK_STEPS = 40
FILTER_SWEEP = (1.0e6, 3.0e6, 2001)
NOISE_BAND = (1.8e6, 2.2e6)
NOISE_POINTS = 401
TONES = (1.95e6, 2.05e6)
TONE_AMPLITUDES = tuple(float(value) for value in np.geomspace(0.003, 0.3, 8))
IM3_LEVEL_DBC = -40.0

# the window is one period of 50 kHz, which every tone and product divides
SETTLE = 30e-6
WINDOW = 20e-6
TRAN_STEP = 2e-9

PARALLEL_RUNS = 2


# parameter file

def _numbers(section, name, key):
    values = section.get(key)
    if not isinstance(values, list) or len(values) < 2:
        raise MeasureError(f"{name}.{key} must be a list of at least two numbers")
    try:
        array = np.array([float(value) for value in values])
    except (TypeError, ValueError):
        raise MeasureError(f"{name}.{key} holds a value that is not a number") from None
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise MeasureError(f"{name}.{key} must hold finite positive numbers")
    return array


def _table(data, name, keys):
    section = data.get(name)
    if not isinstance(section, dict):
        raise MeasureError(f"no {name} table")
    table = {key: _numbers(section, name, key) for key in keys}
    lengths = {len(values) for values in table.values()}
    if len(lengths) != 1:
        raise MeasureError(f"the lists of {name} differ in length")
    if np.any(np.diff(table["iu"]) <= 0):
        raise MeasureError(f"{name}.iu does not ascend")
    return table


def _passive(data):
    section = data.get("passive")
    if not isinstance(section, dict):
        raise MeasureError("no passive table")
    nodes = section.get("nodes")
    matrix = section.get("c")
    if not isinstance(nodes, list) or sorted(nodes) != sorted(NODES):
        raise MeasureError(f"passive.nodes must list exactly {', '.join(NODES)}")
    try:
        matrix = np.array(matrix, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("passive.c is not a matrix of numbers") from None
    if matrix.shape != (len(nodes), len(nodes)) or not np.all(np.isfinite(matrix)):
        raise MeasureError("passive.c is not a square matrix in the order of passive.nodes")
    order = [nodes.index(node) for node in NODES]
    matrix = matrix[np.ix_(order, order)]
    coupling = matrix - np.diag(np.diag(matrix))
    scale = np.max(np.abs(matrix))
    if np.any(np.abs(coupling - coupling.T) > 0.1 * np.abs(coupling) + 1e-6 * scale):
        raise MeasureError("passive.c is not symmetric")
    coupling = 0.5 * (coupling + coupling.T)
    # a negative term is same-polarity coupling, a positive one couples p to the other node's n
    ground = np.diag(matrix) - np.abs(coupling).sum(axis=1)
    if np.any(ground < -1e-6 * scale):
        raise MeasureError("passive.c gives a node a negative capacitance to ground")
    return {"ground": np.clip(ground, 0.0, None), "coupling": coupling}


def load_parameters(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(data, dict):
        raise MeasureError(f"{path}: not a JSON object")
    try:
        detector = float(data["detector_cin"])
    except KeyError:
        raise MeasureError("no detector_cin") from None
    except (TypeError, ValueError):
        raise MeasureError("detector_cin is not a number") from None
    if not math.isfinite(detector) or detector < 0:
        raise MeasureError("detector_cin must be a finite number, at least 0")
    return {
        "integrator": _table(data, "integrator", INTEGRATOR_KEYS),
        "buffer": _table(data, "buffer", BUFFER_KEYS),
        "detector_cin": detector,
        "passive": _passive(data),
    }


# local power laws

def local_law(currents, values, iu):
    """Reference current, value there and exponent of the segment of the table that holds iu."""
    if not currents[0] <= iu <= currents[-1]:
        raise MeasureError(f"{iu * 1e6:.4g} uA lies outside the table ({currents[0] * 1e6:.4g} to {currents[-1] * 1e6:.4g} uA)")
    index = min(int(np.searchsorted(currents, iu, side="right")) - 1, len(currents) - 2)
    exponent = math.log(values[index + 1] / values[index]) / math.log(currents[index + 1] / currents[index])
    return float(currents[index]), float(values[index]), exponent


def law_value(currents, values, iu):
    reference, value, exponent = local_law(currents, values, iu)
    return value * (iu / reference) ** exponent


def lock_range(parameters):
    integrator = parameters["integrator"]["iu"]
    buffer = parameters["buffer"]["iu"]
    low = max(integrator[0], buffer[0])
    high = min(integrator[-1], buffer[-1])
    if low >= high:
        raise MeasureError("the integrator and buffer tables share no current range")
    inside = [float(iu) for iu in integrator if low < iu < high]
    return [float(low)] + inside + [float(high)]


# decks

def parameter_lines(parameters, iu):
    integrator = parameters["integrator"]
    buffer = parameters["buffer"]
    lines = []

    for key in ("gu", "fp", "vod", "vn2"):
        reference, value, exponent = local_law(integrator["iu"], integrator[key], iu)
        lines.append(f".param pair_{key}_ref={value:.9g} pair_{key}_exp={exponent:.9g}")
    lines.append(f".param pair_iu_ref={reference:.9g}")
    for key in ("go", "cin", "cout"):
        lines.append(f".param integrator_{key}={law_value(integrator['iu'], integrator[key], iu):.9g}")

    for key in ("gain", "fp"):
        reference, value, exponent = local_law(buffer["iu"], buffer[key], iu)
        lines.append(f".param follower_{key}_ref={value:.9g} follower_{key}_exp={exponent:.9g}")
    lines.append(f".param follower_iu_ref={reference:.9g}")
    lines.append(f".param follower_cin={law_value(buffer['iu'], buffer['cin'], iu):.9g}")

    lines.append(f".param detector_cin={parameters['detector_cin']:.9g}")
    return lines


def passive_subcircuit(passive):
    ports = " ".join(f"{node}{side}" for node in NODES for side in "pn")
    lines = [f".subckt passive {ports}"]
    for i, node in enumerate(NODES):
        if passive["ground"][i] > 0:
            for side in "pn":
                lines.append(f"cg_{node}{side} {node}{side} 0 {passive['ground'][i]:.9g}")
    for i, first in enumerate(NODES):
        for j in range(i + 1, len(NODES)):
            value = passive["coupling"][i][j]
            second = NODES[j]
            if value < 0:
                for side in "pn":
                    lines.append(f"cc_{first}_{second}{side} {first}{side} {second}{side} {-value:.9g}")
            elif value > 0:
                for side, other in (("p", "n"), ("n", "p")):
                    lines.append(f"cx_{first}_{second}{side} {first}{side} {second}{other} {value:.9g}")
    lines.append(".ends passive")
    return "\n".join(lines) + "\n"


def deck(title, parameters, iu, sources, control):
    lines = [title, f".include {MODEL_NETLIST}", ".include passive.spice"]
    lines += parameter_lines(parameters, iu)
    lines.append(f"vctl ctl 0 dc {iu * 1e6:.9g}")
    lines.append("xcore inp inn outp outn refp refn hpp hpn twinp twinn ctl model_core")
    lines += sources
    lines += [".control", "set wr_singlescale", "set wr_vecnames"] + control + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


QUIET_INPUT = ["vinp inp 0 dc 0", "vinn inn 0 dc 0"]
QUIET_REFERENCE = ["vrefp refp 0 dc 0", "vrefn refn 0 dc 0"]
AC_INPUT = ["vinp inp 0 dc 0 ac 0.5", "vinn inn 0 dc 0 ac 0.5 180"]


def replica_deck(parameters, iu, fref):
    sources = QUIET_INPUT + ["vrefp refp 0 dc 0 ac 0.5", "vrefn refn 0 dc 0 ac 0.5 180"]
    control = [
        f"ac lin 1 {fref:.9g} {fref:.9g}",
        "let response = (v(hpp) - v(hpn)) / (v(refp) - v(refn))",
        "wrdata replica.txt response",
    ]
    return deck("hadvane model, replica at the reference", parameters, iu, sources, control)


def filter_deck(parameters, iu):
    start, stop, points = FILTER_SWEEP
    control = [
        f"ac lin {points} {start:.9g} {stop:.9g}",
        "let response = (v(outp) - v(outn)) / (v(inp) - v(inn))",
        "wrdata filter.txt response",
    ]
    return deck("hadvane model, main filter", parameters, iu, AC_INPUT + QUIET_REFERENCE, control)


def noise_deck(parameters, iu):
    start, stop = NOISE_BAND
    control = [
        f"noise v(outp,outn) vinp lin {NOISE_POINTS} {start:.9g} {stop:.9g}",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
    ]
    return deck("hadvane model, output noise", parameters, iu, AC_INPUT + QUIET_REFERENCE, control)


def tran_deck(parameters, iu, amplitude, name):
    half = amplitude / 2
    low, high = TONES
    sources = [
        f"vinp1 inp inp2 dc 0 sin(0 {half:.9g} {low:.9g})",
        f"vinp2 inp2 0 dc 0 sin(0 {half:.9g} {high:.9g})",
        f"vinn1 inn inn2 dc 0 sin(0 {-half:.9g} {low:.9g})",
        f"vinn2 inn2 0 dc 0 sin(0 {-half:.9g} {high:.9g})",
    ] + QUIET_REFERENCE + [".save v(outp) v(outn)", ".option reltol=1e-6 abstol=1e-15 vntol=1e-9"]
    control = [
        f"tran {TRAN_STEP:.9g} {SETTLE + WINDOW:.9g} 0 {TRAN_STEP:.9g}",
        "let vout = v(outp) - v(outn)",
        f"wrdata {name}.txt vout",
    ]
    return deck(f"hadvane model, two tones of {amplitude * 1e3:.4g} mV", parameters, iu, sources, control)


# ngspice

def prepare(directory, parameters, osdi):
    os.makedirs(directory, exist_ok=True)
    if osdi is None:
        osdi = os.path.join(directory, "hadvane.osdi")
        result = subprocess.run(["openvaf", MODEL_SOURCE, "-o", osdi], capture_output=True, text=True)
        if result.returncode != 0 or not os.path.isfile(osdi):
            raise MeasureError(f"openvaf failed on {MODEL_SOURCE}:\n{result.stdout}{result.stderr}")
    if not os.path.isfile(osdi):
        raise MeasureError(f"{osdi} is missing")
    with open(os.path.join(directory, ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nset rndseed=1\nosdi {os.path.abspath(osdi)}\n")
    with open(os.path.join(directory, "passive.spice"), "w") as handle:
        handle.write(passive_subcircuit(parameters["passive"]))


def simulate(directory, name, text):
    with open(os.path.join(directory, f"{name}.cir"), "w") as handle:
        handle.write(text)
    log = os.path.join(directory, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=directory,
                                stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    failed = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal"))
              or "simulation interrupted" in line.lower()]
    if result.returncode != 0 or failed:
        raise MeasureError(f"ngspice failed on {name}.cir (exit {result.returncode}): {' | '.join(failed[:3])}")


# measurements

def lock_current(lead_deg, currents, steps=LOCK_STEPS):
    """Current at which lead_deg(iu) is 90 degrees, bracketed on currents and bisected in ln(iu)."""
    errors = [lead_deg(iu) - 90.0 for iu in currents]
    for index in range(len(currents) - 1):
        low, high = errors[index], errors[index + 1]
        if low == 0.0:
            return currents[index]
        if low * high < 0 and abs(high - low) < 180.0:
            break
    else:
        if errors[-1] == 0.0:
            return currents[-1]
        raise MeasureError("the replica does not pass 90 degrees inside the table's current range")

    bottom, top, bottom_error = currents[index], currents[index + 1], errors[index]
    for _ in range(steps):
        middle = math.sqrt(bottom * top)
        error = lead_deg(middle) - 90.0
        if error == 0.0:
            return middle
        if (error < 0) == (bottom_error < 0):
            bottom, bottom_error = middle, error
        else:
            top = middle
    return math.sqrt(bottom * top)


def band_edges(frequency, gain_db):
    """Lower and upper -3 dB edges and the peak (dB), measured as on the transistor benches."""
    gain_db = np.asarray(gain_db, dtype=float)
    lower, upper = post_ac.band_edges(frequency, 10 ** (gain_db / 20))
    return lower, upper, float(np.max(gain_db))


def two_tone(time, vout, low, high, start, stop):
    """Weaker output tone (peak) and the worse third-order product against it (dBc)."""
    weaker = min(measure.tone(time, vout, low, start, stop)[0], measure.tone(time, vout, high, start, stop)[0])
    return weaker, measure.im3_dbc(time, vout, low, high, start, stop)


def level_at_im3(levels, im3_dbc, target=IM3_LEVEL_DBC):
    """Output level at which IM3 first rises through target, log-interpolated between runs."""
    for index in range(len(levels) - 1):
        below, above = im3_dbc[index], im3_dbc[index + 1]
        if below < target <= above:
            fraction = (target - below) / (above - below)
            logs = math.log(levels[index]), math.log(levels[index + 1])
            return math.exp(logs[0] + fraction * (logs[1] - logs[0]))
    raise MeasureError(f"IM3 does not cross {target:g} dBc inside the amplitude list")


# runs

def replica_lead(directory, parameters, fref):
    def lead(iu):
        simulate(directory, "replica", replica_deck(parameters, iu, fref))
        data = measure.read_wrdata(os.path.join(directory, "replica.txt"), ["response"], complex_values=True)
        return math.degrees(np.angle(data["response"][0]))
    return lead


def im3_sweep(directory, parameters, iu, amplitudes=TONE_AMPLITUDES):
    names = [f"twotone_{index}" for index in range(len(amplitudes))]

    def run(job):
        amplitude, name = job
        simulate(directory, name, tran_deck(parameters, iu, amplitude, name))
        data = measure.read_wrdata(os.path.join(directory, f"{name}.txt"), ["vout"])
        return two_tone(data["time"], data["vout"], TONES[0], TONES[1], SETTLE, SETTLE + WINDOW)

    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        results = list(pool.map(run, zip(amplitudes, names)))

    with open(os.path.join(directory, "im3_sweep.txt"), "w") as handle:
        handle.write("index tone_in_v tone_out_v im3_dbc\n")
        for index, (amplitude, (level, im3)) in enumerate(zip(amplitudes, results)):
            handle.write(f"{index} {amplitude:.6g} {level:.6g} {im3:.4f}\n")
    return [level for level, _ in results], [im3 for _, im3 in results]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--osdi")
    parser.add_argument("--fref", type=float, default=2e6)
    parser.add_argument("--tones", type=int, default=len(TONE_AMPLITUDES),
                        help="tone amplitudes from 3 to 300 mV peak, log spaced")
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
    directory = os.path.abspath(arguments.dir)

    parameters = load_parameters(arguments.parameters)
    prepare(directory, parameters, arguments.osdi)

    # lock
    iu = lock_current(replica_lead(directory, parameters, arguments.fref), lock_range(parameters))
    measure.emit("model_iu_ua", iu * 1e6)

    # main filter
    simulate(directory, "filter", filter_deck(parameters, iu))
    data = measure.read_wrdata(os.path.join(directory, "filter.txt"), ["response"], complex_values=True)
    frequency = data["scale"]
    gain_db = 20 * np.log10(np.abs(data["response"]))
    lower, upper, peak = band_edges(frequency, gain_db)
    measure.emit("model_bw_khz", (upper - lower) / 1e3)
    measure.emit("model_centre_mhz", math.sqrt(lower * upper) / 1e6)
    measure.emit("model_peak_db", peak)
    measure.emit("model_gain_db", float(np.interp(2e6, frequency, gain_db)))

    # noise
    simulate(directory, "noise", noise_deck(parameters, iu))
    data = measure.read_wrdata(os.path.join(directory, "noise.txt"), ["onoise_spectrum"])
    noise = post_ac.integrated_rms(data["scale"], data["onoise_spectrum"])
    measure.emit("model_noise_uv", noise * 1e6)

    # linearity
    if arguments.tones < 4:
        raise MeasureError("at least four tone amplitudes are needed")
    amplitudes = tuple(float(value) for value in np.geomspace(TONE_AMPLITUDES[0], TONE_AMPLITUDES[-1], arguments.tones))
    levels, im3 = im3_sweep(directory, parameters, iu, amplitudes)
    level = level_at_im3(levels, im3)
    measure.emit("model_im3_out_mv", level / math.sqrt(2) * 1e3)
    measure.emit("dr_db", 20 * math.log10(level / math.sqrt(2) / noise))


if __name__ == "__main__":
    measure.run(main)
