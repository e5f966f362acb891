"""Drawing helpers on the IHP SG13G2 kit: its PCells, layers and a few wiring primitives."""

import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db

# The kit's PCell code imports pya; klayout.db serves it outside the application.
sys.modules.setdefault("pya", db)
_PYTHON = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(_PYTHON), str(_PYTHON / "pycell4klayout-api/source/python")]
# The PCell library writes preprocessed modules under fixed names in the temporary folder and deletes them
# again, so two drawings started at once (planted faults build in parallel) remove each other's files.
# Each script imports it with a temporary folder of its own.
_PCELL_TEMPORARY = tempfile.TemporaryDirectory(prefix="sg13g2-pcells-")
tempfile.tempdir = _PCELL_TEMPORARY.name
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev
tempfile.tempdir = None

# layer, datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOP_VIA1 = (125, 0)
TOP_METAL1 = (126, 0)

PIN_OF = {METAL1: (METAL1_PIN, METAL1_TEXT), METAL2: (METAL2_PIN, METAL2_TEXT), METAL3: (METAL3_PIN, METAL3_TEXT)}

# via cuts and enclosures, um
VIA_SIZE = 0.19
VIA_SPACE = 0.22
VIA_ENCLOSURE = 0.05


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def pcell(layout, name, **params):
    """A variant of one of the kit's PCells; give sizes as strings such as '2u'."""
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise ValueError(f"the kit has no PCell {name}")
    return cell


def place(top, cell, x, y, rotation=0, mirror=False):
    """Places cell with its origin at (x, y) um; rotation in multiples of 90 degrees."""
    transform = db.DCplxTrans(1.0, rotation, mirror, x, y)
    return top.insert(db.DCellInstArray(cell.cell_index(), transform))


def box(top, layer, x1, y1, x2, y2):
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(top.layout().layer(*layer)).insert(shape)
    return shape


def path(top, layer, points, width):
    """A wire through points [(x, y), ...] um, square ends extended by half its width."""
    wire = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    top.shapes(top.layout().layer(*layer)).insert(wire)
    return wire


def via(top, lower, cut, upper, x, y, columns=1, rows=1):
    """An array of cuts centred on (x, y), with both metals enclosing it."""
    pitch = VIA_SIZE + VIA_SPACE
    width = columns * VIA_SIZE + (columns - 1) * VIA_SPACE
    height = rows * VIA_SIZE + (rows - 1) * VIA_SPACE
    left, bottom = x - width / 2, y - height / 2
    for column in range(columns):
        for row in range(rows):
            cx, cy = left + column * pitch, bottom + row * pitch
            box(top, cut, cx, cy, cx + VIA_SIZE, cy + VIA_SIZE)
    for metal in (lower, upper):
        box(top, metal, left - VIA_ENCLOSURE, bottom - VIA_ENCLOSURE,
            left + width + VIA_ENCLOSURE, bottom + height + VIA_ENCLOSURE)


def via1(top, x, y, columns=1, rows=1):
    via(top, METAL1, VIA1, METAL2, x, y, columns, rows)


def via2(top, x, y, columns=1, rows=1):
    via(top, METAL2, VIA2, METAL3, x, y, columns, rows)


def pin(top, metal, name, x1, y1, x2, y2):
    """A port: metal, its pin shape and a text label in the top cell."""
    pin_layer, text_layer = PIN_OF[metal]
    box(top, metal, x1, y1, x2, y2)
    box(top, pin_layer, x1, y1, x2, y2)
    label(top, metal, name, (x1 + x2) / 2, (y1 + y2) / 2)


def label(top, metal, name, x, y):
    """A net name on metal, for a port or an inner net that a bench probes."""
    _, text_layer = PIN_OF[metal]
    top.shapes(top.layout().layer(*text_layer)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def poly_contact(top, x, y):
    """A poly pad with its contact and Metal1 at (x, y)."""
    box(top, GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(top, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(top, METAL1, x - 0.13, y - 0.13, x + 0.13, y + 0.13)


class Mos:
    """A kit MOS PCell placed in top with its active's lower-left corner at (x, y)."""

    def __init__(self, top, kind, x, y, w, l, ng=1):
        place(top, pcell(top.layout(), kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng)), x, y)
        pitch = l + 0.38
        self.cell = top
        self.l = l
        self.right = x + 0.3 + ng * pitch
        self.stripes = [x + 0.15 + i * pitch for i in range(ng + 1)]
        self.fingers = [x + 0.34 + l / 2 + i * pitch for i in range(ng)]
        self.bottom, self.top = y, y + w / ng

    def stripe(self, index, y):
        """Extends a source or drain stripe on Metal1 to height y."""
        x = self.stripes[index]
        box(self.cell, METAL1, x - 0.08, min(y, self.bottom), x + 0.08, max(y, self.top))

    def gate(self, side, pad_x, fingers=None, reach=0.35, height=0.3):
        """Joins fingers (all by default) with a poly bar beyond the top (side 1) or bottom (side -1),
        contacted at pad_x; returns the contact's centre."""
        edge = self.top if side > 0 else self.bottom
        y = edge + side * reach
        half = self.l / 2
        chosen = [self.fingers[index] for index in fingers] if fingers is not None else self.fingers
        for x in chosen:
            box(self.cell, GATPOLY, x - half, edge + side * 0.1, x + half, y)
        left = min(min(chosen) - half, pad_x - 0.15)
        right = max(max(chosen) + half, pad_x + 0.15)
        box(self.cell, GATPOLY, left, y - height / 2, right, y + height / 2)
        box(self.cell, CONT, pad_x - 0.08, y - 0.08, pad_x + 0.08, y + 0.08)
        box(self.cell, METAL1, pad_x - 0.15, y - 0.15, pad_x + 0.15, y + 0.15)
        return pad_x, y


def shapes_bbox(cell, layer):
    """Bounding box, um, of one layer's shapes in cell and below it."""
    region = db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer)))
    return region.bbox().to_dtype(cell.layout().dbu)


def write(layout, top, folder="build/layout"):
    Path(folder).mkdir(parents=True, exist_ok=True)
    target = Path(folder) / f"{top.name}.gds"
    layout.write(str(target))
    return target
