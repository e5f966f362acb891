"""Layout of vpp_switch: P4 with its straps, the gate inverter, overrides and vdd logic, under the decoupling cmim."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import kit  # noqa: E402

POLY = kit.GATPOLY
M1, M2, M3 = kit.METAL1, kit.METAL2, kit.METAL3
VIA3, METAL4, VIA4, METAL5 = kit.VIA3, kit.METAL4, kit.VIA4, kit.METAL5
TOPVIA1, TOPMETAL1 = kit.TOP_VIA1, kit.TOP_METAL1
LINE = 0.2      # Metal1 wires
TRACK = 0.3     # Metal2 wires
STRAP = 0.4     # Metal2 straps over P4's fingers

layout = kit.new_layout()
top = layout.create_cell("vpp_switch")


class Device:
    """A kit MOS PCell with its active's lower-left corner at (x, y); stripes and fingers read from the cell."""

    def __init__(self, kind, x, y, w, l, ng=1):
        cell = kit.pcell(layout, kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        kit.place(top, cell, x, y)
        metal = layout.layer(*M1)
        poly = layout.layer(*POLY)
        self.stripes = sorted({round(x + s.dbbox().center().x, 3) for s in cell.shapes(metal).each()})
        self.fingers = sorted({round(x + s.dbbox().center().x, 3) for s in cell.shapes(poly).each()})
        self.l = l
        self.bottom, self.top = y, y + w / ng

    def stripe(self, index, y):
        """Extends a source or drain stripe on Metal1 to height y."""
        x = self.stripes[index]
        kit.box(top, M1, x - 0.08, min(y, self.bottom), x + 0.08, max(y, self.top))

    def middle(self):
        return (self.bottom + self.top) / 2


def wire(layer, *points, width=None):
    kit.path(top, layer, points, width or (LINE if layer == M1 else TRACK))


def landing(x, y, low=None, high=None):
    """Metal1 under a lone Via1, grown to the minimum Metal1 area."""
    low = y - 0.175 if low is None else low
    high = y + 0.175 if high is None else high
    kit.box(top, M1, x - 0.145, low, x + 0.145, high)


def via3(x, y, columns=1, rows=1):
    kit.via(top, M3, VIA3, METAL4, x, y, columns, rows)


def via4(x, y, columns=1, rows=1):
    kit.via(top, METAL4, VIA4, METAL5, x, y, columns, rows)


def stack(x, y):
    """Metal1 up to Metal5 at one point, for the decoupling's bottom plate."""
    kit.via1(top, x, y, 2, 1)
    kit.via2(top, x, y, 2, 1)
    via3(x, y, 2, 1)
    via4(x, y, 2, 1)


def column_vias(x, low, high, via=kit.via1):
    """A single column of cuts filling low..high on a stripe or strap."""
    rows = int((high - low + kit.VIA_SPACE) / (kit.VIA_SIZE + kit.VIA_SPACE))
    via(top, x, (low + high) / 2, 1, rows)


# rows, um
Y4 = 29.4                               # P4, xlift, xdischarge: active bottom
FINGER = 10.0
# The buses carry the 4 mA program current at 105 C. Metal3 allows 2 mA/um there (process specification),
# so 2 um would do; they are drawn 4.9 and 6.8 um wide, which also keeps them near 1 Ohm at fs_hot.
DRAIN_BUS = (29.3, 34.2)                # vpp_col, Metal3 over the lower half of the fingers
SOURCE_BUS = (34.6, 41.4)               # vpp, Metal3 over the upper half and the well ties
WELL_TIE = 40.3
BAR = (Y4 - 0.62, Y4 - 0.32)            # gate bars under the fingers
BAR_Y = Y4 - 0.47
EN_HV_Y = 26.2
VSS_RAIL = (22.0, 22.6)
N_TOP = 21.2                            # logic strip: n devices hang from here
TRIG_FAST_Y = 21.65
JOG_Y = 19.6
LINK_Y = 18.6
TRIG_B_Y = 18.0
P_BOTTOM = 15.4                         # p devices stand on here
VDD_RAIL = (14.0, 15.0)
LEFT, RIGHT, BOTTOM = 0.4, 43.8, 0.4

# decoupling cmim over the whole block: bottom plate vss on Metal5, top plate vpp_col on TopMetal1
kit.place(top, kit.pcell(layout, "cmim", w="40u", l="40u"), 1.0, 1.0)

# P4: 35 fingers of 10 um, sources (even stripes) up to the pad bus, drains (odd stripes) down to the column bus.
# The pad enters at the left end and the column leaves at the right end, so every finger sees about the
# same length of bus; a stripe carries at most 0.23 mA, under the 0.8 mA of a 0.4 um Metal2 strap.
X_LIFT = 2.0
LIFT_WIDTH, P4_WIDTH = 1.86, 31.1
X4 = X_LIFT + LIFT_WIDTH + 1.0
p4 = Device("pmosHV", X4, Y4, 350, 0.5, 35)
for index, x in enumerate(p4.stripes):
    column_vias(x, Y4 + 0.14, Y4 + FINGER - 0.14)
    if index % 2 == 0:
        kit.box(top, M2, x - STRAP / 2, Y4, x + STRAP / 2, WELL_TIE + 1.0)
        column_vias(x, SOURCE_BUS[0] + 0.2, Y4 + FINGER - 0.2, kit.via2)
    else:
        kit.box(top, M2, x - STRAP / 2, Y4, x + STRAP / 2, Y4 + FINGER)
        column_vias(x, Y4 + 0.2, DRAIN_BUS[1] - 0.2, kit.via2)

# P4 gate bar and its pg bus on Metal1
for x in p4.fingers:
    kit.box(top, POLY, x - 0.25, BAR[0], x + 0.25, Y4)
    kit.box(top, kit.CONT, x - 0.08, BAR_Y - 0.08, x + 0.08, BAR_Y + 0.08)
kit.box(top, POLY, p4.fingers[0] - 0.25, BAR[0], p4.fingers[-1] + 0.25, BAR[1])
kit.box(top, M1, p4.fingers[0] - 0.25, BAR[0], p4.fingers[-1] + 0.25, BAR[1])
kit.label(top, M1, "pg", (p4.fingers[0] + p4.fingers[-1]) / 2, BAR_Y)

# xlift beside P4 in the same well: sources to the pad bus, drain to pg, gate bar to trig_b
lift = Device("pmosHV", X_LIFT, Y4, 20, 0.4, 2)
for index, x in enumerate(lift.stripes):
    column_vias(x, Y4 + 0.14, Y4 + FINGER - 0.14)
    if index == 1:
        kit.box(top, M2, x - STRAP / 2, BAR[0], x + STRAP / 2, Y4 + FINGER)
    else:
        column_vias(x, SOURCE_BUS[0] + 0.2, Y4 + FINGER - 0.2, kit.via2)
kit.box(top, M2, lift.stripes[0] - STRAP / 2, 27.0, lift.stripes[0] + STRAP / 2, WELL_TIE + 1.0)
kit.box(top, M2, lift.stripes[2] - STRAP / 2, Y4, lift.stripes[2] + STRAP / 2, WELL_TIE + 1.0)
TRIG_B_X = 1.4
for x in lift.fingers:
    kit.box(top, POLY, x - 0.2, BAR[0], x + 0.2, Y4)
kit.box(top, POLY, TRIG_B_X - 0.15, BAR[0], lift.fingers[-1] + 0.2, BAR[1])
kit.poly_contact(top, TRIG_B_X, BAR_Y)
kit.via1(top, TRIG_B_X, BAR_Y)
landing(TRIG_B_X, BAR_Y)

# pg track from xlift's drain to the P4 bus, and down to the gate inverter
wire(M2, (lift.stripes[1], BAR_Y), (p4.fingers[0], BAR_Y))
kit.via1(top, p4.fingers[0], BAR_Y)

# vpp well ties along the top, on the pad bus
tie = kit.pcell(layout, "ntap1", w=f"{p4.stripes[-1] + 0.15 - X_LIFT:g}u", l="1u")
kit.place(top, tie, X_LIFT, WELL_TIE)
tie_columns = int((p4.stripes[-1] - X_LIFT) / (kit.VIA_SIZE + kit.VIA_SPACE))
tie_middle = (X_LIFT + p4.stripes[-1] + 0.15) / 2
kit.via1(top, tie_middle, WELL_TIE + 0.5, tie_columns, 2)
kit.via2(top, tie_middle, WELL_TIE + 0.5, tie_columns, 2)

# gate inverter: P3 in a tongue of the pad well under xlift, N3 below it, gates joined on en_hv
p3 = Device("pmosHV", X_LIFT, 27.0, 0.3, 1.0)
n3_x = p3.stripes[1] - 0.98
n3 = Device("nmosHV", n3_x, 23.6, 2, 0.45)
gate_x = n3.fingers[0]
kit.box(top, POLY, gate_x - 0.225, n3.top + 0.1, gate_x + 0.225, p3.bottom - 0.1)
kit.box(top, kit.CONT, gate_x - 0.08, EN_HV_Y - 0.08, gate_x + 0.08, EN_HV_Y + 0.08)
kit.box(top, M1, gate_x - 0.13, EN_HV_Y - 0.13, gate_x + 0.13, EN_HV_Y + 0.13)
for x in p3.stripes:
    kit.via1(top, x, p3.middle())
    landing(x, p3.middle())
column_vias(n3.stripes[1], n3.bottom + 0.1, n3.top - 0.1)
wire(M2, (p3.stripes[1], n3.middle()), (p3.stripes[1], BAR_Y))
n3.stripe(0, VSS_RAIL[0])

# xdischarge and N4 beside P4, out of its well
X_DISCHARGE = X4 + P4_WIDTH + 0.62 + 0.72
discharge = Device("nmosHV", X_DISCHARGE, Y4, 10, 0.45)
source_x, drain_x = discharge.stripes
column_vias(source_x, Y4 + 0.14, Y4 + FINGER - 0.14)
column_vias(drain_x, Y4 + 0.14, Y4 + FINGER - 0.14)
kit.box(top, M2, drain_x - STRAP / 2, Y4, drain_x + STRAP / 2, Y4 + FINGER)
column_vias(drain_x, Y4 + 0.2, DRAIN_BUS[1] - 0.2, kit.via2)
kit.box(top, M2, source_x - STRAP / 2, Y4, source_x + STRAP / 2, Y4 + FINGER)
wire(M2, (source_x, Y4), (source_x, sum(VSS_RAIL) / 2))
kit.via1(top, source_x, sum(VSS_RAIL) / 2)
trig_fast_x = discharge.fingers[0] + 1.05
kit.box(top, POLY, discharge.fingers[0] - 0.225, BAR[0], discharge.fingers[0] + 0.225, Y4)
kit.box(top, POLY, discharge.fingers[0] - 0.225, BAR[0], trig_fast_x + 0.15, BAR[1])
kit.poly_contact(top, trig_fast_x, BAR_Y)
kit.via1(top, trig_fast_x, BAR_Y)
landing(trig_fast_x, BAR_Y)
wire(M2, (trig_fast_x, BAR_Y), (trig_fast_x, TRIG_FAST_Y))

# N4 straddles the gap between the buses: drain down to vpp_col, source up to vpp
n4 = Device("nmosHV", X_DISCHARGE + 1.13 + 1.07, 33.4, 2, 0.45)
n4_drain, n4_source = n4.stripes
for x in n4.stripes:
    column_vias(x, n4.bottom + 0.1, n4.top - 0.1)
    kit.box(top, M2, x - STRAP / 2, n4.bottom, x + STRAP / 2, n4.top)
kit.via2(top, n4_drain, n4.bottom + 0.3, 1, 2)
kit.via2(top, n4_source, n4.top - 0.3, 1, 2)
n4_gate = n4.fingers[0]
kit.box(top, POLY, n4_gate - 0.225, n4.bottom - 0.8, n4_gate + 0.225, n4.bottom)
kit.box(top, kit.CONT, n4_gate - 0.08, n4.bottom - 0.73, n4_gate + 0.08, n4.bottom - 0.57)
wire(M1, (n4_gate, n4.bottom - 0.65), (n4_gate, EN_HV_Y))
kit.box(top, M1, n4_gate - 0.13, n4.bottom - 0.78, n4_gate + 0.13, n4.bottom - 0.52)

# en_hv track from the left edge to N3/P3 and N4
wire(M1, (LEFT, EN_HV_Y), (n4_gate, EN_HV_Y), width=TRACK)
kit.pin(top, M1, "en_hv", LEFT, EN_HV_Y - 0.15, LEFT + 0.5, EN_HV_Y + 0.15)

# buses, pad and column pins
bus_right = n4.stripes[-1] + 0.45
kit.box(top, M3, LEFT, SOURCE_BUS[0], bus_right, SOURCE_BUS[1])
kit.pin(top, M3, "vpp", LEFT, SOURCE_BUS[0], LEFT + 1.0, SOURCE_BUS[1])
kit.box(top, M3, X4, DRAIN_BUS[0], RIGHT, DRAIN_BUS[1])
kit.pin(top, M3, "vpp_col", RIGHT - 0.8, DRAIN_BUS[0], RIGHT, DRAIN_BUS[1])

# cmim top plate: a TopMetal1 tab out over a Metal5 island, down to the column bus
ISLAND = (42.2, 30.0, RIGHT, 33.5)
kit.box(top, METAL5, *ISLAND)
kit.box(top, TOPMETAL1, 40.0, ISLAND[1], RIGHT, ISLAND[3])
stack_x, stack_y = 43.0, (ISLAND[1] + ISLAND[3]) / 2
via3(stack_x, stack_y, 3, 3)
via4(stack_x, stack_y, 3, 3)
for k in (-1, 0, 1):
    y = stack_y + 0.84 * k
    kit.box(top, TOPVIA1, stack_x - 0.21, y - 0.21, stack_x + 0.21, y + 0.21)

# logic strip: vss rail on top, n devices, channel, p devices, vdd rail
rail_tap = kit.pcell(layout, "ptap1", w="39.4u", l="0.6u")
kit.place(top, rail_tap, 1.6, VSS_RAIL[0])
kit.pin(top, M1, "vss", 1.6, VSS_RAIL[0], 41.0, VSS_RAIL[1])
stack(2.2, sum(VSS_RAIL) / 2)
stack(40.4, sum(VSS_RAIL) / 2)
vdd_tap = kit.pcell(layout, "ntap1", w="20u", l="1u")
kit.place(top, vdd_tap, 3.4, VDD_RAIL[0])
kit.pin(top, M1, "vdd", 3.4, VDD_RAIL[0], 23.4, VDD_RAIL[1])
kit.box(top, kit.NWELL, 3.16, VDD_RAIL[0] - 0.24, 23.64, 17.7)


class Inverter:
    """An n device under the vss rail and a p device over the vdd rail, gates joined across the channel."""

    def __init__(self, centre, n_w, n_l, p_w, p_l, side, hv=False, p_bottom=P_BOTTOM):
        suffix = "HV" if hv else ""
        n_offset = 0.34 + n_l / 2
        p_offset = (0.37 if p_w < 0.3 else 0.34) + p_l / 2
        self.n = Device("nmos" + suffix, centre - n_offset, N_TOP - n_w, n_w, n_l)
        self.p = Device("pmos" + suffix, centre - p_offset, p_bottom, p_w, p_l)
        self.centre = centre
        drain, source = (0, 1) if side < 0 else (1, 0)
        self.n.stripe(source, VSS_RAIL[0])
        self.p.stripe(source, VDD_RAIL[1])
        self.n_drain = self.n.stripes[drain]
        self.p_drain = self.p.stripes[drain]
        bridge = min(n_l, p_l) / 2
        kit.box(top, POLY, centre - bridge, self.p.top + 0.1, centre + bridge, self.n.bottom - 0.1)
        self.pad = centre - side * 0.25

    def gate(self, y):
        """Gate contact on the source side of the poly bridge, at height y."""
        half = min(self.n.l, self.p.l) / 2
        left = min(self.centre - half, self.pad - 0.15)
        right = max(self.centre + half, self.pad + 0.15)
        kit.box(top, POLY, left, y - 0.15, right, y + 0.15)
        kit.box(top, kit.CONT, self.pad - 0.08, y - 0.08, self.pad + 0.08, y + 0.08)
        kit.box(top, M1, self.pad - 0.13, y - 0.13, self.pad + 0.13, y + 0.13)
        return self.pad, y

    def output(self, jog=None):
        """Joins the drains through the channel; returns the x of the lower leg."""
        top_y, bottom_y = self.n.middle(), self.p.middle()
        if abs(self.n_drain - self.p_drain) < 0.05:
            kit.box(top, M1, min(self.n_drain, self.p_drain) - 0.1, bottom_y,
                    max(self.n_drain, self.p_drain) + 0.1, top_y)
        else:
            wire(M1, (self.n_drain, top_y), (self.n_drain, jog), (self.p_drain, jog), (self.p_drain, bottom_y))
        return self.p_drain


class Override:
    """An hv n device under the vss rail whose gate is contacted above it, on the trig_fast track."""

    def __init__(self, centre, side):
        self.n = Device("nmosHV", centre - 0.565, N_TOP - 1.0, 1, 0.45)
        drain, source = (0, 1) if side < 0 else (1, 0)
        self.n.stripe(source, VSS_RAIL[0])
        self.drain = self.n.stripes[drain]
        kit.box(top, POLY, centre - 0.225, N_TOP, centre + 0.225, TRIG_FAST_Y + 0.15)
        kit.box(top, kit.CONT, centre - 0.08, TRIG_FAST_Y - 0.08, centre + 0.08, TRIG_FAST_Y + 0.08)
        kit.via1(top, centre, TRIG_FAST_Y)
        landing(centre, TRIG_FAST_Y, low=N_TOP + 0.2, high=TRIG_FAST_Y + 0.145)


def chain(sign, names):
    """wle (sign -1, left) or ready (sign 1, right): weak inverter, its override, two buffer stages."""
    middle = 13.3
    weak = Inverter(middle + sign * 2.8, 0.3, 0.13, 0.15, 1.0, sign)
    override = Override(middle + sign * 4.8, -sign)
    first = Inverter(middle + sign * 7.0, 0.5, 0.13, 0.5, 0.13, sign)
    second = Inverter(middle + sign * 8.8, 1.0, 0.13, 2.0, 0.13, sign)
    # override drain onto the weak node beside it
    wire(M1, (override.drain, N_TOP - 0.15), (weak.n_drain, N_TOP - 0.15))
    weak_out = weak.output(JOG_Y)
    wire(M1, (weak_out, LINK_Y), first.gate(LINK_Y))
    first_out = first.output()
    wire(M1, (first_out, LINK_Y), second.gate(LINK_Y))
    second_out = second.output()
    out_y = second.p.middle()
    kit.via1(top, second_out, out_y)
    wire(M2, (second_out, out_y), (second_out, BOTTOM))
    kit.pin(top, M2, names["out"], second_out - 0.15, BOTTOM, second_out + 0.15, BOTTOM + 0.5)
    kit.label(top, M1, names["weak"], weak_out, (LINK_Y + JOG_Y) / 2 - 0.3)
    return weak.gate(LINK_Y)


# trigger not yet charged: hv inverter from vdd on trig_b, drain on the right
unsettled = Inverter(13.3, 0.5, 0.45, 0.5, 0.4, 1, hv=True, p_bottom=16.0)
kit.box(top, M1, unsettled.p_drain - 0.1, unsettled.p.middle(), unsettled.n_drain + 0.1, unsettled.n.middle())
unsettled.pad = 13.0
unsettled.gate(TRIG_B_Y)
kit.via1(top, 13.0, TRIG_B_Y)
landing(13.0, TRIG_B_Y)
wire(M1, chain(-1, {"out": "wle", "weak": "wle_weak"}), chain(1, {"out": "ready", "weak": "ready_weak"}))

# trig_b from xlift's gate down the left edge to the unsettled inverter
wire(M2, (TRIG_B_X, BAR_Y), (TRIG_B_X, TRIG_B_Y), (13.0, TRIG_B_Y))
kit.pin(top, M2, "trig_b", LEFT, 23.85, TRIG_B_X + 0.15, 24.15)

# trig_fast from the right edge to the overrides and xdischarge
wire(M2, (8.5, TRIG_FAST_Y), (RIGHT, TRIG_FAST_Y))
kit.pin(top, M2, "trig_fast", RIGHT - 0.6, TRIG_FAST_Y - 0.15, RIGHT, TRIG_FAST_Y + 0.15)

# wells and thick oxide
# One ThickGateOx region covers all hv devices of the top rows: the PCells' own would sit closer than the
# 0.86 um of TGO.e to each other.
kit.box(top, kit.NWELL, X_LIFT - 0.62, Y4 - 0.62, X4 + P4_WIDTH + 0.62, WELL_TIE + 1.24)
kit.box(top, kit.NWELL, X_LIFT - 0.62, p3.bottom - 0.62, X_LIFT + 1.68 + 0.62, Y4)
kit.box(top, kit.THICKGATEOX, X_LIFT - 0.62, Y4 - 0.62, n4.stripes[-1] + 0.15 + 0.27, Y4 + FINGER + 0.62)
kit.box(top, kit.THICKGATEOX, X_LIFT - 0.62, n3.bottom - 0.52, X_LIFT + 1.68 + 0.62, Y4)

print(kit.write(layout, top))
