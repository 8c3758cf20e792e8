"""Record the access points that the detailed router chose for the pins of the routed block's cells:
openroad -no_init -exit -python block/pin_access.py ODB OUT."""

import argparse
import sys
from collections import Counter
from pathlib import Path

COMMAND = "make pin-access (openroad -python block/pin_access.py)"
COLUMNS = ["cell", "orientation", "pin", "layer", "x", "y", "cell_x", "cell_y", "instances"]
SUPPLIES = ("POWER", "GROUND")


class PinAccessError(Exception):
    pass


def to_cell(orientation, x, y, width, height):
    """A point of the placed cell, from its lower-left corner, in the cell's own frame (as in its LEF)."""
    # each of these orientations is its own inverse, so the same mapping serves both ways
    flips = {"R0": (False, False), "MX": (False, True), "MY": (True, False), "R180": (True, True)}
    if orientation not in flips:
        raise PinAccessError(f"orientation {orientation} is not one of a row cell")
    flip_x, flip_y = flips[orientation]
    return (width - x if flip_x else x, height - y if flip_y else y)


def pin_boxes(mterm, orientation, width, height):
    """The pin's shapes in the placed cell, from its lower-left corner, by layer."""
    boxes = []
    for mpin in mterm.getMPins():
        for box in mpin.getGeometry():
            corners = [to_cell(orientation, x, y, width, height) for x, y in
                       ((box.xMin(), box.yMin()), (box.xMax(), box.yMax()))]
            xs, ys = sorted(x for x, _ in corners), sorted(y for _, y in corners)
            boxes.append((box.getTechLayer().getName(), xs[0], ys[0], xs[1], ys[1]))
    return boxes


def collect(block):
    """One entry for each preferred access point of each connected signal pin, in database units."""
    points = []
    for inst in block.getInsts():
        master = inst.getMaster()
        cell, width, height = master.getName(), master.getWidth(), master.getHeight()
        orientation = str(inst.getOrient())
        for iterm in inst.getITerms():
            if iterm.getSigType() in SUPPLIES or iterm.getNet() is None:
                continue
            pin = iterm.getMTerm().getName()
            where = f"{inst.getName()}/{pin} ({cell} {orientation})"
            chosen = iterm.getPrefAccessPoints()
            if not chosen:
                raise PinAccessError(f"{where} has no preferred access point")
            boxes = pin_boxes(iterm.getMTerm(), orientation, width, height)
            for point in chosen:
                layer = point.getLayer().getName()
                x, y = point.getPoint()
                if not any(name == layer and left <= x <= right and bottom <= y <= top
                           for name, left, bottom, right, top in boxes):
                    raise PinAccessError(f"{where}: access point ({x}, {y}) on {layer} lies outside the pin")
                points.append((cell, orientation, pin, layer, x, y, *to_cell(orientation, x, y, width, height)))
    if not points:
        raise PinAccessError("the block has no connected signal pin")
    return points


def table(points, units, source):
    """The record, de-duplicated per cell, orientation and pin, with the count of instances at each point."""
    counts = Counter(points)
    lines = [f"# written by {COMMAND} from {source}; do not edit", ",".join(COLUMNS)]
    for (cell, orientation, pin, layer, *coordinates), count in sorted(counts.items()):
        microns = [f"{value / units:.3f}" for value in coordinates]
        lines.append(",".join([cell, orientation, pin, layer, *microns, str(count)]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("odb", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    if not args.odb.is_file():
        print(f"pin access: {args.odb}: no such file")
        return 1

    from openroad import Design, Tech

    tech = Tech()
    design = Design(tech)
    design.readDb(str(args.odb))
    block = design.getBlock()
    try:
        points = collect(block)
    except PinAccessError as error:
        print(f"pin access: {error}")
        return 1
    args.out.write_text(table(points, block.getDbUnitsPerMicron(), args.odb))
    pins = {(cell, orientation, pin) for cell, orientation, pin, *_ in points}
    print(f"pin access: {len(points)} preferred access points of {len(pins)} pins "
          f"(cell, orientation and pin) in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
