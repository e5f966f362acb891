"""Layout of the read timer: one row of gates, its two bent rppd delays under the 12 um cmim, and the cmims above and beside the row."""

import sys
from collections import namedtuple
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import kit  # noqa: E402

POLY = kit.GATPOLY
M1, M2, M3 = kit.METAL1, kit.METAL2, kit.METAL3
M4, VIA3 = kit.METAL4, kit.VIA3
M5, VIA4 = kit.METAL5, kit.VIA4
TOP_METAL1, TOP_VIA1 = kit.TOP_METAL1, kit.TOP_VIA1
LINE = 0.16
WIDE = 0.2
PITCH = 0.51

# one side of a gate column: finger width, nets of the source and drain stripes, gate net of each finger
Side = namedtuple("Side", "finger stripes gates")

# gate columns, left to right: name, NMOS side, PMOS side
COLUMNS = [
    ("slow_switch", Side(2.0, ["dly_slow", "vss"], ["blank_range"]), None),
    ("program", Side(1.5, ["program_b", "prog_m1", "prog_m2", "vss"], ["pgm", "prog", "wle"]),
     Side(1.0, ["vdd", "program_b", "vdd", "program_b"], ["pgm", "prog", "wle"])),
    ("pgm_inverter", Side(0.5, ["vss", "pgm_b"], ["pgm"]), Side(1.0, ["vdd", "pgm_b"], ["pgm"])),
    ("request", Side(1.0, ["read_b", "req_mid", "vss"], ["rd", "pgm_b"]),
     Side(1.0, ["vdd", "read_b", "vdd"], ["rd", "pgm_b"])),
    ("boost_driver", Side(1.0, ["vss", "boost"], ["read_b"]), Side(2.0, ["vdd", "boost"], ["read_b"])),
    ("ref_driver", Side(1.0, ["vss", "ref_on"], ["read_b"]), Side(2.0, ["vdd", "ref_on"], ["read_b"])),
    ("read_inverter", Side(1.0, ["vss", "read"], ["read_b"]), Side(2.0, ["vdd", "read"], ["read_b"])),
    ("pre_driver", Side(1.0, ["vss", "pre"], ["read"]), Side(2.0, ["vdd", "pre"], ["read"])),
    ("strobe_charge", Side(1.0, ["dly", "vss"], ["read_b"]), Side(2.0, ["vdd", "dly_top"], ["read_b"])),
    ("strobe_first", Side(0.5, ["vss", "dly_b"], ["dly"]), Side(1.0, ["vdd", "dly_b"], ["dly"])),
    ("strobe_second", Side(0.5, ["vss", "dly_b_b"], ["dly_b"]), Side(1.0, ["vdd", "dly_b_b"], ["dly_b"])),
    ("strobe_nand", Side(1.0, ["sae_b", "sae_mid", "vss"], ["read", "dly_b_b"]),
     Side(1.0, ["vdd", "sae_b", "vdd"], ["read", "dly_b_b"])),
    ("sae_driver", Side(1.0, ["vss", "sae"], ["sae_b"]), Side(2.0, ["vdd", "sae"], ["sae_b"])),
    ("end_charge", Side(1.0, ["end", "vss"], ["sae_b"]), Side(2.0, ["vdd", "end_top"], ["sae_b"])),
    ("end_inverter", Side(0.5, ["vss", "end_b"], ["end"]), Side(1.0, ["vdd", "end_b"], ["end"])),
    ("window", Side(1.5, ["window_b", "win_m1", "win_m2", "vss"], ["read", "end_b", "wle"]),
     Side(1.0, ["vdd", "window_b", "vdd", "window_b"], ["read", "end_b", "wle"])),
    ("word_line", Side(2.0, ["wl_on", "wl_mid", "vss"], ["window_b", "program_b"]),
     Side(2.0, ["vdd", "wl_on", "vdd"], ["window_b", "program_b"])),
]
SERIES = {"prog_m1", "prog_m2", "req_mid", "sae_mid", "win_m1", "win_m2", "wl_mid"}
SUPPLIES = {"vdd", "vss"}
LEFT_PINS = ["rd", "pgm", "prog", "wle", "blank_range"]
BOTTOM_PINS = ["boost", "ref_on", "pre", "sae", "wl_on"]

