"""Tests of the datasheet plot script's reading of a sign-off output folder."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plots  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def output_folder(tmp_path, lines, runs=()):
    spec = tmp_path / "otp_column" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    for bench, where in runs:
        folder = spec / bench / where
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text("* run at tt, 1.2 V, 27 C\n")
        (folder / "cells.spice").write_text("")
    return tmp_path


# values
def test_row_values_known_answer(tmp_path):
    output = output_folder(tmp_path, ["trip_margin,tt,10.0754,kOhm,schematic",
                                      "trip_normal,tt,95.7168,kOhm,schematic",
                                      "trip_margin,ss_cold,10.863,kOhm,schematic"])
    rows, path = plots.values(output)
    assert plots.row_values(rows, "trip_margin", path) == [("tt", 10.0754), ("ss_cold", 10.863)]


def test_row_values_garbled_fails(tmp_path):
    output = output_folder(tmp_path, ["trip_margin,tt,ten,kOhm,schematic"])
    rows, path = plots.values(output)
    with pytest.raises(plots.PlotError, match="no number"):
        plots.row_values(rows, "trip_margin", path)


def test_row_values_missing_row_fails(tmp_path):
    output = output_folder(tmp_path, ["trip_normal,tt,95.7,kOhm,schematic"])
    rows, path = plots.values(output)
    with pytest.raises(plots.PlotError, match="trip_margin"):
        plots.row_values(rows, "trip_margin", path)


def test_missing_values_file_fails(tmp_path):
    (tmp_path / "otp_column" / "spec").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="values.csv"):
        plots.values(tmp_path)


# worst pulse case, in both orders
@pytest.mark.parametrize("first, second", [(0.088, 0.050), (0.050, 0.088)])
def test_pulse_folder_takes_largest_current(tmp_path, first, second):
    lines = [f"pulse_cell_current,ss_cold vdd=0.7,{first},uA,schematic",
             f"pulse_cell_current,ff_hot vdd=0.33,{second},uA,schematic"]
    runs = [("pulse", "ss_cold_vdd_0.7"), ("pulse", "ff_hot_vdd_0.33")]
    folder = plots.pulse_folder(output_folder(tmp_path, lines, runs))
    assert folder.name == ("ss_cold_vdd_0.7" if first > second else "ff_hot_vdd_0.33")


def test_pulse_folder_without_held_vdd_fails(tmp_path):
    output = output_folder(tmp_path, ["pulse_cell_current,ss_cold,0.088,uA,schematic"])
    with pytest.raises(plots.PlotError, match="held vdd"):
        plots.pulse_folder(output)


def test_pulse_folder_missing_run_fails(tmp_path):
    output = output_folder(tmp_path, ["pulse_cell_current,ss_cold vdd=0.7,0.088,uA,schematic"])
    with pytest.raises(plots.PlotError, match="run folder"):
        plots.pulse_folder(output)


# waveform files
def test_read_waves_known_answer(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(a) v(b)\n" + "".join(f"{i}e-9 {i * 0.1} {-i}\n" for i in range(12)))
    waves = plots.read_waves(path, ["v(a)", "v(b)"])
    assert waves["time"][3] == pytest.approx(3e-9)
    assert waves["v(a)"][5] == pytest.approx(0.5)
    assert waves["v(b)"][11] == pytest.approx(-11.0)


def test_read_waves_wrong_columns_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(b) v(a)\n" + "0 0 0\n" * 12)
    with pytest.raises(plots.PlotError, match="do not match"):
        plots.read_waves(path, ["v(a)", "v(b)"])


def test_read_waves_short_line_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(a)\n" + "0 0\n" * 11 + "1e-9\n")
    with pytest.raises(plots.PlotError, match="fields"):
        plots.read_waves(path, ["v(a)"])
