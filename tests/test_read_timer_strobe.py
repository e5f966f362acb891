"""Known-answer tests of the read timer's strobe measurements, run by ngspice on a stand-in timer."""

from pathlib import Path

import pytest

from spice_run import run_deck

ROOT = Path(__file__).parents[1]
STUB = ROOT / "tests/cases/read_timer/stub_timer.spice"


def run_bench(tmp_path, stub_text=None):
    stub = STUB
    if stub_text is not None:
        stub = tmp_path / "stub.spice"
        stub.write_text(stub_text)
    title, body = (ROOT / "benches/read_timer_strobe.sp").read_text().split("\n", 1)
    return run_deck(tmp_path, f"{title}\n.param vdd=1.2\n.include {stub}\n{body}")


def test_known_delays(tmp_path):
    figures, log = run_bench(tmp_path)
    assert figures["rd_to_sae_ns"] == pytest.approx(8.0, abs=0.01), log
    assert figures["rd_to_sae_margin_ns"] == pytest.approx(9.0, abs=0.01)
    assert figures["rd_to_sae_blank_ns"] == pytest.approx(20.0, abs=0.01)
    assert figures["window_after_sae_ns"] == pytest.approx(4.0, abs=0.01)
    assert figures["window_after_sae_margin_ns"] == pytest.approx(5.0, abs=0.01)
    assert figures["window_after_sae_blank_ns"] == pytest.approx(6.0, abs=0.01)
    assert figures["rd_to_wl_on_ns"] == pytest.approx(0.3, abs=0.01)
    assert figures["rd_to_wl_on_margin_ns"] == pytest.approx(0.4, abs=0.01)
    assert figures["rd_to_wl_on_blank_ns"] == pytest.approx(0.5, abs=0.01)
    assert figures["rd_to_read_ns"] == pytest.approx(0.2, abs=0.01)
    # dly ramps 0.1 V/ns from 2 ns, so it reads 0.81 V at the first strobe; end ramps from 10 ns
    assert figures["dly_at_sae_v"] == pytest.approx(0.81, abs=0.005)
    assert figures["end_at_close_v"] == pytest.approx(0.41, abs=0.005)


def test_missing_strobe_fails(tmp_path):
    # no strobe in the blank-margin read: its figures must not be printed
    text = STUB.read_text().replace("\n+ 80.0n 0 80.2n {vdd})", ")")
    figures, log = run_bench(tmp_path, text)
    assert "rd_to_sae_blank_ns" not in figures, log
    assert "window_after_sae_blank_ns" not in figures
