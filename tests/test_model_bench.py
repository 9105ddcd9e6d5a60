import pytest

import measure
import model_bench


def test_error_is_a_magnitude_of_either_sign():
    assert model_bench.bw_error_pct(420.0, 400.0) == pytest.approx(5.0)
    assert model_bench.bw_error_pct(380.0, 400.0) == pytest.approx(5.0)
    assert model_bench.bw_error_pct(400.0, 420.0) == pytest.approx(100.0 * 20.0 / 420.0)


def test_error_against_the_transistors_not_the_model():
    assert model_bench.bw_error_pct(800.0, 400.0) == pytest.approx(100.0)
    assert model_bench.bw_error_pct(400.0, 800.0) == pytest.approx(50.0)


def test_bandwidths_must_be_positive():
    with pytest.raises(measure.MeasureError):
        model_bench.bw_error_pct(400.0, 0.0)
    with pytest.raises(measure.MeasureError):
        model_bench.bw_error_pct(-1.0, 400.0)


def test_figures_read_name_value_lines_only():
    text = "note: vctl 0.5 V\nbw_khz = 414.6\nvtune_v = 0.93\ncentre_mhz = nan?\nbw_khz_extra 5\n"
    found = model_bench.figures(text)
    assert found == {"bw_khz": 414.6, "vtune_v": 0.93}


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(measure.MeasureError):
        model_bench.main()


# transistor lock

def lock_deck(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core_lvt a b\n.ends core_lvt\n.subckt pdet a b\n.ends pdet\n")
    return model_bench.lock_deck(str(tmp_path / "header.spice"), str(netlist)).splitlines()


def test_lock_deck_takes_the_cells_from_the_netlist(tmp_path):
    deck = lock_deck(tmp_path)
    assert deck[0].startswith("hadvane ac")
    assert deck[1] == f".include {tmp_path / 'header.spice'}"
    assert deck[2] == f".include {tmp_path / 'cells.spice'}"
    subckts = [line.split()[1] for line in deck if line.lower().startswith(".subckt")]
    assert "core_lvt" not in subckts
    for name in ("hadvane_lvt", "hadvane_lvt_open", "vtoi_lvt", "ovref", "inputs_lvt", "filter_lvt"):
        assert subckts.count(name) == 1
    assert not any(line.lower().startswith(".include") for line in deck[3:])


def test_lock_deck_keeps_the_code_and_common_mode_prints(tmp_path):
    deck = lock_deck(tmp_path)
    for line in ('echo "code = $code_value"', 'echo "vcm_v = $&common_mode"'):
        assert deck.count(line) == 1
    assert deck.index('echo "vcm_v = $&common_mode"') > deck.index("op")
    assert not any("$ROOT" in line for line in deck)
    assert any(str(model_bench.ROOT / "build" / "rtl" / "bandcal_cosim.so") in line for line in deck)


def test_lock_deck_needs_the_include(tmp_path, monkeypatch):
    bench = tmp_path / "root" / "bench"
    bench.mkdir(parents=True)
    (bench / "ac.sp").write_text("title\n.include spice/hadvane.spice\n.end\n")
    monkeypatch.setattr(model_bench, "ROOT", tmp_path / "root")
    (tmp_path / "cells.spice").write_text("")
    with pytest.raises(measure.MeasureError):
        model_bench.lock_deck("header.spice", str(tmp_path / "cells.spice"))
