import measure

# 10 us holds 21 periods of 2.1 MHz and 20 of the 2 MHz reference; the window opens 63 us
# after pd release, once the lock has settled at every corner, and the replica's lead must stay
# within the lock band through it
START, STOP = 65e-6, 75e-6
FSIG, FREF = 2.1e6, 2.0e6
# a locked vtune moves by under 1.5 mV over the window at every corner
VTUNE_STILL = 10e-3


def main():
    data = measure.read_wrdata(measure.env_path("function.dat"),
                               ["vin", "vout", "v(vdd)", "idd", "v(vtune)", "hp", "refc"])
    time = data["time"]
    measure.require_still(time, data["v(vtune)"], START, STOP, VTUNE_STILL, "vtune")
    lead_error = measure.require_locked(time, data["refc"], data["hp"], FREF, START, STOP)
    measure.emit("gain_db", measure.gain_db(time, data["vin"], data["vout"], FSIG, START, STOP))
    power = measure.mean_power(time, data["v(vdd)"], data["idd"], START, STOP)
    measure.emit("power_mw", power * 1e3)
    feedthrough = measure.rms_of_tone(time, data["vout"], FREF, START, STOP)
    measure.emit("feedthrough_uv", feedthrough * 1e6)
    _, vtune = measure.resample(time, data["v(vtune)"], START, STOP, 1e-9)
    measure.emit("vtune_v", float(vtune.mean()))
    measure.emit("lead_error_deg", lead_error)


if __name__ == "__main__":
    measure.run(main)
