"""Waveform measurements for the Hadvane benches."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, names, complex_values=False):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by the names asked for, plus the scale under "scale" and
    "time". wrdata writes a complex vector as two columns under its name, real then imaginary;
    with complex_values every name asked for is read as one complex array from that pair.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"waveform file {path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable line") from None
    if not header or header[0].lower() not in ("time", "frequency", "index", "v-sweep", "i-sweep"):
        raise MeasureError(f"{path}: no header starting with the scale")
    if not rows:
        raise MeasureError(f"{path}: no data")
    widths = {len(row) for row in rows}
    if widths != {len(header)}:
        raise MeasureError(f"{path}: rows do not match the header")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    labels = [name.lower() for name in header]
    result = {"scale": data[:, 0], "time": data[:, 0]}
    for name in names:
        if name.lower() not in labels[1:]:
            raise MeasureError(f"{path}: no column {name}")
        column = labels.index(name.lower(), 1)
        if complex_values:
            if column + 1 >= len(labels) or labels[column + 1] != name.lower():
                raise MeasureError(f"{path}: {name} has no imaginary part")
            result[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            result[name] = data[:, column]
    if np.any(np.diff(result["scale"]) <= 0):
        raise MeasureError(f"{path}: the scale does not increase")
    return result


def resample(time, value, start, stop, step):
    """Uniform samples of a waveform on [start, stop)."""
    if start < time[0] or stop - step > time[-1] * (1 + 1e-12):
        raise MeasureError(
            f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    count = int(round((stop - start) / step))
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, value)


def tone(time, value, frequency, start, stop, step=2e-9):
    """Peak amplitude and phase (rad) of one frequency over a window.

    The window must hold a whole number of periods, so no leakage from
    other tones whose periods also fit.
    """
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
        raise MeasureError(f"window of {stop - start:g} s is not a whole number of periods of {frequency:g} Hz")
    grid, samples = resample(time, value, start, stop, step)
    phasor = 2.0 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))
    return abs(phasor), float(np.angle(phasor))


def gain_db(time, vin, vout, frequency, start, stop):
    amplitude_in, _ = tone(time, vin, frequency, start, stop)
    amplitude_out, _ = tone(time, vout, frequency, start, stop)
    if amplitude_in <= 0:
        raise MeasureError("no input tone")
    return 20.0 * math.log10(amplitude_out / amplitude_in)


def im3_dbc(time, vout, f1, f2, start, stop):
    """Worse of the two third-order products against the weaker tone."""
    low, _ = tone(time, vout, 2 * f1 - f2, start, stop)
    high, _ = tone(time, vout, 2 * f2 - f1, start, stop)
    tone1, _ = tone(time, vout, f1, start, stop)
    tone2, _ = tone(time, vout, f2, start, stop)
    carrier = min(tone1, tone2)
    if carrier <= 0:
        raise MeasureError("no tone at the output")
    return 20.0 * math.log10(max(low, high) / carrier)


def rms_of_tone(time, value, frequency, start, stop):
    amplitude, _ = tone(time, value, frequency, start, stop)
    return amplitude / math.sqrt(2.0)


def mean_power(time, vdd, current, start, stop):
    """Mean of vdd * current over the window (current drawn from the supply, positive)."""
    grid, supply = resample(time, vdd, start, stop, 1e-9)
    _, drawn = resample(time, current, start, stop, 1e-9)
    return float(np.mean(supply * drawn))


def moving_average(time, value, width, step=1e-9):
    """Uniform samples of a waveform averaged over a sliding window of the given width."""
    grid, samples = resample(time, value, time[0], time[-1], step)
    taps = max(1, int(round(width / step)))
    if taps > len(samples):
        raise MeasureError("averaging window longer than the run")
    kernel = np.ones(taps) / taps
    averaged = np.convolve(samples, kernel, mode="valid")
    return grid[taps - 1:], averaged


def rising_crossings(time, value):
    """Times at which a waveform crosses zero going up, by linear interpolation."""
    below = value[:-1] < 0
    above = value[1:] >= 0
    index = np.nonzero(below & above)[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def edge_leads(ref_times, sig_times, period):
    """Lead in degrees of the first signal crossing near each reference crossing, wrapped to (-180, 180]."""
    times, leads = [], []
    for when in ref_times:
        later = sig_times[sig_times >= when - period / 2]
        if len(later) == 0:
            break
        lead = -360.0 * (later[0] - when) / period
        times.append(when)
        leads.append((lead + 180.0) % 360.0 - 180.0)
    return np.array(times), np.array(leads)


def phase_lead(time, reference, signal, frequency):
    """Phase in degrees by which signal leads reference, once per reference period.

    The lead at each rising reference crossing is the mean of the rising-edge lead and the
    falling-edge lead half a period later. A dc offset on either waveform moves its rising and
    falling crossings by equal and opposite times, so the mean does not carry it. Returns the
    reference crossing times and the leads, wrapped to (-180, 180].
    """
    time = np.asarray(time)
    reference = np.asarray(reference)
    signal = np.asarray(signal)
    period = 1.0 / frequency
    ref_rising, sig_rising = rising_crossings(time, reference), rising_crossings(time, signal)
    ref_falling, sig_falling = rising_crossings(time, -reference), rising_crossings(time, -signal)
    if min(len(ref_rising), len(sig_rising), len(ref_falling), len(sig_falling)) < 2:
        raise MeasureError("too few zero crossings to measure phase")
    rise_times, rise_leads = edge_leads(ref_rising, sig_rising, period)
    fall_times, fall_leads = edge_leads(ref_falling, sig_falling, period)
    times, leads = [], []
    for when, rise in zip(rise_times, rise_leads):
        following = np.nonzero((fall_times > when) & (fall_times < when + period))[0]
        if len(following) == 0:
            break
        fall = fall_leads[following[0]]
        times.append(when)
        leads.append(math.degrees(np.angle(np.exp(1j * math.radians(rise)) + np.exp(1j * math.radians(fall)))))
    if not times:
        raise MeasureError("too few zero crossings to measure phase")
    return np.array(times), np.array(leads)


# 1% of centre frequency is 2Q x 1% = 0.14 rad (8 degrees) of phase at the high-pass node
LOCK_BAND_DEG = 8.0
LOCK_HOLD = 2e-6


def window_leads(time, reference, signal, frequency, start, stop):
    """phase_lead over the record from one period before start to stop; fails if that lies outside the run."""
    time = np.asarray(time)
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-12):
        raise MeasureError(f"lock window {start:g} to {stop:g} s lies outside the run")
    keep = (time >= start - 1.0 / frequency) & (time <= stop)
    return phase_lead(time[keep], np.asarray(reference)[keep], np.asarray(signal)[keep], frequency)


def lock_time(time, reference, signal, frequency, start, stop=None, band=LOCK_BAND_DEG, hold=LOCK_HOLD):
    """Time from start until the signal leads the reference by 90 degrees within band, and stays so.

    Judged on the record from start to stop (its end if None). The lock must hold for at least
    hold seconds before stop; a lock not reached fails the measurement.
    """
    time = np.asarray(time)
    if stop is None:
        stop = float(time[-1])
    times, leads = window_leads(time, reference, signal, frequency, start, stop)
    inside = times <= stop
    times, leads = times[inside], leads[inside]
    try:
        lock = settle_time(times, leads, 90.0, band, start)
    except MeasureError:
        raise MeasureError(f"no lock between {start * 1e6:.3g} and {stop * 1e6:.3g} us") from None
    if stop - (start + lock) < hold:
        raise MeasureError(f"lock at {(start + lock) * 1e6:.3g} us is not held for {hold * 1e6:.3g} us before {stop * 1e6:.3g} us")
    return lock, times, leads


def require_locked(time, reference, signal, frequency, start, stop, band=LOCK_BAND_DEG):
    """Fails unless the signal leads the reference by 90 degrees within band through start to stop.

    A bench that measures the locked filter calls it over its window, so a window that opens
    before the lock has settled fails rather than reading a drifting centre.
    """
    times, leads = window_leads(time, reference, signal, frequency, start, stop)
    inside = (times >= start) & (times <= stop)
    if not np.any(inside):
        raise MeasureError("no reference period inside the lock window")
    worst = float(np.max(np.abs(leads[inside] - 90.0)))
    if worst > band:
        raise MeasureError(f"the replica's lead strays {worst:.3g} degrees from 90 between {start * 1e6:g} and "
                           f"{stop * 1e6:g} us, so the loop is not locked")
    return worst


def settle_time(times, values, target, band, start):
    """First time from which every value after it stays within target +- band.

    Measured from start. Fails if the last value is outside the band.
    """
    times = np.asarray(times)
    values = np.asarray(values)
    keep = times >= start
    times, values = times[keep], values[keep]
    if len(values) == 0:
        raise MeasureError("nothing to judge after the start time")
    outside = np.nonzero(np.abs(values - target) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(values) - 1:
        raise MeasureError("never settled within the band")
    return float(times[last + 1] - start)


def overshoot_pct(times, values, before, after_start, after_stop):
    """Overshoot of a step, in percent of the step, beyond the final value.

    The initial value is the mean before the step, the final one the mean
    of the last tenth of the record.
    """
    times = np.asarray(times)
    values = np.asarray(values)
    initial_part = values[times < before]
    tail = values[(times >= after_stop - 0.1 * (after_stop - after_start)) & (times <= after_stop)]
    window = values[(times >= after_start) & (times <= after_stop)]
    if len(initial_part) == 0 or len(tail) == 0 or len(window) == 0:
        raise MeasureError("step record too short")
    initial = float(np.mean(initial_part[-max(1, len(initial_part) // 10):]))
    final = float(np.mean(tail))
    step = final - initial
    if step == 0:
        raise MeasureError("no step seen")
    if step > 0:
        peak = float(np.max(window)) - final
    else:
        peak = final - float(np.min(window))
    return max(0.0, 100.0 * peak / abs(step))


def require_still(times, values, start, stop, limit, what):
    """Fails unless the values move by at most limit (peak to peak) between start and stop."""
    times = np.asarray(times)
    values = np.asarray(values)
    window = values[(times >= start) & (times <= stop)]
    if len(window) == 0:
        raise MeasureError(f"no {what} between {start * 1e6:g} and {stop * 1e6:g} us")
    swing = float(np.max(window) - np.min(window))
    if swing > limit:
        raise MeasureError(f"{what} moves by {swing * 1e3:.3g} mV between {start * 1e6:g} and {stop * 1e6:g} us, "
                           "so the loop is not locked")
    return swing


def constant(values, what):
    """The value of a column that a deck writes as a constant (a bench parameter)."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"no {what} in the record")
    if np.ptp(values) > 1e-9 * max(1.0, abs(float(values[0]))):
        raise MeasureError(f"{what} is not constant")
    if values[0] <= 0:
        raise MeasureError(f"{what} is not positive")
    return float(values[0])


def env_path(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return os.path.join(folder, name)


def emit(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


def run(main):
    """Run a post script; any measurement error fails it with a non-zero exit."""
    try:
        main()
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
