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
