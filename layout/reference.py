"""Reference: common-centroid rppd legs, replica cell devices and interdigitated bitline loads."""

import itertools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import kit  # noqa: E402

layout = kit.new_layout()
top = layout.create_cell("reference")

# resistor array, D N M N N M N D, equal 1 um gaps, mirror-symmetric about x = 6
NORMAL_LENGTH = 45.7
MARGIN_LENGTH = 20.25
MARGIN_BOTTOM = (NORMAL_LENGTH - MARGIN_LENGTH) / 2
normal_strip = kit.pcell(layout, "rppd", w="0.5u", l="45.7u", b="0")
margin_strip = kit.pcell(layout, "rppd", w="1u", l="20.25u", b="0")
strips = {"dummy_left": 0.0, "normal1": 1.5, "margin1": 3.0, "normal2": 5.0,
          "normal3": 6.5, "margin2": 8.0, "normal4": 10.0, "dummy_right": 11.5}
for name, x in strips.items():
    if name.startswith("margin"):
        kit.place(top, margin_strip, x, MARGIN_BOTTOM)
    else:
        kit.place(top, normal_strip, x, 0)


def head(name, end):
    """Metal1 box of one strip's contact head, end 'top' or 'bottom'."""
    x = strips[name]
    if name.startswith("margin"):
        width, low, high = 1.0, MARGIN_BOTTOM, MARGIN_BOTTOM + MARGIN_LENGTH
    else:
        width, low, high = 0.5, 0.0, NORMAL_LENGTH
    if end == "bottom":
        return x + 0.02, low - 0.43, x + width - 0.02, low - 0.13
    return x + 0.02, high + 0.13, x + width - 0.02, high + 0.43


def strap(first, second, end):
    x1, y1, _, y2 = head(first, end)
    _, _, x2, _ = head(second, end)
    kit.box(top, kit.METAL1, x1, y1, x2, y2)


# vss ring of substrate ties
RING_LEFT, RING_RIGHT, RING_BOTTOM, RING_TOP = -1.8, 14.4, -23.2, 47.6
RING = 0.6
ring_upright = kit.pcell(layout, "ptap1", w=f"{RING}u", l=f"{RING_TOP - RING_BOTTOM}u")
ring_across = kit.pcell(layout, "ptap1", w=f"{RING_RIGHT - RING_LEFT - 2 * RING}u", l=f"{RING}u")
kit.place(top, ring_upright, RING_LEFT, RING_BOTTOM)
kit.place(top, ring_upright, RING_RIGHT - RING, RING_BOTTOM)
kit.place(top, ring_across, RING_LEFT + RING, RING_BOTTOM)
kit.place(top, ring_across, RING_LEFT + RING, RING_TOP - RING)
kit.box(top, kit.METAL1, RING_LEFT, RING_BOTTOM, RING_LEFT + RING, RING_TOP)
kit.box(top, kit.METAL1, RING_RIGHT - RING, RING_BOTTOM, RING_RIGHT, RING_TOP)
kit.box(top, kit.METAL1, RING_LEFT, RING_BOTTOM, RING_RIGHT, RING_BOTTOM + RING)
kit.box(top, kit.METAL1, RING_LEFT, RING_TOP - RING, RING_RIGHT, RING_TOP)

# normal leg: ref_top, 1, 2, 3, 4, normal_fa; margin leg: ref_top, 1, 2, margin_fa
strap("normal1", "normal2", "top")
strap("normal2", "normal3", "bottom")
strap("normal3", "normal4", "top")
strap("margin1", "margin2", "top")

# dummies to the ring at both ends
for end in ("top", "bottom"):
    x1, y1, x2, y2 = head("dummy_left", end)
    kit.box(top, kit.METAL1, RING_LEFT, y1, x2, y2)
    x1, y1, x2, y2 = head("dummy_right", end)
    kit.box(top, kit.METAL1, x1, y1, RING_RIGHT, y2)

