"""Layout of one row's access-gate driver: a 2-input NAND and its output inverter, wl_on running vertically."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import kit  # noqa: E402

M1, M2 = kit.METAL1, kit.METAL2
POLY = kit.GATPOLY
LINE = 0.16

# outline and rows, um: n devices hang below the channel, p devices stand above it
LEFT, RIGHT = -0.7, 2.8
VSS_RAIL = (-1.8, -1.4)
VDD_RAIL = (2.95, 3.95)
BOTTOM, TOP = VSS_RAIL[0], VDD_RAIL[1]
N_TOP = 0.0
P_BOTTOM = 1.2
# channel tracks: gate pads of row and wl_on below, nand_out above
LOW, HIGH = 0.35, 0.85

# active left edges, um
NAND = 0.0
INVERTER = 1.62


def stripe(cell, x, y1, y2):
    kit.box(cell, M1, x - 0.08, min(y1, y2), x + 0.08, max(y1, y2))


def gate_column(cell, x):
    """Poly across the channel, joining an n finger to the p finger above it."""
    kit.box(cell, POLY, x - 0.065, N_TOP, x + 0.065, P_BOTTOM)


def draw(layout):
    """Draws the row gate as a cell of layout, ports pinned in it, and returns the cell."""
    top = layout.create_cell("row_gate")

    # NAND: nand_out | row | mid | wl_on | vss below, vdd | row | nand_out | wl_on | vdd above
    nand_n = kit.pcell(layout, "nmos", w="2u", l="0.13u", ng="2")
    nand_p = kit.pcell(layout, "pmos", w="1.2u", l="0.13u", ng="2")
    kit.place(top, nand_n, NAND, N_TOP - 1.0)
    kit.place(top, nand_p, NAND, P_BOTTOM)
    row_x, wl_on_x = NAND + 0.405, NAND + 0.915
    for x in (row_x, wl_on_x):
        gate_column(top, x)

    # output inverter
    inverter_n = kit.pcell(layout, "nmos", w="0.74u", l="0.13u", ng="1")
    inverter_p = kit.pcell(layout, "pmos", w="1.12u", l="0.13u", ng="1")
    kit.place(top, inverter_n, INVERTER, N_TOP - 0.74)
    kit.place(top, inverter_p, INVERTER, P_BOTTOM)
    inverter_gate = INVERTER + 0.405
    gate_column(top, inverter_gate)

    # supplies to the rails
    for x, bottom in ((NAND + 1.17, N_TOP - 1.0), (INVERTER + 0.15, N_TOP - 0.74)):
        stripe(top, x, bottom, VSS_RAIL[1] - 0.1)
    for x, height in ((NAND + 0.15, 0.6), (NAND + 1.17, 0.6), (INVERTER + 0.15, 1.12)):
        stripe(top, x, P_BOTTOM + height, VDD_RAIL[0] + 0.1)

    # row: in from the left edge to a pad left of its gate
    row_pad = (NAND - 0.35, LOW)
    kit.box(top, POLY, row_pad[0] - 0.15, LOW - 0.15, row_x + 0.065, LOW + 0.15)
    kit.poly_contact(top, *row_pad)
    kit.box(top, M1, LEFT, LOW - LINE / 2, row_pad[0], LOW + LINE / 2)
    kit.pin(top, M1, "row", LEFT, LOW - LINE / 2, LEFT + 0.3, LOW + LINE / 2)

    # wl_on: its gate pad under a vertical Metal2 line across the cell
    kit.poly_contact(top, wl_on_x, LOW)
    kit.via1(top, wl_on_x, LOW)
    # the pad's Metal1 grows upwards to the minimum area of 0.09 um2
    kit.box(top, M1, wl_on_x - 0.145, LOW - 0.145, wl_on_x + 0.145, LOW + 0.21)
    kit.box(top, M2, wl_on_x - 0.15, BOTTOM, wl_on_x + 0.15, TOP)
    kit.pin(top, M2, "wl_on", wl_on_x - 0.15, TOP - 0.4, wl_on_x + 0.15, TOP)

    # nand_out: the n stack's drain and the p pair's shared drain, on to the inverter's gate pad
    inverter_pad = (INVERTER + 0.2, HIGH)
    kit.box(top, POLY, inverter_pad[0] - 0.15, HIGH - 0.15, inverter_gate + 0.065, HIGH + 0.15)
    kit.poly_contact(top, *inverter_pad)
    stripe(top, NAND + 0.15, N_TOP - 0.1, HIGH)
    stripe(top, NAND + 0.66, HIGH, P_BOTTOM + 0.1)
    kit.box(top, M1, NAND + 0.07, HIGH - LINE / 2, inverter_pad[0], HIGH + LINE / 2)
    kit.label(top, M1, "nand_out", NAND + 1.2, HIGH)

    # wl: the inverter's drains, out to the right edge
    wl_x = INVERTER + 0.66
    stripe(top, wl_x, N_TOP - 0.1, P_BOTTOM + 0.1)
    kit.box(top, M1, wl_x - 0.08, LOW - LINE / 2, RIGHT, LOW + LINE / 2)
    kit.pin(top, M1, "wl", RIGHT - 0.3, LOW - LINE / 2, RIGHT, LOW + LINE / 2)

    # rails, taps and well
    width = RIGHT - LEFT - 0.2
    kit.place(top, kit.pcell(layout, "ptap1", w=f"{width:g}u", l="0.4u"), LEFT + 0.1, VSS_RAIL[0])
    kit.pin(top, M1, "vss", LEFT, VSS_RAIL[0], RIGHT, VSS_RAIL[1])
    kit.place(top, kit.pcell(layout, "ntap1", w=f"{width:g}u", l="1u"), LEFT + 0.1, VDD_RAIL[0])
    kit.pin(top, M1, "vdd", LEFT, VDD_RAIL[0], RIGHT, VDD_RAIL[1])
    kit.box(top, kit.NWELL, LEFT, P_BOTTOM - 0.31, RIGHT, VDD_RAIL[1] + 0.24)
    return top


if __name__ == "__main__":
    layout = kit.new_layout()
    print(kit.write(layout, draw(layout)))
