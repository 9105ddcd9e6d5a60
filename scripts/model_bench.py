"""Model bench: block runs, the transistor lock and the Verilog-A model at one corner.

Run by signoff as a command bench, once per corner, from the project's root.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parent.parent
CELL_FILES = {"core.spice", "pdet.spice", "loopamp.spice", "vtoi.spice", "bias.spice"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(text):
    """name = value lines of a run's output, as floats."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def bw_error_pct(model_khz, transistor_khz):
    """Magnitude of the model's bandwidth error against the transistors, in percent."""
    if not transistor_khz > 0 or not model_khz > 0:
        raise measure.MeasureError(f"bandwidths must be positive: model {model_khz}, transistors {transistor_khz}")
    return abs(model_khz - transistor_khz) / transistor_khz * 100.0


def run(command, folder, environment=None, log=None):
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    if log is not None:
        Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise measure.MeasureError(f"{' '.join(map(str, command))} exited with {result.returncode}:\n{tail}")
    return result.stdout


def transistor_lock(folder, header, netlist):
    """The ac deck on the whole IP at this corner: the transistors' locked bandwidth."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "bench" / "ac.sp").read_text().splitlines()
    title, body = deck[0], deck[1:]
    body = [line for line in body if line.strip() != ".include spice/hadvane.spice"]
    if len(body) != len(deck) - 2:
        raise measure.MeasureError("bench/ac.sp no longer includes spice/hadvane.spice alone")
    # the cells come from the netlist; the wrappers around them from the schematic
    wrapper = [f".include {ROOT}/spice/{line.split()[1]}" if line.startswith(".include") else line
               for line in (ROOT / "spice" / "hadvane.spice").read_text().splitlines()
               if not line.startswith(".include") or line.split()[1] not in CELL_FILES]
    body = wrapper + body
    text = "\n".join([title, f".include {header}", f".include {netlist}"] + body) + "\n"
    (folder / "ac.sp").write_text(text)

    # the kit's models need ngspice's hsa behaviour
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SPICE_USERINIT_DIR=str(folder))
    output = run(["ngspice", "-b", "ac.sp"], folder, environment, folder / "run.log")
    output += run([sys.executable, str(ROOT / "scripts" / "post_ac.py")], folder, environment, folder / "post.log")
    found = figures(output)
    if "bw_khz" not in found:
        raise measure.MeasureError("the transistor lock printed no bw_khz")
    return found


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise measure.MeasureError("SIGNOFF_DIR must be set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise measure.MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    parameters = folder / "params.json"
    if parameters.exists():
        parameters.unlink()

    run([sys.executable, str(ROOT / "scripts" / "model_blocks.py"), str(parameters)], ROOT, log=folder / "blocks.log")
    run([sys.executable, str(ROOT / "scripts" / "model_caps.py"), str(parameters)], ROOT, log=folder / "caps.log")

    transistors = transistor_lock(folder / "transistors", header, netlist)
    model = figures(run([sys.executable, str(ROOT / "scripts" / "model_run.py"), str(parameters),
                         "--dir", str(folder / "model")], ROOT, log=folder / "model.log"))
    for name in ("model_bw_khz", "dr_db"):
        if name not in model:
            raise measure.MeasureError(f"the model printed no {name}")

    measure.emit("transistor_bw_khz", transistors["bw_khz"])
    for name in ("model_bw_khz", "model_centre_mhz", "model_iu_ua", "model_noise_uv"):
        if name in model:
            measure.emit(name, model[name])
    measure.emit("bw_error_pct", bw_error_pct(model["model_bw_khz"], transistors["bw_khz"]))
    measure.emit("dr_db", model["dr_db"])


if __name__ == "__main__":
    measure.run(main)
