import math

import numpy as np
import pytest

import measure


def sines(components, stop=20e-6, step=1e-9):
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for amplitude, frequency in components:
        value += amplitude * np.sin(2 * math.pi * frequency * time)
    return time, value


def test_tone_amplitude_beside_a_near_tone():
    time, value = sines([(0.3, 2.1e6), (0.02, 2.0e6)])
    assert measure.tone(time, value, 2.1e6, 10e-6, 20e-6)[0] == pytest.approx(0.3, rel=1e-3)
    assert measure.tone(time, value, 2.0e6, 10e-6, 20e-6)[0] == pytest.approx(0.02, rel=1e-3)


def test_tone_rejects_a_window_of_broken_periods():
    time, value = sines([(1.0, 2.1e6)])
    with pytest.raises(measure.MeasureError):
        measure.tone(time, value, 2.1e6, 10e-6, 19.7e-6)


def test_gain_sign_and_size():
    time, vin = sines([(0.02, 2.1e6)])
    _, half = sines([(0.01, 2.1e6)])
    _, double = sines([(0.04, 2.1e6)])
    assert measure.gain_db(time, vin, half, 2.1e6, 10e-6, 20e-6) == pytest.approx(-6.02, abs=0.01)
    assert measure.gain_db(time, vin, double, 2.1e6, 10e-6, 20e-6) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("order", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_im3_takes_the_worse_product_against_the_weaker_tone(order):
    low, high = order
    time, value = sines([(0.1, 1.95e6), (0.2, 2.05e6), (low, 1.85e6), (high, 2.15e6)])
    result = measure.im3_dbc(time, value, 1.95e6, 2.05e6, 0.0, 20e-6)
    assert result == pytest.approx(20 * math.log10(3e-3 / 0.1), abs=0.01)


def test_rms_of_tone():
    time, value = sines([(100e-6, 2.0e6), (0.1, 2.1e6)])
    assert measure.rms_of_tone(time, value, 2.0e6, 10e-6, 20e-6) == pytest.approx(70.71e-6, rel=1e-3)


def test_phase_lead_sign():
    time = np.arange(0.0, 10e-6, 1e-9)
    reference = np.sin(2 * math.pi * 2e6 * time)
    leading = np.sin(2 * math.pi * 2e6 * time + math.radians(60))
    lagging = np.sin(2 * math.pi * 2e6 * time - math.radians(60))
    _, leads = measure.phase_lead(time, reference, leading, 2e6)
    assert np.median(leads) == pytest.approx(60, abs=0.5)
    _, lags = measure.phase_lead(time, reference, lagging, 2e6)
    assert np.median(lags) == pytest.approx(-60, abs=0.5)


def test_phase_lead_ignores_dc_offsets():
    # 1 mV on a 10 mV signal moves its rising crossings by 5.7 degrees
    time = np.arange(0.0, 10e-6, 1e-9)
    reference = np.sin(2 * math.pi * 2e6 * time) - 0.05
    signal = 0.01 * np.sin(2 * math.pi * 2e6 * time + math.radians(90)) + 0.001
    _, leads = measure.phase_lead(time, reference, signal, 2e6)
    assert np.all(np.abs(leads - 90) < 0.3)
    _, rising_only = measure.edge_leads(measure.rising_crossings(time, reference),
                                        measure.rising_crossings(time, signal), 0.5e-6)
    assert np.median(rising_only) == pytest.approx(90 + 5.74 + 2.87, abs=0.5)


def test_settle_time_and_failure_to_settle():
    times = np.linspace(0, 10, 101)
    values = np.where(times < 4.0, 5.0, 1.0)
    assert measure.settle_time(times, values, 1.0, 0.1, 1.0) == pytest.approx(3.0, abs=0.11)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, 6.0 - values, 1.0, 0.1, 1.0)


@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_overshoot_of_a_step_either_way(direction):
    times = np.linspace(0, 30e-6, 30001)
    after = np.clip(times - 10e-6, 0, None)
    response = 1 - np.exp(-after / 1e-6) * (np.cos(after / 1e-6) - 0.0)
    values = 1.0 + direction * 0.1 * np.where(times < 10e-6, 0.0, response)
    peak = np.max(direction * (values - 1.0)) / 0.1 - 1.0
    assert peak > 0.01
    result = measure.overshoot_pct(times, values, 10e-6, 10e-6, 30e-6)
    assert result == pytest.approx(100 * peak, rel=0.02)


