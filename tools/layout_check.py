import math
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import gds  # noqa: E402  the GDS reader of layout/gds.py

# IHP SG13G2 LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
MIM = (36, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67), ("TopMetal1", 126), ("TopMetal2", 134)]
VIAS = [("Via1", 19), ("Via2", 29), ("Via3", 49), ("Via4", 66), ("TopVia1", 125), ("TopVia2", 133)]
DRAWING, PIN, TEXT = 0, 2, 25

TOP = "ldo"
DIVIDER = "ldo_divider"
DIVIDER_PORT = "top"
KINDS = ("well", "substrate")
SENSE_REACH_UM = 10.0   # vsense pin to vout pin, edge to edge
EDGE_UM = 1.0           # a pin this close to a side of the cell is on that side
CLOSING_UM = (0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0)

USAGE = "usage: tools/layout_check.py [--listed PENDING] GDS RINGS"


class CheckError(Exception):
    pass


counted = gds.counted


def um(value):
    return f"{value:.2f}"


def point_text(point):
    return f"({um(point.x)}, {um(point.y)}) um"


def box_text(box):
    return f"({um(box.left)}, {um(box.bottom)})-({um(box.right)}, {um(box.top)}) um"


# READING
def read_gds(path):
    try:
        layout, _ = gds.read(path)
    except gds.StepError as error:
        raise CheckError(str(error))
    if not layout.has_cell(TOP):
        raise CheckError(f"{path}: no cell {TOP}")
    return layout, layout.cell(TOP)


# Same rules as ring_table in layout/lib.tcl, which the tilers use.
def read_rings(path):
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"ring table {path} can't be read ({getattr(error, 'strerror', None) or error})")
    table = {}
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        cell, kinds = words[0], words[1:]
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", cell) or not kinds:
            raise CheckError(f"ring table {path} line {number}: '{' '.join(words)}' is not a cell and its rings")
        for kind in kinds:
            if kind not in KINDS:
                raise CheckError(f"ring table {path} line {number}: unknown ring '{kind}' for {cell}")
        if cell in table:
            raise CheckError(f"ring table {path} line {number}: {cell} is listed twice")
        table[cell] = sorted(set(kinds), key=KINDS.index)
    if not table:
        raise CheckError(f"ring table {path} lists no cell")
    return table


# PLACEMENTS
# Every placement of every cell below the top, as a transformation into the
# top cell's coordinates. Array members are placements of their own.
def placements(layout, top):
    found = {}

    def walk(cell, outer):
        for instance in cell.each_inst():
            child = layout.cell(instance.cell_index)
            for trans in instance.cell_inst.each_cplx_trans():
                inner = outer * trans
                found.setdefault(child.name, []).append(inner)
                walk(child, inner)

    walk(top, db.ICplxTrans())
    return found


class Placement:
    def __init__(self, layout, cell, trans):
        self.layout = layout
        self.cell = cell
        self.trans = trans
        self.cache = {}

    def region(self, layer):
        if layer not in self.cache:
            index = self.layout.find_layer(*layer)
            if index is None:
                self.cache[layer] = db.Region()
            else:
                self.cache[layer] = db.Region(self.cell.begin_shapes_rec(index)).transformed(self.trans).merged()
        return self.cache[layer]


# RINGS
# Taps as the kit's LVS derives them: a substrate tie is p+ active outside
# the n-well, a well tie is active without pSD inside it, neither under
# GatPoly.
def devices(place):
    gates = (place.region(GATPOLY) & place.region(ACTIV)) - place.region(POLYRES)
    return (gates + place.region(POLYRES) + place.region(MIM)).merged()


def substrate_ties(place):
    return (place.region(ACTIV) & place.region(PSD)) - place.region(NWELL) - place.region(GATPOLY)


def well_ties(place):
    return ((place.region(ACTIV) - place.region(PSD)) & place.region(NWELL)) - place.region(GATPOLY)


def hole_region(polygon, index):
    return db.Region(db.Polygon(list(polygon.each_point_hole(index))))


# the first polygon of TIES with a hole that holds every shape of INSIDE
def enclosing(ties, inside):
    for polygon in ties.each():
        for index in range(polygon.holes()):
            if (inside - hole_region(polygon, index)).is_empty():
                return polygon
    return None


