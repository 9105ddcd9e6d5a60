import numpy as np

import measure

AVERAGE = 250e-9
# 1% of frequency at the V-to-I's steepest 0.84 per volt (runs/vtoisweep_lvt_*.txt)
VTUNE_BAND = 12e-3
LOCKED_SPAN = 4e-6


def main():
    data = measure.read_wrdata(measure.env_path("overrange.dat"),
                               ["hp", "refc", "code", "v(vtune)", "above_window", "done_level",
                                "v(fref)", "v(tabove)", "v(treturn)"])
    time = data["time"]
    reference = measure.constant(data["v(fref)"], "reference frequency")
    excursion = measure.constant(data["v(tabove)"], "excursion time")
    back = measure.constant(data["v(treturn)"], "return time")
    if not LOCKED_SPAN < excursion < back < time[-1]:
        raise measure.MeasureError("excursion and return times are out of order or beyond the record")

    # the lock before the excursion is the reference for the lock after it
    measure.require_locked(time, data["refc"], data["hp"], reference, excursion - LOCKED_SPAN, excursion)
    before = (time >= excursion - LOCKED_SPAN) & (time <= excursion)
    vtune_before = float(np.mean(data["v(vtune)"][before]))
    code_before = int(round(float(np.median(data["code"][before]))))
    measure.emit("vtune_before_v", vtune_before)
    measure.emit("code_before", code_before)

    # the top end: code 0, the fine loop released and vtune above the window
    index = np.searchsorted(time, back)
    code_top = int(round(float(data["code"][index])))
    measure.emit("code_top", code_top)
    measure.emit("vtune_top_v", float(data["v(vtune)"][index]))
    if code_top != 0 or data["above_window"][index] <= 0 or data["done_level"][index] < 0.5:
        raise measure.MeasureError("the loop is not resting at the top end of its range at the return")

    # vtune is compared only at the same code, since a step of code moves the lock by a step of vtune
    code_after = int(round(float(data["code"][-1])))
    if code_after != code_before:
        raise measure.MeasureError(f"the loop ends at code {code_after} against {code_before} before the excursion")

    # locked: the replica's lead within the band of 90 degrees and vtune at its lock before
    times, leads = measure.window_leads(time, data["refc"], data["hp"], reference, back, time[-1])
    averaged_time, averaged = measure.moving_average(time, data["v(vtune)"], AVERAGE)
    vtune = np.interp(times, averaged_time, averaged)
    error = np.maximum(np.abs(leads - 90.0) / measure.LOCK_BAND_DEG, np.abs(vtune - vtune_before) / VTUNE_BAND)
    try:
        lock = measure.settle_time(times, error, 0.0, 1.0, back)
    except measure.MeasureError:
        raise measure.MeasureError(f"no lock between the return at {back * 1e6:.3g} us and {time[-1] * 1e6:.3g} us") from None
    if time[-1] - (back + lock) < measure.LOCK_HOLD:
        raise measure.MeasureError(f"lock {lock * 1e6:.3g} us after the return is not held to the end of the run")
    measure.emit("top_lock_us", lock * 1e6)
    measure.emit("code_after", code_after)
    measure.emit("vtune_after_v", float(averaged[-1]))


if __name__ == "__main__":
    measure.run(main)
