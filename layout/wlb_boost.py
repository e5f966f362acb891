"""Layout of the wlb bootstrap: hv hold switch and level shifter on wlb, lv plate driver, all under the boost cmim."""

import sys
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

# rows, um: n devices hang from N_TOP, p devices stand on P_BOTTOM, gate tracks between them
VSS_RAIL = (9.2, 9.6)
N_TOP = 14.0
TRACK = {"boost": 14.6, "boost_b": 15.1, "boost_hv": 15.6, "boost_hv_b": 16.1}
TRACK.update(plate_req_b=TRACK["boost_b"], plate_b=TRACK["boost_hv"], plate_req=TRACK["boost_hv_b"])
P_BOTTOM = 16.7
RAIL = (21.7, 22.3)
WELL_BOTTOM = P_BOTTOM - 0.62
WELL_TOP = RAIL[1] + 0.24
# The wlb well and the vdd well are different nets, so they stand at least 1.8 um apart (NW.b1).
WLB_WELL = (0.33, 6.6)
VDD_WELL = (8.58, 18.5)
THICK_OXIDE = (0.33, 11.48, 10.9, 21.32)
LEFT = WLB_WELL[0]

# boost capacitor: top plate wlb, bottom plate (Metal5) plate; the island takes the top plate down
CAP_SIDE = 23.0
ISLAND = (3.5, CAP_SIDE + 2.2)

layout = kit.new_layout()
top = layout.create_cell("wlb_boost")


def wire(layer, *points, width=None):
    kit.path(top, layer, points, width or (LINE if layer == M1 else WIDE))


def via_stack(x, y, lowest, highest, columns=2):
    cuts = {1: (M1, kit.VIA1, M2), 2: (M2, kit.VIA2, M3), 3: (M3, VIA3, M4), 4: (M4, VIA4, M5)}
    for level in range(lowest, highest):
        kit.via(top, *cuts[level], x, y, columns, 1)


def n_device(kind, x, w, l, ng=1):
    return kit.Mos(top, kind, x, N_TOP - w / ng, w, l, ng)


def p_device(kind, x, w, l, ng=1):
    return kit.Mos(top, kind, x, P_BOTTOM, w, l, ng)


def middle(device):
    return (device.bottom + device.top) / 2


def gate_line(device, finger, y):
    """Poly from a finger's end nearest the channel to track height y."""
    x, half = device.fingers[finger], device.l / 2
    edge = device.top + 0.1 if device.top <= N_TOP else device.bottom - 0.1
    kit.box(top, POLY, x - half, min(edge, y - 0.15), x + half, max(edge, y + 0.15))


def drain_riser(x, y1, y2, track=None):
    """A drain on Metal2 from (x, y1) to (x, y2), dropped onto a gate track where given."""
    kit.via1(top, x, y1)
    kit.via1(top, x, y2)
    wire(M2, (x, y1), (x, y2))
    if track is not None:
        kit.via1(top, x, TRACK[track])


def track(net, x1, x2):
    wire(M1, (x1, TRACK[net]), (x2, TRACK[net]))


# hv level shifter: pull-downs below, keepers and the hold switch above in the wlb well
reset_n = n_device("nmosHV", 0.9, 2, 0.45)
set_n = n_device("nmosHV", 2.9, 2, 0.45)
keep = p_device("pmosHV", 0.95, 0.5, 0.4)
keep_b = p_device("pmosHV", 2.95, 0.5, 0.4)
hold = p_device("pmosHV", 4.9, 4, 0.4)

# plate request inverter, hv, its p device in the vdd well
sense_n = n_device("nmosHV", 9.15, 1, 0.45)
sense_p = p_device("pmosHV", 9.2, 1, 0.4)

# lv slices: gates joined across the channel
# name: origin x, fingers, n finger width, p finger width
SLICES = {"boost_inverter": (11.3, 1, 0.5, 1.0), "buffer": (12.6, 1, 0.5, 1.0), "nand": (13.9, 2, 3.0, 3.0)}
slices = {}
for name, (x0, fingers, n_width, p_width) in SLICES.items():
    n = n_device("nmos", x0, n_width * fingers, 0.13, fingers)
    p = p_device("pmos", x0, p_width * fingers, 0.13, fingers)
    for x in n.fingers:
        kit.box(top, POLY, x - 0.065, N_TOP + 0.1, x + 0.065, P_BOTTOM - 0.1)
    slices[name] = (n, p)
