"""Known-answer tests of the reference_leg bench's blank-margin load measurement, on stand-in cells."""

from pathlib import Path

import pytest

from spice_run import bench_deck, run_deck

ROOT = Path(__file__).parents[1]
STUB = ROOT / "tests/cases/reference_leg/stub_cells.spice"


def run_bench(tmp_path, **params):
    replace = [(".include ../cells/wl_shifter.spice", f".include {STUB}"), (".include ../cells/bitcell.spice\n", ""),
               (".include ../benches/antifuse.spice", f".include {ROOT / 'benches/antifuse.spice'}")]
    deck = bench_deck("reference_leg.sp", replace, params)
    return run_deck(tmp_path, deck)


def test_known_blank_loads(tmp_path):
    figures, log = run_bench(tmp_path)
    assert figures["blank_load_bl_kohm"] == pytest.approx(20.0, rel=1e-3), log
    assert figures["blank_load_rbl_kohm"] == pytest.approx(7.0, rel=1e-3)
    assert figures["blank_load_ratio"] == pytest.approx(20 / 7, rel=1e-3)


def test_swapped_loads_give_the_inverse(tmp_path):
    figures, log = run_bench(tmp_path, blank_bl_load="7k", blank_rbl_load="20k")
    assert figures["blank_load_ratio"] == pytest.approx(7 / 20, rel=1e-3), log


def test_missing_rbl_load_fails_the_row(tmp_path):
    # rbl's units never switch on: its load reads as open and the ratio falls far below the 2.94 minimum
    figures, log = run_bench(tmp_path, blank_rbl_load="1e15")
    assert figures.get("blank_load_ratio", 0.0) < 1e-3, log
