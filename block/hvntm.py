# klayout -b -r block/hvntm.py -rd gds=build/block/comparator.gds [-rd cell=1] [-rd rules=tech/rules.tcl]
# the kit's hvntm.6a leaves out p-taps inside hvi, so nothing else flags hvntm over the tap cell's p-tap
import re
import sys

import klayout.db as db

HVNTM = (125, 20)
TAP = (65, 44)
NWELL = (64, 20)
HVI = (75, 20)


def fail(message):
    # KLayout exits 0 on SystemExit with a message, so print it and exit 1
    print(f"hvntm: {message}", file=sys.stderr)
    sys.exit(1)


def clearance(rules):
    try:
        with open(rules) as handle:
            text = handle.read()
    except OSError:
        fail(f"cannot read {rules}")
    found = re.findall(r"^set zh33\(tap_hvntm_clear\)\s+(\S+)\s*$", text, re.M)
    if len(found) != 1:
        fail(f"{rules} gives tap_hvntm_clear {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        fail(f"tap_hvntm_clear = '{found[0]}' is not a number")
    if value <= 0:
        fail(f"tap_hvntm_clear = {value} is not above 0")
    return value


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def where(layout, box):
    return f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f})"


def check(path, clear, block):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"cannot read GDS {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]

    hvntm = region(layout, top, HVNTM)
    ptaps = (region(layout, top, TAP) - region(layout, top, NWELL)) & region(layout, top, HVI)
    if ptaps.is_empty():
        fail(f"{path} holds no thick-oxide p-tap")

    problems = []
    index = layout.find_layer(*HVNTM)
    own = 0 if index is None else top.shapes(index).size()
    if block and own:
        problems.append(f"{own} hvntm shapes in the top cell {top.name}")
    covered = hvntm & ptaps
    if not covered.is_empty():
        problems.append(f"hvntm over a p-tap at {where(layout, covered.bbox())}")
    near = hvntm.separation_check(ptaps, round(clear / layout.dbu), False, db.Metrics.Euclidian)
    if not near.is_empty():
        first = next(iter(near.each()))
        problems.append(f"{near.count()} places where hvntm comes closer than {clear} um to a p-tap, "
                        f"first at {where(layout, first.first.bbox())}")

    print(f"hvntm: {path}: {ptaps.count()} p-taps, {own} hvntm shapes in the top cell {top.name}")
    return problems


def main():
    path = globals().get("gds", "")
    if not path:
        fail("no GDS given (-rd gds=PATH)")
    problems = check(path, clearance(globals().get("rules", "tech/rules.tcl")), globals().get("cell", "") != "1")
    for problem in problems:
        print(f"hvntm: {path}: {problem}", file=sys.stderr)
    if problems:
        sys.exit(1)
    print(f"hvntm: {path}: clean")


main()