def test_moving_average_removes_a_ripple():
    time = np.arange(0.0, 5e-6, 1e-9)
    value = 0.7 + 0.05 * np.sin(2 * math.pi * 4e6 * time)
    _, averaged = measure.moving_average(time, value, 250e-9)
    assert np.max(np.abs(averaged - 0.7)) < 1e-3


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "none.dat"), ["v(out)"])


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("time v(out)\n0 1\n1e-9 zz\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), ["v(out)"])
    path.write_text("time v(out)\n0 1\n1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), ["v(out)"])
    path.write_text("time v(out)\n0 1\n1e-9 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), ["v(vtune)"])


def test_waveform_file_reads_columns(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(" time v(out) v(in)\n 0 1 2\n 1e-9 3 4\n")
    data = measure.read_wrdata(str(path), ["v(out)", "v(in)"])
    assert list(data["v(in)"]) == [2.0, 4.0]


def test_emit_refuses_nan():
    with pytest.raises(measure.MeasureError):
        measure.emit("gain_db", float("nan"))


def bandpass(frequency, centre, bandwidth):
    q = centre / bandwidth
    s = 1j * frequency / centre
    return np.abs((s / q) / (s * s + s / q + 1))


def test_band_edges_of_a_known_second_order_bandpass():
    import post_ac

    frequency = np.geomspace(1.2e6, 3.2e6, 4000)
    low, high = post_ac.band_edges(frequency, bandpass(frequency, 2.0e6, 400e3))
    assert high - low == pytest.approx(400e3, rel=2e-3)
    assert math.sqrt(low * high) == pytest.approx(2.0e6, rel=1e-4)


@pytest.mark.parametrize("centre", [1.9e6, 2.1e6])
def test_centre_error_is_a_magnitude_either_side(centre):
    import post_ac

    assert post_ac.centre_error_pct(centre, 2.0e6) == pytest.approx(5.0)


def test_band_edges_fail_when_the_sweep_misses_an_edge():
    import post_ac

    frequency = np.geomspace(1.95e6, 3.2e6, 400)
    with pytest.raises(measure.MeasureError):
        post_ac.band_edges(frequency, bandpass(frequency, 2.0e6, 400e3))


def test_noise_integral_of_a_flat_density():
    import post_ac

    frequency = np.linspace(1.8e6, 2.2e6, 401)
    density = np.full_like(frequency, 100e-9)
    assert post_ac.integrated_rms(frequency, density) == pytest.approx(100e-9 * math.sqrt(400e3), rel=1e-9)


def test_noise_integral_refuses_nan():
    import post_ac

    frequency = np.linspace(1.8e6, 2.2e6, 5)
    with pytest.raises(measure.MeasureError):
        post_ac.integrated_rms(frequency, np.array([1e-8, np.nan, 1e-8, 1e-8, 1e-8]))


def test_constant_column_and_its_failures():
    assert measure.constant(np.full(5, 1.8e6), "fref") == 1.8e6
    with pytest.raises(measure.MeasureError):
        measure.constant(np.array([1.8e6, 2.0e6]), "fref")
    with pytest.raises(measure.MeasureError):
        measure.constant(np.array([]), "fref")


def test_still_vtune_passes_and_a_limit_cycle_fails():
    time = np.linspace(0.0, 10e-6, 2001)
    locked = 0.6 + 0.5e-3 * np.sin(2 * np.pi * 2e6 * time)
    assert measure.require_still(time, locked, 2e-6, 10e-6, 10e-3, "vtune") == pytest.approx(1e-3, rel=0.01)
    cycling = 0.6 + 0.25 * np.sin(2 * np.pi * 180e3 * time)
    with pytest.raises(measure.MeasureError, match="not locked"):
        measure.require_still(time, cycling, 2e-6, 10e-6, 10e-3, "vtune")
    with pytest.raises(measure.MeasureError):
        measure.require_still(time, locked, 20e-6, 30e-6, 10e-3, "vtune")


def test_lock_window_passes_a_held_lead_and_fails_a_drifting_one():
    time = np.arange(0.0, 20e-6, 1e-9)
    reference = np.sin(2 * math.pi * 2e6 * time)
    held = np.sin(2 * math.pi * 2e6 * time + math.radians(93))
    assert measure.require_locked(time, reference, held, 2e6, 5e-6, 15e-6) == pytest.approx(3, abs=0.5)
    # the lead drifts from 75 to 95 degrees across the record, so it is outside the band early on
    drifting = np.sin(2 * math.pi * 2e6 * time + np.radians(75 + 1e6 * time))
    with pytest.raises(measure.MeasureError, match="not locked"):
        measure.require_locked(time, reference, drifting, 2e6, 5e-6, 15e-6)
    assert measure.require_locked(time, reference, drifting, 2e6, 10e-6, 19e-6) < 8
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.require_locked(time, reference, held, 2e6, 15e-6, 25e-6)


def test_complex_columns_pair_real_and_imaginary(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency response response\n 1e6 0.5 -2\n 2e6 -3 0.25\n")
    data = measure.read_wrdata(str(path), ["response"], complex_values=True)
    assert list(data["response"]) == [0.5 - 2j, -3 + 0.25j]
    assert list(data["scale"]) == [1e6, 2e6]


def test_complex_column_without_imaginary_part_fails(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency response other\n 1e6 0.5 -2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), ["response"], complex_values=True)


def test_non_finite_value_fails(tmp_path):
    path = tmp_path / "nan.dat"
    path.write_text(" time v(out)\n 0 1\n 1e-9 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), ["v(out)"])
