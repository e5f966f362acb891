"""Layout of the reference select: two row gates stacked on a shared vdd rail, the range decode beside them."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import kit  # noqa: E402
import row_gate  # noqa: E402

M1, M2 = kit.METAL1, kit.METAL2
POLY = kit.GATPOLY
LINE = 0.16
WIDE = 0.2

# The upper half is the lower one mirrored about the vdd rail's centre, as the row gates are.
CENTRE = sum(row_gate.VDD_RAIL) / 2
BOTTOM, TOP = row_gate.VSS_RAIL[0], 2 * CENTRE - row_gate.VSS_RAIL[0]
N_TOP, P_BOTTOM = row_gate.N_TOP, row_gate.P_BOTTOM
LOW, HIGH = row_gate.LOW, row_gate.HIGH
VSS_RAIL, VDD_RAIL = row_gate.VSS_RAIL, row_gate.VDD_RAIL

# columns, um: vss strap and blank_margin riser on Metal2, then the decode slices and the row gates
LEFT = 0.0
VSS_STRAP = 0.35
RISER = 0.95
MARGIN_INVERTER = 1.35
NOR = 2.51
RANGE_INVERTER = 5.2
LOAD_INVERTER = MARGIN_INVERTER
BLANK_INVERTER = NOR
GATES = 7.01
RIGHT = GATES + row_gate.RIGHT
DECODE_RIGHT = GATES + row_gate.LEFT

layout = kit.new_layout()
top = layout.create_cell("reference_select")


class Half:
    """Drawing in the lower half's frame; the upper half is mirrored about CENTRE."""

    def __init__(self, upper):
        self.upper = upper

    def y(self, y):
        return 2 * CENTRE - y if self.upper else y

    def box(self, layer, x1, y1, x2, y2):
        kit.box(top, layer, x1, self.y(y1), x2, self.y(y2))

    def stripe(self, x, y1, y2):
        self.box(M1, x - 0.08, y1, x + 0.08, y2)

    def device(self, kind, x, y, w, ng=1):
        """A kit MOS with its active's lower-left corner at (x, y) in this half's frame."""
        cell = kit.pcell(layout, kind, w=f"{w:g}u", l="0.13u", ng=str(ng))
        kit.place(top, cell, x, self.y(y), mirror=self.upper)

    def pad(self, x, y):
        kit.poly_contact(top, x, self.y(y))

    def via1(self, x, y):
        kit.via1(top, x, self.y(y))

    def wire(self, layer, points, width):
        kit.path(top, layer, [(x, self.y(y)) for x, y in points], width)

    def inverter(self, x0, pad_y):
        """An inverter slice: n below the channel, p above, its gate pad left of the gate on track pad_y.
        Returns the pad's and the output stripe's x."""
        self.device("nmos", x0, N_TOP - 0.74, 0.74)
        self.device("pmos", x0, P_BOTTOM, 1.12)
        gate = x0 + 0.405
        self.box(POLY, gate - 0.065, N_TOP, gate + 0.065, P_BOTTOM)
        pad_x = x0 + 0.2
        self.box(POLY, pad_x - 0.15, pad_y - 0.15, gate + 0.065, pad_y + 0.15)
        self.pad(pad_x, pad_y)
        self.stripe(x0 + 0.15, N_TOP - 0.74, VSS_RAIL[1] - 0.1)
        self.stripe(x0 + 0.15, P_BOTTOM + 1.12, VDD_RAIL[0] + 0.1)
        output = x0 + 0.66
        self.stripe(output, N_TOP - 0.1, P_BOTTOM + 0.1)
        return pad_x, output


lower, upper = Half(False), Half(True)

# select gates: the drawn row gate twice, normal below and margin above
gate_cell = row_gate.draw(layout)
kit.place(top, gate_cell, GATES, 0)
kit.place(top, gate_cell, GATES, 2 * CENTRE, mirror=True)
ROW_PIN = GATES + row_gate.LEFT

