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
LOCK_INCLUDE = ".include spice/hadvane_lvt.spice"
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


def subckt_names(text):
    return {line.split()[1].lower() for line in text.splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def inline(path, seen):
    """A file with its includes written out, each file once, includes relative to the file."""
    path = path.resolve()
    if path in seen:
        return []
    seen.add(path)
    lines = []
    for line in path.read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == ".include":
            lines += inline(path.parent / tokens[1].strip("'\""), seen)
        else:
            lines.append(line)
    return lines


def without_subckts(lines, names):
    kept = []
    skipping = False
    for line in lines:
        tokens = line.lower().split()
        if not skipping and tokens[:1] == [".subckt"] and len(tokens) > 1 and tokens[1] in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and tokens[:1] == [".ends"]:
            skipping = False
    return kept


def lock_deck(header, netlist):
    """bench/ac.sp on the netlist's cells, the rest of hadvane_lvt from the schematic."""
    deck = (ROOT / "bench" / "ac.sp").read_text().splitlines()
    title, body = deck[0], deck[1:]
    includes = [index for index, line in enumerate(body) if line.strip() == LOCK_INCLUDE]
    if len(includes) != 1:
        raise measure.MeasureError(f"bench/ac.sp no longer holds {LOCK_INCLUDE} once")
    # the cells come from the netlist, so their schematic copies are dropped
    cells = subckt_names(Path(netlist).read_text())
    wrapper = without_subckts(inline(ROOT / "spice" / "hadvane_lvt.spice", set()), cells)
    wrapper = [line.replace("$ROOT", str(ROOT)) for line in wrapper]
    body = body[:includes[0]] + wrapper + body[includes[0] + 1:]
    return "\n".join([title, f".include {header}", f".include {netlist}"] + body) + "\n"


def transistor_lock(folder, header, netlist):
    """The ac deck on the whole IP at this corner: the transistors' locked bandwidth and code."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ac.sp").write_text(lock_deck(header, netlist))

    # the kit's models need ngspice's hsa behaviour
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SPICE_USERINIT_DIR=str(folder))
    output = run(["ngspice", "-b", "ac.sp"], folder, environment, folder / "run.log")
    output += run([sys.executable, str(ROOT / "scripts" / "post_ac.py")], folder, environment, folder / "post.log")
    found = figures(output)
    for name in ("bw_khz", "code", "vcm_v"):
        if name not in found:
            raise measure.MeasureError(f"the transistor lock printed no {name}")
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

    # the banks' capacitance depends on the code that the transistors lock at
    transistors = transistor_lock(folder / "transistors", header, netlist)
    code = transistors["code"]
    if code != int(code):
        raise measure.MeasureError(f"the transistor lock printed code {code}")
    run([sys.executable, str(ROOT / "scripts" / "model_caps.py"), str(parameters), "--code", str(int(code)),
         "--level", f"{transistors['vcm_v']:.6g}"], ROOT, log=folder / "caps.log")

    model = figures(run([sys.executable, str(ROOT / "scripts" / "model_run.py"), str(parameters),
                         "--dir", str(folder / "model")], ROOT, log=folder / "model.log"))
    for name in ("model_bw_khz", "dr_db"):
        if name not in model:
            raise measure.MeasureError(f"the model printed no {name}")

    measure.emit("transistor_bw_khz", transistors["bw_khz"])
    measure.emit("code", int(code))
    for name in ("model_bw_khz", "model_centre_mhz", "model_iu_ua", "model_noise_uv"):
        if name in model:
            measure.emit(name, model[name])
    measure.emit("bw_error_pct", bw_error_pct(model["model_bw_khz"], transistors["bw_khz"]))
    measure.emit("dr_db", model["dr_db"])


if __name__ == "__main__":
    measure.run(main)
