"""Integrator and buffer parameters of the filter model, measured on the transistors at one corner.

Usage: python3 scripts/model_blocks.py PARAMETERS.json
"""

import json
import math
import os
import resource
import subprocess
import sys

import numpy as np

import measure

# tail current per unit pair, 1 to 16 uA in equal ratios
CURRENTS = tuple(1e-6 * 16.0 ** (step / 7.0) for step in range(8))
LOW = 10e3
HIGH = 2e6
PAIR_UNITS = 7
COMPRESSION = 0.1
SWEEP_LIMIT = 1.2
SWEEP_STEP = 0.004
LOAD = 2e-12
PARALLEL_RUNS = 2

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"

BIAS = """\
vsupply vdd 0 {vdd}

* tail current per unit pair into a tail-unit diode, 0.55 of it into a load-unit diode
iunit vdd isense dc 1u
vsense isense vctl 0
xctl vctl vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
fload vbp 0 vsense 0.55
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58

* common mode
* An integrator with every pin on one node sits at the output common mode of an integrator whose
* inputs are at that level, because outp and outn are equal by symmetry.
xref cm cm cm cm cm cm vctl vbp vdd 0 integrator_lvt
"""

AC_CIRCUIT = """\
* inputs driven, outputs held at the common mode
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac 0.5 180
vholdp holdp cm dc 0
vholdn holdn cm dc 0
xforward inp inn holdp holdn cm cm vctl vbp vdd 0 integrator_lvt

* outputs driven, inputs at the common mode
vdrivep drivep cm dc 0 ac 0.5
vdriven driven cm dc 0 ac 0.5 180
xoutput cm cm drivep driven cm cm vctl vbp vdd 0 integrator_lvt
"""

SWEEP_CIRCUIT = """\
* differential input about the common mode, outputs held
vid vid 0 dc 0
einp inp cm vid 0 0.5
einn inn cm vid 0 -0.5
vholdp holdp cm dc 0
vholdn holdn cm dc 0
xpair inp inn holdp holdn cm cm vctl vbp vdd 0 integrator_lvt
"""

# outputs open, so the noise is referred through the integrator's own conductance and capacitance
NOISE_CIRCUIT = """\
vid vid 0 dc 0 ac 1
einp inp cm vid 0 0.5
einn inn cm vid 0 -0.5
xnoisy inp inn outp outn cm cm vctl vbp vdd 0 integrator_lvt
"""

BUFFER_CIRCUIT = """\
* followers at the x2 common mode into 2 pF, sinks on vctl
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac 0.5 180
xfollow inp inn outp outn vctl vdd 0 buffer
cloadp outp 0 {load}
cloadn outn 0 {load}
"""


class BlockError(Exception):
    pass


