"""Long records on the Verilog-A model, from the parameter files of the model bench.

Usage: python3 scripts/model_records.py RECORD PLOT CORNER...

Each corner's parameters are the params.json that the model bench wrote at that corner. The model
is locked at 1.8, 2.0 and 2.2 MHz, and at 2.0 MHz its IM3 is swept over 16 tone amplitudes.
"""
import math
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import measure
from model_bench import figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "build", "signoff", "hadvane.sim.model", "spec", "model")
FOLDER = os.path.join(ROOT, "build", "model_records")
REFERENCES = (1.8e6, 2.0e6, 2.2e6)
TONES = 16


def model(parameters, folder, fref, tones):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "model_run.py"), parameters,
                             "--dir", folder, "--fref", str(fref), "--tones", str(tones)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise measure.MeasureError(f"model at {fref / 1e6:g} MHz failed:\n{result.stdout}{result.stderr}")
    return figures(result.stdout)


def corner_record(corner):
    parameters = os.path.join(BENCH, corner, "params.json")
    if not os.path.exists(parameters):
        raise measure.MeasureError(f"no {parameters}: run the model bench at {corner} first")
    lines = [f"corner {corner}, parameters from the model bench's block runs ({os.path.relpath(parameters, ROOT)})"]
    sweep = None
    for fref in REFERENCES:
        folder = os.path.join(FOLDER, f"{corner}_{fref / 1e6:g}mhz")
        found = model(parameters, folder, fref, TONES if fref == 2.0e6 else 4)
        keys = ("model_iu_ua", "model_centre_mhz", "model_bw_khz", "model_peak_db", "model_noise_uv")
        lines.append(f"  locked at {fref / 1e6:g} MHz: " + ", ".join(f"{key}={found[key]:.5g}" for key in keys if key in found))
        if fref == 2.0e6:
            lines.append(f"  dr_db={found['dr_db']:.4g}, one output tone at -40 dBc IM3 {found['model_im3_out_mv']:.4g} mV rms")
            sweep = measure.read_wrdata(os.path.join(folder, "im3_sweep.txt"), ["tone_in_v", "tone_out_v", "im3_dbc"])
            noise = measure.read_wrdata(os.path.join(folder, "noise.txt"), ["onoise_spectrum"])
    lines.append("  IM3 against tone amplitude at 2 MHz lock (tone_in_mv_peak, tone_out_mv_peak, im3_dbc):")
    lines += [f"    {tone_in * 1e3:.4g}, {tone_out * 1e3:.4g}, {im3:.2f}"
              for tone_in, tone_out, im3 in zip(sweep["tone_in_v"], sweep["tone_out_v"], sweep["im3_dbc"])]
    lines.append("  output noise density at 2 MHz lock (frequency_mhz, nv_per_rthz):")
    for frequency in np.arange(1.8e6, 2.2001e6, 0.1e6):
        density = float(np.interp(frequency, noise["scale"], noise["onoise_spectrum"]))
        lines.append(f"    {frequency / 1e6:.1f}, {density * 1e9:.4g}")
    return lines, sweep


def main():
    if len(sys.argv) < 4:
        raise measure.MeasureError("usage: model_records.py RECORD PLOT CORNER...")
    record, plot, corners = sys.argv[1], sys.argv[2], sys.argv[3:]
    lines = ["Long records on the Verilog-A model (model/hadvane.va), written by scripts/model_records.py;",
             "figures are from the model with parameters from schematic block runs and the extracted core's capacitors."]
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in corners:
        corner_lines, sweep = corner_record(corner)
        lines += corner_lines
        axis.semilogx(sweep["tone_in_v"] * 1e3, sweep["im3_dbc"], "o-", markersize=3, label=corner)
    axis.axhline(-40, color="gray", linestyle="--", linewidth=1)
    axis.set_xlabel("tone amplitude at the input (mV peak, differential)")
    axis.set_ylabel("IM3 (dBc)")
    axis.set_title("IM3 against tone amplitude, 1.95 and 2.05 MHz (model)")
    axis.legend(fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(plot, dpi=90)
    with open(record, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    measure.run(main)
