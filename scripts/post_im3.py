import measure

# 20 us holds whole periods of both tones, both products and the reference
START, STOP = 45e-6, 65e-6
F1, F2 = 1.95e6, 2.05e6


def main():
    data = measure.read_wrdata(measure.env_path("im3.dat"), ["vin", "vout"])
    time = data["time"]
    measure.emit("im3_dbc", measure.im3_dbc(time, data["vout"], F1, F2, START, STOP))
    tone_in, _ = measure.tone(time, data["vin"], F1, START, STOP)
    tone_out, _ = measure.tone(time, data["vout"], F1, START, STOP)
    measure.emit("tone_out_mv", tone_out * 1e3)
    measure.emit("tone_in_mv", tone_in * 1e3)


if __name__ == "__main__":
    measure.run(main)
