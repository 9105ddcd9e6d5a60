import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

import model_caps

CASES = os.path.join(os.path.dirname(__file__), "cases")
HEADER = os.path.join(CASES, "caps_header.spice")
CELLS = os.path.join(CASES, "caps_cells.spice")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "model_caps.py")

NODES = {"a": ("ap", "an"), "b": ("bp", "bn")}
ORDER = ["a", "b"]
RAILS = ("vss", "vdd")


def synthetic(folder, cells=CELLS, nodes=NODES):
    return model_caps.passive(HEADER, cells, str(folder), nodes, ORDER, RAILS, name="core")


def garbled(tmp_path, old, new):
    with open(CELLS) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / "cells.spice"
    path.write_text(text.replace(old, new))
    return str(path)


def test_matrix_of_a_known_network(tmp_path):
    matrix, transistors = synthetic(tmp_path)
    assert transistors == 1

    # a: 50 fF mim, 20 fF to an counted twice, 30 + 5 fF to b, 60 in series with 60 fF to vss
    assert matrix[0, 0] == pytest.approx(155e-15, rel=1e-4)
    # b: 40 fF to vss, 10 fF to vdd, 10 fF to bn counted twice, 30 + 5 fF to a
    assert matrix[1, 1] == pytest.approx(105e-15, rel=1e-4)
    # same polarity 30 fF less the opposite 5 fF
    assert matrix[0, 1] == pytest.approx(-25e-15, rel=1e-4)
    assert matrix[1, 0] == pytest.approx(-25e-15, rel=1e-4)


def test_missing_node_fails(tmp_path):
    nodes = dict(NODES, b=("bp", "bx"))
    with pytest.raises(model_caps.CapsError, match="bx"):
        synthetic(tmp_path, nodes=nodes)


@pytest.mark.parametrize("old, new", [
    ("Cw3 ap bn 5f", "Cw3 ap bn"),
    ("Cw3 ap bn 5f", "Cw3 ap bn 5x-15"),
    ("X1 an vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5", "X1 an vss sky130_fd_pr__cap_mim_m3_1 l=5 w="),
    ("X2 ap bp vss vss sky130_fd_pr__nfet_01v8", "X2 ap bp vss sky130_fd_pr__nfet_01v8"),
    ("Cw5 bp vss 40f", "R5 bp vss 40k"),
    (".ends core", ""),
])
def test_garbled_line_fails(tmp_path, old, new):
    with pytest.raises(model_caps.CapsError):
        synthetic(tmp_path, cells=garbled(tmp_path, old, new))


def test_failed_run_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no mim model\n.param vdd=1.8\n")
    with pytest.raises(model_caps.CapsError):
        model_caps.passive(str(header), CELLS, str(tmp_path), NODES, ORDER, RAILS, name="core")


def test_missing_cells_file_exits_nonzero(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=HEADER, SIGNOFF_NETLIST=str(tmp_path / "none.spice"),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "parameters.json"), "--code", "13",
                             "--level", "0.95"], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "none.spice" in result.stderr
    assert not (tmp_path / "parameters.json").exists()


def test_merge_keeps_other_keys(tmp_path):
    path = tmp_path / "parameters.json"
    integrator = {"iu": [1e-6, 2e-6], "gu": [1e-5, 2e-5]}
    path.write_text(json.dumps({"corner": "tt", "integrator": integrator, "detector_cin": 1.0}))
    matrix = np.eye(len(model_caps.ORDER)) * 5e-12
    model_caps.write_parameters(str(path), matrix, 40e-15, "tt", 1.8, 27.0)

    parameters = json.loads(path.read_text())
    assert parameters["integrator"] == integrator
    assert parameters["detector_cin"] == 40e-15
    assert parameters["passive"]["nodes"] == model_caps.ORDER
    assert parameters["passive"]["c"][2][2] == 5e-12
    assert parameters["vdd"] == 1.8


def test_merge_refuses_another_corner(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps({"corner": "fast"}))
    matrix = np.eye(len(model_caps.ORDER)) * 5e-12
    with pytest.raises(model_caps.CapsError):
        model_caps.write_parameters(str(path), matrix, 40e-15, "tt")


@pytest.mark.parametrize("detector_cin, entry", [(math.nan, 1e-12), (40e-15, math.nan)])
def test_nan_is_refused(tmp_path, detector_cin, entry):
    matrix = np.eye(len(model_caps.ORDER)) * 5e-12
    matrix[0, 1] = entry
    with pytest.raises(model_caps.CapsError):
        model_caps.write_parameters(str(tmp_path / "parameters.json"), matrix, detector_cin)
    assert not (tmp_path / "parameters.json").exists()