# rows, um: vdd rail, PMOS hanging from P_TOP, Metal1 tracks in the channel, NMOS standing on N_BOTTOM, vss rail
BOTTOM = -0.3
VDD_RAIL = (0.0, 0.6)
P_TOP = 3.3
FIRST_TRACK = P_TOP + 0.5
TRACK_PITCH = 0.48
FIRST_COLUMN = 1.0
GAP = 0.5

layout = kit.new_layout()
top = layout.create_cell("read_timer")


def wire(layer, *points, width=None):
    kit.path(top, layer, points, width or (LINE if layer == M1 else WIDE))


def stack(x, y, lowest, highest):
    """Vias from metal level lowest up to level highest (1 to 5) at (x, y)."""
    cuts = {1: (M1, kit.VIA1, M2), 2: (M2, kit.VIA2, M3), 3: (M3, VIA3, M4), 4: (M4, VIA4, M5)}
    for level in range(lowest, highest):
        kit.via(top, *cuts[level], x, y)
    # a lone cut's landing on a metal between two vias is below the minimum area of 0.144 um2
    for level in range(lowest + 1, highest):
        kit.box(top, cuts[level][0], x - 0.145, y - 0.25, x + 0.145, y + 0.25)


class Column:
    def __init__(self, name, x, nmos, pmos):
        self.name, self.x, self.nmos, self.pmos = name, x, nmos, pmos
        self.gates = (nmos or pmos).gates
        self.fingers = [x + 0.405 + k * PITCH for k in range(len(self.gates))]
        self.stripes = [x + 0.15 + k * PITCH for k in range(len(self.gates) + 1)]
        self.width = 0.3 + len(self.gates) * PITCH

    def sides(self):
        return [(kind, side) for kind, side in (("nmos", self.nmos), ("pmos", self.pmos)) if side]

    def centre(self, kind, index):
        """Middle of one stripe's active."""
        if kind == "nmos":
            return self.stripes[index], N_BOTTOM + self.nmos.finger / 2
        return self.stripes[index], P_TOP - self.pmos.finger / 2

    def points(self, kind, net):
        side = self.nmos if kind == "nmos" else self.pmos
        return [self.centre(kind, k) for k, name in enumerate(side.stripes) if name == net] if side else []


columns = []
x = FIRST_COLUMN
for name, nmos, pmos in COLUMNS:
    columns.append(Column(name, x, nmos, pmos))
    x += columns[-1].width + GAP
ROW_RIGHT = x - GAP + 0.5
by_name = {column.name: column for column in columns}


def driver(net):
    """Column and stripe x where net is driven, on the NMOS side where it has one."""
    for column in columns:
        for _, side in column.sides():
            if net in side.stripes:
                return column, column.stripes[side.stripes.index(net)]
    return None, None


# channel tracks: every net with a gate pad gets a Metal1 track, packed left to right
extents = {}
for column in columns:
    for x, net in zip(column.fingers, column.gates):
        extents.setdefault(net, []).append((x - 0.13, x + 0.13))
for net in LEFT_PINS:
    extents[net].append((0.0, 0.4))
for net in extents:
    column, x = driver(net)
    if column:
        extents[net].append((x - 0.145, x + 0.145))
spans = sorted((min(a for a, _ in pieces), max(b for _, b in pieces), net) for net, pieces in extents.items())
track_ends, track_of, span_of = [], {}, {}
for left, right, net in spans:
    free = [index for index, end in enumerate(track_ends) if left > end + 0.25]
    track_of[net] = free[0] if free else len(track_ends)
    if free:
        track_ends[free[0]] = right
    else:
        track_ends.append(right)
    span_of[net] = (left, right)
track_y = {net: FIRST_TRACK + TRACK_PITCH * index for net, index in track_of.items()}
N_BOTTOM = FIRST_TRACK + TRACK_PITCH * (len(track_ends) - 1) + 0.5
CHANNEL_MIDDLE = (P_TOP + N_BOTTOM) / 2
VSS_RAIL = (N_BOTTOM + 2.5, N_BOTTOM + 3.1)

# devices, and their gates joined across the channel and contacted on their net's track
for column in columns:
    for kind, side in column.sides():
        y = N_BOTTOM if kind == "nmos" else P_TOP - side.finger
        fingers = len(side.gates)
        kit.place(top, kit.pcell(layout, kind, w=f"{side.finger * fingers:g}u", l="0.13u", ng=str(fingers)),
                  column.x, y)
    low = P_TOP if column.pmos else min(track_y[net] for net in column.gates) - 0.15
    for x, net in zip(column.fingers, column.gates):
        kit.box(top, POLY, x - 0.065, low, x + 0.065, N_BOTTOM)
        kit.poly_contact(top, x, track_y[net])