drive_n = n_device("nmos", 15.8, 8, 0.13, 2)
drive_p = p_device("pmos", 15.8, 16, 0.13, 4)

# gate contacts on their nets' tracks
gate_line(reset_n, 0, TRACK["boost_b"])
kit.poly_contact(top, reset_n.fingers[0], TRACK["boost_b"])
gate_line(keep, 0, TRACK["boost_hv_b"])
kit.poly_contact(top, keep.fingers[0], TRACK["boost_hv_b"])
gate_line(set_n, 0, TRACK["boost"])
kit.poly_contact(top, set_n.fingers[0], TRACK["boost"])
for device in (keep_b, hold):
    gate_line(device, 0, TRACK["boost_hv"])
    kit.poly_contact(top, device.fingers[0], TRACK["boost_hv"])
SENSE_GATE = sense_n.fingers[0]
kit.box(top, POLY, SENSE_GATE - 0.225, N_TOP + 0.1, SENSE_GATE + 0.225, P_BOTTOM - 0.1)
kit.poly_contact(top, SENSE_GATE, TRACK["boost_hv"])
inverter_n, inverter_p = slices["boost_inverter"]
buffer_n, buffer_p = slices["buffer"]
nand_n, nand_p = slices["nand"]
kit.poly_contact(top, inverter_n.fingers[0], TRACK["boost"])
kit.poly_contact(top, buffer_n.fingers[0], TRACK["plate_req"])
kit.poly_contact(top, nand_n.fingers[0], TRACK["boost"])
kit.poly_contact(top, nand_n.fingers[1], TRACK["plate_req_b"])

# driver gates: all six fingers onto one poly bar in the channel
BAR_Y = TRACK["plate_b"]
DRIVE_PAD = 15.55
for x in drive_n.fingers:
    kit.box(top, POLY, x - 0.065, N_TOP + 0.1, x + 0.065, BAR_Y)
for x in drive_p.fingers:
    kit.box(top, POLY, x - 0.065, BAR_Y, x + 0.065, P_BOTTOM - 0.1)
kit.box(top, POLY, DRIVE_PAD - 0.15, BAR_Y - 0.15, drive_p.fingers[-1] + 0.065, BAR_Y + 0.15)
kit.poly_contact(top, DRIVE_PAD, BAR_Y)

# drains through the channel on Metal2
drain_riser(reset_n.stripes[1], middle(reset_n), middle(keep), "boost_hv")
drain_riser(set_n.stripes[1], middle(set_n), middle(keep_b), "boost_hv_b")
drain_riser(sense_n.stripes[1], middle(sense_n), middle(sense_p), "plate_req")
drain_riser(inverter_n.stripes[1], middle(inverter_n), middle(inverter_p), "boost_b")
drain_riser(buffer_n.stripes[1], middle(buffer_n), middle(buffer_p), "plate_req_b")
# The nand's output leaves the n stack at its outer stripe and the p pair at its middle one.
nand_out_n, nand_out_p = nand_n.stripes[2], nand_p.stripes[1]
kit.via1(top, nand_out_n, middle(nand_n))
kit.via1(top, nand_out_n, BAR_Y)
kit.via1(top, nand_out_p, middle(nand_p))
wire(M2, (nand_out_n, middle(nand_n)), (nand_out_n, BAR_Y), (nand_out_p, BAR_Y), (nand_out_p, middle(nand_p)))

# gate tracks
track("boost", LEFT, nand_n.fingers[0])
track("boost_b", reset_n.fingers[0], inverter_n.stripes[1])
track("boost_hv", LEFT, SENSE_GATE)
track("boost_hv_b", keep.fingers[0], set_n.stripes[1])
track("plate_req", sense_n.stripes[1], buffer_n.fingers[0])
track("plate_req_b", buffer_n.stripes[1], nand_n.fingers[1])
track("plate_b", nand_out_n, DRIVE_PAD)
kit.pin(top, M1, "boost", LEFT, TRACK["boost"] - 0.08, LEFT + 0.4, TRACK["boost"] + 0.08)
kit.pin(top, M1, "boost_hv", LEFT, TRACK["boost_hv"] - 0.08, LEFT + 0.4, TRACK["boost_hv"] + 0.08)

