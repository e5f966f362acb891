"""Known-answer tests of the wlb_boost_level measurement, run by ngspice on stand-in cells."""

import re
from pathlib import Path

import pytest

from spice_run import bench_deck, run_deck

ROOT = Path(__file__).parents[1]
STUB = ROOT / "tests/cases/wlb_boost_level/stub_cells.spice"


def run_bench(tmp_path, stub=STUB, **params):
    deck = bench_deck("wlb_boost_level.sp", [(".include ../cells/wlb_boost.spice", f".include {stub}")], params)
    return run_deck(tmp_path, deck, timeout=60)


def test_known_boost(tmp_path):
    figures, log = run_bench(tmp_path)
    assert figures["wlb_idle_v"] == pytest.approx(1.2, rel=1e-3), log
    assert figures["wlb_sense_v"] == pytest.approx(2.16, rel=1e-3)
    assert figures["wlb_peak_v"] == pytest.approx(2.16, rel=1e-3)
    assert figures["wlb_boost_ratio"] == pytest.approx(1.8, rel=1e-3)
    assert figures["boost_to_wlb_ns"] == pytest.approx(1.0, abs=0.05)


def test_other_gain_and_delay(tmp_path):
    figures, log = run_bench(tmp_path, gain=0.6, delay_ns=2)
    assert figures["wlb_boost_ratio"] == pytest.approx(1.6, rel=1e-3), log
    assert figures["boost_to_wlb_ns"] == pytest.approx(2.0, abs=0.05)


def test_level_is_read_at_the_strobe_not_at_the_peak(tmp_path):
    # wlb rises 8.5 ns after boost, after its level is read
    figures, log = run_bench(tmp_path, delay_ns=8.5)
    assert figures["wlb_boost_ratio"] == pytest.approx(1.0, rel=1e-3), log
    assert figures["wlb_peak_v"] == pytest.approx(2.16, rel=1e-3)
    assert figures["boost_to_wlb_ns"] == pytest.approx(8.5, abs=0.05)


def test_boost_that_never_reaches_its_level_leaves_no_figure(tmp_path):
    figures, log = run_bench(tmp_path, gain=0.3)
    assert "wlb_boost_ratio" not in figures, log


def test_missing_boost_cell_fails(tmp_path):
    stub = tmp_path / "no_boost.spice"
    stub.write_text(STUB.read_text().split("* The line halves")[0])
    figures, log = run_bench(tmp_path, stub=stub)
    assert "wlb_boost_ratio" not in figures, log
    assert re.search(r"wlb_boost|error", log, re.I), log
