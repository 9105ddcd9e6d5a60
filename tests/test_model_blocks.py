import json
import math
import os

import numpy as np
import pytest

import model_blocks

CASES = os.path.join(os.path.dirname(__file__), "cases")
SWEEP = np.arange(-300, 301) * 0.004


def settings(corner="tt"):
    return {"corner": corner, "vdd": 1.8, "temp": 27.0}


def parts():
    integrator = {key: [1.0, 2.0] for key in ("iu", "gu", "fp", "go", "cin", "cout", "vod", "vn2")}
    buffer = {key: [1.0, 2.0] for key in ("iu", "gain", "fp", "cin")}
    return {"integrator": integrator, "buffer": buffer}


# compression fit

@pytest.mark.parametrize("vod", [0.25, 0.5, 1.0])
def test_cubic_gives_its_own_vod(vod):
    current = 40e-6 * SWEEP * (1 - SWEEP ** 2 / (2 * vod ** 2))
    gm, fitted = model_blocks.fit_compression(SWEEP, current)
    assert fitted == pytest.approx(vod, rel=1e-6)
    assert gm == pytest.approx(40e-6, rel=1e-6)


def test_tanh_pair_near_its_series_vod():
    # tanh(x) = x - x^3/3 gives vod = sqrt(3/2) times the scale, a little more over a 10% range
    scale = 0.2
    gm, vod = model_blocks.fit_compression(SWEEP, 1e-6 * np.tanh(SWEEP / scale))
    assert vod == pytest.approx(scale * math.sqrt(1.5), rel=0.1)
    assert gm == pytest.approx(1e-6 / scale, rel=0.02)


def test_even_offset_does_not_move_vod():
    current = 40e-6 * SWEEP * (1 - SWEEP ** 2 / (2 * 0.5 ** 2)) + 3e-6 + 1e-5 * SWEEP ** 2
    assert model_blocks.fit_compression(SWEEP, current)[1] == pytest.approx(0.5, rel=1e-6)


def test_expanding_transfer_fails():
    with pytest.raises(model_blocks.BlockError):
        model_blocks.fit_compression(SWEEP, SWEEP * (1 + SWEEP ** 2))


def test_sweep_short_of_the_range_fails():
    with pytest.raises(model_blocks.BlockError):
        model_blocks.fit_compression(SWEEP, SWEEP * (1 - SWEEP ** 2 / (2 * 4.0 ** 2)))


def test_lopsided_sweep_fails():
    vid = np.linspace(-1.0, 1.2, 551)
    with pytest.raises(model_blocks.BlockError):
        model_blocks.fit_compression(vid, vid * (1 - vid ** 2 / 0.5))


# pole and capacitance

@pytest.mark.parametrize("pole", [25e6, 50e6, 200e6])
def test_single_pole_phase_gives_the_pole(pole):
    response = 41e-6 / (1 + 1j * 2e6 / pole)
    assert model_blocks.pole_from_phase(response, 2e6) == pytest.approx(pole, rel=1e-9)


def test_phase_lead_fails():
    with pytest.raises(model_blocks.BlockError):
        model_blocks.pole_from_phase(41e-6 * (1 + 1j * 0.01), 2e6)


def test_capacitance_sign():
    assert model_blocks.capacitance(2j * math.pi * 2e6 * 175e-15, 2e6) == pytest.approx(175e-15, rel=1e-12)
    with pytest.raises(model_blocks.BlockError):
        model_blocks.capacitance(-2j * math.pi * 2e6 * 175e-15, 2e6)


# ngspice output

def test_admittances_read_from_a_run():
    point = model_blocks.single_point(os.path.join(CASES, "model_blocks_ac.dat"),
                                      ("i(vholdp)", "i(vinp)", "i(vdrivep)"), 2e6)
    assert point["i(vholdp)"] == pytest.approx(4.108492608813e-05 - 4.032354785126e-07j)
    assert model_blocks.capacitance(-point["i(vinp)"] / 0.5, 2e6) == pytest.approx(174.9e-15, rel=1e-3)


@pytest.mark.parametrize("name", ["model_blocks_garbled.dat", "model_blocks_nan.dat", "no_such_file.dat"])
def test_bad_output_fails(name):
    with pytest.raises(model_blocks.BlockError):
        model_blocks.read_table(os.path.join(CASES, name), ("i(vholdp)",), complex_values=True)


def test_missing_column_fails():
    with pytest.raises(model_blocks.BlockError):
        model_blocks.read_table(os.path.join(CASES, "model_blocks_ac.dat"), ("i(vholdn)",), complex_values=True)


def test_wrong_frequency_fails():
    with pytest.raises(model_blocks.BlockError):
        model_blocks.single_point(os.path.join(CASES, "model_blocks_ac.dat"), ("i(vholdp)",), 10e3)


def test_missing_run_output_fails(tmp_path):
    with pytest.raises(model_blocks.BlockError):
        model_blocks.integrator_parameters(str(tmp_path), 1)


def test_missing_environment_fails():
    with pytest.raises(model_blocks.BlockError):
        model_blocks.corner_settings({"SIGNOFF_CORNER": "tt"})


# parameter file

def test_merge_keeps_the_other_keys(tmp_path):
    path = tmp_path / "parameters.json"
    passive = {"nodes": ["x1"], "c": [[1e-12]]}
    path.write_text(json.dumps({"corner": "tt", "detector_cin": 44e-15, "passive": passive}))
    model_blocks.merge_parameters(str(path), settings(), parts())
    content = json.loads(path.read_text())
    assert content["detector_cin"] == 44e-15
    assert content["passive"] == passive
    assert content["integrator"]["vod"] == [1.0, 2.0]
    assert content["buffer"]["gain"] == [1.0, 2.0]
    assert content["vdd"] == 1.8


def test_merge_into_a_new_file(tmp_path):
    path = tmp_path / "new" / "parameters.json"
    model_blocks.merge_parameters(str(path), settings(), parts())
    assert json.loads(path.read_text())["corner"] == "tt"


def test_merge_refuses_another_corner(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps({"corner": "fast"}))
    with pytest.raises(model_blocks.BlockError):
        model_blocks.merge_parameters(str(path), settings(), parts())


def test_merge_refuses_garbled_json(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"corner": "tt",')
    with pytest.raises(model_blocks.BlockError):
        model_blocks.merge_parameters(str(path), settings(), parts())


def test_merge_refuses_nan(tmp_path):
    values = parts()
    values["integrator"]["vn2"] = [1.0, float("nan")]
    with pytest.raises(model_blocks.BlockError):
        model_blocks.merge_parameters(str(tmp_path / "parameters.json"), settings(), values)
    assert not (tmp_path / "parameters.json").exists()


# decks

@pytest.mark.parametrize("make", [model_blocks.ac_deck, model_blocks.sweep_deck, model_blocks.noise_deck,
                                  model_blocks.buffer_deck])
def test_decks_run_the_lvt_integrator(make):
    text = make("header.spice", model_blocks.CURRENTS[:2])
    assert "integrator_lvt.spice" in text
    instances = [line for line in text.splitlines() if line.startswith("x") and line.split()[-1].startswith("integrator")]
    assert instances and all(line.split()[-1] == "integrator_lvt" for line in instances)
