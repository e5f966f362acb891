"""Layout of the dummy bitline: fourteen dummy cells in the bitcell's own geometry, stacked on rbl."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import bitcell  # noqa: E402
import kit  # noqa: E402
from bitcell import ACCESS_GATE, BLOCK_GATE, BLOCK_TOP, BOTTOM, DRAIN, LEFT, PAD_X, TOP, UPPER_STRIPE  # noqa: E402

M1, M2 = kit.METAL1, kit.METAL2

# the bitcell's lines: rbl where it has bl, vdd where it has wlb
RBL_X = bitcell.BL_X
VDD_X = bitcell.WLB_X
PITCH = TOP - BOTTOM
CELLS = 14

# vss spine left of the gate pads, joining the taps, access gates and blocking sources
SPINE = (-0.9, -0.74)
COLUMN_TOP = TOP + (CELLS - 1) * PITCH

layout = kit.new_layout()
top = layout.create_cell("dummy_bitline")


def dummy_cell(index):
    y0 = index * PITCH
    bitcell.devices(top, y0)

    # blocking gate up to the vdd line, where the bitcell has wlb
    block_gate = y0 + BLOCK_GATE
    kit.via1(top, VDD_X, block_gate)
    kit.box(top, M1, VDD_X - 0.145, block_gate - 0.26, VDD_X + 0.145, block_gate + 0.145)

    # access gate out to the vss spine, where the bitcell has wl
    access_gate = y0 + ACCESS_GATE
    kit.box(top, M1, LEFT, access_gate - 0.08, PAD_X, access_gate + 0.08)

    # blocking device's upper stripe out to the vss spine, where the bitcell has fa
    upper_y = y0 + UPPER_STRIPE
    kit.box(top, M1, LEFT, upper_y - 0.08, 0.1, upper_y + 0.08)

    # access drain to rbl, as the bitcell's bl stub and via
    drain_y = y0 + DRAIN
    kit.box(top, M1, 1.9, drain_y - 0.08, RBL_X + 0.145, drain_y + 0.08)
    kit.via1(top, RBL_X, drain_y)

    # the tie's Metal1, joined by the spine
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
