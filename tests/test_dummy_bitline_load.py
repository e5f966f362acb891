"""Known-answer tests of the dummy_bitline_load measurement, run by ngspice on stand-in cells."""

import re
from pathlib import Path

import pytest

from spice_run import bench_deck, run_deck

ROOT = Path(__file__).parents[1]
STUB = ROOT / "tests/cases/dummy_bitline_load/stub_cells.spice"


def run_bench(tmp_path, stub=STUB, **params):
    deck = bench_deck("dummy_bitline_load.sp", [(".include ../cells/bitcell.spice", f".include {stub}"), (".include ../cells/dummy_bitline.spice\n", "")], params)
    return run_deck(tmp_path, deck, timeout=60)


def test_equal_cells(tmp_path):
    # fourteen cells of 2 fF on each bitline
    figures, log = run_bench(tmp_path)
    assert figures["bl_cap_ff"] == pytest.approx(28.0, rel=1e-3), log
    assert figures["rbl_cap_ff"] == pytest.approx(28.0, rel=1e-3)
    assert figures["rbl_minus_bl_ff"] == pytest.approx(0.0, abs=0.03)
    assert figures["rbl_load_ratio"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("bitcell_c, dummy_c, ratio", [("2f", "4f", 2.0), ("4f", "2f", 0.5)])
def test_unequal_cells_in_both_orders(tmp_path, bitcell_c, dummy_c, ratio):
    figures, log = run_bench(tmp_path, bitcell_c=bitcell_c, dummy_c=dummy_c)
    assert figures["rbl_load_ratio"] == pytest.approx(ratio, rel=1e-3), log


def test_missing_dummy_bitline_fails(tmp_path):
    stub = tmp_path / "no_dummy.spice"
    stub.write_text(STUB.read_text().split(".subckt dummy_bitline")[0])
    figures, log = run_bench(tmp_path, stub=stub)
    assert "rbl_load_ratio" not in figures, log
    assert re.search(r"dummy_bitline|error", log, re.I), log
