import math

import numpy as np
import pytest

import measure
import post_loopgain

STEP = 12.5e3
FREQUENCIES = [STEP * tone for tone in post_loopgain.TONES]


def record(gain, start=10e-6, stop=90e-6):
    """vx as the deck's tone sum, vy = -gain(f) vx tone by tone, plus a slow trend in both."""
    time = np.arange(0.0, stop, 5e-9)
    x = np.zeros_like(time)
    y = np.zeros_like(time)
    for frequency in FREQUENCIES:
        response = -gain(frequency)
        x += 1e-3 * np.sin(2 * math.pi * frequency * time)
        y += 1e-3 * abs(response) * np.sin(2 * math.pi * frequency * time + np.angle(response))
    x += 0.2 + 1e-3 * time / stop
    y += 0.5 - 2e-3 * time / stop
    return time, x, y


def integrator(unity):
    return lambda frequency: unity / (1j * frequency)


@pytest.mark.parametrize("unity", [20e3, 40e3, 80e3])
def test_integrator_crossover_and_margin(unity):
    time, x, y = record(integrator(unity))
    gains = post_loopgain.loop_gain(time, x, y, FREQUENCIES, 10e-6, 90e-6)
    assert np.abs(gains) == pytest.approx([unity / f for f in FREQUENCIES], rel=1e-3)
    ugf, margin = post_loopgain.crossover(FREQUENCIES, gains)
    assert ugf == pytest.approx(unity, rel=1e-3)
    assert margin == pytest.approx(90.0, abs=0.2)


def test_extra_pole_takes_phase():
    pole = 100e3
    time, x, y = record(lambda f: 60e3 / (1j * f) / (1 + 1j * f / pole))
    gains = post_loopgain.loop_gain(time, x, y, FREQUENCIES, 10e-6, 90e-6)
    ugf, margin = post_loopgain.crossover(FREQUENCIES, gains)
    exact = 60e3 / math.sqrt((1 + math.sqrt(1 + 4 * (60e3 / pole) ** 2)) / 2)
    assert ugf == pytest.approx(exact, rel=0.05)
    assert margin == pytest.approx(90.0 - math.degrees(math.atan(exact / pole)), abs=2.0)


def test_positive_feedback_reads_as_no_margin():
    time, x, y = record(lambda f: -60e3 / (1j * f))
    gains = post_loopgain.loop_gain(time, x, y, FREQUENCIES, 10e-6, 90e-6)
    _, margin = post_loopgain.crossover(FREQUENCIES, gains)
    assert margin == pytest.approx(-90.0, abs=0.2)


def test_no_crossing_within_the_tones_fails():
    gains = np.array([5e3 / f / 1j for f in FREQUENCIES])
    with pytest.raises(measure.MeasureError):
        post_loopgain.crossover(FREQUENCIES, gains)
    with pytest.raises(measure.MeasureError):
        post_loopgain.crossover(FREQUENCIES, np.array([1e6 / f / 1j for f in FREQUENCIES]))


def test_non_finite_gain_fails():
    gains = np.array([60e3 / f / 1j for f in FREQUENCIES])
    gains[2] = np.nan
    with pytest.raises(measure.MeasureError):
        post_loopgain.crossover(FREQUENCIES, gains)


def test_window_of_broken_periods_fails():
    time, x, y = record(integrator(60e3))
    with pytest.raises(measure.MeasureError):
        post_loopgain.loop_gain(time, x, y, FREQUENCIES, 10e-6, 87e-6)
