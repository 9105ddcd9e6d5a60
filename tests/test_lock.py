import math

import numpy as np
import pytest

import measure

FREF = 2.0e6


def leading(time, lead_deg):
    """Reference and a signal leading it by lead_deg (an array over time)."""
    phase = 2 * math.pi * FREF * time
    return np.sin(phase), np.sin(phase + np.radians(lead_deg))


def test_lock_time_of_a_known_phase_step():
    time = np.arange(0.0, 20e-6, 2e-9)
    lead = np.where(time < 9e-6, 30.0, 90.0)
    reference, signal = leading(time, lead)
    lock, _, _ = measure.lock_time(time, reference, signal, FREF, 2e-6)
    assert lock == pytest.approx(7e-6, abs=0.6e-6)


def test_lock_time_refuses_a_lag_of_ninety_degrees():
    time = np.arange(0.0, 20e-6, 2e-9)
    reference, signal = leading(time, np.full_like(time, -90.0))
    with pytest.raises(measure.MeasureError):
        measure.lock_time(time, reference, signal, FREF, 2e-6)


def test_lock_not_reached_fails():
    time = np.arange(0.0, 20e-6, 2e-9)
    reference, signal = leading(time, np.full_like(time, 60.0))
    with pytest.raises(measure.MeasureError):
        measure.lock_time(time, reference, signal, FREF, 2e-6)


def test_lock_that_is_not_held_fails():
    time = np.arange(0.0, 20e-6, 2e-9)
    reference, signal = leading(time, np.where(time < 19e-6, 30.0, 90.0))
    with pytest.raises(measure.MeasureError):
        measure.lock_time(time, reference, signal, FREF, 2e-6)


def test_lock_judged_only_up_to_stop():
    time = np.arange(0.0, 20e-6, 2e-9)
    lead = np.where(time < 6e-6, 30.0, np.where(time < 15e-6, 90.0, 120.0))
    reference, signal = leading(time, lead)
    lock, _, _ = measure.lock_time(time, reference, signal, FREF, 2e-6, 15e-6)
    assert lock == pytest.approx(4e-6, abs=0.6e-6)
    with pytest.raises(measure.MeasureError):
        measure.lock_time(time, reference, signal, FREF, 2e-6)