def corner_settings(environ):
    names = ("SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR")
    missing = [name for name in names if not environ.get(name)]
    if missing:
        raise BlockError("missing environment: " + ", ".join(missing))
    header = os.path.abspath(environ["SIGNOFF_HEADER"])
    if not os.path.isfile(header):
        raise BlockError(f"corner header {header} is missing")
    try:
        vdd = float(environ["SIGNOFF_VDD"])
        temp = float(environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BlockError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    return {"header": header, "corner": environ["SIGNOFF_CORNER"], "vdd": vdd, "temp": temp,
            "folder": os.path.abspath(environ["SIGNOFF_DIR"])}


def deck(title, header, circuit, control, schematics=("integrator_lvt",)):
    lines = [title, f".include {header}"]
    lines += [f".include {os.path.abspath(os.path.join('spice', name + '.spice'))}" for name in schematics]
    lines += [".option itl1=300 itl2=200 itl6=100", "", BIAS, circuit, ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    lines += control
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def ac_deck(header, currents):
    control = []
    for index, current in enumerate(currents):
        control += [f"alter iunit dc = {current:.6e}"]
        for label, frequency in (("low", LOW), ("high", HIGH)):
            control += [f"ac lin 1 {frequency:g} {frequency:g}",
                        f"wrdata ac_{index}_{label}.dat i(vholdp) i(vinp) i(vdrivep)"]
    return deck("integrator admittances", header, AC_CIRCUIT, control)


def sweep_deck(header, currents):
    control = []
    for index, current in enumerate(currents):
        control += [f"alter iunit dc = {current:.6e}",
                    f"dc vid {-SWEEP_LIMIT:g} {SWEEP_LIMIT:g} {SWEEP_STEP:g}",
                    f"wrdata sweep_{index}.dat i(vholdp) i(vholdn)"]
    return deck("integrator dc transfer", header, SWEEP_CIRCUIT, control)


def noise_deck(header, currents):
    control = []
    for index, current in enumerate(currents):
        control += [f"alter iunit dc = {current:.6e}",
                    f"noise v(outp,outn) vid lin 1 {HIGH:g} {HIGH:g}",
                    f"wrdata noise_{index}.dat inoise_spectrum onoise_spectrum"]
    return deck("integrator noise", header, NOISE_CIRCUIT, control)


def buffer_deck(header, currents):
    control = []
    for index, current in enumerate(currents):
        control += [f"alter iunit dc = {current:.6e}"]
        for label, frequency in (("low", LOW), ("high", HIGH)):
            control += [f"ac lin 1 {frequency:g} {frequency:g}",
                        f"wrdata buffer_{index}_{label}.dat v(outp,outn) i(vinp)"]
    return deck("output buffer", header, BUFFER_CIRCUIT.format(load=LOAD), control,
                schematics=("integrator_lvt", "buffer"))


def run_decks(folder, decks):
    """Write the decks and run them, two at a time, one thread each."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    for name in os.listdir(folder):
        if name.endswith(".dat"):
            os.remove(os.path.join(folder, name))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    pending = list(decks.items())
    running = []
    failed = []
    while pending or running:
        while pending and len(running) < PARALLEL_RUNS:
            name, text = pending.pop(0)
            with open(os.path.join(folder, name + ".sp"), "w") as handle:
                handle.write(text)
            log = open(os.path.join(folder, name + ".log"), "w")
            process = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=folder, env=environment,
                                       stdout=log, stderr=subprocess.STDOUT)
            running.append((name, process, log))
        name, process, log = running.pop(0)
        if process.wait() != 0:
            failed.append(name)
        log.close()
    if failed:
        raise BlockError("ngspice failed on " + ", ".join(failed) + f" (logs in {folder})")


def read_table(path, names, complex_values=False):
    try:
        return measure.read_wrdata(path, names, complex_values)
    except measure.MeasureError as error:
        raise BlockError(str(error)) from None


def single_point(path, names, frequency):
    table = read_table(path, names, complex_values=True)
    if len(table["scale"]) != 1 or abs(table["scale"][0].real / frequency - 1) > 1e-9:
        raise BlockError(f"{path}: not one point at {frequency:g} Hz")
    return {name: complex(table[name][0]) for name in names}


def pole_from_phase(response, frequency):
    """Pole that gives a single-pole response the same phase lag at this frequency."""
    lag = -math.atan2(response.imag, response.real)
    if not math.isfinite(lag) or lag <= 0 or lag >= math.pi / 2:
        raise BlockError(f"phase lag of {math.degrees(lag):.4g} degrees at {frequency:g} Hz is no single pole")
    return frequency / math.tan(lag)


def capacitance(admittance, frequency):
    value = admittance.imag / (2 * math.pi * frequency)
    if not math.isfinite(value) or value <= 0:
        raise BlockError(f"capacitance {value:g} F is not positive")
    return value


def fit_compression(vid, current, limit=COMPRESSION, rounds=50):
    """gm and vod of i = gm*vid*(1 - vid^2/(2*vod^2)) over the range where the compression stays below limit.

    The odd part of a sweep symmetric about zero is fitted. The range starts where the measured
    compression reaches the limit and is then set to the fitted curve's own limit point until the
    points inside stop changing.
    """
    vid = np.asarray(vid, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(vid) != len(current) or len(vid) < 11:
        raise BlockError("the dc sweep is too short")
    if not np.all(np.isfinite(current)) or not np.all(np.diff(vid) > 0):
        raise BlockError("the dc sweep is not finite or not ascending")
    if not np.allclose(vid, -vid[::-1], rtol=0, atol=1e-9 * np.max(np.abs(vid))):
        raise BlockError("the dc sweep is not symmetric about zero")
    odd = 0.5 * (current - current[::-1])
    positive = vid > 1e-6 * np.max(np.abs(vid))
    voltage, odd = vid[positive], odd[positive]

    # first range from the measured compression against the smallest step
    slope = odd[0] / voltage[0]
    if slope == 0:
        raise BlockError("the dc transfer has no slope at zero")
    compressed = np.nonzero(odd / (slope * voltage) < 1 - limit)[0]
    if len(compressed) == 0:
        raise BlockError(f"the compression stays below {limit:g} up to {voltage[-1]:g} V")
    count = compressed[0] + 1

    def fit(count):
        if count < 5:
            raise BlockError("fewer than five sweep points inside the fitting range")
        basis = np.column_stack([voltage[:count], voltage[:count] ** 3])
        (linear, cubic), *_ = np.linalg.lstsq(basis, odd[:count], rcond=None)
        if cubic / linear >= 0:
            raise BlockError("the dc transfer does not compress")
        vod = math.sqrt(-linear / (2 * cubic))
        if vod * math.sqrt(2 * limit) > voltage[-1]:
            raise BlockError(f"the sweep ends at {voltage[-1]:g} V, inside the fitting range")
        return float(linear), vod

    # the range can swing by one sweep point for ever, and then the shorter one is kept
    for _ in range(rounds):
        linear, vod = fit(count)
        inside = int(np.count_nonzero(voltage <= vod * math.sqrt(2 * limit)))
        if inside == count:
            return linear, vod
        if abs(inside - count) == 1:
            return fit(min(inside, count))
        count = inside
    raise BlockError("the compression fit did not settle")


def integrator_parameters(folder, count):
    names = ("i(vholdp)", "i(vinp)", "i(vdrivep)")
    values = {key: [] for key in ("gu", "fp", "go", "cin", "cout", "vod", "vn2")}
    for index in range(count):
        low = single_point(os.path.join(folder, f"ac_{index}_low.dat"), names, LOW)
        high = single_point(os.path.join(folder, f"ac_{index}_high.dat"), names, HIGH)

        # a held output's source carries the current into outp, and a driving source carries the pin's current with its sign reversed
        gu = low["i(vholdp)"].real / PAIR_UNITS
        go = -low["i(vdrivep)"].real / 0.5
        if gu <= 0 or go <= 0:
            raise BlockError(f"point {index}: gu {gu:g} S or go {go:g} S is not positive")
        values["gu"].append(gu)
        values["go"].append(go)
        values["fp"].append(pole_from_phase(high["i(vholdp)"], HIGH))
        values["cin"].append(capacitance(-high["i(vinp)"] / 0.5, HIGH))
        values["cout"].append(capacitance(-high["i(vdrivep)"] / 0.5, HIGH))

        sweep = read_table(os.path.join(folder, f"sweep_{index}.dat"), ("i(vholdp)", "i(vholdn)"))
        differential = 0.5 * (sweep["i(vholdp)"] - sweep["i(vholdn)"])
        values["vod"].append(fit_compression(sweep["scale"], differential)[1])

        noise = read_table(os.path.join(folder, f"noise_{index}.dat"), ("inoise_spectrum",))
        if len(noise["scale"]) != 1 or abs(noise["scale"][0] / HIGH - 1) > 1e-9:
            raise BlockError(f"noise_{index}.dat: not one point at {HIGH:g} Hz")
        density = float(noise["inoise_spectrum"][0])
        if density <= 0:
            raise BlockError(f"point {index}: input noise {density:g} V/sqrt(Hz) is not positive")
        values["vn2"].append(density ** 2)
    return values


def buffer_parameters(folder, count):
    names = ("v(outp,outn)", "i(vinp)")
    values = {key: [] for key in ("gain", "fp", "cin")}
    for index in range(count):
        low = single_point(os.path.join(folder, f"buffer_{index}_low.dat"), names, LOW)
        high = single_point(os.path.join(folder, f"buffer_{index}_high.dat"), names, HIGH)
        gain = low["v(outp,outn)"].real
        if not 0 < gain < 1.2:
            raise BlockError(f"point {index}: buffer gain {gain:g} is out of range")
        values["gain"].append(gain)
        values["fp"].append(pole_from_phase(high["v(outp,outn)"], HIGH))
        values["cin"].append(capacitance(-high["i(vinp)"] / 0.5, HIGH))
    return values


def check_finite(part, values):
    for key, series in values.items():
        array = np.asarray(series, dtype=float)
        if len(array) == 0 or not np.all(np.isfinite(array)):
            raise BlockError(f"{part} {key} is missing or not finite")


def merge_parameters(path, settings, parts):
    """Write these parts into the parameter file, keeping every key the other producers wrote."""
    content = {}
    if os.path.exists(path):
        try:
            with open(path) as handle:
                content = json.load(handle)
        except (OSError, json.JSONDecodeError) as error:
            raise BlockError(f"{path} is not readable JSON: {error}") from None
        if not isinstance(content, dict):
            raise BlockError(f"{path} does not hold an object")
        for key in ("corner", "vdd", "temp"):
            if key in content and content[key] != settings[key]:
                raise BlockError(f"{path} is for {key} {content[key]}, not {settings[key]}")
    for key in ("corner", "vdd", "temp"):
        content[key] = settings[key]
    for name, values in parts.items():
        check_finite(name, values)
        content[name] = {key: [float(value) for value in series] for key, series in values.items()}
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    temporary = path + ".part"
    with open(temporary, "w") as handle:
        json.dump(content, handle, indent=1)
        handle.write("\n")
    os.replace(temporary, path)
    return content


def report(content):
    integrator = content["integrator"]
    buffer = content["buffer"]
    print(f"corner {content['corner']}, {content['vdd']:g} V, {content['temp']:g} C")
    print("iu_ua    gu_us   fp_mhz  go_us   cin_ff  cout_ff vod_mv  vn_nv   buffer_gain fp_mhz  cin_ff")
    for index, current in enumerate(integrator["iu"]):
        print(f"{current * 1e6:<8.3f} {integrator['gu'][index] * 1e6:<7.3f} {integrator['fp'][index] / 1e6:<7.1f} "
              f"{integrator['go'][index] * 1e6:<7.3f} {integrator['cin'][index] * 1e15:<7.1f} "
              f"{integrator['cout'][index] * 1e15:<7.1f} {integrator['vod'][index] * 1e3:<7.1f} "
              f"{math.sqrt(integrator['vn2'][index]) * 1e9:<7.2f} {buffer['gain'][index]:<11.4f} "
              f"{buffer['fp'][index] / 1e6:<7.1f} {buffer['cin'][index] * 1e15:<7.1f}")


def main(arguments):
    if len(arguments) != 1:
        raise BlockError("usage: model_blocks.py PARAMETERS.json")
    settings = corner_settings(os.environ)
    folder = os.path.join(settings["folder"], "blocks")
    header = settings["header"]
    decks = {
        "model_blocks_ac": ac_deck(header, CURRENTS),
        "model_blocks_sweep": sweep_deck(header, CURRENTS),
        "model_blocks_noise": noise_deck(header, CURRENTS),
        "model_blocks_buffer": buffer_deck(header, CURRENTS),
    }
    run_decks(folder, decks)
    integrator = {"iu": list(CURRENTS)}
    integrator.update(integrator_parameters(folder, len(CURRENTS)))
    buffer = {"iu": list(CURRENTS)}
    buffer.update(buffer_parameters(folder, len(CURRENTS)))
    content = merge_parameters(arguments[0], settings, {"integrator": integrator, "buffer": buffer})
    report(content)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu time {usage.ru_utime + usage.ru_stime:.1f} s")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BlockError as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        sys.exit(1)