def test_nan_in_simulator_output_fails(tmp_path):
    path = tmp_path / "detector.txt"
    path.write_text(" 2.0e6 1e-9 nan 2.0e6 -1e-9 2e-7\n")
    with pytest.raises(model_caps.CapsError):
        model_caps.read_currents(str(path), 2)


def _core_body(swap=False):
    nvt = "sky130_fd_pr__nfet_05v0_nvt"
    lvt = "sky130_fd_pr__nfet_01v8_lvt"
    lines = []
    for side, other in (("p", "n"), ("n", "p")):
        follower = f"vdd a{side} out{side}" if not swap else f"out{side} a{side} vdd"
        lines += [f"X1{side} {follower} vss {nvt} w=10 l=2",
                  f"X2{side} twin{side} hp{side} vdd vss {nvt} w=10 l=2",
                  f"X3{side} b{side} a{other} s1 vss {lvt} w=0.72 l=7",
                  f"X4{side} a{side} a{side} s2 vss {lvt} w=0.72 l=7",
                  f"X5{side} a{side} a{other} vss vss {lvt} w=0.42 l=12",
                  f"X6{side} c{side} hp{other} s3 vss {lvt} w=0.72 l=7",
                  f"X7{side} d{side} a{side} sky130_fd_pr__cap_mim_m3_1 w=5 l=5",
                  f"X8{side} e{side} d{other} s4 vss {lvt} w=0.72 l=7",
                  f"X9{side} d{side} in{other} s5 vss {lvt} w=0.72 l=7",
                  f"X10{side} d{side} in{other} s5 vss {lvt} w=0.72 l=14"]
    for index, net in enumerate(("s1", "s2", "s3", "s4", "s5")):
        lines.append(f"X9{index} {net} vctl vss vss sky130_fd_pr__nfet_01v8 w=40 l=4")
    return lines


def test_nodes_found_from_devices_with_either_drain_order():
    for swap in (False, True):
        nodes = model_caps.find_nodes(_core_body(swap))
        assert nodes["x2"] == ("ap", "an")
        assert nodes["y2"] == ("bp", "bn")
        assert nodes["yr"] == ("cp", "cn")
        assert nodes["x1"] == ("dp", "dn")
        assert nodes["y1"] == ("ep", "en")
        assert nodes["twin"] == ("twinp", "twinn")


def test_a_node_found_twice_fails():
    body = _core_body() + ["X99 zz an s1 vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7"]
    with pytest.raises(model_caps.CapsError):
        model_caps.find_nodes(body)


# banks

INVERTER = ["X{name}n {out} {inp} vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
            "X{name}p {out} {inp} vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15"]


def inverter(name, inp, out):
    return [line.format(name=name, inp=inp, out=out) for line in INVERTER]


# a node bank group and a coupling half on code line b0, buffered twice as in the core
BANK = (inverter("buf1", "b0", "mid") + inverter("buf2", "mid", "r0") + inverter("inv", "r0", "nbit") + [
    "Xunit ap plate sky130_fd_pr__cap_mim_m3_1 w=5 l=5",
    "Xswitch plate r0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15",
    "Xcouple ap forward sky130_fd_pr__cap_mim_m3_1 w=3 l=3",
    "Xpass forward nbit bp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35",
    "Xpassn forward r0 bp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
    "Xhold forward r0 ap vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35",
    "Cwire r0 ap 1f",
])


def test_levels_follow_the_buffers():
    parsed = model_caps.parse_devices(BANK)
    for code in (0, 1):
        levels = model_caps.logic_levels(parsed, model_caps.code_levels(code))
        assert (levels["mid"], levels["r0"], levels["nbit"]) == (1 - code, code, 1 - code)
        assert "plate" not in levels and "forward" not in levels


def test_switches_kept_with_their_gates_on_the_rails():
    kept, nets, dropped = model_caps.passive_elements(BANK, model_caps.code_levels(1))
    text = "\n".join(kept)
    assert "Xswitch plate vdd vss vss" in text
    assert "Xpass forward vss bp vdd" in text
    assert "Xpassn forward vdd bp vss" in text
    assert "Xhold forward vdd ap vdd" in text
    assert "Xunit ap plate" in text and "Xcouple ap forward" in text
    assert "Cwire vdd ap 1f" in text
    assert dropped == 6

    kept, nets, dropped = model_caps.passive_elements(BANK, model_caps.code_levels(0))
    text = "\n".join(kept)
    assert "Xswitch plate vss vss vss" in text
    assert "Xpass forward vdd bp vdd" in text
    assert "Xhold forward vss ap vdd" in text
    assert "Cwire vss ap 1f" in text


@pytest.mark.parametrize("code", [-1, 32])
def test_code_out_of_range_fails(code):
    with pytest.raises(model_caps.CapsError):
        model_caps.code_levels(code)
