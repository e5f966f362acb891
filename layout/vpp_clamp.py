"""VPP clamp: the RC trigger's bent rppd beside its cmim, the clamp NMOS and its drivers under the cmim."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import kit  # noqa: E402

POLY = kit.GATPOLY
M1, M2, M3 = kit.METAL1, kit.METAL2, kit.METAL3
M4, VIA3 = kit.METAL4, kit.VIA3
M5, VIA4 = kit.METAL5, kit.VIA4
TOP_METAL1, TOP_VIA1 = kit.TOP_METAL1, kit.TOP_VIA1
LINE = 0.3

layout = kit.new_layout()
top = layout.create_cell("vpp_clamp")


def wire(layer, *points, width=LINE):
    kit.path(top, layer, points, width)


def via3(x, y, columns=1, rows=1):
    kit.via(top, M3, VIA3, M4, x, y, columns, rows)


def via4(x, y, columns=1, rows=1):
    kit.via(top, M4, VIA4, M5, x, y, columns, rows)


def stack(x, y, lowest, highest, columns=1, rows=1):
    """Vias from metal level lowest up to level highest (1 to 5) at (x, y)."""
    cuts = {1: (M1, kit.VIA1, M2), 2: (M2, kit.VIA2, M3), 3: (M3, VIA3, M4), 4: (M4, VIA4, M5)}
    for level in range(lowest, highest):
        kit.via(top, *cuts[level], x, y, columns, rows)
    # a lone cut's landing on a metal between two vias is below the minimum area of 0.144 um2
    for level in range(lowest + 1, highest):
        kit.box(top, cuts[level][0], x - 0.145, y - 0.25, x + 0.145, y + 0.25)


def substrate_tie(x1, y1, x2, y2):
    kit.place(top, kit.pcell(layout, "ptap1", w=f"{x2 - x1:g}u", l=f"{y2 - y1:g}u"), x1, y1)
    kit.box(top, M1, x1, y1, x2, y2)


# trigger resistor, flipped so that both heads face the top edge; vpp left, trig_b right
RESISTOR_TOP = 53.28
kit.place(top, kit.pcell(layout, "rppd", w="0.5u", l="52u", b="11"), 0.0, RESISTOR_TOP, mirror=True)
VPP_HEAD = (0.25, RESISTOR_TOP + 0.28)
TRIG_HEAD = (7.73, RESISTOR_TOP + 0.32)

# trigger capacitor: top plate trig_b, bottom plate (Metal5) vss
CAP_X, CAP_Y, CAP_SIDE = 10.6, 0.0, 45.0
kit.place(top, kit.pcell(layout, "cmim", w=f"{CAP_SIDE:g}u", l=f"{CAP_SIDE:g}u"), CAP_X, CAP_Y)
PLATE_BOTTOM = CAP_Y - 0.6
BLOCK_TOP = 54.4

# Top plate out beyond the bottom plate to a Metal5 island, then down the via stack
ISLAND = (18.0, 48.6)
kit.box(top, TOP_METAL1, ISLAND[0] - 2.0, CAP_Y + CAP_SIDE - 1.0, ISLAND[0] + 2.0, ISLAND[1] + 2.2)
TOP_VIA_PITCH = 0.84
for column in (-0.5, 0.5):
    for row in (-0.5, 0.5):
        x, y = ISLAND[0] + column * TOP_VIA_PITCH, ISLAND[1] + row * TOP_VIA_PITCH
        kit.box(top, TOP_VIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
kit.box(top, M5, ISLAND[0] - 1.1, ISLAND[1] - 1.2, ISLAND[0] + 1.1, ISLAND[1] + 1.2)
stack(*ISLAND, 2, 5, 2, 2)

# clamp NMOS: 20 fingers of 10 um; vss strap over the lower half, vpp strap over the upper half
CLAMP_X, CLAMP_Y = 14.0, 4.0
clamp = kit.Mos(top, "nmosHV", CLAMP_X, CLAMP_Y, 200, 0.45, 20)
GATE_X = CLAMP_X - 0.7
bottom_pad = clamp.gate(-1, GATE_X, reach=0.44, height=0.5)
top_pad = clamp.gate(1, GATE_X, reach=0.44, height=0.5)
wire(M1, bottom_pad, top_pad)
VSS_STRAP = (CLAMP_Y + 0.2, CLAMP_Y + 4.8)
VPP_STRAP = (CLAMP_Y + 5.2, CLAMP_Y + 9.8)
TIE_LOW, TIE_HIGH = (1.0, 1.6), (16.0, 16.6)
sources, drains = clamp.stripes[0::2], clamp.stripes[1::2]
for x in sources:
    kit.box(top, M1, x - 0.08, TIE_LOW[0], x + 0.08, TIE_HIGH[1])
    kit.via1(top, x, sum(VSS_STRAP) / 2, 1, 4)
for x in drains:
    kit.via1(top, x, sum(VPP_STRAP) / 2, 1, 4)
substrate_tie(CLAMP_X - 0.2, TIE_LOW[0], clamp.right + 0.5, TIE_LOW[1])
substrate_tie(CLAMP_X - 0.2, TIE_HIGH[0], clamp.right + 0.5, TIE_HIGH[1])

# pad current in on the left, out to vss on the right; 3 um of Metal2 and Metal3 carry 6 mA
VPP_PIN = (8.5, 11.5)
VSS_PIN = (26.0, 29.0)
kit.box(top, M2, VPP_PIN[0], VPP_STRAP[0], clamp.right, VPP_STRAP[1])
kit.box(top, M2, CLAMP_X, VSS_STRAP[0], clamp.right, VSS_STRAP[1])
kit.pin(top, M3, "vpp", VPP_PIN[0], PLATE_BOTTOM, VPP_PIN[1], VPP_STRAP[1])
kit.pin(top, M3, "vss", VSS_PIN[0], PLATE_BOTTOM, VSS_PIN[1], VSS_STRAP[1])
for y in (VPP_STRAP[0] + 0.8, sum(VPP_STRAP) / 2, VPP_STRAP[1] - 0.8):
    kit.via2(top, sum(VPP_PIN) / 2, y, 6, 2)
kit.via2(top, sum(VSS_PIN) / 2, sum(VSS_STRAP) / 2, 6, 3)
# low tie row, bottom plate
stack(sum(VSS_PIN) / 2, sum(TIE_LOW) / 2, 1, 3, 6, 1)
kit.box(top, M4, VSS_PIN[0], PLATE_BOTTOM, VSS_PIN[1], 2.4)
via3(sum(VSS_PIN) / 2, 0.3, 6, 2)
via4(sum(VSS_PIN) / 2, 1.6, 6, 2)
kit.label(top, M1, "gate", GATE_X, CLAMP_Y + 5.0)

# drivers: clamp gate inverter (left) and trig_fast inverter (right), PMOS in the pad's n-well above
N_ROW, P_ROW = 33.0, 38.0
drive_n = kit.Mos(top, "nmosHV", 15.95, N_ROW, 2, 0.45)
drive_p = kit.Mos(top, "pmosHV", 16.0, P_ROW, 10, 0.4, 2)
fast_n = kit.Mos(top, "nmosHV", 19.45, N_ROW, 1, 0.45)
fast_p = kit.Mos(top, "pmosHV", 19.5, P_ROW, 2, 0.4)
kit.box(top, kit.THICKGATEOX, 15.2, N_ROW - 0.6, 21.4, P_ROW + 5.62)
N_TAP = 44.0
kit.box(top, kit.NWELL, 15.2, P_ROW - 0.62, 21.4, N_TAP + 1.24)
kit.place(top, kit.pcell(layout, "ntap1", w="5.6u", l="1u"), 15.4, N_TAP)
kit.box(top, M1, 15.4, N_TAP, 21.0, N_TAP + 1.0)
TIE_DRIVER = (31.3, 31.9)
substrate_tie(15.3, TIE_DRIVER[0], 31.4, TIE_DRIVER[1])
kit.box(top, M1, 31.0, TIE_HIGH[0], 31.4, TIE_DRIVER[1])

# supplies of the drivers
for device, index in ((drive_p, 0), (drive_p, 2), (fast_p, 0)):
    device.stripe(index, N_TAP + 0.1)
for device in (drive_n, fast_n):
    device.stripe(0, TIE_DRIVER[1] - 0.1)

# trig_b onto all four gates
TRIG_Y, GATE_Y, FAST_Y = 36.9, 36.0, 36.0
N_BAR = 35.35
for pmos, nmos, pad_x in ((drive_p, drive_n, 16.3), (fast_p, fast_n, 19.8)):
    high = pmos.gate(-1, pad_x)
    low = nmos.gate(1, pad_x, reach=N_BAR - nmos.top)
    wire(M1, low, high, width=0.2)
    kit.via1(top, pad_x, TRIG_Y)
wire(M2, (16.3, TRIG_Y), (ISLAND[0], TRIG_Y), (19.8, TRIG_Y))
stack(ISLAND[0], TRIG_Y, 2, 4)
wire(M4, (ISLAND[0], TRIG_Y), ISLAND, width=0.5)

# drains: the clamp gate down the left side, trig_fast up to the top edge
for pmos, nmos in ((drive_p, drive_n), (fast_p, fast_n)):
    x = pmos.stripes[1]
    kit.box(top, M1, x - 0.08, nmos.top, x + 0.08, pmos.bottom)
kit.via1(top, drive_p.stripes[1], GATE_Y)
wire(M2, (drive_p.stripes[1], GATE_Y), (GATE_X, GATE_Y), (GATE_X, top_pad[1]))
kit.via1(top, *top_pad)
kit.via1(top, fast_p.stripes[1], FAST_Y)
FAST_RISER = 23.5
wire(M2, (fast_p.stripes[1], FAST_Y), (FAST_RISER, FAST_Y))
kit.via2(top, FAST_RISER, FAST_Y)
wire(M3, (FAST_RISER, FAST_Y), (FAST_RISER, BLOCK_TOP))
kit.pin(top, M3, "trig_fast", FAST_RISER - 0.15, BLOCK_TOP - 0.5, FAST_RISER + 0.15, BLOCK_TOP)

# vpp to the n-well tie and to the resistor's head; trig_b to the other head
VPP_RISER = 9.0
kit.via1(top, 15.7, N_TAP + 0.5)
wire(M2, (15.7, N_TAP + 0.5), (VPP_RISER, N_TAP + 0.5))
kit.via2(top, VPP_RISER, N_TAP + 0.5)
wire(M3, (VPP_RISER, VPP_STRAP[1]), (VPP_RISER, VPP_HEAD[1]), VPP_HEAD)
stack(*VPP_HEAD, 1, 3)
wire(M2, ISLAND, (TRIG_HEAD[0], ISLAND[1]), TRIG_HEAD)
kit.via1(top, *TRIG_HEAD)
wire(M3, ISLAND, (ISLAND[0], BLOCK_TOP))
kit.pin(top, M3, "trig_b", ISLAND[0] - 0.15, BLOCK_TOP - 0.5, ISLAND[0] + 0.15, BLOCK_TOP)

print(kit.write(layout, top))