# Where a ring is open: the tie pieces clear of the devices' box are closed
# with growing reach until one encloses the devices, and what the closing
# added is the gap. An empty list means no reach closed them.
def find_gaps(ties, inside, dbu):
    pieces = ties.not_interacting(db.Region(inside.bbox())) if not inside.is_empty() else ties
    if pieces.is_empty():
        return []
    for reach in CLOSING_UM:
        grow = round(reach / dbu)
        closed = pieces.sized(grow).sized(-grow)
        ring = enclosing(closed, inside)
        if ring is not None:
            fill = (db.Region(ring) - pieces).merged()
            return [piece.bbox().center().to_dtype(dbu) for piece in fill.each()]
    return []


def judge_ring(ties, inside, contacts, dbu, what):
    ring = enclosing(ties, inside)
    if ring is not None:
        if (db.Region(ring) & contacts).is_empty():
            return False, f"closed but no contact on it, {box_text(ring.bbox().to_dtype(dbu))}"
        return True, "closed"
    place = f" around {what} at {box_text(inside.bbox().to_dtype(dbu))}" if not inside.is_empty() else ""
    if ties.is_empty():
        return False, f"MISSING{place}"
    gaps = find_gaps(ties, inside, dbu)
    if gaps:
        shown = ", ".join(point_text(point) for point in gaps[:3])
        more = f" and {len(gaps) - 3} more" if len(gaps) > 3 else ""
        return False, f"GAP near {shown}{more}"
    return False, f"NOT CLOSED{place}, the ties are in {box_text(ties.bbox().to_dtype(dbu))}"


def substrate_ring(place):
    dbu = place.layout.dbu
    inside = (devices(place) + place.region(NWELL)).merged()
    return judge_ring(substrate_ties(place), inside, place.region(CONT), dbu, "the devices and n-wells")


# Each n-well needs a closed ring of its own ties around its devices and its
# p+ active.
def well_ring(place):
    dbu = place.layout.dbu
    wells = place.region(NWELL)
    if wells.is_empty():
        return False, "the cell has no n-well for a well ring to go round"
    ties = well_ties(place)
    inner = devices(place)
    pactive = place.region(ACTIV) & place.region(PSD)
    failures = []
    for well in wells.each():
        region = db.Region(well)
        inside = (inner.interacting(region) + (pactive & region)).merged()
        ok, text = judge_ring((ties & region).merged(), inside, place.region(CONT), dbu, "the well's devices")
        if not ok:
            failures.append(f"{text} (n-well {box_text(well.bbox().to_dtype(dbu))})")
    if failures:
        return False, "; ".join(failures)
    return True, "closed" if wells.count() == 1 else f"closed in each of {wells.count()} n-wells"


def ring_lines(layout, table, found):
    lines = []
    for cell_name, kinds in table.items():
        if cell_name not in found:
            reason = "not in the GDS" if not layout.has_cell(cell_name) else f"not placed in {TOP}"
            for kind in kinds:
                lines.append((False, f"ring {cell_name} {kind}: {cell_name} is {reason}"))
            continue
        cell = layout.cell(cell_name)
        several = len(found[cell_name]) > 1
        for trans in found[cell_name]:
            place = Placement(layout, cell, trans)
            where = f" at {point_text(trans.disp.to_dtype(layout.dbu))}" if several else ""
            has_well = not place.region(NWELL).is_empty()
            for kind in KINDS:
                if kind == "substrate":
                    if kind in kinds:
                        ok, text = substrate_ring(place)
                    else:
                        ok, text = False, "not in the ring table, which every sub-block needs"
                elif kind in kinds:
                    ok, text = well_ring(place)
                elif has_well:
                    ok, text = False, "not in the ring table, which a cell with an n-well needs"
                else:
                    continue
                if not ok:
                    text = f"{text}; {cell_name} is at {box_text(cell.bbox().transformed(trans).to_dtype(layout.dbu))}"
                lines.append((ok, f"ring {cell_name}{where} {kind}: {text}"))
    return lines


