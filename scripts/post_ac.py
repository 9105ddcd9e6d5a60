import math

import numpy as np

import measure


def band_edges(frequency, gain):
    """-3 dB edges about the peak, interpolated in log frequency.

    Fails where the response does not fall 3 dB on both sides within the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("sweep too short or not increasing")
    peak = int(np.argmax(gain))
    level = gain[peak] / math.sqrt(2.0)
    below = np.nonzero(gain[:peak] < level)[0]
    above = np.nonzero(gain[peak:] < level)[0]
    if len(below) == 0 or len(above) == 0:
        raise measure.MeasureError("the response does not fall 3 dB on both sides within the sweep")

    def crossing(first, second):
        g0, g1 = gain[first], gain[second]
        f0, f1 = math.log(frequency[first]), math.log(frequency[second])
        return math.exp(f0 + (level - g0) * (f1 - f0) / (g1 - g0))

    low_index = below[-1]
    high_index = peak + above[0]
    return crossing(low_index, low_index + 1), crossing(high_index - 1, high_index)


def centre_error_pct(centre, reference):
    """Magnitude of the centre's error against the reference, in percent."""
    if reference <= 0:
        raise measure.MeasureError("no reference frequency")
    return 100.0 * abs(centre - reference) / reference


def integrated_rms(frequency, density):
    """Rms over the sweep of a noise density in V/sqrt(Hz), by the trapezoid rule."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("noise sweep too short or not increasing")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise measure.MeasureError("noise density is not finite and positive")
    power = density ** 2
    return math.sqrt(float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))


def main():
    data = measure.read_wrdata(measure.env_path("ac.dat"), ["gain", "fref"])
    reference = measure.constant(data["fref"], "reference frequency")
    low, high = band_edges(data["time"], data["gain"])
    centre = math.sqrt(low * high)
    measure.emit("f0_error_pct", centre_error_pct(centre, reference))
    measure.emit("bw_khz", (high - low) / 1e3)
    measure.emit("centre_mhz", centre / 1e6)
    noise = measure.read_wrdata(measure.env_path("noise.dat"), ["density"])
    measure.emit("noise_uv", integrated_rms(noise["time"], noise["density"]) * 1e6)
    measure.emit("peak_db", 20.0 * math.log10(float(np.max(data["gain"]))))


if __name__ == "__main__":
    measure.run(main)