# margin_b = not margin
margin_pad, margin_b = lower.inverter(MARGIN_INVERTER, LOW)
lower.box(M1, LEFT, LOW - LINE / 2, margin_pad, LOW + LINE / 2)
kit.pin(top, M1, "margin", LEFT, LOW - LINE / 2, LEFT + 0.3, LOW + LINE / 2)

# NOR: the p pair folded into four fingers, vdd | a | mid | b | out | b | mid | a | vdd, to fit the row
# gate's p row; the n pair sits under the last two, vss | b | out | a | vss
lower.device("pmos", NOR, P_BOTTOM, 4.48, 4)
lower.device("nmos", NOR + 1.02, N_TOP - 0.74, 1.48, 2)
p_stripe = [NOR + 0.15 + 0.51 * k for k in range(5)]
p_gate = [NOR + 0.405 + 0.51 * k for k in range(4)]
for x in (p_gate[2], p_gate[3]):
    lower.box(POLY, x - 0.065, N_TOP, x + 0.065, P_BOTTOM)
# a (margin_b): pads on the first and last p gates, joined on the low track
lower.box(POLY, p_gate[0] - 0.065, LOW, p_gate[0] + 0.065, P_BOTTOM)
lower.pad(p_gate[0], LOW)
lower.pad(p_gate[3], LOW)
lower.box(M1, margin_b - 0.08, LOW - LINE / 2, p_gate[3], LOW + LINE / 2)
# b (blank_margin): the two middle gates joined by a poly bar on the high track
lower.box(POLY, p_gate[1] - 0.065, HIGH - 0.15, p_gate[1] + 0.065, P_BOTTOM)
lower.box(POLY, p_gate[1] - 0.065, HIGH - 0.15, p_gate[2] + 0.065, HIGH + 0.15)
lower.pad(p_stripe[2], HIGH)
lower.via1(p_stripe[2], HIGH)
# Metal1 under the via widened to the minimum area of 0.09 um2
lower.box(M1, p_stripe[2] - 0.23, HIGH - 0.145, p_stripe[2] + 0.23, HIGH + 0.145)
# mid over the p row, supplies to the rails
P_TOP = P_BOTTOM + 1.12
MID_BAR = P_TOP + 0.28
for x in (p_stripe[1], p_stripe[3]):
    lower.stripe(x, P_TOP - 0.1, MID_BAR)
lower.box(M1, p_stripe[1] - 0.08, MID_BAR - LINE / 2, p_stripe[3] + 0.08, MID_BAR + LINE / 2)
for x in (p_stripe[0], p_stripe[4]):
    lower.stripe(x, P_TOP - 0.1, VDD_RAIL[0] + 0.1)
for x in (p_stripe[2], p_stripe[4]):
    lower.stripe(x, N_TOP - 0.74, VSS_RAIL[1] - 0.1)
# margin_range: the p pair's middle drain and the n pair's shared drain on Metal2
P_MIDDLE, N_MIDDLE = P_BOTTOM + 0.56, N_TOP - 0.37
lower.via1(p_stripe[2], P_MIDDLE)
lower.via1(p_stripe[3], N_MIDDLE)
lower.wire(M2, [(p_stripe[2], P_MIDDLE), (p_stripe[3], P_MIDDLE), (p_stripe[3], N_MIDDLE)], WIDE)

# normal_range = not margin_range, into the normal row gate's row input
range_pad, normal_range = lower.inverter(RANGE_INVERTER, HIGH)
lower.via1(range_pad, HIGH)
lower.box(M1, range_pad - 0.3, HIGH - 0.145, range_pad + 0.145, HIGH + 0.145)
lower.wire(M2, [(p_stripe[3], HIGH), (range_pad, HIGH), (range_pad, TOP)], WIDE)
lower.box(M1, normal_range - 0.08, LOW - LINE / 2, ROW_PIN, LOW + LINE / 2)
kit.label(top, M1, "normal_range", normal_range, 0.5)
# margin_range up to the margin row gate's row input and to the top edge
upper.via1(range_pad, LOW)
upper.box(M1, range_pad, LOW - LINE / 2, ROW_PIN, LOW + LINE / 2)
kit.pin(top, M2, "margin_range", range_pad - WIDE / 2, TOP - 0.4, range_pad + WIDE / 2, TOP)

