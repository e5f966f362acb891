"""Layout of the dummy bitline: fourteen dummy cells in the bitcell's own geometry, stacked on rbl."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import kit  # noqa: E402

M1, M2 = kit.METAL1, kit.METAL2
POLY = kit.GATPOLY

# the bitcell's outline and devices, um (layout/bitcell.py)
LEFT = -1.0
BOTTOM, TOP = -0.6, 3.1
BLOCK_TOP = 2.6
ACCESS_TOP = BLOCK_TOP - 1.7
PAD_X = -0.4
RBL_X = 2.6
VDD_X = PAD_X
PITCH = TOP - BOTTOM
CELLS = 14

# vss spine left of the gate pads, joining the taps, access gates and blocking sources
SPINE = (-0.9, -0.74)
COLUMN_TOP = TOP + (CELLS - 1) * PITCH

layout = kit.new_layout()
top = layout.create_cell("dummy_bitline")

block = kit.pcell(layout, "nmosHV", w="2u", l="0.45u", ng="1")
access = kit.pcell(layout, "nmos", w="2u", l="0.13u", ng="1")
tap = kit.pcell(layout, "ptap1", w="3.6u", l="0.4u")


def gate_contact(y):
    """Poly pad with its contact and Metal1 left of the active, joined to the gate's end at height y."""
    kit.box(top, POLY, PAD_X - 0.15, y - 0.15, -0.1, y + 0.15)
    kit.box(top, kit.CONT, PAD_X - 0.08, y - 0.08, PAD_X + 0.08, y + 0.08)
    kit.box(top, M1, PAD_X - 0.145, y - 0.145, PAD_X + 0.145, y + 0.145)


def dummy_cell(index):
    y0 = index * PITCH
    kit.place(top, block, 0, y0 + BLOCK_TOP, rotation=270)
    kit.place(top, access, 0, y0 + ACCESS_TOP, rotation=270)

    # inner node: the blocking device's lower stripe onto the access device's upper stripe
    kit.box(top, M1, 0, y0 + BLOCK_TOP - 1.06, 2, y0 + ACCESS_TOP - 0.07)

    # blocking gate up to the vdd line, where the bitcell has wlb
    block_gate = y0 + BLOCK_TOP - 0.565
    gate_contact(block_gate)
    kit.via1(top, VDD_X, block_gate)
    kit.box(top, M1, VDD_X - 0.145, block_gate - 0.26, VDD_X + 0.145, block_gate + 0.145)

    # access gate out to the vss spine, where the bitcell has wl
    access_gate = y0 + ACCESS_TOP - 0.405
    gate_contact(access_gate)
    kit.box(top, M1, LEFT, access_gate - 0.08, PAD_X, access_gate + 0.08)

    # blocking device's upper stripe out to the vss spine, where the bitcell has fa
    upper_y = y0 + BLOCK_TOP - 0.15
    kit.box(top, M1, LEFT, upper_y - 0.08, 0.1, upper_y + 0.08)

    # access drain to rbl, as the bitcell's bl stub and via
    drain_y = y0 + ACCESS_TOP - 0.66
    kit.box(top, M1, 1.9, drain_y - 0.08, RBL_X + 0.145, drain_y + 0.08)
    kit.via1(top, RBL_X, drain_y)

    # substrate tie along the bottom
    kit.place(top, tap, -0.8, y0 + BOTTOM + 0.05)
    kit.box(top, M1, -0.8, y0 + BOTTOM + 0.05, 2.8, y0 + BOTTOM + 0.45)


for index in range(CELLS):
    dummy_cell(index)

# vertical lines through the stack: rbl and vdd on Metal2, vss on Metal1
kit.box(top, M2, RBL_X - 0.15, BOTTOM, RBL_X + 0.15, COLUMN_TOP)
kit.pin(top, M2, "rbl", RBL_X - 0.15, COLUMN_TOP - 0.4, RBL_X + 0.15, COLUMN_TOP)
kit.box(top, M2, VDD_X - 0.15, BOTTOM, VDD_X + 0.15, COLUMN_TOP)
kit.pin(top, M2, "vdd", VDD_X - 0.15, COLUMN_TOP - 0.4, VDD_X + 0.15, COLUMN_TOP)
kit.box(top, M1, SPINE[0], BOTTOM + 0.05, SPINE[1], (CELLS - 1) * PITCH + BLOCK_TOP - 0.07)
kit.pin(top, M1, "vss", -0.8, BOTTOM + 0.05, 2.8, BOTTOM + 0.45)

print(kit.write(layout, top))
