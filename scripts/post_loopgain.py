import math

import numpy as np

import measure

# tone multiples of the step frequency in the loopgain deck's injection
TONES = (1, 2, 3, 4, 6, 8, 12, 16)
INJECTION_BAND_DEG = 15.0


def loop_gain(time, before, after, frequencies, start, stop, step=5e-9):
    """Loop gain -after/before at each frequency over a window of whole periods.

    Each waveform is fitted by least squares with an offset, a slope and the tones together, so a
    slow settling tail does not leak into the tones.
    """
    for frequency in frequencies:
        periods = (stop - start) * frequency
        if abs(periods - round(periods)) > 1e-6 * periods:
            raise measure.MeasureError(f"window is not a whole number of periods of {frequency:g} Hz")
    grid, x = measure.resample(time, before, start, stop, step)
    _, y = measure.resample(time, after, start, stop, step)
    span = grid - start
    columns = [np.ones_like(span), span / (stop - start)]
    for frequency in frequencies:
        columns += [np.cos(2 * math.pi * frequency * grid), np.sin(2 * math.pi * frequency * grid)]
    basis = np.column_stack(columns)
    phasors = []
    for values in (x, y):
        fit, *_ = np.linalg.lstsq(basis, values, rcond=None)
        phasors.append(fit[2::2] - 1j * fit[3::2])
    return -phasors[1] / phasors[0]


def crossover(frequencies, gains):
    """Unity-gain frequency and phase margin, interpolated in log frequency and log magnitude.

    The magnitude must fall through one within the tones; the last falling crossing is taken.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    magnitude = np.abs(gains)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise measure.MeasureError("loop gain is not finite")
    phase = np.degrees(np.unwrap(np.angle(gains)))
    falls = np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if len(falls) == 0:
        raise measure.MeasureError(f"loop gain does not cross one between {frequencies[0]:g} and {frequencies[-1]:g} Hz")
    index = falls[-1]
    m0, m1 = math.log(magnitude[index]), math.log(magnitude[index + 1])
    f0, f1 = math.log(frequencies[index]), math.log(frequencies[index + 1])
    fraction = m0 / (m0 - m1)
    unity = math.exp(f0 + fraction * (f1 - f0))
    margin = 180.0 + phase[index] + fraction * (phase[index + 1] - phase[index])
    # positive feedback shows as a margin at or below zero
    return unity, (margin + 180.0) % 360.0 - 180.0


def main():
    data = measure.read_wrdata(measure.env_path("loopgain.dat"),
                               ["hp", "refc", "v(amp)", "v(ctl)", "v(fref)", "v(release)", "v(tstart)", "v(tstop)", "v(fstep)"])
    time = data["time"]
    reference = measure.constant(data["v(fref)"], "reference frequency")
    release = measure.constant(data["v(release)"], "release time")
    start = measure.constant(data["v(tstart)"], "window start")
    stop = measure.constant(data["v(tstop)"], "window stop")
    step = measure.constant(data["v(fstep)"], "tone step")
    if not release < start < stop <= time[-1] * (1 + 1e-9):
        raise measure.MeasureError("release and window times are out of order or beyond the record")

    # The gain is the lock loop's only once the loop has locked, before the window opens. The
    # injection itself swings the phase by several degrees, so the band is wider than the lock band.
    lock, _, _ = measure.lock_time(time, data["refc"], data["hp"], reference, release, band=INJECTION_BAND_DEG)
    if release + lock > start:
        raise measure.MeasureError(f"lock at {(release + lock) * 1e6:.3g} us comes after the window opens")

    frequencies = [step * tone for tone in TONES]
    gains = loop_gain(time, data["v(ctl)"], data["v(amp)"], frequencies, start, stop)
    for frequency, gain in zip(frequencies, gains):
        label = f"{frequency / 1e3:g}".replace(".", "p")
        measure.emit(f"gain_{label}k_db", 20.0 * math.log10(abs(gain)))
    unity, margin = crossover(frequencies, gains)
    measure.emit("ugf_khz", unity / 1e3)
    measure.emit("phase_margin_deg", margin)


if __name__ == "__main__":
    measure.run(main)
