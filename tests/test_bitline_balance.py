"""Known-answer tests of the bitline_balance measurement, run by ngspice on stand-in cells."""

import re
from pathlib import Path

import pytest

from spice_run import bench_deck, run_deck

ROOT = Path(__file__).parents[1]
STUB = ROOT / "tests/cases/bitline_balance/stub_cells.spice"


def run_bench(tmp_path, stub=STUB, **params):
    deck = bench_deck("bitline_balance.sp", [(".include ../cells/bitcell.spice", f".include {stub}"), (".include ../cells/dummy_bitline.spice\n", "")], params)
    return run_deck(tmp_path, deck, timeout=60)


def test_equal_cells(tmp_path):
    # 0.2 V across 1 GOhm: 0.2 nA in each of the sixteen bitcells and the fourteen dummies
    figures, log = run_bench(tmp_path)
    assert figures["bitcell_leak_na"] == pytest.approx(0.2, rel=1e-3), log
    assert figures["dummy_leak_na"] == pytest.approx(0.2, rel=1e-3)
    assert figures["dummy_leak_ratio"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("bitcell_r, dummy_r, ratio", [("1e9", "2e9", 0.5), ("2e9", "1e9", 2.0)])
def test_unequal_cells_in_both_orders(tmp_path, bitcell_r, dummy_r, ratio):
    figures, log = run_bench(tmp_path, bitcell_r=bitcell_r, dummy_r=dummy_r)
    assert figures["dummy_leak_ratio"] == pytest.approx(ratio, rel=1e-3), log


def test_missing_dummy_bitline_fails(tmp_path):
    stub = tmp_path / "no_dummy.spice"
    stub.write_text(STUB.read_text().split(".subckt dummy_bitline")[0])
    figures, log = run_bench(tmp_path, stub=stub)
    assert "dummy_leak_ratio" not in figures, log
    assert re.search(r"dummy_bitline|error", log, re.I), log