# ref_top feed, out on metal2
REF_TOP_Y = -1.75
kit.box(top, kit.METAL1, 1.6, REF_TOP_Y - 0.15, 1.9, -0.13)
kit.box(top, kit.METAL1, 3.35, REF_TOP_Y - 0.15, 3.65, MARGIN_BOTTOM - 0.13)
kit.box(top, kit.METAL1, 1.6, REF_TOP_Y - 0.15, 3.65, REF_TOP_Y + 0.15)

# replica cells: hv blocking device above the lv access device, gates horizontal
UNIT_TOP = -2.6
ACCESS_TOP = UNIT_TOP - 1.7
MARGIN_UNIT, NORMAL_UNIT = 7.5, 10.5
block = kit.pcell(layout, "nmosHV", w="2u", l="0.45u", ng="1")
access = kit.pcell(layout, "nmos", w="2u", l="0.13u", ng="1")
block_gate = UNIT_TOP - 0.565
access_gate = ACCESS_TOP - 0.405


def gate_contact(x, y, poly_from):
    """Poly pad with its contact and Metal1 at (x, y), joined to a gate end at poly_from."""
    kit.box(top, kit.GATPOLY, min(x - 0.15, poly_from), y - 0.15, max(x + 0.15, poly_from), y + 0.15)
    kit.box(top, kit.CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    kit.box(top, kit.METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def replica(x, side):
    """One cell path at active left edge x; side is where its gate contacts go (-1 left, 1 right)."""
    kit.place(top, block, x, UNIT_TOP, rotation=270)
    kit.place(top, access, x, ACCESS_TOP, rotation=270)
    kit.box(top, kit.METAL1, x, UNIT_TOP - 1.06, x + 2, ACCESS_TOP - 0.07)
    pad = x - 0.4 if side < 0 else x + 2.4
    end = x - 0.18 if side < 0 else x + 2.18
    gate_contact(pad, block_gate, end)
    gate_contact(pad, access_gate, end)
    return pad


margin_pad = replica(MARGIN_UNIT, -1)
normal_pad = replica(NORMAL_UNIT, 1)
kit.box(top, kit.GATPOLY, MARGIN_UNIT + 2, block_gate - 0.225, NORMAL_UNIT, block_gate + 0.225)
kit.box(top, kit.THICKGATEOX, MARGIN_UNIT - 0.8, UNIT_TOP - 1.4, NORMAL_UNIT + 2.8, UNIT_TOP + 0.27)

# fa nodes from the legs to the blocking devices
margin_x = strips["margin2"] + 0.5
kit.box(top, kit.METAL1, margin_x - 0.15, UNIT_TOP - 0.23, margin_x + 0.15, MARGIN_BOTTOM - 0.13)
normal_x = strips["normal4"] + 0.25
landing = NORMAL_UNIT + 1.0
kit.box(top, kit.METAL1, normal_x - 0.15, -1.5, normal_x + 0.15, -0.13)
kit.box(top, kit.METAL1, normal_x - 0.15, -1.5, landing + 0.15, -1.2)
kit.box(top, kit.METAL1, landing - 0.15, UNIT_TOP - 0.23, landing + 0.15, -1.2)
kit.label(top, kit.METAL1, "margin_fa", margin_x, -1.0)
kit.label(top, kit.METAL1, "normal_fa", normal_x, -1.0)

# bitline buses, equal length on metal2
RBL_Y, BL_Y = -8.4, -9.2
BUS_LEFT, BUS_RIGHT = RING_LEFT, 12.8
STUB = 0.29
for name, y in (("rbl", RBL_Y), ("bl", BL_Y)):
    kit.box(top, kit.METAL2, BUS_LEFT, y - 0.15, BUS_RIGHT, y + 0.15)
    kit.pin(top, kit.METAL2, name, BUS_LEFT, y - 0.15, BUS_LEFT + 0.5, y + 0.15)


def stub(x, y_from, y_to, net, buses=(RBL_Y, BL_Y)):
    """Metal1 drop across both buses of a pair (rbl, bl), with its via on its own bus."""
    kit.box(top, kit.METAL1, x - STUB / 2, min(y_from, y_to), x + STUB / 2, max(y_from, y_to))
    kit.via1(top, x, buses[0] if net == "rbl" else buses[1])


# Each replica drain gets an open bl stub of its own length beside it, so that bl and rbl carry
# the same wiring.
STUB_BOTTOM = BL_Y - 0.15
for unit in (MARGIN_UNIT, NORMAL_UNIT):
    x = unit + 1.0
    stub(x, ACCESS_TOP - 0.6, STUB_BOTTOM, "rbl")
    stub(x + 1.0, ACCESS_TOP - 0.95, STUB_BOTTOM - 0.35, "bl")

# bitline loads, gate at load_on, A B B A (A on bl, B on rbl)
MAIN_BOTTOM = -7.6
main_finger = kit.pcell(layout, "nmos", w="0.5u", l="1.3u", ng="1")
main_x = [4.5, 5.5, 6.5, 7.5]
for x, net in zip(main_x, ("bl", "rbl", "rbl", "bl")):
    kit.place(top, main_finger, x + 0.25, MAIN_BOTTOM, rotation=90)
    stub(x, MAIN_BOTTOM + 0.2, STUB_BOTTOM, net)
kit.box(top, kit.GATPOLY, main_x[0] - 0.43, MAIN_BOTTOM + 0.34, main_x[-1] + 0.43, MAIN_BOTTOM + 1.64)
kit.box(top, kit.METAL1, RING_LEFT, MAIN_BOTTOM + 1.75, main_x[-1] + 0.25, MAIN_BOTTOM + 1.91)
main_gate = MAIN_BOTTOM + 0.99
gate_contact(main_x[0] - 0.65, main_gate, main_x[0] - 0.43)

# margin loads, gate at margin_range; ten fingers leave no common centroid in a line of ten,
# so the middle slot stays empty and the pattern A B B A B _ A A B A B puts both centroids on it
MARGIN_TOP = -10.0
margin_pattern = "ABBAB_AABAB"
margin_slots = [1.0 + k for k in range(len(margin_pattern))]
for x, kind in zip(margin_slots, margin_pattern):
    if kind == "_":
        continue
    kit.place(top, main_finger, x - 0.25, MARGIN_TOP, rotation=270)
    stub(x, MARGIN_TOP - 0.2, RBL_Y + 0.15, "bl" if kind == "A" else "rbl")
kit.box(top, kit.GATPOLY, margin_slots[0] - 0.43, MARGIN_TOP - 1.64, margin_slots[-1] + 0.43, MARGIN_TOP - 0.34)
# The sources go to the ring's right side, which leaves the left side free for the blank-margin links.
kit.box(top, kit.METAL1, margin_slots[0] - 0.25, MARGIN_TOP - 2.35, RING_RIGHT, MARGIN_TOP - 1.75)
margin_gate = MARGIN_TOP - 0.99
gate_contact(margin_slots[0] - 0.65, margin_gate, margin_slots[0] - 0.43)

# blank-margin bus pair below the margin loads, linked to the bitline buses on the left. bl's link runs
# beside the ring, which leaves both bitlines with about the same capacitance.
RBL_BLANK_Y, BL_BLANK_Y = -12.8, -13.6
BLANK_PITCH = 1.1
blank_pattern = "BIABIBBIBAIB"
blank_slots = [0.2 + BLANK_PITCH * k for k in range(len(blank_pattern))]
for upper, lower, x in ((RBL_Y, RBL_BLANK_Y, -0.3), (BL_Y, BL_BLANK_Y, -0.8)):
    kit.box(top, kit.METAL2, -0.95, lower - 0.15, blank_slots[-1] + 0.3, lower + 0.15)
    kit.box(top, kit.METAL1, x - STUB / 2, lower, x + STUB / 2, upper)
    kit.via1(top, x, upper)
    kit.via1(top, x, lower)

# blank-margin loads, A on bl and B on rbl at blank_range, I bl's idle fingers at vss; the mirrored line
# B I A B I B B I B A I B puts all three centroids on its middle, and A's pair lies as far out (rms) as B's six
BLANK_TOP = -14.1
blank_finger = kit.pcell(layout, "nmos", w="0.5u", l="7u", ng="1")
for x, kind in zip(blank_slots, blank_pattern):
    kit.place(top, blank_finger, x - 0.25, BLANK_TOP, rotation=270)
    stub(x, BLANK_TOP - 0.2, RBL_BLANK_Y + 0.15, "rbl" if kind == "B" else "bl", (RBL_BLANK_Y, BL_BLANK_Y))
    if kind == "I":
        # idle gate: a poly tail past the source end, contacted into the vss block below the finger
        kit.box(top, kit.GATPOLY, x + 0.33, BLANK_TOP - 8.08, x + 0.47, BLANK_TOP - 7.0)
        kit.box(top, kit.GATPOLY, x - 0.16, BLANK_TOP - 8.08, x + 0.47, BLANK_TOP - 7.76)
        kit.box(top, kit.CONT, x - 0.08, BLANK_TOP - 8.0, x + 0.08, BLANK_TOP - 7.84)
kit.box(top, kit.METAL1, blank_slots[0] - 0.25, RING_BOTTOM, blank_slots[-1] + 0.25, BLANK_TOP - 7.45)

# on-fingers joined in runs, each contacted between its pair or beyond the end of the line
blank_gate = BLANK_TOP - 3.84
blank_pads = []
runs = itertools.groupby(range(len(blank_pattern)), key=lambda k: blank_pattern[k] != "I")
for run in (list(group) for on, group in runs if on):
    left, right = blank_slots[run[0]], blank_slots[run[-1]]
    kit.box(top, kit.GATPOLY, left - 0.43, BLANK_TOP - 7.34, right + 0.43, BLANK_TOP - 0.34)
    if len(run) > 1:
        pad = poly_from = (left + right) / 2
    elif run[0] == 0:
        pad, poly_from = left - 0.5, left - 0.43
    else:
        pad, poly_from = right + 0.5, right + 0.43
    gate_contact(pad, blank_gate, poly_from)
    blank_pads.append(pad)
for x in blank_pads[:-1]:
    kit.via1(top, x, blank_gate)

# gate and feed lines, out on metal2
lines = [("ref_top", 2.6, REF_TOP_Y, BUS_LEFT), ("wlb", margin_pad, block_gate, BUS_LEFT),
         ("margin_select", margin_pad, access_gate, BUS_LEFT),
         ("normal_select", normal_pad, access_gate, RING_RIGHT),
         ("load_on", main_x[0] - 0.65, main_gate, BUS_LEFT),
         ("margin_range", margin_slots[0] - 0.65, margin_gate, BUS_LEFT),
         ("blank_range", blank_pads[-1], blank_gate, BUS_LEFT)]
for name, x, y, edge in lines:
    kit.via1(top, x, y)
    kit.box(top, kit.METAL2, min(x, edge), y - 0.15, max(x, edge), y + 0.15)
    pin_x = edge + 0.5 if edge < x else edge - 0.5
    kit.pin(top, kit.METAL2, name, min(edge, pin_x), y - 0.15, max(edge, pin_x), y + 0.15)
kit.pin(top, kit.METAL1, "vss", RING_LEFT, RING_BOTTOM, RING_LEFT + RING, RING_BOTTOM + RING)
# vdd stays a port for the column's netlist, though no device inside uses it
VDD_Y = -5.65
kit.pin(top, kit.METAL2, "vdd", BUS_LEFT, VDD_Y - 0.15, BUS_LEFT + 0.5, VDD_Y + 0.15)

print(kit.write(layout, top))
