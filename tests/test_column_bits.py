import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
import column_bits  # noqa: E402

CASES = Path(__file__).parent / "cases" / "column_bits"
DECK = (CASES / "deck.sp").read_text()
LOG = (CASES / "correct.log").read_text()


def set_bit(log, name, value):
    changed, count = re.subn(rf"(?m)^{name} = \d$", f"{name} = {value}", log)
    assert count == 1
    return changed


def test_all_correct():
    assert column_bits.count(DECK, LOG) == (96, 32, 2)


def test_one_data_bit_costs_two():
    # a wrong normal bit is wrong in data and in the margin word that data XOR weak rebuilds; the leaky
    # flag is judged on its own
    assert column_bits.count(DECK, set_bit(LOG, "data_a0", 0)) == (94, 32, 2)


def test_one_weak_flag_costs_two():
    assert column_bits.count(DECK, set_bit(LOG, "weak_b1", 0)) == (94, 32, 2)


@pytest.mark.parametrize("name", ["leaky_a0", "leaky_a1", "leaky_b15"])
def test_one_leaky_flag_costs_one(name):
    # a 30 kOhm cell, a blank and a 30 kOhm cell of the other pattern
    assert column_bits.count(DECK, set_bit(LOG, name, 1)) == (96, 31, 2)


def test_every_leaky_flag_wrong():
    wrong = re.sub(r"(?m)^(leaky_\w+) = 0$", r"\1 = 1", LOG)
    assert column_bits.count(DECK, wrong) == (96, 0, 2)


def test_leaky_and_weak_swapped():
    swapped = LOG.replace("leaky_", "hold_").replace("weak_", "leaky_").replace("hold_", "weak_")
    correct, leaky_correct, _ = column_bits.count(DECK, swapped)
    assert correct < 96 and leaky_correct < 32


def test_data_and_weak_swapped():
    swapped = LOG.replace("data_", "hold_").replace("weak_", "data_").replace("hold_", "weak_")
    correct, _, _ = column_bits.count(DECK, swapped)
    assert correct < 96


def test_not_done_is_counted():
    assert column_bits.count(DECK, set_bit(LOG, "done_b", 0)) == (96, 32, 1)


def test_pattern_order_does_not_matter():
    lines = LOG.strip().split("\n")
    assert column_bits.count(DECK, "\n".join(reversed(lines))) == (96, 32, 2)


def test_reading_follows_resistance():
    assert column_bits.expected(5e3) == (1, 1, 1)
    assert column_bits.expected(30e3) == (1, 0, 1)
    assert column_bits.expected(1e12) == (0, 0, 0)


@pytest.mark.parametrize("resistance", [10e3, 60e3])
def test_unspecified_cell_fails(resistance):
    with pytest.raises(column_bits.BenchError):
        column_bits.expected(resistance)


@pytest.mark.parametrize("name", ["weak_a7", "data_b4", "leaky_a7", "leaky_b0"])
def test_missing_bit_fails(name):
    with pytest.raises(column_bits.BenchError):
        column_bits.count(DECK, re.sub(rf"(?m)^{name} = \d\n", "", LOG))


def test_garbled_leaky_flag_fails():
    with pytest.raises(column_bits.BenchError):
        column_bits.count(DECK, set_bit(LOG, "leaky_b9", "x").replace("leaky_b9 = x", "leaky_b9 = 0.5"))


def test_garbled_bit_fails():
    with pytest.raises(column_bits.BenchError):
        column_bits.count(DECK, set_bit(LOG, "data_a3", "x").replace("data_a3 = x", "data_a3 = 0.6"))


def test_deck_without_fuses_fails():
    with pytest.raises(column_bits.BenchError):
        column_bits.count("title only\n", LOG)


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert column_bits.main(["column_bits.py"]) == 1


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "run.log").write_text(set_bit(LOG, "leaky_a3", 1))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert column_bits.main(["column_bits.py"]) == 0
    assert capsys.readouterr().out.split("\n")[:3] == ["bits_correct = 96", "leaky_correct = 31", "patterns_done = 2"]


def test_main_fails_on_a_missing_leaky_flag(tmp_path, monkeypatch):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "run.log").write_text(re.sub(r"(?m)^leaky_b15 = \d\n", "", LOG))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert column_bits.main(["column_bits.py"]) == 1


def test_table_marks_missing_results():
    lines = column_bits.table(DECK, re.sub(r"(?m)^data_b2 = \d\n", "", LOG))
    assert len(lines) == 33
    assert any(line.split()[:2] == ["b", "2"] and "?" in line for line in lines)


def test_table_shows_leaky_flags():
    lines = column_bits.table(DECK, set_bit(LOG, "leaky_a5", 1))
    row = next(line.split() for line in lines if line.split()[:2] == ["a", "5"])
    assert row[-2:] == ["0", "1"]
