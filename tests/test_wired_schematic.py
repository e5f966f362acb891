import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import wired_schematic  # noqa: E402

CASES = ROOT / "tests" / "cases" / "wired"


def test_capacitors_go_inside_the_subcircuit(tmp_path):
    target = tmp_path / "inverter.spice"
    wired_schematic.main([str(CASES / "inverter.spice"), str(CASES / "inverter_extracted.spice"), str(target)])
    lines = target.read_text().splitlines()
    assert lines.index("Cw1 out vss 1.2e-15") < lines.index(".ends inverter")
    assert "Cw0 in out 2.5e-17" in lines
    assert "xn out in vss vss sg13_lv_nmos w=1u l=0.13u" in lines
    assert not any(line.startswith("X0") for line in lines)


def test_net_unknown_to_the_schematic_fails(tmp_path):
    with pytest.raises(wired_schematic.NetlistError, match="stray"):
        wired_schematic.main([str(CASES / "inverter.spice"), str(CASES / "stray_net.spice"), str(tmp_path / "out.spice")])


def test_extraction_without_capacitors_fails(tmp_path):
    with pytest.raises(wired_schematic.NetlistError):
        wired_schematic.main([str(CASES / "inverter.spice"), str(CASES / "inverter.spice"), str(tmp_path / "out.spice")])


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(OSError):
        wired_schematic.main([str(CASES / "inverter.spice"), str(CASES / "absent.spice"), str(tmp_path / "out.spice")])
