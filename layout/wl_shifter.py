"""Layout of the word-line level shifter: vdd-level input inverter, hv cross-coupled pair and hv output inverter."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import kit  # noqa: E402

M1, M2 = kit.METAL1, kit.METAL2
POLY = kit.GATPOLY
LINE = 0.16
WIDE = 0.2

# rows, um: hv NMOS row, hv n-well with the keepers and the output PMOS, rails
N_BOTTOM = 0.0
P_BOTTOM = 3.3
VSS_RAIL = (-1.3, -0.9)
VHI_RAIL = (8.8, 9.4)
WELL = (1.66, 2.65, 13.3, 10.05)
GATE_BAR = (-0.48, -0.18)

# active left edges, um
INVERTER = -1.4
DOWN_RESET = 1.45
DOWN_SET = 4.0
OUT_N = 6.88
OUT_P = 6.1
KEEP_Y = 2.58
KEEP_X = 5.13

layout = kit.new_layout()
top = layout.create_cell("wl_shifter")


def wire(layer, *points, width=None):
    kit.path(top, layer, points, width or (LINE if layer == M1 else WIDE))


def stripe(x, y1, y2):
    kit.box(top, M1, x - 0.08, min(y1, y2), x + 0.08, max(y1, y2))


# hv NMOS row: pull-downs with gate bars below, output NMOS
down_cell = kit.pcell(layout, "nmosHV", w="4u", l="0.45u", ng="2")
kit.place(top, down_cell, DOWN_RESET, N_BOTTOM)
kit.place(top, down_cell, DOWN_SET, N_BOTTOM)
for x0 in (DOWN_RESET, DOWN_SET):
    kit.box(top, POLY, x0 + 0.34, GATE_BAR[0], x0 + 1.62, GATE_BAR[1])
    for k in (0, 2):
        stripe(x0 + 0.15 + 0.83 * k, N_BOTTOM, VSS_RAIL[1] - 0.1)
out_n = kit.pcell(layout, "nmosHV", w="2u", l="0.45u", ng="1")
kit.place(top, out_n, OUT_N, N_BOTTOM)
stripe(OUT_N + 0.98, N_BOTTOM, VSS_RAIL[1] - 0.1)

# output PMOS, eight fingers joined by a poly bar below, sources up to vhi and drains down to out
out_p = kit.pcell(layout, "pmosHV", w="40u", l="0.4u", ng="8")
kit.place(top, out_p, OUT_P, P_BOTTOM)
BAR = (P_BOTTOM - 0.48, P_BOTTOM - 0.18)
BAR_PAD = 5.65
kit.box(top, POLY, BAR_PAD - 0.15, BAR[0], OUT_P + 6.2, BAR[1])
kit.poly_contact(top, BAR_PAD, (BAR[0] + BAR[1]) / 2)
kit.box(top, POLY, OUT_N + 0.34, N_BOTTOM + 2.1, OUT_N + 0.79, BAR[0] + 0.05)
OUT_BUS = (2.4, 2.7)
for k in range(9):
    x = OUT_P + 0.15 + 0.78 * k
    if k % 2:
        stripe(x, P_BOTTOM, OUT_BUS[0])
    else:
        stripe(x, P_BOTTOM + 5, VHI_RAIL[0] + 0.1)
kit.box(top, M1, OUT_N + 0.07, OUT_BUS[0], OUT_P + 6.54, OUT_BUS[1])
stripe(OUT_N + 0.15, N_BOTTOM + 2, OUT_BUS[0])
kit.pin(top, M1, "out", OUT_P + 6.14, OUT_BUS[0], OUT_P + 6.54, OUT_BUS[1])

# keepers, turned so that each stands above its pull-down: drain below, source above
keeper = kit.pcell(layout, "pmosHV", w="0.3u", l="1.5u", ng="1")
for x0 in (KEEP_Y, KEEP_X):
    kit.place(top, keeper, x0, P_BOTTOM, rotation=90)
    stripe(x0 - 0.15, P_BOTTOM + 1.95, VHI_RAIL[0] + 0.1)
# The gates cross over in poly: keep_x's gate (y) reaches left, keep_y's gate (x) reaches right.
Y_PAD = (3.3, 4.85)
X_PAD = (4.0, 3.85)
kit.box(top, POLY, Y_PAD[0] - 0.15, Y_PAD[1] - 0.15, KEEP_X - 0.4, Y_PAD[1] + 0.15)
kit.poly_contact(top, *Y_PAD)
kit.box(top, POLY, KEEP_Y + 0.1, X_PAD[1] - 0.15, X_PAD[0] + 0.15, X_PAD[1] + 0.15)
kit.poly_contact(top, *X_PAD)

# x: down_set drain, keep_x drain, keep_y gate, the output gates
x_drain = DOWN_SET + 0.98
drain_y = P_BOTTOM + 0.15
wire(M1, X_PAD, (X_PAD[0], drain_y), (x_drain, drain_y))
stripe(x_drain, N_BOTTOM + 2, drain_y + 0.08)
wire(M1, (x_drain, (BAR[0] + BAR[1]) / 2), (BAR_PAD, (BAR[0] + BAR[1]) / 2))
kit.label(top, M1, "x", x_drain, 2.4)

# y: down_reset drain, keep_y drain, keep_x gate
y_drain = DOWN_RESET + 0.98
wire(M1, Y_PAD, (Y_PAD[0], drain_y), (y_drain, drain_y))
stripe(y_drain, N_BOTTOM + 2, drain_y + 0.08)
kit.label(top, M1, "y", y_drain, 2.4)

# input inverter in the vdd domain, left of the thick oxide
inv_n = kit.pcell(layout, "nmos", w="0.74u", l="0.13u", ng="1")
inv_p = kit.pcell(layout, "pmos", w="1.12u", l="0.13u", ng="1")
INV_P_BOTTOM = 2.4
kit.place(top, inv_n, INVERTER, N_BOTTOM)
kit.place(top, inv_p, INVERTER, INV_P_BOTTOM)
gate_x = INVERTER + 0.405
kit.box(top, POLY, gate_x - 0.065, N_BOTTOM + 0.9, gate_x + 0.065, INV_P_BOTTOM - 0.1)
IN_PAD = (INVERTER - 0.05, 1.45)
kit.box(top, POLY, IN_PAD[0] - 0.15, IN_PAD[1] - 0.15, gate_x + 0.065, IN_PAD[1] + 0.15)
kit.poly_contact(top, *IN_PAD)
inb_x = INVERTER + 0.66
stripe(inb_x, N_BOTTOM + 0.74, INV_P_BOTTOM)
stripe(INVERTER + 0.15, N_BOTTOM, VSS_RAIL[1] - 0.1)
stripe(INVERTER + 0.15, INV_P_BOTTOM + 1.12, 4.0)

# in and inb on Metal2 to the pull-down gate bars
bar_y = (GATE_BAR[0] + GATE_BAR[1]) / 2
for x in (DOWN_RESET + 0.98, DOWN_SET + 0.98):
    kit.box(top, M1, x - 0.145, bar_y - 0.29, x + 0.145, bar_y + 0.145)
    kit.box(top, kit.CONT, x - 0.08, bar_y - 0.08, x + 0.08, bar_y + 0.08)
    kit.via1(top, x, bar_y)
kit.via1(top, inb_x, 1.0)
wire(M2, (inb_x, 1.0), (inb_x, bar_y), (DOWN_RESET + 0.98, bar_y))
kit.via1(top, *IN_PAD)
kit.box(top, M1, IN_PAD[0] - 0.145, IN_PAD[1] - 0.2, IN_PAD[0] + 0.145, IN_PAD[1] + 0.2)
IN_TRACK = (VSS_RAIL[0] + VSS_RAIL[1]) / 2
wire(M2, IN_PAD, (IN_PAD[0], IN_TRACK), (DOWN_SET + 0.98, IN_TRACK), (DOWN_SET + 0.98, bar_y))
kit.pin(top, M2, "in", INVERTER - 0.5, IN_TRACK - 0.1, INVERTER - 0.1, IN_TRACK + 0.1)
wire(M2, (INVERTER - 0.5, IN_TRACK), (IN_PAD[0], IN_TRACK))
kit.label(top, M2, "inb", inb_x, 0.5)

# rails, taps and wells
vss_tap = kit.pcell(layout, "ptap1", w="9.5u", l="0.4u")
kit.place(top, vss_tap, INVERTER - 0.1, VSS_RAIL[0])
kit.pin(top, M1, "vss", INVERTER - 0.1, VSS_RAIL[0], INVERTER + 9.4, VSS_RAIL[1])
vhi_tap = kit.pcell(layout, "ntap1", w="10.4u", l="0.6u")
kit.place(top, vhi_tap, WELL[0] + 0.62, VHI_RAIL[0])
kit.pin(top, M1, "vhi", WELL[0] + 0.62, VHI_RAIL[0], WELL[0] + 11.02, VHI_RAIL[1])
vdd_tap = kit.pcell(layout, "ntap1", w="1u", l="0.6u")
kit.place(top, vdd_tap, INVERTER - 0.2, 3.9)
kit.pin(top, M1, "vdd", INVERTER - 0.2, 3.9, INVERTER + 0.8, 4.5)
kit.box(top, kit.NWELL, INVERTER - 0.5, INV_P_BOTTOM - 0.31, INVERTER + 1.12, 4.8)
kit.box(top, kit.NWELL, *WELL)
kit.box(top, kit.THICKGATEOX, DOWN_RESET - 0.27, N_BOTTOM - 0.52, WELL[2], WELL[3])

print(kit.write(layout, top))
