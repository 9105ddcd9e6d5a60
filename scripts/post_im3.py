import measure

# 20 us holds whole periods of both tones, both products and the reference; the window opens
# 63 us after pd release, once the lock has settled at every corner, and the replica's lead
# must stay within the lock band through it
START, STOP = 65e-6, 85e-6
F1, F2 = 1.95e6, 2.05e6
FREF = 2.0e6


def main():
    data = measure.read_wrdata(measure.env_path("im3.dat"), ["vin", "vout", "hp", "refc"])
    time = data["time"]
    lead_error = measure.require_locked(time, data["refc"], data["hp"], FREF, START, STOP)
    measure.emit("im3_dbc", measure.im3_dbc(time, data["vout"], F1, F2, START, STOP))
    tone_in, _ = measure.tone(time, data["vin"], F1, START, STOP)
    tone_out, _ = measure.tone(time, data["vout"], F1, START, STOP)
    measure.emit("tone_out_mv", tone_out * 1e3)
    measure.emit("tone_in_mv", tone_in * 1e3)
    measure.emit("lead_error_deg", lead_error)


if __name__ == "__main__":
    measure.run(main)
