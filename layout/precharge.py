"""Layout of the bitline precharge and program driver."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import kit  # noqa: E402

# PCell pitch: source/drain columns at 0.15 + 0.51 k, gates at 0.405 + 0.51 k
PITCH = 0.51
COLUMN = 0.15
GATE = 0.405
STRIPE = 0.16
TRACK = 0.16

# edges and rows, um
LEFT, RIGHT = -4.4, 4.4
VDD_RAIL = (0.25, 1.25)
P_TOP = 3.8
TRACKS = (P_TOP + 0.32, P_TOP + 0.80, P_TOP + 1.28)
N_BOTTOM = P_TOP + 1.65
VSS_RAIL = (N_BOTTOM + 1.4, N_BOTTOM + 1.8)
CHAIN = VSS_RAIL[1] + 0.8
CHAIN_FINGER = 0.5
BAR = (CHAIN + 1.4, CHAIN + 1.8)
STRIP = CHAIN + 2.2
STRAP = STRIP + 2.33
TOP = STRIP + 3.0
SIDE = 3.33


def column(x0, k):
    return x0 + COLUMN + PITCH * k


def gate(x0, k):
    return x0 + GATE + PITCH * k


def stripe(top, x, y1, y2):
    kit.box(top, kit.METAL1, x - STRIPE / 2, y1, x + STRIPE / 2, y2)


def wire(top, layer, points, width=TRACK):
    kit.path(top, layer, points, width)


def main():
    layout = kit.new_layout()
    top = layout.create_cell("precharge")

    # ground, equalise: vss | bl | rbl | vss under one gate net, mirrored about the equaliser
    chain = kit.pcell(layout, "nmos", w=f"{3 * CHAIN_FINGER:g}u", l="0.13u", ng="3")
    chain_x = -1.5 * PITCH - COLUMN
    kit.place(top, chain, chain_x, CHAIN)
    kit.box(top, kit.GATPOLY, gate(chain_x, 0) - 0.065, CHAIN - 0.5, gate(chain_x, 2) + 0.065, CHAIN - 0.1)
    kit.poly_contact(top, 0, CHAIN - 0.35)

    # driver and dummy: vss | bl | vss | rbl | vss, driver gates left, dummy gates right
    strip = kit.pcell(layout, "nmos", w="8u", l="0.13u", ng="4")
    strip_x = -2 * PITCH - COLUMN
    kit.place(top, strip, strip_x, STRIP)
    for sign in (-1, 1):
        kit.box(top, kit.GATPOLY, sign * 0.19, STRIP + 2.1, sign * 1.65, STRAP + 0.15)
        kit.poly_contact(top, sign * 1.5, STRAP)
        wire(top, kit.METAL1, [(sign * 1.5, STRAP), (sign * SIDE, STRAP)])
        kit.via1(top, sign * SIDE, STRAP)

    # vss bar between the rows, with its substrate tie
    bar_tap = kit.pcell(layout, "ptap1", w="2.4u", l="0.4u")
    kit.place(top, bar_tap, -1.2, BAR[0])
    kit.box(top, kit.METAL1, -1.3, BAR[0], 1.3, BAR[1])
    for x in (column(strip_x, 0), column(strip_x, 2), column(strip_x, 4)):
        stripe(top, x, BAR[1] - 0.1, STRIP)
    for x in (column(chain_x, 0), column(chain_x, 3)):
        stripe(top, x, CHAIN + CHAIN_FINGER - 0.1, BAR[0] + 0.1)
        stripe(top, x, VSS_RAIL[1] - 0.1, CHAIN + 0.1)

    # bitlines on Metal2, mirror images, out at the top
    for sign, name in ((-1, "bl"), (1, "rbl")):
        chain_drain = sign * (0.5 * PITCH)
        strip_drain = sign * PITCH
        kit.via1(top, chain_drain, CHAIN + CHAIN_FINGER / 2)
        kit.via1(top, strip_drain, STRIP + 1.0)
        jog = (BAR[0] + BAR[1]) / 2
        wire(top, kit.METAL2, [(chain_drain, CHAIN + CHAIN_FINGER / 2), (chain_drain, jog), (strip_drain, jog),
                               (strip_drain, TOP - 0.4)], 0.24)
        kit.pin(top, kit.METAL2, name, strip_drain - 0.12, TOP - 0.4, strip_drain + 0.12, TOP)

    # logic slices: n device above the channel, p device below it, gates joined across
    # name: origin x, fingers, n finger width, p finger width
    slices = {
        "drive_inverter": (-3.99, 1, 1.0, 2.0),
        "drive_nand": (-2.58, 2, 1.0, 1.0),
        "release_nor": (-0.66, 2, 0.5, 2.0),
        "pre_inverter": (1.26, 1, 0.5, 1.0),
    }
    for x0, fingers, n_finger, p_finger in slices.values():
        n_cell = kit.pcell(layout, "nmos", w=f"{n_finger * fingers:g}u", l="0.13u", ng=str(fingers))
        p_cell = kit.pcell(layout, "pmos", w=f"{p_finger * fingers:g}u", l="0.13u", ng=str(fingers))
        kit.place(top, n_cell, x0, N_BOTTOM)
        kit.place(top, p_cell, x0, P_TOP - p_finger)
        for k in range(fingers):
            kit.box(top, kit.GATPOLY, gate(x0, k) - 0.065, P_TOP, gate(x0, k) + 0.065, N_BOTTOM)

    def n_height(name):
        return slices[name][2]

    def p_height(name):
        return slices[name][3]

    # gate contacts on their net's track
    low, middle, high = TRACKS
    gates = [("drive_inverter", 0, middle), ("drive_nand", 0, low), ("drive_nand", 1, high),
             ("release_nor", 0, high), ("release_nor", 1, middle), ("pre_inverter", 0, low)]
    for name, k, y in gates:
        kit.poly_contact(top, gate(slices[name][0], k), y)

    # supply columns to the rails
    n_supply = [("drive_inverter", 0), ("drive_nand", 0), ("release_nor", 0), ("release_nor", 2),
                ("pre_inverter", 0)]
    for name, k in n_supply:
        stripe(top, column(slices[name][0], k), N_BOTTOM + n_height(name) - 0.1, VSS_RAIL[0] + 0.1)
    p_supply = [("drive_inverter", 0), ("drive_nand", 0), ("drive_nand", 2), ("release_nor", 2),
                ("pre_inverter", 0)]
    for name, k in p_supply:
        stripe(top, column(slices[name][0], k), VDD_RAIL[1] - 0.1, P_TOP - p_height(name) + 0.1)

    def n_drain(name, k):
        return column(slices[name][0], k), N_BOTTOM + n_height(name) / 2

    def p_drain(name, k):
        return column(slices[name][0], k), P_TOP - p_height(name) / 2

    # outputs on Metal2 from the n drain to the p drain
    outputs = {
        "drive": (n_drain("drive_inverter", 1), p_drain("drive_inverter", 1)),
        "drive_b": (n_drain("drive_nand", 2), p_drain("drive_nand", 1)),
        "pre_bl": (n_drain("release_nor", 1), p_drain("release_nor", 0)),
        "pre_b": (n_drain("pre_inverter", 1), p_drain("pre_inverter", 1)),
    }
    for (nx, ny), (px, py) in outputs.values():
        kit.via1(top, nx, ny)
        kit.via1(top, px, py)
        wire(top, kit.METAL2, [(nx, ny), (nx, middle), (px, middle), (px, py)], 0.2)

    # drive up the left side to the driver gates; the dummy gates down the right side to vss
    drive_x, drive_y = outputs["drive"][0]
    wire(top, kit.METAL2, [(drive_x, drive_y), (drive_x, STRAP)], 0.2)
    wire(top, kit.METAL2, [(SIDE, (VSS_RAIL[0] + VSS_RAIL[1]) / 2), (SIDE, STRAP)], 0.2)
    kit.via1(top, SIDE, (VSS_RAIL[0] + VSS_RAIL[1]) / 2)

    # pre_bl up to the ground and equaliser gates
    nor_x, nor_y = outputs["pre_bl"][0]
    wire(top, kit.METAL2, [(nor_x, nor_y), (nor_x, CHAIN - 0.35)], 0.2)
    kit.via1(top, nor_x, CHAIN - 0.35)
    kit.box(top, kit.METAL1, nor_x - 0.145, CHAIN - 0.55, nor_x + 0.145, CHAIN - 0.2)

    # channel tracks
    drive_b_x = outputs["drive_b"][1][0]
    pre_b_x = outputs["pre_b"][0][0]
    kit.via1(top, drive_b_x, middle)
    kit.via1(top, pre_b_x, middle)
    wire(top, kit.METAL1, [(gate(slices["drive_inverter"][0], 0), middle), (drive_b_x, middle)])
    wire(top, kit.METAL1, [(gate(slices["release_nor"][0], 1), middle), (pre_b_x, middle)])
    wire(top, kit.METAL1, [(LEFT + 0.08, low), (gate(slices["drive_nand"][0], 0), low)])
    wire(top, kit.METAL1, [(LEFT + 0.08, high), (gate(slices["release_nor"][0], 0), high)])
    wire(top, kit.METAL1, [(gate(slices["pre_inverter"][0], 0), low), (RIGHT - 0.08, low)])
    kit.pin(top, kit.METAL1, "prog", LEFT, low - 0.08, LEFT + 0.4, low + 0.08)
    kit.pin(top, kit.METAL1, "pgm", LEFT, high - 0.08, LEFT + 0.4, high + 0.08)
    kit.pin(top, kit.METAL1, "pre", RIGHT - 0.4, low - 0.08, RIGHT, low + 0.08)

    # supply rails and wells
    vss_tap = kit.pcell(layout, "ptap1", w="8.4u", l="0.4u")
    kit.place(top, vss_tap, -4.2, VSS_RAIL[0])
    kit.pin(top, kit.METAL1, "vss", LEFT, VSS_RAIL[0], RIGHT, VSS_RAIL[1])
    vdd_tap = kit.pcell(layout, "ntap1", w="8.4u", l="1u")
    kit.place(top, vdd_tap, -4.2, VDD_RAIL[0])
    kit.pin(top, kit.METAL1, "vdd", LEFT, VDD_RAIL[0], RIGHT, VDD_RAIL[1])
    kit.box(top, kit.NWELL, LEFT, 0, RIGHT, P_TOP + 0.31)
    kit.box(top, kit.PSD, -4.17, P_TOP - 2.3, 2.25, P_TOP + 0.3)

    print(kit.write(layout, top))


if __name__ == "__main__":
    main()
