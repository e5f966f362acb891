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

layout = kit.new_layout()
top = layout.create_cell("bitcell")

block = kit.pcell(layout, "nmosHV", w="2u", l="0.45u", ng="1")
access = kit.pcell(layout, "nmos", w="2u", l="0.13u", ng="1")
kit.place(top, block, 0, BLOCK_TOP, rotation=270)
kit.place(top, access, 0, ACCESS_TOP, rotation=270)

# b: the blocking device's lower stripe onto the access device's upper stripe
kit.box(top, M1, 0, BLOCK_TOP - 1.06, 2, ACCESS_TOP - 0.07)
kit.label(top, M1, "b", 1.0, BLOCK_TOP - 1.4)


def gate_contact(y):
    """Poly pad with its contact and Metal1 left of the active, joined to the gate's end at height y."""
    kit.box(top, POLY, PAD_X - 0.15, y - 0.15, -0.1, y + 0.15)
    kit.box(top, kit.CONT, PAD_X - 0.08, y - 0.08, PAD_X + 0.08, y + 0.08)
    kit.box(top, M1, PAD_X - 0.145, y - 0.145, PAD_X + 0.145, y + 0.145)


# wlb: blocking gate up to a vertical Metal2 line on the left
block_gate = BLOCK_TOP - 0.565
gate_contact(block_gate)
kit.via1(top, WLB_X, block_gate)
kit.box(top, M1, WLB_X - 0.145, block_gate - 0.26, WLB_X + 0.145, block_gate + 0.145)
kit.box(top, M2, WLB_X - 0.15, BOTTOM, WLB_X + 0.15, TOP)
kit.pin(top, M2, "wlb", WLB_X - 0.15, TOP - 0.4, WLB_X + 0.15, TOP)

# wl: access gate out to the left edge on Metal1
access_gate = ACCESS_TOP - 0.405
gate_contact(access_gate)
kit.box(top, M1, LEFT, access_gate - 0.08, PAD_X, access_gate + 0.08)
kit.pin(top, M1, "wl", LEFT, access_gate - 0.08, LEFT + 0.3, access_gate + 0.08)

# fa: the blocking device's upper stripe out to the left edge
fa_y = BLOCK_TOP - 0.15
kit.box(top, M1, LEFT, fa_y - 0.08, 0.1, fa_y + 0.08)
kit.pin(top, M1, "fa", LEFT, fa_y - 0.08, LEFT + 0.3, fa_y + 0.08)

# bl: the access device's lower stripe to a vertical Metal2 line on the right
bl_y = ACCESS_TOP - 0.66
kit.box(top, M1, 1.9, bl_y - 0.08, BL_X + 0.145, bl_y + 0.08)
kit.via1(top, BL_X, bl_y)
kit.box(top, M2, BL_X - 0.15, BOTTOM, BL_X + 0.15, TOP)
kit.pin(top, M2, "bl", BL_X - 0.15, TOP - 0.4, BL_X + 0.15, TOP)

# substrate tie along the bottom
tap = kit.pcell(layout, "ptap1", w="3.6u", l="0.4u")
kit.place(top, tap, -0.8, BOTTOM + 0.05)
kit.pin(top, M1, "vss", -0.8, BOTTOM + 0.05, 2.8, BOTTOM + 0.45)

print(kit.write(layout, top))
