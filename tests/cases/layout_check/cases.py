# Writes the GDS cases of tests/layout_check.test: $PYTHON_EXE tests/cases/layout_check/cases.py [FOLDER]
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
NWELL = (31, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_PIN = (134, 2)
TOPMETAL2_TEXT = (134, 25)
STACK = [(10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0), (133, 0), (134, 0)]

SENSE_X = 10.0           # left edge of the vsense track
SENSE_WIDTH = 0.5
VOUT_GAP = 3.25          # vsense pin to vout pin, as in ldo


def rect(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2)


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001

    def cell(self, name):
        return self.layout.create_cell(name)

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layout.layer(*layer)).insert(rect(x1, y1, x2, y2))

    def region(self, cell, layer, region):
        cell.shapes(self.layout.layer(*layer)).insert(region)

    def text(self, cell, layer, name, x, y):
        cell.shapes(self.layout.layer(*layer)).insert(db.DText(name, x, y))

    def place(self, parent, child, x, y):
        parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        self.layout.write(path, options)


def ring_region(x1, y1, x2, y2, width, cut):
    dbu = 0.001
    ring = db.Region()
    for box in (rect(x1, y1, x2, y1 + width), rect(x1, y2 - width, x2, y2), rect(x1, y1, x1 + width, y2), rect(x2 - width, y1, x2, y2)):
        ring.insert(box.to_itype(dbu))
    if cut is not None:
        ring -= db.Region(rect(*cut).to_itype(dbu))
    return ring.merged()


# a 1 um tie ring with its outer edge on the box, a contact in each corner
# and Metal1 over it; CUT is a box taken out of every layer of the ring
def tie_ring(case, cell, x1, y1, x2, y2, kind, cut=None):
    case.region(cell, ACTIV, ring_region(x1, y1, x2, y2, 1.0, cut))
    case.region(cell, METAL1, ring_region(x1, y1, x2, y2, 1.0, cut))
    if kind == "substrate":
        case.region(cell, PSD, ring_region(x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2, 1.4, cut))
    for x, y in ((x1, y1), (x2 - 1.0, y1), (x1, y2 - 1.0), (x2 - 1.0, y2 - 1.0)):
        case.box(cell, CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)


def nmos(case, cell, x, y):
    case.box(cell, ACTIV, x, y, x + 4.0, y + 2.0)
    case.box(cell, GATPOLY, x + 1.5, y - 0.5, x + 2.5, y + 2.5)


# SUB-BLOCKS
def block(case, ring="closed"):
    cell = case.cell("ldo_block")
    nmos(case, cell, 0, 0)
    if ring == "short":
        nmos(case, cell, 10.0, 0)
    if ring != "missing":
        tie_ring(case, cell, -3.0, -3.0, 7.0, 5.0, "substrate", (5.5, 0.5, 7.5, 1.5) if ring == "gap" else None)
    return cell


def input_pair(case, outer=True, inner="closed"):
    cell = case.cell("ldo_input_pair")
    case.box(cell, ACTIV, 0, 0, 6.0, 2.0)
    case.box(cell, PSD, -0.3, -0.3, 6.3, 2.3)
    case.box(cell, GATPOLY, 1.5, -0.5, 2.0, 2.5)
    case.box(cell, GATPOLY, 4.0, -0.5, 4.5, 2.5)
    case.box(cell, NWELL, -3.2, -3.2, 9.2, 5.2)
    if inner != "missing":
        tie_ring(case, cell, -2.5, -2.5, 8.5, 4.5, "well", (3.0, 3.0, 4.0, 5.0) if inner == "gap" else None)
    if outer:
        tie_ring(case, cell, -6.0, -6.0, 12.0, 8.0, "substrate")
    return cell


# the input pair sits inside the amplifier's own substrate ring, so a check
# of the flattened top would still find a ring round it with its own removed
def amp(case, pair):
    cell = case.cell("ldo_amp")
    case.place(cell, pair, 8.0, 8.0)
    nmos(case, cell, 26.0, 8.0)
    tie_ring(case, cell, -1.0, -1.0, 33.0, 19.0, "substrate")
    return cell


def divider(case, extblock=True):
    cell = case.cell("ldo_divider")
    case.box(cell, POLYRES, 0, 0, 0.5, 10.0)
    case.box(cell, GATPOLY, 0, -0.5, 0.5, 10.5)
    case.box(cell, PSD, -0.18, -0.68, 0.68, 10.68)
    if extblock:
        case.box(cell, EXTBLOCK, -0.18, -0.68, 0.68, 10.68)
    case.box(cell, CONT, 0.17, -0.36, 0.33, -0.2)
    case.box(cell, CONT, 0.17, 10.2, 0.33, 10.36)
    case.box(cell, METAL1, 0, -0.5, 0.5, -0.06)
    case.box(cell, METAL1, 0, 10.06, 0.5, 10.5)
    case.text(cell, METAL1_TEXT, "top", 0.25, 10.28)
    tie_ring(case, cell, -3.0, -3.5, 3.5, 13.5, "substrate")
    return cell


