from decimal import Decimal

import klayout.db as db

from datumcheck.findings import CannotRun, Finding, NotChecked
from datumcheck.gds import Cells, database_unit, in_units

CHECK = "grid"
POWER_USES = ("POWER", "GROUND")
PIN_LAYER = "li1"
# LEF polygons are split into rectangles in steps of 0.0001 um
POLYGON_STEP = Decimal("0.0001")


def run(library, rules):
    grid = rules.grid
    column_offset, column_pitch = rules.columns(PIN_LAYER)
    cells = Cells(library.gds_files)
    cells.require_layer(*library.outline, library.description, library.line_of("outline"))

    results = []
    for name, macro in sorted(rules.macros().items()):
        if name not in cells:
            results.append(NotChecked(CHECK, name, "GDS", "the library's GDS holds no cell of this name"))
            results.extend(lef_vertices(macro, grid))
            results.extend(pins(macro, column_offset, column_pitch))
            continue
        layout, cell, path = cells.get(name)
        results.extend(vertices(layout, cell, path, grid))
        results.extend(lef_vertices(macro, grid))
        results.extend(outline(library, rules, macro, layout, cell))
        results.extend(pins(macro, column_offset, column_pitch))
    return results


def vertices(layout, cell, path, grid):
    unit = database_unit(layout)
    step = in_units(grid.value, unit, path, "manufacturing grid")
    found = []
    for index in layout.layer_indexes():
        region = db.Region(cell.begin_shapes_rec(index))
        region.merged_semantics = False
        info = layout.get_info(index)
        for pair in region.grid_check(step, step).each():
            point = pair.first.p1
            x, y = point.x * unit, point.y * unit
            off = max(remainder(x, grid.value), remainder(y, grid.value))
            found.append(Finding.against(
                grid, CHECK, cell.name, float(x), float(y), float(off),
                f"vertex ({x}, {y}) on layer {info.layer}/{info.datatype} is off the {grid.value} grid",
                rule="grid.vertex"))
    return found


def lef_vertices(macro, grid):
    found = []
    shapes = [(pin.name, shape) for pin in macro.pins.values() for port in pin.ports for shape in port]
    shapes += [("OBS", shape) for shape in macro.obstructions]
    for owner, shape in shapes:
        points = shape.polygon or (shape.rect[:2], shape.rect[2:])
        for x, y in points:
            off = max(remainder(x, grid.value), remainder(y, grid.value))
            if off:
                found.append(Finding.against(
                    grid, CHECK, macro.name, float(x), float(y), float(off),
                    f"LEF {owner} {shape.layer} point ({x}, {y}) on line {shape.line} of {macro.file} is off the {grid.value} grid",
                    rule="grid.lef_vertex"))
    return found


def remainder(value, step):
    """Distance from value to the nearest multiple of step."""
    rest = value % step
    if rest < 0:
        rest += step
    return min(rest, step - rest)


def outline(library, rules, macro, layout, cell):
    site_name = macro.site or library.site
    try:
        width_limit, height_limit = rules.site(site_name)
    except CannotRun:
        raise CannotRun(macro.file, f"MACRO {macro.name} names SITE {site_name}, which no LEF of the library defines", macro.line) from None
    layer = layout.find_layer(*library.outline)
    box = cell.bbox(layer) if layer is not None else db.Box()
    if box.empty():
        return [NotChecked(CHECK, cell.name, "outline", f"no shape on the outline layer {library.outline[0]}/{library.outline[1]}")]

    unit = database_unit(layout)
    width = box.width() * unit
    height = box.height() * unit
    x, y = float(box.left * unit), float(box.bottom * unit)
    found = []
    sites = width / width_limit.value
    if sites != sites.to_integral_value() or sites < 1:
        found.append(Finding.against(
            width_limit, CHECK, cell.name, x, y, float(width),
            f"outline width {width} is {sites.normalize():f} sites of {width_limit.value}", rule="grid.width"))
    if height != height_limit.value:
        found.append(Finding.against(
            height_limit, CHECK, cell.name, x, y, float(height),
            f"outline height {height} is not the site height {height_limit.value}", rule="grid.height"))
    return found


def rectangles(shape, path):
    if shape.rect is not None:
        return [shape.rect]
    scale = 1 / POLYGON_STEP
    points = []
    for x, y in shape.polygon:
        if (x * scale) % 1 or (y * scale) % 1:
            raise CannotRun(path, f"POLYGON point ({x}, {y}) finer than {POLYGON_STEP}", shape.line)
        points.append(db.Point(int(x * scale), int(y * scale)))
    pieces = db.Polygon(points).decompose_trapezoids(db.Polygon.TD_htrapezoids)
    return [tuple(Decimal(value) * POLYGON_STEP for value in (box.left, box.bottom, box.right, box.top))
            for box in (piece.bbox() for piece in pieces)]


def pins(macro, offset, pitch):
    """Each signal pin needs one li1 rectangle centred on a column; the nearest one is reported otherwise."""
    origin_x, origin_y = macro.origin or (Decimal(0), Decimal(0))
    found = []
    for pin in macro.pins.values():
        if pin.use in POWER_USES:
            continue
        pieces = [piece for port in pin.ports for shape in port if shape.layer == PIN_LAYER for piece in rectangles(shape, macro.file)]
        if not pieces:
            found.append(NotChecked(CHECK, macro.name, f"pin {pin.name}", f"no {PIN_LAYER} shape in its LEF ports"))
            continue
        best = None
        for left, bottom, right, top in pieces:
            centre_x = (left + right) / 2 + origin_x
            centre_y = (bottom + top) / 2 + origin_y
            steps = ((centre_x - offset.value) / pitch.value).to_integral_value()
            column = offset.value + steps * pitch.value
            candidate = (abs(centre_x - column), centre_x - column, centre_x, centre_y, column)
            if best is None or candidate[:1] < best[:1]:
                best = candidate
        distance, signed, centre_x, centre_y, column = best
        if distance:
            found.append(Finding.against(
                offset, CHECK, macro.name, float(centre_x), float(centre_y), float(signed),
                f"pin {pin.name} {PIN_LAYER} centre x {centre_x} is {signed} from the column at {column} "
                f"(offset {offset.value}, pitch {pitch.value} on line {pitch.line})", rule="grid.pin"))
    return found
