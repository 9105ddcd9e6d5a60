import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

import measure
import model_run
from measure import MeasureError

HERE = os.path.dirname(os.path.abspath(__file__))
RUNNER = os.path.join(HERE, "..", "scripts", "model_run.py")
TYPICAL = os.path.join(HERE, "cases", "model_params_typical.json")


def typical():
    with open(TYPICAL) as handle:
        return json.load(handle)


def write(path, data):
    with open(path, "w") as handle:
        json.dump(data, handle)
    return str(path)


# lock search

@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_lock_finds_ninety_degrees_on_either_slope(direction):
    target = 3.7e-6
    calls = []

    def lead(iu):
        calls.append(iu)
        return 90.0 + direction * math.degrees(math.atan(3.0 * math.log(iu / target)))

    grid = [1e-6, 2e-6, 4e-6, 8e-6, 16e-6]
    assert model_run.lock_current(lead, grid) == pytest.approx(target, rel=1e-6)
    assert len(calls) == len(grid) + model_run.LOCK_STEPS


def test_lock_outside_the_table_fails():
    with pytest.raises(MeasureError):
        model_run.lock_current(lambda iu: 60.0 + 1e6 * iu, [1e-6, 4e-6, 16e-6])


def test_lock_ignores_a_wrap_of_the_phase():
    lead = lambda iu: 170.0 if iu < 3e-6 else -170.0
    with pytest.raises(MeasureError):
        model_run.lock_current(lead, [1e-6, 4e-6, 16e-6])


# response and noise

def bandpass_db(frequency, centre, q, gain_db):
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * centre
    response = s * w0 / q / (s * s + s * w0 / q + w0 * w0)
    return gain_db + 20 * np.log10(np.abs(response))


def test_edges_of_a_second_order_bandpass():
    frequency = np.linspace(1e6, 3e6, 2001)
    lower, upper, peak = model_run.band_edges(frequency, bandpass_db(frequency, 2e6, 5.0, 6.0))
    half = 1 / (2 * 5.0)
    assert lower == pytest.approx(2e6 * (math.sqrt(1 + half**2) - half), abs=20)
    assert upper == pytest.approx(2e6 * (math.sqrt(1 + half**2) + half), abs=20)
    assert upper - lower == pytest.approx(400e3, abs=40)
    assert math.sqrt(lower * upper) == pytest.approx(2e6, rel=1e-5)
    assert peak == pytest.approx(6.0, abs=1e-3)


def test_edge_beyond_the_sweep_fails():
    frequency = np.linspace(1.9e6, 3e6, 1101)
    with pytest.raises(MeasureError):
        model_run.band_edges(frequency, bandpass_db(frequency, 2e6, 5.0, 0.0))


# linearity

def test_im3_of_a_cubic_follows_three_eighths():
    time = np.arange(0.0, 50e-6, 1e-9)
    amplitude, vod = 0.02, 0.25
    x = amplitude * (np.sin(2 * math.pi * 1.95e6 * time) + np.sin(2 * math.pi * 2.05e6 * time))
    y = x * (1 - x**2 / (2 * vod**2))
    level, im3 = model_run.two_tone(time, y, 1.95e6, 2.05e6, 30e-6, 50e-6)
    ratio = (amplitude / vod) ** 2
    assert level == pytest.approx(amplitude * (1 - 9 / 8 * ratio), rel=1e-4)
    assert im3 == pytest.approx(20 * math.log10(3 / 8 * ratio / (1 - 9 / 8 * ratio)), abs=0.02)


def test_level_at_im3_interpolates_the_first_crossing():
    levels = [0.002, 0.005, 0.02, 0.05, 0.06]
    im3 = [-40 + 40 * math.log10(level / 0.01) for level in levels[:4]] + [-50.0]
    assert model_run.level_at_im3(levels, im3) == pytest.approx(0.01, rel=1e-9)


@pytest.mark.parametrize("im3", [[-60.0, -50.0, -45.0], [-30.0, -20.0, -10.0]])
def test_level_at_im3_without_a_crossing_fails(im3):
    with pytest.raises(MeasureError):
        model_run.level_at_im3([0.01, 0.02, 0.04], im3)


# parameter file

