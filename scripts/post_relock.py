import numpy as np

import measure
from post_acquire import LOCK_BAND_DEG

RESTORE = 30.1e-6


def main():
    data = measure.read_wrdata(measure.env_path("relock.dat"), ["hp", "refc", "v(vtune)", "v(fref)"])
    time = data["time"]
    reference = measure.constant(data["v(fref)"], "reference frequency")
    held = time < RESTORE
    measure.emit("vtune_held_v", float(np.mean(data["v(vtune)"][held][-200:])))
    after = time >= RESTORE - 1e-6
    times, leads = measure.phase_lead(time[after], data["refc"][after], data["hp"][after], reference)
    try:
        relock = measure.settle_time(times, leads, 90.0, LOCK_BAND_DEG, RESTORE)
    except measure.MeasureError:
        relock = time[-1] - RESTORE
        print("note: no relock within the record; relock_us is the record length after restore")
    measure.emit("relock_us", relock * 1e6)


if __name__ == "__main__":
    measure.run(main)