def write_record(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def acquire_record(release, step, stop, lock_at):
    time = np.arange(0.0, stop, 5e-9)
    lead = np.where(time < lock_at, 20.0, 90.0)
    refc, hp = leading(time, lead)
    vtune = np.where(time < step, 0.5, 0.6)
    return {"time": time, "hp": hp, "refc": refc, "v(vtune)": vtune,
            "v(fref)": np.full_like(time, FREF), "released": np.full_like(time, release),
            "v(tstep)": np.full_like(time, step), "v(tstop)": np.full_like(time, stop)}


def run_post(module, monkeypatch, tmp_path, *arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    module.main(*arguments)


@pytest.mark.parametrize("release, lock_at", [(2.02e-6, 12e-6), (6.02e-6, 12e-6), (2.02e-6, 20e-6)])
def test_acquire_reads_its_times_from_the_record(release, lock_at, monkeypatch, tmp_path, capsys):
    import post_acquire

    write_record(tmp_path / "acquire.dat", acquire_record(release, 30e-6, 40e-6, lock_at))
    run_post(post_acquire, monkeypatch, tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["lock_us"]) == pytest.approx((lock_at - release) * 1e6, abs=0.6)
    assert float(printed["lead_deg"]) == pytest.approx(90.0, abs=0.5)


def test_acquire_without_lock_fails(monkeypatch, tmp_path):
    import post_acquire

    write_record(tmp_path / "acquire.dat", acquire_record(2.02e-6, 30e-6, 40e-6, 29e-6))
    with pytest.raises(measure.MeasureError):
        run_post(post_acquire, monkeypatch, tmp_path)


def test_acquire_post_exits_non_zero_without_lock(monkeypatch, tmp_path):
    import post_acquire

    write_record(tmp_path / "acquire.dat", acquire_record(2.02e-6, 30e-6, 40e-6, 35e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        measure.run(post_acquire.main)
    assert stop.value.code == 1


@pytest.mark.parametrize("column", ["released", "v(tstep)", "v(fref)"])
def test_acquire_fails_on_a_missing_or_garbled_constant(column, monkeypatch, tmp_path):
    import post_acquire

    record = acquire_record(2.02e-6, 30e-6, 40e-6, 12e-6)
    garbled = dict(record)
    garbled[column] = record[column] * np.linspace(1.0, 1.1, len(record["time"]))
    write_record(tmp_path / "acquire.dat", garbled)
    with pytest.raises(measure.MeasureError):
        run_post(post_acquire, monkeypatch, tmp_path)
    del record[column]
    write_record(tmp_path / "acquire.dat", record)
    with pytest.raises(measure.MeasureError):
        run_post(post_acquire, monkeypatch, tmp_path)


def test_acquire_fails_on_times_out_of_order(monkeypatch, tmp_path):
    import post_acquire

    write_record(tmp_path / "acquire.dat", acquire_record(32e-6, 30e-6, 40e-6, 12e-6))
    with pytest.raises(measure.MeasureError):
        run_post(post_acquire, monkeypatch, tmp_path)


def relock_record(event, restore, stop, unlocked):
    """Locked except from unlocked[0] to unlocked[1]."""
    time = np.arange(0.0, stop, 5e-9)
    lead = np.where((time >= unlocked[0]) & (time < unlocked[1]), 150.0, 90.0)
    refc, hp = leading(time, lead)
    return {"time": time, "hp": hp, "refc": refc, "v(vtune)": np.where(time < event, 0.7, 0.0),
            "v(fref)": np.full_like(time, FREF), "v(restore)": np.full_like(time, restore),
            "v(event)": np.full_like(time, event)}


@pytest.mark.parametrize("restore, relock_at", [(12e-6, 20e-6), (12e-6, 30e-6), (16e-6, 20e-6)])
def test_relock_after_a_pulse(restore, relock_at, monkeypatch, tmp_path, capsys):
    import post_relock

    write_record(tmp_path / "pdpulse.dat", relock_record(10e-6, restore, 40e-6, (10e-6, relock_at)))
    run_post(post_relock, monkeypatch, tmp_path, "pdpulse.dat")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["relock_us"]) == pytest.approx((relock_at - restore) * 1e6, abs=0.6)
    assert float(printed["lead_before_deg"]) == pytest.approx(90.0, abs=0.5)


def test_relock_fails_when_not_locked_before_the_pulse(monkeypatch, tmp_path):
    import post_relock

    write_record(tmp_path / "pdpulse.dat", relock_record(10e-6, 12e-6, 40e-6, (7e-6, 20e-6)))
    with pytest.raises(measure.MeasureError):
        run_post(post_relock, monkeypatch, tmp_path, "pdpulse.dat")


def test_relock_not_reached_fails(monkeypatch, tmp_path):
    import post_relock

    write_record(tmp_path / "relock.dat", relock_record(1e-9, 12e-6, 40e-6, (0.0, 39e-6)))
    with pytest.raises(measure.MeasureError):
        run_post(post_relock, monkeypatch, tmp_path, "relock.dat")


def test_relock_fails_without_its_record(monkeypatch, tmp_path):
    import post_relock

    with pytest.raises(measure.MeasureError):
        run_post(post_relock, monkeypatch, tmp_path, "pdpulse.dat")


def test_ac_reads_the_reference_from_its_record(monkeypatch, tmp_path, capsys):
    import post_ac

    frequency = np.geomspace(0.3e6, 12e6, 6000)
    q = 2.0e6 / 400e3
    s = 1j * frequency / 2.04e6
    gain = np.abs((s / q) / (s * s + s / q + 1))
    write_record(tmp_path / "ac.dat", {"frequency": frequency, "gain": gain, "fref": np.full_like(frequency, 2.0e6)})
    write_record(tmp_path / "noise.dat", {"frequency": np.linspace(1.8e6, 2.2e6, 5), "density": np.full(5, 1e-7)})
    run_post(post_ac, monkeypatch, tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["f0_error_pct"]) == pytest.approx(2.0, abs=0.01)
    write_record(tmp_path / "ac.dat", {"frequency": frequency, "gain": gain})
    with pytest.raises(measure.MeasureError):
        run_post(post_ac, monkeypatch, tmp_path)


def overrange_record(lead_at, vtune_at, stop=30e-6, code_after=8, top_code=0):
    """Locked at 2 MHz to 5 us, at the top end from 5 to 10 us, then the lead and vtune settle."""
    time = np.arange(0.0, stop, 5e-9)
    back = 10e-6
    lead = np.where((time >= 5e-6) & (time < lead_at), 160.0, 90.0)
    refc, hp = leading(time, lead)
    vtune = np.where(time < 5e-6, 0.70, np.where(time < vtune_at, 0.75, 0.705))
    code = np.where(time < 5e-6, 8, np.where(time < back + 2e-6, top_code, code_after))
    above = np.where((time >= 5e-6) & (time < back + 1e-6), 0.5, -0.2)
    return {"time": time, "hp": hp, "refc": refc, "code": code, "v(vtune)": vtune,
            "above_window": above, "done_level": np.ones_like(time),
            "v(fref)": np.full_like(time, FREF), "v(tabove)": np.full_like(time, 5e-6),
            "v(treturn)": np.full_like(time, back)}


@pytest.mark.parametrize("lead_at, vtune_at, expected", [(14e-6, 12e-6, 4.0), (12e-6, 18e-6, 8.0)])
def test_overrange_waits_for_both_lead_and_vtune(lead_at, vtune_at, expected, monkeypatch, tmp_path, capsys):
    import post_overrange

    write_record(tmp_path / "overrange.dat", overrange_record(lead_at, vtune_at))
    run_post(post_overrange, monkeypatch, tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["top_lock_us"]) == pytest.approx(expected, abs=0.6)


@pytest.mark.parametrize("changes", [{"code_after": 7}, {"top_code": 3}, {"vtune_at": 29e-6}])
def test_overrange_refuses_another_code_a_missed_top_or_no_lock(changes, monkeypatch, tmp_path):
    import post_overrange

    arguments = {"lead_at": 14e-6, "vtune_at": 12e-6}
    arguments.update(changes)
    write_record(tmp_path / "overrange.dat", overrange_record(**arguments))
    with pytest.raises(measure.MeasureError):
        run_post(post_overrange, monkeypatch, tmp_path)
