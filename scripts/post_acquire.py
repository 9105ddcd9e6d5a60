import numpy as np

import measure

PD_RELEASE = 2.02e-6
PRESET_RELEASE = 6.02e-6
STEP = 48e-6
STOP = 68e-6

# 1% of centre frequency is 2Q x 1% = 0.14 rad of phase at the high-pass node
LOCK_BAND_DEG = 8.0
AVERAGE = 250e-9


def main():
    data = measure.read_wrdata(measure.env_path("acquire.dat"), ["hp", "refc", "v(vtune)", "v(flag)", "v(fref)"])
    time = data["time"]
    reference = measure.constant(data["v(fref)"], "reference frequency")
    flag = float(np.median(data["v(flag)"]))
    if abs(flag) < 0.1:
        start = PD_RELEASE
    elif abs(flag - 1.0) < 0.1:
        start = PRESET_RELEASE
    else:
        raise measure.MeasureError(f"tune_start flag {flag} is neither 0 nor 1")

    before = time < STEP
    times, leads = measure.phase_lead(time[before], data["refc"][before], data["hp"][before], reference)
    try:
        lock = measure.settle_time(times, leads, 90.0, LOCK_BAND_DEG, start)
    except measure.MeasureError:
        lock = STEP - start
        print(f"note: no lock within the record; lock_us is the record length from release")
    measure.emit("lock_us", lock * 1e6)
    settled = times > STEP - 2e-6
    measure.emit("lead_deg", float(np.mean(leads[settled])))

    averaged_time, averaged = measure.moving_average(time, data["v(vtune)"], AVERAGE)
    measure.emit("overshoot_pct", measure.overshoot_pct(averaged_time, averaged, STEP, STEP, STOP))
    raw = measure.overshoot_pct(time, data["v(vtune)"], STEP, STEP, STOP)
    measure.emit("raw_overshoot_pct", raw)


if __name__ == "__main__":
    measure.run(main)
