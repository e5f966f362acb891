"""Layout of sense_amp: strobed PMOS-input latch and output latch, the matched core mirror-symmetric about x = 0."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import kit  # noqa: E402

POLY = kit.GATPOLY
M1, M2, M3 = kit.METAL1, kit.METAL2, kit.METAL3
LINE = 0.2      # Metal1 wires
WIDE = 0.3      # Metal2 and Metal3 wires
EDGE = 4.7      # half width of the block

layout = kit.new_layout()
top = layout.create_cell("sense_amp")


def wire(layer, *points):
    kit.path(top, layer, points, LINE if layer == M1 else WIDE)


def via12(x, y):
    kit.via1(top, x, y)


def via13(x, y):
    kit.via1(top, x, y)
    kit.via2(top, x, y)
    kit.box(top, M2, x - 0.145, y - 0.25, x + 0.145, y + 0.25)


def mirrored(function):
    """Draws the bl half (sign 1, left), then its mirror image, the rbl half."""
    function(1)
    function(-1)


# wells, taps and rails
kit.box(top, kit.NWELL, -EDGE, 0.0, EDGE, 3.75)
kit.box(top, kit.NWELL, -EDGE, 10.3, EDGE, 30.6)
for kind, y, height in (("ntap1", 0.3, 0.6), ("ptap1", 5.45, 0.5), ("ntap1", 27.2, 0.6), ("ptap1", 32.75, 0.6)):
    kit.place(top, kit.pcell(layout, kind, w="8.4u", l=f"{height:g}u"), -4.2, y)
kit.pin(top, M1, "vdd", -EDGE, 0.25, EDGE, 0.95)
kit.box(top, M1, -EDGE, 27.15, EDGE, 27.85)
kit.box(top, M1, -EDGE, 5.4, EDGE, 6.0)
kit.pin(top, M1, "vss", -EDGE, 32.7, EDGE, 33.4)

# supply straps: vdd on the right, vss on the left
wire(M2, (4.5, 0.6), (4.5, 27.5))
for y in (0.6, 27.5):
    kit.via1(top, 4.5, y, 1, 2)
wire(M2, (-4.5, 5.7), (-4.5, 33.05))
for y in (5.7, 33.05):
    kit.via1(top, -4.5, y, 1, 2)

# input pair: a cross-quad of 8 um halves, row 1 A B, row 2 B A, with a dummy finger at each end
ROW2, ROW1 = 14.0, 18.6
rows = [kit.Mos(top, "pmos", -2.79, y, 24, 0.5, 6) for y in (ROW1, ROW2)]
for row in rows:
    for index in (0, 1, 3, 5, 6):
        row.stripe(index, ROW2)
        row.stripe(index, ROW1 + 4)
for row, side in ((rows[0], 1), (rows[1], -1)):
    row.gate(side, -0.88, fingers=[1, 2])
    row.gate(side, 0.88, fingers=[3, 4])
# dummies of both rows share one poly column and one contact in the gap, tied to the tail
middle = ROW2 + 4.3
for dummy, stripes in ((0, (0, 1)), (5, (5, 6))):
    x = rows[0].fingers[dummy]
    kit.box(top, POLY, x - 0.25, ROW2 + 4, x + 0.25, ROW1)
    kit.box(top, kit.CONT, x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
    wire(M1, (rows[0].stripes[stripes[0]], middle), (rows[0].stripes[stripes[1]], middle))

# tail: one Metal2 track across each row
for y in (ROW1 + 0.6, ROW2 + 3.4):
    wire(M2, (-2.64, y), (2.64, y))
    for index in (0, 1, 3, 5, 6):
        via12(rows[0].stripes[index], y)
kit.label(top, M2, "tail", 0.0, ROW1 + 0.6)


# drains: x_bl on the left, x_rbl on the right, each from both rows to a Metal3 riser
def drains(sign):
    riser = -3.3 * sign
    near, far = -0.88 * sign, 0.88 * sign
    wire(M2, (near, ROW1 + 3.0), (riser, ROW1 + 3.0))
    via12(near, ROW1 + 3.0)
    track = ROW2 + (1.0 if sign > 0 else 1.6)
    wire(M2, (far, track), (riser, track))
    via12(far, track)
    for y in (ROW1 + 3.0, track, 11.65, 8.5):
        kit.via2(top, riser, y)
    wire(M3, (riser, ROW1 + 3.0), (riser, 8.5))


mirrored(drains)
kit.label(top, M3, "x_bl", -3.3, 16.0)
kit.label(top, M3, "x_rbl", 3.3, 16.0)


# gates: bl on the left trunk, rbl on the right one; each net has one short and one long stub
def inputs(sign):
    trunk = -3.9 * sign
    near, far = -0.88 * sign, 0.88 * sign
    top_y = ROW1 + 4.35 + (0.0 if sign > 0 else 0.6)
    bottom_y = ROW2 - 0.35 - (0.6 if sign > 0 else 0.0)
    wire(M1, (near, ROW1 + 4.35), (near, top_y))
    wire(M1, (far, ROW2 - 0.35), (far, bottom_y))
    for x, y in ((near, top_y), (far, bottom_y)):
        via12(x, y)
        wire(M2, (x, y), (trunk, y))
        kit.via2(top, trunk, y)
    wire(M3, (trunk, ROW2 - 0.95), (trunk, 33.5))
    kit.pin(top, M3, "bl" if sign > 0 else "rbl", trunk - 0.15, 32.9, trunk + 0.15, 33.5)


mirrored(inputs)

# tail sources: xtail (sae_b) on the left, xtail_late (late_b) on the right
TAIL_Y = 24.4
tail_weak = kit.Mos(top, "pmos", -2.23, TAIL_Y, 2, 0.5, 2)
tail_late = kit.Mos(top, "pmos", 0.54, TAIL_Y, 4, 0.13, 2)
rows[0].stripe(3, 24.1)
wire(M2, (-1.2, 24.1), (1.2, 24.1))
for device in (tail_weak, tail_late):
    device.stripe(1, 24.1)
    device.stripe(0, 27.15)
    device.stripe(2, 27.15)
for x in (-1.2, 0.0, 1.2):
    via12(x, 24.1)
weak_pad = tail_weak.gate(1, -1.2, fingers=[0, 1])
late_pad = tail_late.gate(1, 1.2, fingers=[0, 1])


# latch: PMOS over NMOS on each side, reset devices between them
def latch(sign):
    centre = -1.5 * sign
    pmos = kit.Mos(top, "pmos", centre - 0.73, 10.65, 4, 0.2, 2)
    nmos = kit.Mos(top, "nmos", centre - 1.03, 6.35, 2, 0.5, 2)
    reset_x = centre - 1.17 if sign > 0 else centre - 0.15
    reset = kit.Mos(top, "nmos", reset_x, 8.25, 1, 0.13, 2)
    inner = -0.92 * sign
    pmos.gate(-1, inner, fingers=[0, 1])
    nmos.gate(1, inner, fingers=[0, 1])
    wire(M1, (inner, 7.7), (inner, 10.3))
    wire(M1, (centre, 7.35), (centre, 10.65))
    for index in (0, 2):
        nmos.stripe(index, 6.0)
    # x_bl onto the PMOS sources and the reset drain
    outer = 0 if sign > 0 else 2
    wire(M2, (-3.3 * sign, 11.65), (inner, 11.65))
    for x in (pmos.stripes[0], pmos.stripes[2]):
        via12(x, 11.65)
    wire(M2, (-3.3 * sign, 8.5), (reset.stripes[outer], 8.5))
    via12(reset.stripes[outer], 8.5)
    # reset source to the latch NMOS source
    nmos_outer = nmos.stripes[0] if sign > 0 else nmos.stripes[2]
    reset.stripe(1, 7.7)
    nmos.stripe(0 if sign > 0 else 2, 7.7)
    wire(M1, (reset.stripes[1], 7.7), (nmos_outer, 7.7))
    reset_pad = reset.gate(1, reset.stripes[1], fingers=[0, 1])
    wire(M1, reset_pad, (reset_pad[0], 9.7))
    via12(reset_pad[0], 9.7)
    # cross-coupling: this side's drain to the other side's gates
    cross_y = 9.1 if sign > 0 else 10.3
    wire(M2, (centre, cross_y), (-inner, cross_y))
    via12(centre, cross_y)
    via12(-inner, cross_y)
    # drain down to the output latch on Metal3
    via13(centre, 6.85)
    wire(M3, (centre, 6.85), (centre, 5.0))
    kit.via2(top, centre, 5.0)


mirrored(latch)
kit.label(top, M1, "out_n", -1.5, 9.4)
kit.label(top, M1, "out_p", 1.5, 9.4)

# sae_b down the axis to the tail and the reset gates
# The reset track runs between the two cross-coupling tracks, so that it couples equally into out_n and out_p.
wire(M3, (0.0, 30.8), (0.0, 9.7))
wire(M2, (-2.01, 9.7), (2.01, 9.7))
kit.via2(top, 0.0, 9.7)
wire(M2, (0.0, weak_pad[1]), weak_pad)
kit.via2(top, 0.0, weak_pad[1])
via12(*weak_pad)

# strobe chain: sae inverter, then the two stages of the late strobe
LOGIC_P, LOGIC_N = 28.2, 31.4


def inverter(drain, pmos_w, pmos_l, nmos_w, nmos_l):
    pmos = kit.Mos(top, "pmos", drain - 0.53 - pmos_l, LOGIC_P, pmos_w, pmos_l)
    nmos = kit.Mos(top, "nmos", drain - 0.53 - nmos_l, LOGIC_N, nmos_w, nmos_l)
    pmos.stripe(0, 27.85)
    nmos.stripe(0, 32.7)
    low = pmos.gate(1, drain - 0.5, fingers=[0])
    high = nmos.gate(-1, drain - 0.5, fingers=[0])
    wire(M1, low, high)
    wire(M1, (drain, pmos.top), (drain, LOGIC_N))


inverter(-2.4, 2, 0.13, 1, 0.13)
inverter(0.5, 0.3, 2, 0.5, 0.13)
inverter(3.4, 1, 0.13, 0.5, 2)
wire(M1, (-2.4, 30.8), (0.0, 30.8))
via13(0.0, 30.8)
wire(M1, (0.5, 30.3), (2.9, 30.3))
via12(-2.9, 30.8)
wire(M2, (-2.9, 30.8), (-2.9, 33.5))
kit.pin(top, M2, "sae", -3.05, 33.0, -2.75, 33.5)
via12(3.4, 29.9)
wire(M2, (3.4, 29.9), (2.2, 29.9), (2.2, late_pad[1]), late_pad)
via12(*late_pad)

# output latch: two NOR halves, mirrored so that out_n and out_p meet the same surroundings
OUT_P, OUT_N, GAP = 1.4, 4.1, 3.75


def nor_half(sign):
    centre = -1.9 * sign
    pmos = kit.Mos(top, "pmos", centre - 0.66, OUT_P, 4, 0.13, 2)
    nmos = kit.Mos(top, "nmos", centre - 0.66, OUT_N, 1, 0.13, 2)
    outer, inner = (0, 2) if sign > 0 else (2, 0)
    pmos.stripe(outer, 0.95)
    nmos.stripe(0, 5.4)
    nmos.stripe(2, 5.4)
    for x in pmos.fingers:
        kit.box(top, POLY, x - 0.065, pmos.top, x + 0.065, nmos.bottom)
    pad = pmos.gate(1, centre - 0.95 * sign, fingers=[0 if sign > 0 else 1])
    pmos.gate(1, centre + 0.95 * sign, fingers=[1 if sign > 0 else 0])
    wire(M1, (centre, OUT_N), (centre, GAP), (pmos.stripes[inner], GAP), (pmos.stripes[inner], pmos.top))
    # out_n or out_p from the latch
    drain = -1.5 * sign
    wire(M2, (drain, 5.0), (pad[0], 5.0), pad)
    via12(*pad)


mirrored(nor_half)
# hold: left output to the right half's inner gate, on Metal2
via12(-1.9, GAP)
wire(M2, (-1.9, GAP), (-1.9, 4.4), (0.95, 4.4), (0.95, GAP))
via12(0.95, GAP)
# hold_b: right output to the left half's inner gate and to the dout inverter, on Metal3
via13(1.9, GAP)
via13(-0.95, GAP)
via13(3.4, GAP)
wire(M3, (-0.95, GAP), (-0.95, 4.3), (1.9, 4.3), (1.9, GAP), (3.4, GAP))
kit.label(top, M2, "hold", 0.0, 4.4)
kit.label(top, M3, "hold_b", 0.0, 4.3)

# dout inverter
dout_p = kit.Mos(top, "pmos", 3.24, OUT_P, 2, 0.13)
dout_n = kit.Mos(top, "nmos", 3.24, OUT_N, 1, 0.13)
dout_p.stripe(0, 0.95)
dout_n.stripe(0, 5.4)
kit.box(top, POLY, dout_p.fingers[0] - 0.065, dout_p.top, dout_p.fingers[0] + 0.065, dout_n.bottom)
dout_p.gate(1, 3.4, fingers=[0])
wire(M1, (3.9, dout_p.top), (3.9, OUT_N))
via12(3.9, 2.4)
wire(M2, (3.9, 2.4), (3.9, 0.0))
kit.pin(top, M2, "dout", 3.75, 0.0, 4.05, 0.4)

print(kit.write(layout, top))
