import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "layout"))
import area_estimate  # noqa: E402
from area_estimate import NetlistError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "area"
TINY = (CASES / "tiny.spice").read_text()
GARBLED = [line for line in (CASES / "garbled.txt").read_text().split("\n") if line]
FIRST_DEVICE = "xn a b vss vss sg13_lv_nmos w=2u l=0.13u"


def rectangle_area(model, parameters):
    """Stand-in for the PCells: W times L in um2, times the segments of a resistor."""
    return parameters["w"] * 1e6 * parameters["l"] * 1e6 * (parameters.get("b", 0) + 1)


def parsed(text=TINY):
    return area_estimate.parse(text, "tiny.spice")


def test_devices_and_defaults():
    subcircuits = parsed()
    pair = subcircuits["pair"].devices
    assert [(name, model) for name, model, _ in pair] == [("xn", "sg13_lv_nmos"), ("xp", "sg13_lv_pmos")]
    assert pair[0][2] == pytest.approx({"w": 2e-6, "l": 0.13e-6, "ng": 1})
    assert pair[1][2] == pytest.approx({"w": 4e-6, "l": 0.5e-6, "ng": 2})
    assert subcircuits["leg"].devices[0][2] == pytest.approx({"w": 0.5e-6, "l": 10e-6, "b": 1})
    assert subcircuits["tiny"].wire_loads == ["cwire"]


def test_numbers():
    assert area_estimate.number("0.45u", "test") == pytest.approx(0.45e-6)
    assert area_estimate.number("1meg", "test") == pytest.approx(1e6)
    assert area_estimate.number("15f", "test") == pytest.approx(15e-15)
    assert area_estimate.number("2e-6", "test") == pytest.approx(2e-6)


def test_instances_multiply_through_levels():
    counts = area_estimate.block_counts(parsed(), "tiny")
    assert counts == {"half": 2, "pair": 4, "leg": 1, "inverter": 3}


def test_known_area_with_the_largest_factor():
    # pair: 0.26 + 2.0 = 2.26 um2 of devices; leg: 10 + 144 + 0.9 = 154.9; inverter: 0.39
    rows, widest = area_estimate.estimate(parsed(), "tiny", {"pair": 6.78, "leg": 309.8}, rectangle_area)
    table = {row[0]: row for row in rows}
    assert widest == "pair"
    assert table["pair"][3:6] == pytest.approx((2.26, 3.0, 6.78))
    assert table["pair"][6] == "drawn"
    assert table["leg"][4] == pytest.approx(2.0)
    assert table["inverter"][1:6] == pytest.approx((3, 2, 0.39, 3.0, 1.17))
    assert table["inverter"][6] == "estimate"
    assert sum(row[1] * row[5] for row in rows) == pytest.approx(4 * 6.78 + 309.8 + 3 * 1.17)


def test_largest_factor_in_the_other_order():
    rows, widest = area_estimate.estimate(parsed(), "tiny", {"leg": 464.7, "pair": 4.52}, rectangle_area)
    table = {row[0]: row for row in rows}
    assert widest == "leg"
    assert table["inverter"][5] == pytest.approx(1.17)
    assert sum(row[1] * row[5] for row in rows) == pytest.approx(4 * 4.52 + 464.7 + 3 * 1.17)


def test_kit_pcells_and_parameters():
    assert area_estimate.pcell_request("sg13_hv_nmos", {"w": 2e-6, "l": 0.45e-6, "ng": 1}) == \
        ("nmosHV", {"w": "2u", "l": "0.45u", "ng": "1"})
    assert area_estimate.pcell_request("sg13_lv_pmos", {"w": 16e-6, "l": 0.5e-6, "ng": 4}) == \
        ("pmos", {"w": "16u", "l": "0.5u", "ng": "4"})
    assert area_estimate.pcell_request("rppd", {"w": 0.5e-6, "l": 52e-6, "b": 11}) == \
        ("rppd", {"w": "0.5u", "l": "52u", "b": "11"})
    assert area_estimate.pcell_request("cap_cmim", {"w": 45e-6, "l": 45e-6})[0] == "cmim"


@pytest.mark.parametrize("line", GARBLED)
def test_garbled_device_line_fails(line):
    assert FIRST_DEVICE in TINY
    with pytest.raises(NetlistError):
        parsed(TINY.replace(FIRST_DEVICE, line, 1))


def test_undefined_subcircuit_fails():
    text = TINY.replace("cwire a vss 5f", "xmissing a b nokit_cell")
    with pytest.raises(NetlistError):
        area_estimate.estimate(parsed(text), "tiny", {"pair": 6.78}, rectangle_area)


def test_wrong_port_count_fails():
    with pytest.raises(NetlistError):
        area_estimate.block_counts(parsed(TINY.replace("xleg a c vss leg", "xleg a c leg")), "tiny")


def test_missing_ends_fails():
    with pytest.raises(NetlistError):
        parsed(TINY.replace(".ends tiny", ""))


def test_drawn_block_not_in_the_column_fails():
    with pytest.raises(NetlistError):
        area_estimate.estimate(parsed(), "tiny", {"nokit_block": 10.0}, rectangle_area)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(NetlistError):
        area_estimate.read_cells(tmp_path)
