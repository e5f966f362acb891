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


# blank-margin loads
# 50 mV over 2.5 uA is 20 kOhm and 100 mV over 4.7619 uA is 21 kOhm.
BLANK_POINTS = [(50.0, 2.5), (100.0, 100 / 21)]


@pytest.mark.parametrize("points", [BLANK_POINTS, BLANK_POINTS[::-1]])
def test_load_at_known_answer_both_orders(points):
    assert model_bench.load_at(75.0, points) == pytest.approx(20.5e3, rel=1e-9)
    assert model_bench.load_at(50.0, points) == pytest.approx(20e3, rel=1e-9)
    assert model_bench.load_at(110.0, points) == pytest.approx(21.2e3, rel=1e-9)


@pytest.mark.parametrize("points", [[(50.0, 2.5), (50.0, 2.4)], [(50.0, 0.0), (100.0, 4.0)],
                                    [(-50.0, 2.5), (100.0, 4.0)], [(50.0, float("nan")), (100.0, 4.0)]])
def test_load_at_unusable_points_fail(points):
    with pytest.raises(model_bench.BenchError):
        model_bench.load_at(75.0, points)


def test_blank_center_is_the_fuse_at_rbl_level():
    # bl at 82 mV on 20.64 kOhm needs 3.973 uA, which 1 V gives through 251.7 kOhm, less 5 kOhm of path
    center_ohm = model_bench.blank_center_ohm(82.0, BLANK_POINTS, 1.0, 5e3)
    assert center_ohm == pytest.approx(1e6 * 20.64 / 82.0 - 5e3, rel=1e-9)


@pytest.mark.parametrize("offset_mv, load_ohm", [(-20.0, 20e3), (20.0, 20.8e3)])
def test_blank_parameters_known_answer(offset_mv, load_ohm):
    # rbl at 70 mV on 10 uA is 7 kOhm; bl's load is read at 70 mV plus the offset
    found = model_bench.blank_parameters(10.0, 70.0, BLANK_POINTS, offset_mv)
    assert found["blank_load_ohm"] == pytest.approx(load_ohm, rel=1e-9)
    assert found["blank_load_ratio"] == pytest.approx(load_ohm / 7e3, rel=1e-9)
    assert found["blank_reference_ua"] == 10.0
    assert found["blank_offset_mv"] == offset_mv


@pytest.mark.parametrize("reference_ua, rbl_mv", [(0.0, 70.0), (10.0, 0.0), (-10.0, 70.0), (float("nan"), 70.0)])
def test_blank_parameters_unusable_reference_fails(reference_ua, rbl_mv):
    with pytest.raises(model_bench.BenchError):
        model_bench.blank_parameters(reference_ua, rbl_mv, BLANK_POINTS, -20.0)


# blank-margin runs on canned output
@pytest.fixture
def canned(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / f"{name.lower()}.spice"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    def answer(text):
        monkeypatch.setattr(model_bench, "ngspice", lambda folder, path: text)
    return answer


TRIP_OUTPUT = ("transistor_blank_margin_trip_kohm = 361.6\nblank_sense_ns = 21.94\nblank_access_ns = 23.79\n"
               "tail_v = 0.3715\nread_one = {one}\nread_zero = {zero}\n")


def test_blank_margin_trip_reads_its_figures(tmp_path, canned):
    canned(TRIP_OUTPUT.format(one=1, zero=1))
    found = model_bench.blank_margin_trip(tmp_path)
    assert found["transistor_blank_margin_trip_kohm"] == 361.6
    assert found["tail_v"] == 0.3715


@pytest.mark.parametrize("one, zero", [(1, 0), (0, 1)])
def test_blank_margin_trip_outside_bracket_fails(tmp_path, canned, one, zero):
    canned(TRIP_OUTPUT.format(one=one, zero=zero))
    with pytest.raises(model_bench.BenchError, match="bracket"):
        model_bench.blank_margin_trip(tmp_path)


def test_blank_margin_trip_missing_tail_fails(tmp_path, canned):
    canned(TRIP_OUTPUT.format(one=1, zero=1).replace("tail_v = 0.3715\n", ""))
    with pytest.raises(model_bench.BenchError, match="tail_v"):
        model_bench.blank_margin_trip(tmp_path)


def test_blank_offset_reads_its_figure(tmp_path, canned):
    canned("blank_offset_mv = -17.47\nread_one = 1\nread_zero = 1\n")
    assert model_bench.blank_offset(tmp_path, 280e3, 0.37) == -17.47
    deck = (tmp_path / "blank_offset.sp").read_text()
    assert ".param fuse_low=140000" in deck and ".param fuse_high=560000" in deck
    assert ".param tail=0.37" in deck


@pytest.mark.parametrize("one, zero", [(1, 0), (0, 1)])
def test_blank_offset_at_end_of_search_fails(tmp_path, canned, one, zero):
    canned(f"blank_offset_mv = -17.47\nread_one = {one}\nread_zero = {zero}\n")
    with pytest.raises(model_bench.BenchError, match="outside"):
        model_bench.blank_offset(tmp_path, 280e3, 0.37)


@pytest.mark.parametrize("center_ohm", [0.0, -280e3, float("nan")])
def test_blank_offset_needs_a_positive_center(tmp_path, canned, center_ohm):
    canned("blank_offset_mv = -17.47\nread_one = 1\nread_zero = 1\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.blank_offset(tmp_path, center_ohm, 0.37)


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


def test_model_blank_margin_trip_known_answer(tmp_path):
    trips = run_model(tmp_path, (CASES / "known.params").read_text())
    # 10 uA over the ratio of 2.5 is 4 uA, so 1 V / 4 uA - 5 kOhm
    assert trips["model_blank_margin_trip_kohm"] == pytest.approx(245.0, rel=1e-3)


def test_model_blank_offset_toward_one_moves_trip_up(tmp_path):
    text = (CASES / "known.params").read_text().replace("blank_offset_mv 0", "blank_offset_mv -20")
    trips = run_model(tmp_path, text)
    # 20 mV below rbl over 20 kOhm of bl load is 1 uA less: 1 V / 3 uA - 5 kOhm
    assert trips["model_blank_margin_trip_kohm"] == pytest.approx(1e3 / 3 - 5.0, rel=1e-3)
    assert trips["model_margin_trip_kohm"] == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize("name", ["blank_load_ratio", "blank_offset_mv", "blank_access_ns"])
def test_model_missing_blank_parameter_fails(tmp_path, name):
    text = "\n".join(line for line in (CASES / "known.params").read_text().splitlines()
                     if not line.startswith(name))
    with pytest.raises(model_bench.BenchError, match=name):
        run_model(tmp_path, text)


def test_model_garbled_blank_parameter_fails(tmp_path):
    text = (CASES / "known.params").read_text().replace("blank_load_ohm 20000", "blank_load_ohm twenty")
    with pytest.raises(model_bench.BenchError, match="blank_load_ohm"):
        run_model(tmp_path, text)


def test_model_missing_parameter_fails(tmp_path):
    text = "\n".join(line for line in (CASES / "known.params").read_text().splitlines()
                     if not line.startswith("margin_reference_ua"))
    with pytest.raises(model_bench.BenchError, match="margin_reference_ua"):
        run_model(tmp_path, text)


def test_model_garbled_parameter_fails(tmp_path):
    text = (CASES / "known.params").read_text().replace("margin_path_ohm 5000", "margin_path_ohm five")
    with pytest.raises(model_bench.BenchError, match="margin_path_ohm"):
        run_model(tmp_path, text)
