from pathlib import Path

import pytest

import merge_fingers

CASE = Path(__file__).parent / "cases" / "fingers_extracted.spice"


def merged():
    lines, before, after = merge_fingers.merge(CASE.read_text().splitlines(True))
    return [line for line in lines if line.startswith("X")], lines, before, after


def test_parallel_fingers_merge_across_drain_and_source():
    devices, _, before, after = merged()
    assert (before, after) == (7, 5)
    pair = [line for line in devices if " inp " in line]
    assert len(pair) == 1
    assert "mult=2 m=2" in pair[0]
    assert "ad=0.15" in pair[0] and "as=0.15" in pair[0]


def test_other_gates_widths_and_plate_order_stay_apart():
    devices, _, _, _ = merged()
    assert sum(" inn " in line for line in devices) == 1
    assert sum("w=0.42" in line for line in devices) == 1
    mims = [line for line in devices if "cap_mim" in line]
    assert len(mims) == 2
    assert any(line.startswith("X4 outp vss") and "mf=2 m=2" in line for line in mims)
    assert any(line.startswith("X6 vss outp") and " m=" not in line for line in mims)


def test_wiring_and_subcircuit_lines_are_kept():
    _, lines, _, _ = merged()
    assert lines[1].startswith(".subckt pair")
    assert "Cw0 outp outn 1.5e-15" in lines
    assert lines[-1] == ".ends pair"


def test_multiplied_input_is_refused():
    text = CASE.read_text().replace("w=0.42 l=12", "w=0.42 l=12 m=2")
    with pytest.raises(ValueError, match="already multiplied"):
        merge_fingers.merge(text.splitlines(True))