# sources to the rails, drains onto Metal2
for column in columns:
    for kind, side in column.sides():
        for index, net in enumerate(side.stripes):
            x = column.stripes[index]
            if net == "vss":
                kit.box(top, M1, x - 0.08, N_BOTTOM + side.finger - 0.1, x + 0.08, VSS_RAIL[0] + 0.1)
            elif net == "vdd":
                kit.box(top, M1, x - 0.08, VDD_RAIL[1] - 0.1, x + 0.08, P_TOP - side.finger + 0.1)
            elif net not in SERIES:
                kit.via1(top, *column.centre(kind, index))

for net, y in track_y.items():
    left, right = span_of[net]
    wire(M1, (left + 0.08, y), (right - 0.08, y))

# outputs: the NMOS drain down to a jog on the net's track, across and down to each PMOS drain
for column in columns:
    nets = []
    for _, side in column.sides():
        nets += [net for net in side.stripes if net not in SERIES | SUPPLIES | set(nets)]
    for net in nets:
        n_points, p_points = column.points("nmos", net), column.points("pmos", net)
        jog = track_y.get(net, CHANNEL_MIDDLE)
        if n_points and p_points:
            (nx, ny), = n_points
            wire(M2, (nx, ny), (nx, jog))
            xs = [nx] + [px for px, _ in p_points]
            if max(xs) > min(xs):
                wire(M2, (min(xs), jog), (max(xs), jog))
            for px, py in p_points:
                wire(M2, (px, jog), (px, py))
        elif n_points and net in track_y:
            (nx, ny), = n_points
            wire(M2, (nx, ny), (nx, jog))
        if net in track_y:
            kit.via1(top, driver(net)[1], jog)

# pins: outputs down to the bottom edge on Metal2, inputs in from the left edge on their tracks
for net in BOTTOM_PINS:
    column, _ = driver(net)
    px, py = column.points("pmos", net)[0]
    wire(M2, (px, BOTTOM + 0.1), (px, py))
    kit.pin(top, M2, net, px - 0.1, BOTTOM, px + 0.1, BOTTOM + 0.4)
for net in LEFT_PINS:
    kit.pin(top, M1, net, 0.0, track_y[net] - 0.08, 0.4, track_y[net] + 0.08)
kit.label(top, M2, "read", by_name["read_inverter"].stripes[1], CHANNEL_MIDDLE)

# rails, taps and wells
kit.place(top, kit.pcell(layout, "ntap1", w=f"{ROW_RIGHT - 0.6:g}u", l="0.6u"), 0.3, VDD_RAIL[0])
kit.pin(top, M1, "vdd", 0.0, VDD_RAIL[0], ROW_RIGHT, VDD_RAIL[1])
kit.box(top, kit.NWELL, 0.0, BOTTOM, ROW_RIGHT, P_TOP + 0.31)
p_bottom = min(P_TOP - column.pmos.finger for column in columns if column.pmos)
kit.box(top, kit.PSD, FIRST_COLUMN - 0.18, p_bottom - 0.3, ROW_RIGHT - 0.32, P_TOP + 0.3)
kit.place(top, kit.pcell(layout, "ptap1", w=f"{ROW_RIGHT - 0.6:g}u", l="0.6u"), 0.3, VSS_RAIL[0])

# cmims beside the gates, not over them: 16 um (dly over dly_slow) and 12 um (dly over vss) above the row,
# 8 um (end over vss) at its right end
RAIL_TOP = VSS_RAIL[1]
CAP_BOTTOM = RAIL_TOP + 2.3
SLOW_X, DLY_X = 0.6, 18.4
END_X = ROW_RIGHT + 0.6
END_Y = RAIL_TOP - 8.6
RIGHT = END_X + 8.6
kit.place(top, kit.pcell(layout, "cmim", w="16u", l="16u"), SLOW_X, CAP_BOTTOM + 0.6)
kit.place(top, kit.pcell(layout, "cmim", w="12u", l="12u"), DLY_X, CAP_BOTTOM + 0.6)
kit.place(top, kit.pcell(layout, "cmim", w="8u", l="8u"), END_X, END_Y)
kit.box(top, M1, 0.0, VSS_RAIL[0], RIGHT, VSS_RAIL[1])
kit.pin(top, M1, "vss", 0.0, VSS_RAIL[0], 0.6, VSS_RAIL[1])