def test_local_law_through_the_bracketing_points():
    currents = np.array([1e-6, 4e-6, 16e-6])
    values = np.array([1.0, 2.0, 8.0])
    assert model_run.local_law(currents, values, 2e-6) == pytest.approx((1e-6, 1.0, 0.5))
    assert model_run.law_value(currents, values, 8e-6) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        model_run.local_law(currents, values, 20e-6)


def test_typical_case_loads():
    parameters = model_run.load_parameters(TYPICAL)
    hp = model_run.NODES.index("hp")
    ref = model_run.NODES.index("ref")
    assert parameters["passive"]["coupling"][hp][ref] == pytest.approx(-57.52e-15, abs=0.01e-15)


@pytest.mark.parametrize("section, key", [("integrator", "vod"), ("buffer", "gain"), (None, "detector_cin"), (None, "passive")])
def test_missing_key_fails(tmp_path, section, key):
    data = typical()
    del (data[section] if section else data)[key]
    with pytest.raises(MeasureError):
        model_run.load_parameters(write(tmp_path / "params.json", data))


def test_unequal_lists_and_bad_matrix_fail(tmp_path):
    data = typical()
    data["integrator"]["go"] = data["integrator"]["go"][:-1]
    with pytest.raises(MeasureError):
        model_run.load_parameters(write(tmp_path / "short.json", data))
    data = typical()
    data["passive"]["c"][0][2] = -data["passive"]["c"][0][2]
    with pytest.raises(MeasureError):
        model_run.load_parameters(write(tmp_path / "sign.json", data))


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"integrator": {"iu": [1e-6, ')
    with pytest.raises(MeasureError):
        model_run.load_parameters(str(path))
    result = subprocess.run([sys.executable, RUNNER, str(path), "--dir", str(tmp_path / "run")],
                            capture_output=True, text=True)
    assert result.returncode != 0


# model equations in ngspice

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    path = str(tmp_path_factory.mktemp("osdi") / "hadvane.osdi")
    subprocess.run(["openvaf", model_run.MODEL_SOURCE, "-o", path], check=True, capture_output=True)
    return path


CELL = (".model gmcell transconductor iu_ref=2.5e-6 gu_ref=4e-6 gu_exp=0.5 fp_ref=50e6 fp_exp=1"
        " vod_ref=0.2 vod_exp=0.5 vn2_ref=1e-15 vn2_exp=0")


def run_deck(folder, osdi, body, control, names, complex_values=False):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nosdi {osdi}\n")
    text = "\n".join(["model check"] + body + [".control", "set wr_singlescale", "set wr_vecnames"]
                     + control + ["quit", ".endc", ".end"]) + "\n"
    with open(os.path.join(folder, "check.cir"), "w") as handle:
        handle.write(text)
    subprocess.run(["ngspice", "-b", "check.cir"], cwd=folder, check=True, capture_output=True)
    return measure.read_wrdata(os.path.join(folder, "check.txt"), names, complex_values)


@pytest.mark.simulator
def test_transconductor_gain_pole_and_compression(tmp_path, osdi):
    # at 5 uA: gu = 4 uS x sqrt(2), fp = 100 MHz, vod = 0.2 V x sqrt(2)
    gm = 7 * 4e-6 * math.sqrt(2)
    vod = 0.2 * math.sqrt(2)
    body = ["vinp inp 0 dc 0 ac 1", "vinn inn 0 dc 0", "vctl ctl 0 dc 5", "vop outp 0 dc 0",
            "von outn 0 dc 0", "ncell inp inn outp outn ctl gmcell count=7", CELL]
    data = run_deck(str(tmp_path / "ac"), osdi, body,
                    ["ac lin 3 1e4 100e6", "wrdata check.txt i(vop)"], ["i(vop)"], complex_values=True)
    assert data["i(vop)"][0].real == pytest.approx(gm, rel=1e-3)
    assert math.degrees(np.angle(data["i(vop)"][-1])) == pytest.approx(-45.0, abs=0.1)

    data = run_deck(str(tmp_path / "dc"), osdi, body,
                    ["dc vinp 0 0.4 0.05", "wrdata check.txt i(vop) i(von)"], ["i(vop)", "i(von)"])
    current = dict(zip(np.round(data["scale"], 3), data["i(vop)"]))
    assert current[0.1] == pytest.approx(gm * 0.1 * (1 - 0.01 / (2 * vod**2)), rel=1e-4)
    peak = vod * math.sqrt(2 / 3)
    assert current[0.4] == pytest.approx(gm * peak * 2 / 3, rel=1e-4)
    assert data["i(von)"][-1] == pytest.approx(-data["i(vop)"][-1], rel=1e-9)


@pytest.mark.simulator
@pytest.mark.parametrize("count", [7, 2.5])
def test_transconductor_noise_scales_with_count(tmp_path, osdi, count):
    body = ["vinp inp 0 dc 0 ac 1", "vinn inn 0 dc 0", "vctl ctl 0 dc 2.5",
            "gp outp 0 outp 0 1e-3", "gn outn 0 outn 0 1e-3",
            f"ncell inp inn outp outn ctl gmcell count={count}", CELL]
    data = run_deck(str(tmp_path / "noise"), osdi, body,
                    ["noise v(outp,outn) vinp lin 2 1e6 2e6", "setplot noise1",
                     "wrdata check.txt inoise_spectrum onoise_spectrum"], ["inoise_spectrum"])
    assert data["inoise_spectrum"][0] == pytest.approx(math.sqrt(1e-15 * 7 / count), rel=1e-3)


@pytest.mark.simulator
def test_follower_gain_and_pole(tmp_path, osdi):
    body = ["vinp inp 0 dc 0 ac 1", "vinn inn 0 dc 0 ac 1 180", "vctl ctl 0 dc 10",
            "nbuf inp inn outp outn ctl followercell",
            ".model followercell follower iu_ref=2.5e-6 gain_ref=0.8 gain_exp=0 fp_ref=25e6 fp_exp=0.5"]
    data = run_deck(str(tmp_path / "follower"), osdi, body,
                    ["ac lin 3 1e3 50e6", "let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))",
                     "wrdata check.txt gain"], ["gain"], complex_values=True)
    assert data["gain"][0].real == pytest.approx(0.8, rel=1e-4)
    assert math.degrees(np.angle(data["gain"][-1])) == pytest.approx(-45.0, abs=0.1)


# runner

def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


@pytest.mark.simulator
def test_runner_on_the_typical_case(tmp_path, osdi):
    folder = tmp_path / "typical"
    result = subprocess.run([sys.executable, RUNNER, TYPICAL, "--dir", str(folder), "--osdi", osdi],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert 320 <= values["model_bw_khz"] <= 500
    assert values["model_centre_mhz"] == pytest.approx(2.0, abs=0.04)
    assert values["model_gain_db"] == pytest.approx(0.0, abs=1.0)
    assert 1.0 <= values["model_iu_ua"] <= 16.0
    assert values["dr_db"] > 0
    sweep = measure.read_wrdata(str(folder / "im3_sweep.txt"), ["tone_in_v", "im3_dbc"])
    assert len(sweep["im3_dbc"]) == len(model_run.TONE_AMPLITUDES)


@pytest.mark.simulator
def test_runner_fails_when_the_lock_leaves_the_table(tmp_path, osdi):
    data = typical()
    data["passive"]["c"] = [[10 * value for value in row] for row in data["passive"]["c"]]
    result = subprocess.run([sys.executable, RUNNER, write(tmp_path / "heavy.json", data),
                             "--dir", str(tmp_path / "heavy"), "--osdi", osdi], capture_output=True, text=True)
    assert result.returncode != 0
    assert "model_iu_ua" not in result.stdout


def test_coupling_of_either_sign_keeps_its_polarity():
    size = len(model_run.NODES)
    matrix = [[0.0] * size for _ in range(size)]
    for i in range(size):
        matrix[i][i] = 100e-15
    matrix[0][1] = matrix[1][0] = -10e-15
    matrix[2][3] = matrix[3][2] = 4e-15
    passive = model_run._passive({"passive": {"nodes": list(model_run.NODES), "c": matrix}})
    assert passive["ground"][0] == pytest.approx(90e-15)
    assert passive["ground"][2] == pytest.approx(96e-15)
    text = model_run.passive_subcircuit(passive)
    assert "cc_x1_y1p x1p y1p 1e-14" in text
    assert "cx_x2_y2p x2p y2n 4e-15" in text
    assert "cx_x2_y2n x2n y2p 4e-15" in text