# EXTBLOCK
def extblock_line(layout, top):
    def flat(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    bodies = flat(POLYRES)
    if bodies.is_empty():
        return True, "extblock: no rppd body"
    bare = bodies - flat(EXTBLOCK)
    if bare.is_empty():
        return True, f"extblock: {counted(bodies.count(), 'rppd body', 'rppd bodies')}, all inside EXTBlock"
    first = next(iter(bare.each())).bbox().to_dtype(layout.dbu)
    return False, f"extblock: {bare.count()} of {counted(bodies.count(), 'rppd body', 'rppd bodies')} not inside EXTBlock, the first at {box_text(first)}"


# PINS
# Labels of a cell on any metal, as (name, metal level, point in the
# cell's coordinates). Magic writes them on the text purpose.
def labels(layout, cell):
    found = []
    for level, (name, number) in enumerate(METALS):
        for datatype in (DRAWING, PIN, TEXT):
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                found.append((shape.text_string, level, db.Point(shape.text_pos.x, shape.text_pos.y)))
    return found


class Wiring:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.metals = [self.l2n.make_layer(layout.layer(number, DRAWING), name) for name, number in METALS]
        vias = [self.l2n.make_layer(layout.layer(number, DRAWING), name) for name, number in VIAS]
        for metal in self.metals:
            self.l2n.connect(metal)
        for index, via in enumerate(vias):
            self.l2n.connect(self.metals[index], via)
            self.l2n.connect(via, self.metals[index + 1])
        self.l2n.extract_netlist()
        self.flat = {}

    def metal(self, level):
        if level not in self.flat:
            self.flat[level] = db.Region(self.top.begin_shapes_rec(self.layout.layer(METALS[level][1], DRAWING))).merged()
        return self.flat[level]

    def under(self, level, point):
        spot = db.Region(db.Box(point, point).enlarged(1, 1))
        return self.metal(level).interacting(spot)

    def net(self, level, point):
        return self.l2n.probe_net(self.metals[level], point.to_dtype(self.layout.dbu))

    def net_box(self, net):
        box = db.Box()
        for metal in self.metals:
            box += self.l2n.shapes_of_net(net, metal, True).bbox()
        return box.to_dtype(self.layout.dbu)


def find_pin(layout, top, wiring, name):
    marks = [(level, point) for text, level, point in labels(layout, top) if text == name]
    if not marks:
        return None, f"no {name} label on metal in {TOP}"
    for level, point in marks:
        metal = wiring.under(level, point)
        if metal.is_empty():
            continue
        index = layout.find_layer(METALS[level][1], PIN)
        shape = metal
        if index is not None:
            pins = db.Region(top.shapes(index)).interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            if not pins.is_empty():
                shape = pins
        return (level, point, shape.bbox()), None
    level, point = marks[0]
    return None, f"the {name} label at {point_text(point.to_dtype(layout.dbu))} is on no {METALS[level][0]} shape"


SIDES = ("south", "north", "west", "east")


def side_of(cell_box, box):
    distances = {
        "south": box.bottom - cell_box.bottom,
        "north": cell_box.top - box.top,
        "west": box.left - cell_box.left,
        "east": cell_box.right - box.right,
    }
    side = min(SIDES, key=lambda name: distances[name])
    return side, distances[side]


def gap_between(first, second):
    dx = max(0, first.left - second.right, second.left - first.right)
    dy = max(0, first.bottom - second.top, second.bottom - first.top)
    return math.hypot(dx, dy)


def sense_lines(layout, top, found):
    dbu = layout.dbu
    wiring = Wiring(layout, top)
    sense, sense_error = find_pin(layout, top, wiring, "vsense")
    vout, vout_error = find_pin(layout, top, wiring, "vout")
    lines = []

    # pin
    cell_box = top.bbox()
    if sense is None:
        lines.append((False, f"vsense pin: MISSING, {sense_error}"))
    elif vout is None:
        lines.append((False, f"vsense pin: no vout pin to judge it by, {vout_error}"))
    else:
        sense_side, sense_inset = side_of(cell_box, sense[2])
        vout_side, vout_inset = side_of(cell_box, vout[2])
        apart = gap_between(sense[2], vout[2]) * dbu
        place = f"at {point_text(sense[1].to_dtype(dbu))}"
        if sense_inset * dbu > EDGE_UM:
            lines.append((False, f"vsense pin: NOT ON AN EDGE, {um(sense_inset * dbu)} um inside the {sense_side} side of {TOP}, {place}"))
        elif vout_inset * dbu > EDGE_UM:
            lines.append((False, f"vsense pin: vout is on no edge, {um(vout_inset * dbu)} um inside the {vout_side} side of {TOP}"))
        elif sense_side != vout_side:
            lines.append((False, f"vsense pin: on the {sense_side} edge, {place}, but vout is on the {vout_side} edge"))
        elif apart > SENSE_REACH_UM:
            lines.append((False, f"vsense pin: TOO FAR, {um(apart)} um from vout on the {sense_side} edge (at most {um(SENSE_REACH_UM)}), {place}"))
        else:
            lines.append((True, f"vsense pin: on the {sense_side} edge, {um(apart)} um from vout"))

    # route to the divider
    terminal = None
    if DIVIDER not in found:
        lines.append((False, f"vsense net: {DIVIDER} is not placed in {TOP}, so its top terminal can't be found"))
    else:
        marks = [(level, point) for text, level, point in labels(layout, layout.cell(DIVIDER)) if text == DIVIDER_PORT]
        if not marks:
            lines.append((False, f"vsense net: {DIVIDER} has no '{DIVIDER_PORT}' label on metal"))
        else:
            level, point = marks[0]
            point = found[DIVIDER][0] * point
            net = wiring.net(level, point)
            if net is None:
                lines.append((False, f"vsense net: the divider's top terminal at {point_text(point.to_dtype(dbu))} is on no {METALS[level][0]} shape"))
            else:
                terminal = (point, net)
    if terminal is not None and sense is not None:
        sense_net = wiring.net(sense[0], sense[1])
        if sense_net.cluster_id == terminal[1].cluster_id:
            lines.append((True, f"vsense net: reaches the divider's top terminal at {point_text(terminal[0].to_dtype(dbu))}"))
        else:
            lines.append((False, f"vsense net: DOES NOT REACH the divider's top terminal at {point_text(terminal[0].to_dtype(dbu))}, "
                                 f"it spans {box_text(wiring.net_box(sense_net))}"))
    elif terminal is not None:
        lines.append((False, "vsense net: no vsense pin to start from"))

    # apart from vout
    if sense is None or vout is None:
        lines.append((False, "vsense net: can't be held apart from vout without both pins"))
    else:
        sense_net = wiring.net(sense[0], sense[1])
        vout_net = wiring.net(vout[0], vout[1])
        if sense_net.cluster_id == vout_net.cluster_id:
            lines.append((False, f"vsense net: SHARES A NET WITH vout (pin at {point_text(vout[1].to_dtype(dbu))}), "
                                 f"the joint net spans {box_text(wiring.net_box(sense_net))}"))
        else:
            lines.append((True, "vsense net: apart from vout"))
    return lines


# A pending row layout:KEY lists the misses of the lines named KEY, the text
# before the line's first colon with its words joined by colons.
def line_key(text):
    return ":".join(text.split(":", 1)[0].split())


def read_listed(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CheckError(f"can't read the pending list {path}: {error.strerror}")
    return {match.group(1) for match in re.finditer(r"^layout:(\S+)", text, re.M)}


def main(arguments):
    listed = None
    if arguments[:1] == ["--listed"]:
        if len(arguments) < 2:
            raise CheckError(USAGE)
        listed = read_listed(arguments[1])
        arguments = arguments[2:]
    if len(arguments) != 2 or any(argument.startswith("-") for argument in arguments):
        raise CheckError(USAGE)
    gds_path, rings_path = arguments
    table = read_rings(rings_path)
    layout, top = read_gds(gds_path)
    found = placements(layout, top)

    lines = ring_lines(layout, table, found)
    lines.append(extblock_line(layout, top))
    lines += sense_lines(layout, top, found)

    failed = open_misses = 0
    for ok, text in lines:
        if not ok and listed is not None and line_key(text) in listed:
            open_misses += 1
            text += f" (listed as layout:{line_key(text)})"
        elif not ok:
            failed += 1
        print(text)
    stale = sorted(key for key in (listed or ()) if not any(not ok and line_key(text) == key for ok, text in lines))
    for key in stale:
        print(f"layout:{key}: listed, but no line of that name fails; remove the row")
    failed += len(stale)
    verdict = "all passed" if not failed and not open_misses else f"{failed} FAILED"
    if open_misses:
        verdict += f", {open_misses} listed"
    print(f"layout-check: {gds_path}, {len(lines)} checks, {verdict}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CheckError as error:
        print(f"layout-check: {error}", file=sys.stderr)
        sys.exit(1)
