"""Writes the datasheet plots in doc/ from the waveforms of a signoff run.

Usage: python3 scripts/plots.py [RUN_FOLDER]   (default build/signoff/hadvane/spec)
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

import measure


CORNERS = ["tt", "slow", "fast", "slow_cold"]


def response(folder, target):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        data = measure.read_wrdata(os.path.join(folder, "ac", corner, "ac.dat"), ["gain"])
        axis.semilogx(data["time"] / 1e6, 20 * np.log10(data["gain"]), label=corner)
    axis.set_xlim(1.0, 4.0)
    axis.set_xticks([1.0, 1.5, 2.0, 2.5, 3.0, 4.0])
    axis.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_ylim(-40, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("Locked response, extracted core (ac bench)")
    axis.legend(fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def noise(folder, target):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        data = measure.read_wrdata(os.path.join(folder, "ac", corner, "noise.dat"), ["density"])
        axis.plot(data["time"] / 1e6, data["density"] * 1e9, label=corner)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title("Output noise density in the passband, extracted core (ac bench)")
    axis.legend(fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def acquisition(folder, target):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    for start, label in ((0, "from the floor"), (1, "from the ceiling")):
        data = measure.read_wrdata(os.path.join(folder, "acquire", f"tt_tune_start_{start}", "acquire.dat"),
                                   ["hp", "refc", "v(vtune)", "v(fref)"])
        time = data["time"]
        averaged_time, averaged = measure.moving_average(time, data["v(vtune)"], 250e-9)
        reference = measure.constant(data["v(fref)"], "reference frequency")
        times, leads = measure.phase_lead(time, data["refc"], data["hp"], reference)
        top.plot(averaged_time * 1e6, averaged, label=label)
        bottom.plot(times * 1e6, leads, ".", markersize=2)
    top.set_ylabel("vtune, 250 ns mean (V)")
    top.set_title("Lock after calibration, 1% reference step, tt (acquire)")
    top.legend(fontsize=8)
    bottom.axhspan(82, 98, alpha=0.2)
    bottom.set_ylim(-10, 190)
    bottom.set_ylabel("replica lead (deg)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "signoff", "hadvane", "spec")
    response(folder, os.path.join("doc", "response.png"))
    noise(folder, os.path.join("doc", "noise.png"))
    acquisition(folder, os.path.join("doc", "acquire_tt.png"))


if __name__ == "__main__":
    measure.run(main)