# plate: driver drains joined on Metal2, then up to the bottom plate
plate_y = middle(drive_p)
drain_riser(drive_n.stripes[1], middle(drive_n), plate_y)
kit.via1(top, drive_p.stripes[3], plate_y)
wire(M2, (drive_n.stripes[1], plate_y), (drive_p.stripes[3], plate_y), width=0.3)
PLATE_STACK = ((drive_n.stripes[1] + drive_p.stripes[3]) / 2, plate_y)
via_stack(*PLATE_STACK, 2, 5)

# supplies: sources down to vss, up to wlb or vdd
for device, index in ((reset_n, 0), (set_n, 0), (sense_n, 0), (inverter_n, 0), (buffer_n, 0), (nand_n, 0),
                      (drive_n, 0), (drive_n, 2)):
    device.stripe(index, VSS_RAIL[1] - 0.1)
for device in (keep, keep_b, hold, sense_p, inverter_p, buffer_p):
    device.stripe(0, RAIL[0] + 0.1)
for device, index in ((nand_p, 0), (nand_p, 2), (drive_p, 0), (drive_p, 2), (drive_p, 4)):
    device.stripe(index, RAIL[0] + 0.1)

# hold's vdd side across to the vdd rail on Metal2
HOLD_JUMPER = 20.4
VDD_LANDING = 9.1
kit.via1(top, hold.stripes[1], HOLD_JUMPER)
wire(M2, (hold.stripes[1], HOLD_JUMPER), (VDD_LANDING, HOLD_JUMPER), (VDD_LANDING, sum(RAIL) / 2))
kit.via1(top, VDD_LANDING, sum(RAIL) / 2)

# rails, taps, wells and thick oxide
vss_tap = kit.pcell(layout, "ptap1", w="17u", l="0.4u")
kit.place(top, vss_tap, 0.6, VSS_RAIL[0])
kit.pin(top, M1, "vss", 0.6, VSS_RAIL[0], 17.6, VSS_RAIL[1])
wlb_tap = kit.pcell(layout, "ntap1", w="5.6u", l="0.6u")
kit.place(top, wlb_tap, 0.6, RAIL[0])
kit.box(top, M1, 0.6, RAIL[0], 6.2, RAIL[1])
vdd_tap = kit.pcell(layout, "ntap1", w="9.3u", l="0.6u")
kit.place(top, vdd_tap, 8.9, RAIL[0])
kit.pin(top, M1, "vdd", 8.9, RAIL[0], 18.2, RAIL[1])
kit.box(top, kit.NWELL, WLB_WELL[0], WELL_BOTTOM, WLB_WELL[1], WELL_TOP)
kit.box(top, kit.NWELL, VDD_WELL[0], WELL_BOTTOM, VDD_WELL[1], WELL_TOP)
kit.box(top, kit.THICKGATEOX, *THICK_OXIDE)
kit.box(top, kit.PSD, inverter_p.stripes[0] - 0.33, P_BOTTOM - 0.3, drive_p.right + 0.18, drive_p.top + 0.3)

# boost capacitor over the whole cell
kit.place(top, kit.pcell(layout, "cmim", w=f"{CAP_SIDE:g}u", l=f"{CAP_SIDE:g}u"), 0.0, 0.0)

# top plate out beyond the bottom plate to a Metal5 island, then down to the wlb rail
kit.box(top, TOP_METAL1, ISLAND[0] - 2.0, CAP_SIDE - 1.0, ISLAND[0] + 2.0, ISLAND[1] + 1.5)
TOP_VIA_PITCH = 0.84
for column in (-0.5, 0.5):
    for row in (-0.5, 0.5):
        x, y = ISLAND[0] + column * TOP_VIA_PITCH, ISLAND[1] + row * TOP_VIA_PITCH
        kit.box(top, TOP_VIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
kit.box(top, M5, ISLAND[0] - 1.1, ISLAND[1] - 1.2, ISLAND[0] + 1.1, ISLAND[1] + 1.2)
via_stack(*ISLAND, 3, 5)
wlb_landing = (ISLAND[0], sum(RAIL) / 2)
via_stack(*wlb_landing, 1, 3)
wire(M3, wlb_landing, ISLAND, width=0.5)
kit.pin(top, M3, "wlb", ISLAND[0] - 0.25, CAP_SIDE - 0.4, ISLAND[0] + 0.25, CAP_SIDE + 0.2)

print(kit.write(layout, top))
