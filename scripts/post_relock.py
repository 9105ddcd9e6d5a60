import sys

import numpy as np

import measure


def main(name):
    data = measure.read_wrdata(measure.env_path(name), ["hp", "refc", "v(vtune)", "v(fref)", "v(restore)", "v(event)"])
    time = data["time"]
    reference = measure.constant(data["v(fref)"], "reference frequency")
    restore = measure.constant(data["v(restore)"], "restore time")
    event = measure.constant(data["v(event)"], "event time")
    if not event < restore < time[-1]:
        raise measure.MeasureError("event and restore times are out of order or beyond the record")

    # the loop must be locked up to the event, or the run shows acquisition, not relock
    if event > measure.LOCK_HOLD:
        before = (time > event - measure.LOCK_HOLD - 1e-6) & (time <= event)
        times, leads = measure.phase_lead(time[before], data["refc"][before], data["hp"][before], reference)
        leads = leads[times >= event - measure.LOCK_HOLD]
        if len(leads) == 0:
            raise measure.MeasureError("no phase reading before the event")
        measure.emit("lead_before_deg", float(np.mean(leads)))
        if np.any(np.abs(leads - 90.0) > measure.LOCK_BAND_DEG):
            raise measure.MeasureError("the loop is not locked before the event")

    held = (time > event) & (time < restore)
    measure.emit("vtune_held_v", float(np.mean(data["v(vtune)"][held])))
    relock, _, _ = measure.lock_time(time, data["refc"], data["hp"], reference, restore)
    measure.emit("relock_us", relock * 1e6)


if __name__ == "__main__":
    measure.run(lambda: main(sys.argv[1] if len(sys.argv) > 1 else "relock.dat"))