def via_stack(case, cell, x, y, layers=STACK):
    for layer in layers:
        half = 0.15 if layer[0] in (29, 49, 66, 125, 133) else 0.3
        case.box(cell, layer, x - half, y - half, x + half, y + half)


# THE TOP CELL
# The divider's top terminal lands at (10.25, 30.28) in ldo, and vsense runs
# down from it on Metal2 to the south edge, with vout to its right.
def ldo(top_name="ldo", ring="closed", outer=True, inner="closed", extblock=True, vout_gap=VOUT_GAP,
        sense="track", sense_inset=0.0, label="on", join=None):
    case = Case()
    top = case.cell(top_name)
    case.place(top, block(case, ring), 30.0, 20.0)
    case.place(top, amp(case, input_pair(case, outer, inner)), 50.0, 20.0)
    case.place(top, divider(case, extblock), 10.0, 20.0)

    x1, x2 = SENSE_X, SENSE_X + SENSE_WIDTH
    case.box(top, (19, 0), 10.12, 30.15, 10.38, 30.41)
    if sense == "west":
        case.box(top, METAL2, -5.0, 30.03, x2, 30.53)
        pin = (-5.0, 30.03, -4.5, 30.53)
    elif sense == "open":
        case.box(top, METAL2, x1, 0, x2, 25.0)
        case.box(top, METAL2, 10.07, 30.1, 10.43, 30.46)
        pin = (x1, 0, x2, 0.5)
    else:
        case.box(top, METAL2, x1, sense_inset, x2, 30.5)
        pin = (x1, sense_inset, x2, sense_inset + 0.5)
    case.box(top, METAL2_PIN, *pin)
    if label == "on":
        case.text(top, METAL2_TEXT, "vsense", (pin[0] + pin[2]) / 2, (pin[1] + pin[3]) / 2)
    elif label == "off":
        case.text(top, METAL2_TEXT, "vsense", x2 + 1.5, 0.25)

    vout_x = x2 + vout_gap
    case.box(top, TOPMETAL2, vout_x, 0, vout_x + 10.0, 4.0)
    case.box(top, TOPMETAL2_PIN, vout_x, 0, vout_x + 4.0, 1.0)
    case.text(top, TOPMETAL2_TEXT, "vout", vout_x + 2.0, 0.5)

    if join == "touch":
        via_stack(case, top, vout_x + 5.0, 2.0)
        case.box(top, METAL2, x2, 1.75, vout_x + 5.3, 2.25)
    elif join == "via":
        case.box(top, TOPMETAL2, x1 - 0.5, 3.0, vout_x + 1.0, 7.0)
        via_stack(case, top, x1 + 0.25, 6.0)
    return case


CASES = {
    "good": {},
    "ring_gap": {"ring": "gap"},
    "ring_missing": {"ring": "missing"},
    "ring_short": {"ring": "short"},
    "pair_no_outer": {"outer": False},
    "pair_no_inner": {"inner": "missing"},
    "pair_well_gap": {"inner": "gap"},
    "sense_far": {"vout_gap": 10.2},
    "sense_near": {"vout_gap": 9.8},
    "sense_west": {"sense": "west"},
    "sense_inside": {"sense_inset": 1.2},
    "sense_edge_near": {"sense_inset": 0.8},
    "sense_no_label": {"label": "none"},
    "sense_label_off_metal": {"label": "off"},
    "sense_touch": {"join": "touch"},
    "sense_via": {"join": "via"},
    "sense_open": {"sense": "open"},
    "no_extblock": {"extblock": False},
    "no_ldo": {"top_name": "chip"},
}

if len(sys.argv) != 2:
    sys.exit("usage: tests/cases/layout_check/cases.py FOLDER")
folder = sys.argv[1]
os.makedirs(folder, exist_ok=True)
for name, options in CASES.items():
    ldo(**options).write(os.path.join(folder, f"{name}.gds"))

with open(os.path.join(folder, "garbled.gds"), "wb") as stream:
    stream.write(b"magic\ntech ihp-sg13g2\n<< metal1 >>\nrect 0 0 10 10\n")

with open(os.path.join(folder, "good.gds"), "rb") as stream:
    head = stream.read(200)
with open(os.path.join(folder, "cut_short.gds"), "wb") as stream:
    stream.write(head)
