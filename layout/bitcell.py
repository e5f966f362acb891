"""Layout of the anti-fuse cell: hv blocking device above the lv access device, bl and wlb running vertically."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import kit  # noqa: E402

M1, M2 = kit.METAL1, kit.METAL2
POLY = kit.GATPOLY

# cell outline and devices, um; both devices 2 um wide, gates horizontal
LEFT, RIGHT = -1.0, 3.0
BOTTOM, TOP = -0.6, 3.1
BLOCK_TOP = 2.6
ACCESS_TOP = BLOCK_TOP - 1.7
PAD_X = -0.4
BL_X = 2.6
WLB_X = PAD_X

# heights in the cell, um
BLOCK_GATE = BLOCK_TOP - 0.565
ACCESS_GATE = ACCESS_TOP - 0.405
UPPER_STRIPE = BLOCK_TOP - 0.15
DRAIN = ACCESS_TOP - 0.66


def gate_contact(cell, y):
    """Poly pad with its contact and Metal1 left of the active, joined to the gate's end at height y."""
    kit.box(cell, POLY, PAD_X - 0.15, y - 0.15, -0.1, y + 0.15)
    kit.box(cell, kit.CONT, PAD_X - 0.08, y - 0.08, PAD_X + 0.08, y + 0.08)
    kit.box(cell, M1, PAD_X - 0.145, y - 0.145, PAD_X + 0.145, y + 0.145)


def devices(cell, y0=0.0):
    """The two devices, their inner node, both gate contacts and the substrate tie, with the cell's origin at
    height y0. The dummy bitline draws its cells with this too, so that rbl carries the same drains as bl."""
    layout = cell.layout()
    block = kit.pcell(layout, "nmosHV", w="2u", l="0.45u", ng="1")
    access = kit.pcell(layout, "nmos", w="2u", l="0.13u", ng="1")
    kit.place(cell, block, 0, y0 + BLOCK_TOP, rotation=270)
    kit.place(cell, access, 0, y0 + ACCESS_TOP, rotation=270)

    # b: the blocking device's lower stripe onto the access device's upper stripe
    kit.box(cell, M1, 0, y0 + BLOCK_TOP - 1.06, 2, y0 + ACCESS_TOP - 0.07)

    gate_contact(cell, y0 + BLOCK_GATE)
    gate_contact(cell, y0 + ACCESS_GATE)

    # substrate tie along the bottom
    kit.place(cell, kit.pcell(layout, "ptap1", w="3.6u", l="0.4u"), -0.8, y0 + BOTTOM + 0.05)


def draw():
    layout = kit.new_layout()
    top = layout.create_cell("bitcell")
    devices(top)
    kit.label(top, M1, "b", 1.0, BLOCK_TOP - 1.4)

    # wlb: blocking gate up to a vertical Metal2 line on the left
    kit.via1(top, WLB_X, BLOCK_GATE)
    kit.box(top, M1, WLB_X - 0.145, BLOCK_GATE - 0.26, WLB_X + 0.145, BLOCK_GATE + 0.145)
    kit.box(top, M2, WLB_X - 0.15, BOTTOM, WLB_X + 0.15, TOP)
    kit.pin(top, M2, "wlb", WLB_X - 0.15, TOP - 0.4, WLB_X + 0.15, TOP)

    # wl: access gate out to the left edge on Metal1
    kit.box(top, M1, LEFT, ACCESS_GATE - 0.08, PAD_X, ACCESS_GATE + 0.08)
    kit.pin(top, M1, "wl", LEFT, ACCESS_GATE - 0.08, LEFT + 0.3, ACCESS_GATE + 0.08)

    # fa: the blocking device's upper stripe out to the left edge
    kit.box(top, M1, LEFT, UPPER_STRIPE - 0.08, 0.1, UPPER_STRIPE + 0.08)
    kit.pin(top, M1, "fa", LEFT, UPPER_STRIPE - 0.08, LEFT + 0.3, UPPER_STRIPE + 0.08)

    # bl: the access device's lower stripe to a vertical Metal2 line on the right
    kit.box(top, M1, 1.9, DRAIN - 0.08, BL_X + 0.145, DRAIN + 0.08)
    kit.via1(top, BL_X, DRAIN)
    kit.box(top, M2, BL_X - 0.15, BOTTOM, BL_X + 0.15, TOP)
    kit.pin(top, M2, "bl", BL_X - 0.15, TOP - 0.4, BL_X + 0.15, TOP)

    kit.pin(top, M1, "vss", -0.8, BOTTOM + 0.05, 2.8, BOTTOM + 0.45)
    return layout, top


if __name__ == "__main__":
    print(kit.write(*draw()))
