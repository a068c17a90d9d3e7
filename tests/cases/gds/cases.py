# Generates the test GDS of tests/gds.test: $PYTHON_EXE tests/cases/gds/cases.py build/tests/gds
import os
import sys

import klayout.db as db

GATPOLY = (5, 0)
PSD = (14, 0)
METAL1 = (8, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def box(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


# one rppd as Magic writes it, 0.5 um by 20 um, without EXTBlock
def resistor(layout, cell, x=0.0):
    box(layout, cell, POLYRES, x, 0, x + 0.5, 20)
    box(layout, cell, GATPOLY, x, -0.5, x + 0.5, 0)
    box(layout, cell, GATPOLY, x, 20, x + 0.5, 20.5)
    box(layout, cell, GATPOLY, x, 0, x + 0.5, 20)
    box(layout, cell, PSD, x - 0.18, -0.68, x + 0.68, 20.68)
    box(layout, cell, METAL1, x, -0.5, x + 0.5, -0.06)
    box(layout, cell, METAL1, x, 20.06, x + 0.5, 20.5)


def write(layout, folder, name):
    layout.write(os.path.join(folder, name))


folder = sys.argv[1]
os.makedirs(folder, exist_ok=True)

# THREE PLACED UNITS AND ONE BODY IN THE TOP
layout = new_layout()
unit = layout.create_cell("unit")
resistor(layout, unit)
top = layout.create_cell("string")
for column in range(3):
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(column * 1.4, 0)))
resistor(layout, top, 3 * 1.4)
write(layout, folder, "placed.gds")

# ONE BODY MARKED, ONE BARE
layout = new_layout()
top = layout.create_cell("pair")
resistor(layout, top)
resistor(layout, top, 1.4)
box(layout, top, EXTBLOCK, -0.18, -0.68, 0.68, 20.68)
write(layout, folder, "one_bare.gds")

# NO RESISTOR
layout = new_layout()
top = layout.create_cell("wire")
box(layout, top, METAL1, 0, 0, 10, 0.5)
write(layout, folder, "no_body.gds")

# NO CELL
write(new_layout(), folder, "no_cell.gds")

# NOT GDS
with open(os.path.join(folder, "garbled.gds"), "wb") as stream:
    stream.write(b"magic\ntech ihp-sg13g2\n<< metal1 >>\nrect 0 0 10 10\n")

# CUT SHORT
with open(os.path.join(folder, "placed.gds"), "rb") as stream:
    head = stream.read(200)
with open(os.path.join(folder, "cut_short.gds"), "wb") as stream:
    stream.write(head)