# blank_margin: in at the left edge, along the high track to the NOR and up the riser to load_on's inverter
lower.box(M1, LEFT, HIGH - LINE / 2, RISER, HIGH + LINE / 2)
kit.pin(top, M1, "blank_margin", LEFT, HIGH - LINE / 2, LEFT + 0.3, HIGH + LINE / 2)
lower.via1(RISER, HIGH)
lower.wire(M2, [(p_stripe[2], HIGH), (RISER, HIGH), (RISER, upper.y(LOW))], WIDE)
upper.via1(RISER, LOW)

# load_on = not blank_margin, blank_range = not load_on, both out at the top edge
load_pad, load_on = upper.inverter(LOAD_INVERTER, LOW)
upper.box(M1, RISER, LOW - LINE / 2, load_pad, LOW + LINE / 2)
blank_pad, blank_range = upper.inverter(BLANK_INVERTER, HIGH)
upper.box(M1, load_on - 0.08, HIGH - LINE / 2, blank_pad, HIGH + LINE / 2)
for name, x in (("load_on", load_on), ("blank_range", blank_range)):
    upper.via1(x, N_MIDDLE)
    upper.wire(M2, [(x, N_MIDDLE), (x, VSS_RAIL[0])], WIDE)
    kit.pin(top, M2, name, x - WIDE / 2, TOP - 0.4, x + WIDE / 2, TOP)

# select outputs and wl_on on the row gates' own wires
wl_y = [LOW, 2 * CENTRE - LOW]
kit.pin(top, M1, "normal_select", RIGHT - 0.3, wl_y[0] - LINE / 2, RIGHT, wl_y[0] + LINE / 2)
kit.pin(top, M1, "margin_select", RIGHT - 0.3, wl_y[1] - LINE / 2, RIGHT, wl_y[1] + LINE / 2)
wl_on_x = GATES + 0.915
kit.pin(top, M2, "wl_on", wl_on_x - 0.15, TOP - 0.4, wl_on_x + 0.15, TOP)

# decode rails and taps, the two vss rails joined by a Metal2 strap on the left edge
# The decode's taps stop 0.45 um short of the row gates' taps, because their pSD must be 0.31 um apart or merged.
tap_width = DECODE_RIGHT - 0.45 - LEFT
for half in (lower, upper):
    kit.place(top, kit.pcell(layout, "ptap1", w=f"{tap_width:g}u", l="0.4u"), LEFT + 0.1,
              min(half.y(VSS_RAIL[0]), half.y(VSS_RAIL[1])))
    half.box(M1, LEFT, VSS_RAIL[0], RIGHT, VSS_RAIL[1])
    half.via1(VSS_STRAP, sum(VSS_RAIL) / 2)
kit.box(top, M2, VSS_STRAP - WIDE, BOTTOM, VSS_STRAP + WIDE, TOP)
kit.pin(top, M1, "vss", LEFT, VSS_RAIL[0], RIGHT, VSS_RAIL[1])
kit.place(top, kit.pcell(layout, "ntap1", w=f"{tap_width:g}u", l="1u"), LEFT + 0.1, VDD_RAIL[0])
kit.pin(top, M1, "vdd", LEFT, VDD_RAIL[0], RIGHT, VDD_RAIL[1])
kit.box(top, kit.NWELL, LEFT, P_BOTTOM - 0.31, DECODE_RIGHT, 2 * CENTRE - P_BOTTOM + 0.31)

print(kit.write(layout, top))