# Both delay resistors lie under the 12 um cmim, whose bottom plate is vss, with their heads towards the row.
resistor = kit.pcell(layout, "rppd", w="0.5u", l="10.615u", b="7")
dly_resistor, end_resistor = DLY_X - 0.3, DLY_X + 5.96
for x in (dly_resistor, end_resistor):
    kit.place(top, resistor, x, CAP_BOTTOM)
HEAD_Y = CAP_BOTTOM - 0.3
dly_head, dly_top_head = (dly_resistor + 0.25, HEAD_Y), (dly_resistor + 5.01, HEAD_Y)
end_top_head, end_head = (end_resistor + 0.25, HEAD_Y), (end_resistor + 5.01, HEAD_Y)

# strip between the vss rail and the cmims: dly and end on Metal2, the resistors' upper nodes on Metal3
LOW_M2 = RAIL_TOP + 0.55
END_TOP_M3 = RAIL_TOP + 1.0
DLY_TOP_M3 = RAIL_TOP + 1.45
ISLAND_Y = CAP_BOTTOM - 0.7


def top_plate_island(x, y, plate_y):
    """Metal5 island under a TopMetal1 extension of a top plate that reaches into the plate at plate_y."""
    kit.box(top, TOP_VIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    kit.box(top, M5, x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    kit.box(top, TOP_METAL1, x - 0.82, min(y, plate_y) - 0.82, x + 0.82, max(y, plate_y) + 0.82)
    stack(x, y, 2, 5)


# dly: charge device's drain, the 16 um cmim's top plate (joined to the 12 um one), the resistor
dly_x, dly_top_x = by_name["strobe_charge"].stripes
island_x = dly_x - 1.2
top_plate_island(island_x, ISLAND_Y, CAP_BOTTOM + 1.6)
kit.box(top, TOP_METAL1, SLOW_X + 15.0, CAP_BOTTOM + 4.0, DLY_X + 1.0, CAP_BOTTOM + 6.0)
wire(M2, (island_x, ISLAND_Y), (island_x, LOW_M2), (dly_head[0], LOW_M2), dly_head)
wire(M2, (dly_x, N_BOTTOM + 0.5), (dly_x, LOW_M2))
kit.via1(top, *dly_head)
kit.label(top, M2, "dly", dly_x, LOW_M2)
stack(dly_top_x, P_TOP - 1.0, 1, 3)
wire(M3, (dly_top_x, P_TOP - 1.0), (dly_top_x, DLY_TOP_M3), (dly_top_head[0], DLY_TOP_M3), dly_top_head)
stack(*dly_top_head, 1, 3)

# end: charge device's drain, the 8 um cmim's top plate, the resistor
end_x, end_top_x = by_name["end_charge"].stripes
end_island = (END_X + 6.0, RAIL_TOP + 1.1)
top_plate_island(*end_island, END_Y + 6.0)
wire(M2, (end_x, N_BOTTOM + 0.5), (end_x, LOW_M2), (end_island[0], LOW_M2), end_island)
wire(M2, (end_head[0], LOW_M2), end_head)
kit.via1(top, *end_head)
kit.label(top, M2, "end", end_x, LOW_M2)
stack(end_top_x, P_TOP - 1.0, 1, 3)
wire(M3, (end_top_x, P_TOP - 1.0), (end_top_x, END_TOP_M3), (end_top_head[0], END_TOP_M3), end_top_head)
stack(*end_top_head, 1, 3)

# dly_slow: the 16 um cmim's bottom plate down to the switch's drain
slow_x = by_name["slow_switch"].stripes[0]
kit.box(top, M5, slow_x - 0.31, ISLAND_Y - 0.31, slow_x + 0.31, CAP_BOTTOM + 0.1)
stack(slow_x, ISLAND_Y, 2, 5)
wire(M2, (slow_x, N_BOTTOM + 1.0), (slow_x, ISLAND_Y))

# vss bottom plates down to the rail
tab_x = DLY_X + 12.0
kit.box(top, M5, tab_x - 0.31, VSS_RAIL[0], tab_x + 0.31, CAP_BOTTOM + 0.1)
stack(tab_x, sum(VSS_RAIL) / 2, 1, 5)
stack(END_X + 2.0, sum(VSS_RAIL) / 2, 1, 5)

print(kit.write(layout, top))
