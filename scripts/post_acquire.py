import numpy as np

import measure

AVERAGE = 250e-9


def main():
    data = measure.read_wrdata(measure.env_path("acquire.dat"),
                               ["hp", "refc", "v(vtune)", "v(fref)", "released", "v(tstep)", "v(tstop)"])
    time = data["time"]
    reference = measure.constant(data["v(fref)"], "reference frequency")
    release = measure.constant(data["released"], "release time")
    step = measure.constant(data["v(tstep)"], "step time")
    stop = measure.constant(data["v(tstop)"], "stop time")
    if not release < step < stop <= time[-1] * (1 + 1e-9):
        raise measure.MeasureError("release, step and stop times are out of order or beyond the record")

    lock, times, leads = measure.lock_time(time, data["refc"], data["hp"], reference, release, step)
    measure.emit("lock_us", lock * 1e6)
    settled = times > step - measure.LOCK_HOLD
    measure.emit("lead_deg", float(np.mean(leads[settled])))

    averaged_time, averaged = measure.moving_average(time, data["v(vtune)"], AVERAGE)
    measure.emit("overshoot_pct", measure.overshoot_pct(averaged_time, averaged, step, step, stop))
    measure.emit("raw_overshoot_pct", measure.overshoot_pct(time, data["v(vtune)"], step, step, stop))


if __name__ == "__main__":
    measure.run(main)
