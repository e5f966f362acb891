"""Tests of the model bench's measurements and of the model's trips on known parameters."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "model"))
import model_bench  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model"


# run output
def test_figures_reads_named_lines():
    text = "noise line\ncell_margin_low_ua = 91.5\n  offset_mv = -0.58  \nother = 3\n"
    assert model_bench.figures(text, ["cell_margin_low_ua", "offset_mv"]) == {
        "cell_margin_low_ua": 91.5, "offset_mv": -0.58}


def test_figures_missing_name_fails():
    with pytest.raises(model_bench.BenchError, match="offset_mv"):
        model_bench.figures("cell_margin_low_ua = 91.5\n", ["cell_margin_low_ua", "offset_mv"])


@pytest.mark.parametrize("word", ["abc", "nan", "inf", "1.2.3"])
def test_figures_garbled_value_fails(word):
    with pytest.raises(model_bench.BenchError):
        model_bench.figures(f"offset_mv = {word}\n", ["offset_mv"])


# cell path line
def test_straight_line_known_answer():
    drive_v, path_ohm = model_bench.straight_line(7e3, 1e6 * 1.2 / 10e3, 14e3, 1e6 * 1.2 / 17e3)
    assert drive_v == pytest.approx(1.2, rel=1e-9)
    assert path_ohm == pytest.approx(3e3, rel=1e-9)


def test_straight_line_swapped_points_fail():
    with pytest.raises(model_bench.BenchError):
        model_bench.straight_line(14e3, 1e6 * 1.2 / 17e3, 7e3, 1e6 * 1.2 / 10e3)


def test_straight_line_rising_current_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.straight_line(7e3, 70.0, 14e3, 120.0)


# trip error
@pytest.mark.parametrize("model, transistor, expected", [(11.0, 10.0, 10.0), (9.0, 10.0, 10.0),
                                                        (10.0, 11.0, 100 / 11), (20.0, 10.0, 100.0)])
def test_error_pct_both_orders(model, transistor, expected):
    assert model_bench.error_pct(model, transistor) == pytest.approx(expected, rel=1e-9)


def test_error_pct_needs_a_positive_trip():
    with pytest.raises(model_bench.BenchError):
        model_bench.error_pct(10.0, 0.0)


# model trips
def run_model(tmp_path, text):
    (tmp_path / "model.params").write_text(text)
    return model_bench.model_trips(tmp_path)


def test_model_trips_known_answer(tmp_path):
    trips = run_model(tmp_path, (CASES / "known.params").read_text())
    # 1 V over 5 kOhm of path: 66.67 uA at 10 kOhm and 10 uA at 95 kOhm
    assert trips["model_margin_trip_kohm"] == pytest.approx(10.0, rel=1e-3)
    assert trips["model_normal_trip_kohm"] == pytest.approx(95.0, rel=1e-3)


def test_model_offset_moves_trip_down(tmp_path):
    text = (CASES / "known.params").read_text().replace("offset_mv 0", "offset_mv 1")
    trips = run_model(tmp_path, text)
    # bl must exceed rbl by 1 mV over 1 kOhm: 67.67 uA, so 1 V / 67.67 uA - 5 kOhm
    assert trips["model_margin_trip_kohm"] == pytest.approx(1e3 / 67.6667 - 5.0, rel=1e-3)


def test_model_missing_parameter_fails(tmp_path):
    text = "\n".join(line for line in (CASES / "known.params").read_text().splitlines()
                     if not line.startswith("margin_reference_ua"))
    with pytest.raises(model_bench.BenchError, match="margin_reference_ua"):
        run_model(tmp_path, text)


def test_model_garbled_parameter_fails(tmp_path):
    text = (CASES / "known.params").read_text().replace("margin_path_ohm 5000", "margin_path_ohm five")
    with pytest.raises(model_bench.BenchError, match="margin_path_ohm"):
        run_model(tmp_path, text)
