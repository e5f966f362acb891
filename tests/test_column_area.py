import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "layout"))
import column_area  # noqa: E402
from column_area import NetlistError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "area"
TINY = (CASES / "tiny.spice").read_text()
GARBLED = [line for line in (CASES / "garbled.txt").read_text().split("\n") if line]
FIRST_DEVICE = "xn a b vss vss sg13_lv_nmos w=2u l=0.13u"


def parsed(text=TINY):
    return column_area.parse(text, "tiny.spice")


def test_devices_and_defaults():
    subcircuits = parsed()
    pair = subcircuits["pair"].devices
    assert [(name, model) for name, model, _ in pair] == [("xn", "sg13_lv_nmos"), ("xp", "sg13_lv_pmos")]
    assert pair[0][2] == pytest.approx({"w": 2e-6, "l": 0.13e-6, "ng": 1})
    assert pair[1][2] == pytest.approx({"w": 4e-6, "l": 0.5e-6, "ng": 2})
    assert subcircuits["leg"].devices[0][2] == pytest.approx({"w": 0.5e-6, "l": 10e-6, "b": 1})
    assert subcircuits["tiny"].wire_loads == ["cwire"]


def test_numbers():
    assert column_area.number("0.45u", "test") == pytest.approx(0.45e-6)
    assert column_area.number("1meg", "test") == pytest.approx(1e6)
    assert column_area.number("15f", "test") == pytest.approx(15e-15)
    assert column_area.number("2e-6", "test") == pytest.approx(2e-6)


def test_instances_multiply_through_levels():
    counts = column_area.block_counts(parsed(), "tiny")
    assert counts == {"half": 2, "pair": 4, "leg": 1, "inverter": 3}


DRAWN = {"pair": 6.0, "leg": 300.0, "inverter": 1.5}


def test_known_area_through_the_levels():
    rows, cells = column_area.column_area(parsed(), "tiny", DRAWN)
    assert rows == [("leg", 1, 300.0), ("pair", 4, 6.0), ("inverter", 3, 1.5)]
    assert cells == pytest.approx(300.0 + 4 * 6.0 + 3 * 1.5)


def test_largest_total_first_in_the_other_order():
    rows, cells = column_area.column_area(parsed(), "tiny", {"pair": 100.0, "leg": 30.0, "inverter": 1.5})
    assert [row[0] for row in rows] == ["pair", "leg", "inverter"]
    assert cells == pytest.approx(400.0 + 30.0 + 4.5)


def test_undrawn_leaf_cell_fails():
    with pytest.raises(NetlistError, match="inverter"):
        column_area.column_area(parsed(), "tiny", {"pair": 6.0, "leg": 300.0})


def test_cell_with_no_area_fails():
    with pytest.raises(NetlistError):
        column_area.column_area(parsed(), "tiny", dict(DRAWN, leg=0.0))


@pytest.mark.parametrize("line", GARBLED)
def test_garbled_device_line_fails(line):
    assert FIRST_DEVICE in TINY
    with pytest.raises(NetlistError):
        parsed(TINY.replace(FIRST_DEVICE, line, 1))


def test_undefined_subcircuit_fails():
    text = TINY.replace("cwire a vss 5f", "xmissing a b nokit_cell")
    with pytest.raises(NetlistError):
        column_area.column_area(parsed(text), "tiny", DRAWN)


def test_wrong_port_count_fails():
    with pytest.raises(NetlistError):
        column_area.block_counts(parsed(TINY.replace("xleg a c vss leg", "xleg a c leg")), "tiny")


def test_missing_ends_fails():
    with pytest.raises(NetlistError):
        parsed(TINY.replace(".ends tiny", ""))


def test_drawn_block_not_in_the_column_fails():
    with pytest.raises(NetlistError):
        column_area.column_area(parsed(), "tiny", dict(DRAWN, nokit_block=10.0))


def test_empty_folder_fails(tmp_path):
    with pytest.raises(NetlistError):
        column_area.read_cells(tmp_path)
