"""Known-answer tests of the read_cells measurements, run by ngspice on a stand-in column."""

import re
from pathlib import Path

import pytest

from spice_run import run_deck

ROOT = Path(__file__).parents[1]
STUB = ROOT / "tests/cases/read_cells/stub_column.spice"
FIGURES = ("misreads_normal", "misreads_margin", "bl_diff_mv", "bl_diff_margin_mv", "t_access_ns",
           "t_window_after_latch_ns", "t_reference_cut_first_ns", "t_wlp_fall_ns")



def project_options():
    text = (ROOT / "signoff/otp_column.toml").read_text()
    return re.search(r'^options = "([^"]*)"', text, re.M)[1]


def run_bench(tmp_path, vdd=1.2, **params):
    """Runs the bench's own stimulus and measurements against the stub; returns the printed figures."""
    deck = (ROOT / "benches/read_cells.sp").read_text()
    deck = deck.replace(".include ../cells/otp_column.spice", f".include {STUB}")
    deck = deck.replace(".include ../benches/antifuse.spice", f".include {ROOT / 'benches/antifuse.spice'}")
    # the stub has none of the inner nodes that the initial states name
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith(".ic"))
    overrides = "".join(f".param {name}={value}\n" for name, value in params.items())
    title, body = deck.split("\n", 1)
    deck = f"{title}\n.option {project_options()}\n.param vdd={vdd}\n.include {STUB}\n{overrides}" + body.replace(f".include {STUB}\n", "")
    return run_deck(tmp_path, deck)


def test_known_reads(tmp_path):
    figures, log = run_bench(tmp_path)
    assert all(name in figures for name in FIGURES), log
    assert figures["misreads_normal"] == 0 and figures["misreads_margin"] == 0
    # differentials before the strobe, not the kicked-back levels after it
    assert figures["bl_diff_mv"] == pytest.approx(30, abs=0.5)
    assert figures["bl_diff_margin_mv"] == pytest.approx(50, abs=0.5)
    # rd crosses vdd/2 0.1 ns into its edge; dout 10.05 ns after the read starts
    assert figures["t_access_ns"] == pytest.approx(9.95, abs=0.1)
    # the reference select falls first, 2.5 ns after dout and 0.5 ns before the cell
    assert figures["t_window_after_latch_ns"] == pytest.approx(2.5, abs=0.05)
    assert figures["t_reference_cut_first_ns"] == pytest.approx(0.5, abs=0.05)
    # row 1's word line is the slower, 35 ns plus half its 0.5 ns edge
    assert figures["t_wlp_fall_ns"] == pytest.approx(35.25, abs=0.1)


@pytest.mark.parametrize("row0, row1, slowest", [("60n", "10n", 60.25), ("10n", "60n", 60.25)])
def test_slowest_word_line_in_both_orders(tmp_path, row0, row1, slowest):
    figures, log = run_bench(tmp_path, wlp_fall_1=row0, wlp_fall_2=row1)
    assert figures["t_wlp_fall_ns"] == pytest.approx(slowest, abs=0.1), log


def test_late_fall_within_the_limit_is_measured(tmp_path):
    # the run goes on after the fourth read until both word lines are down, up to 100 ns after row 1's deselect
    figures, log = run_bench(tmp_path, wlp_fall_2="95n")
    assert figures["t_wlp_fall_ns"] == pytest.approx(95.25, abs=0.1), log


@pytest.mark.parametrize("row, after_row", [("wlp_fall_1", 958), ("wlp_fall_2", 922)])
def test_word_line_that_never_falls_fails_the_row(tmp_path, row, after_row):
    # either row's word line still high at the end reads as falling at 1 us, above the 100 ns limit
    figures, log = run_bench(tmp_path, **{row: "500n"})
    assert figures["t_wlp_fall_ns"] == pytest.approx(after_row, abs=0.1), log


def test_wrong_data_counts_per_range(tmp_path):
    figures, log = run_bench(tmp_path, data_2=1, data_3=0, data_4=1)
    assert figures["misreads_normal"] == 1, log
    assert figures["misreads_margin"] == 2


@pytest.mark.parametrize("read", [1, 4])
def test_worst_window_is_taken_from_any_read(tmp_path, read):
    figures, log = run_bench(tmp_path, **{f"cell_off_{read}": "11n", f"reference_off_{read}": "11.4n"})
    assert figures["t_window_after_latch_ns"] == pytest.approx(1.0, abs=0.05), log
    # here the cell is cut first, by 0.4 ns, which the other reads do not beat
    assert figures["t_reference_cut_first_ns"] == pytest.approx(0.5, abs=0.05)


@pytest.mark.parametrize("read", [2, 3])
def test_slowest_access_is_taken_from_any_read(tmp_path, read):
    figures, log = run_bench(tmp_path, **{f"latch_{read}": "16n", f"cell_off_{read}": "19n", f"reference_off_{read}": "19n"})
    assert figures["t_access_ns"] == pytest.approx(15.95, abs=0.1), log
    assert figures["t_window_after_latch_ns"] == pytest.approx(2.5, abs=0.05)


@pytest.mark.parametrize("blank, programmed", [(-10e-3, 40e-3), (-45e-3, 20e-3)])
def test_smaller_normal_differential_in_both_orders(tmp_path, blank, programmed):
    figures, log = run_bench(tmp_path, diff_1=programmed, diff_2=blank)
    assert figures["bl_diff_mv"] == pytest.approx(1e3 * min(-blank, programmed), abs=0.5), log


def test_sign_of_a_wrong_differential_shows(tmp_path):
    # a blank cell reading above the reference gives a negative figure, not its magnitude
    figures, log = run_bench(tmp_path, diff_2=10e-3)
    assert figures["bl_diff_mv"] == pytest.approx(-10, abs=0.5), log


def test_missing_window_edge_fails(tmp_path):
    # a selected wl that never falls leaves the window figure unmeasured, so ngspice reports an error
    figures, log = run_bench(tmp_path, cell_off_3="400n")
    assert "t_window_after_latch_ns" not in figures or "Error" in log
    assert re.search(r"cell_off3.*(out of interval|failed)|Error.*cell_off3", log, re.I | re.S), log
