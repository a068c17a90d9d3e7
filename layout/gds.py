import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18  # Rppd.d, EXTBlock over GatPoly
GDS_HEADER = b"\x00\x06\x00\x02"  # first record of every GDSII stream

USAGE = "usage: layout/gds.py IN.gds OUT.gds, or layout/gds.py --check IN.gds"


class StepError(Exception):
    pass


def counted(count, one, many):
    return f"{count} {one if count == 1 else many}"


def read(path):
    try:
        with open(path, "rb") as stream:
            start = stream.read(4)
    except OSError as error:
        raise StepError(f"{path}: cannot be read ({error.strerror.lower()})")
    if start != GDS_HEADER:
        raise StepError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise StepError(f"{path}: not a readable GDS file ({str(error).splitlines()[0]})")
    tops = list(layout.top_cells())
    if not tops:
        raise StepError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise StepError(f"{path}: {len(tops)} top cells ({names}), expected one")
    return layout, tops[0]


# MARKING
# Each cell gets EXTBlock from its own shapes only, so that placed copies of
# a leaf are covered by the leaf's own marker and never get a second one.
def mark(layout):
    polyres = layout.layer(*POLYRES)
    gatpoly = layout.layer(*GATPOLY)
    extblock = layout.layer(*EXTBLOCK)
    grow = round(ENCLOSURE_UM / layout.dbu)
    cells = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(gatpoly)).interacting(bodies)
        block = (bodies + heads).merged().sized(grow, grow, 2)
        block -= db.Region(cell.shapes(extblock))
        cell.shapes(extblock).insert(block.merged())
        cells += 1
    return cells


# CHECK
def check(path):
    layout, top = read(path)
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES))).merged()
    if bodies.is_empty():
        raise StepError(f"{path}: no rppd body (PolyRes {POLYRES[0]}/{POLYRES[1]}) in {top.name}")
    covered = db.Region(top.begin_shapes_rec(layout.layer(*EXTBLOCK))).merged()
    bare = bodies - covered
    if not bare.is_empty():
        box = next(iter(bare.each())).bbox().to_dtype(layout.dbu)
        raise StepError(
            f"{path}: {counted(bare.count(), 'rppd body', 'rppd bodies')} of {top.name} not inside EXTBlock, "
            f"the first at ({box.left:.3f}, {box.bottom:.3f})-({box.right:.3f}, {box.top:.3f}) um"
        )
    return top.name, bodies.count()


def main(arguments):
    if len(arguments) == 2 and arguments[0] == "--check":
        name, count = check(arguments[1])
        print(f"gds: {arguments[1]}: {counted(count, 'rppd body', 'rppd bodies')} of {name}, all inside EXTBlock")
        return

    if len(arguments) != 2 or arguments[0].startswith("-"):
        raise StepError(USAGE)
    source, target = arguments
    layout, top = read(source)
    if db.Region(top.begin_shapes_rec(layout.layer(*POLYRES))).is_empty():
        raise StepError(f"{source}: no rppd body (PolyRes {POLYRES[0]}/{POLYRES[1]}) in {top.name}")
    cells = mark(layout)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    try:
        layout.write(target, options)
    except RuntimeError as error:
        raise StepError(f"{target}: cannot be written ({str(error).splitlines()[0]})")

    name, count = check(target)
    print(f"gds: {target}: EXTBlock over {counted(count, 'rppd body', 'rppd bodies')} of {name}, drawn in {counted(cells, 'cell', 'cells')}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except StepError as error:
        print(f"gds: {error}", file=sys.stderr)
        sys.exit(1)
