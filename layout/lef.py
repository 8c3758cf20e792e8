import argparse
import sys
from pathlib import Path

import klayout.db as db

from layout.layers import CUTS, ROUTING, gds
from layout.template import ROW_HEIGHT, SITE_NAME, SITE_WIDTH

SUPPLIES = {"VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND"}
ABUTMENT = ("VPWR", "VGND")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
CLASSES = ("CORE", "CORE FEEDTHRU", "CORE TIEHIGH", "CORE TIELOW", "CORE SPACER", "CORE ANTENNACELL", "CORE WELLTAP")

# text layers and the layer whose shape a text names
LABELS = {
    "li1.label": "li1",
    "li1.pin": "li1",
    "met1.label": "met1",
    "met1.pin": "met1",
    "met2.label": "met2",
    "met2.pin": "met2",
    "nwell.label": "nwell",
    "nwell.pin": "nwell",
    "pwell.label": "pwell",
    "pwell.pin": "pwell",
}
PIN_LAYERS = ["li1", "met1", "met2", "nwell", "pwell"]
OBS_LAYERS = ["li1", "mcon", "met1", "via", "met2"]
ORDER = OBS_LAYERS + ["nwell", "pwell"]

# pwell is not drawn, so its pin shapes stand for it
SHAPE_LAYERS = {"pwell": "pwell.pin"}

CONDUCTORS = ["poly", "diff", "licon1", "li1", "mcon", "met1", "via", "met2"]
CONTACTS = [("poly", "licon1"), ("sd", "licon1"), ("licon1", "li1")]
CONTACTS += [(cut, side) for cut, sides in CUTS.items() for side in sides]


class LefError(Exception):
    pass


def read(gds_path, cell_name):
    path = Path(gds_path)
    if not path.is_file():
        raise LefError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: not a readable GDS ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{path}: no cell {cell_name}")
    if abs(layout.dbu * 1000 - round(layout.dbu * 1000)) > 1e-9 or layout.dbu < 0.001:
        raise LefError(f"{path}: database unit {layout.dbu} um is not a whole number of nm")
    return layout, cell


def index(layout, name):
    return layout.layer(*gds(name))


def boundary(layout, cell):
    shapes = list(db.Region(cell.shapes(index(layout, "boundary"))).each())
    if len(shapes) != 1 or not shapes[0].is_box():
        raise LefError(f"{cell.name}: boundary must be one rectangle on 235/4, found {len(shapes)} shapes")
    box = shapes[0].bbox()
    dbu = layout.dbu
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{cell.name}: boundary lower-left corner is at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}), not at the origin")
    if box.width() % round(SITE_WIDTH / dbu):
        raise LefError(f"{cell.name}: boundary width {box.width() * dbu:.3f} is not a whole number of {SITE_WIDTH} sites")
    if box.height() != round(ROW_HEIGHT / dbu):
        raise LefError(f"{cell.name}: boundary height {box.height() * dbu:.3f} is not the row height {ROW_HEIGHT}")
    return box


def labels(layout, cell):
    found = {}
    for name, target in LABELS.items():
        for shape in cell.shapes(index(layout, name)).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append((target, shape.text_pos))
    return found


def rects(region, cell, layer):
    boxes = []
    for polygon in region.each_merged():
        if not polygon.is_rectilinear():
            raise LefError(f"{cell.name}: {layer} shape at {polygon.bbox()} has a non-Manhattan edge")
        boxes += [part.bbox() for part in polygon.decompose_trapezoids(db.Polygon.TD_simple)]
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def extract(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {name: l2n.make_layer(index(layout, name), name) for name in CONDUCTORS}
    regions["sd"] = regions["diff"] - regions["poly"]
    l2n.register(regions["sd"], "sd")
    for name in ["poly", "sd", "licon1", "li1", "mcon", "met1", "via", "met2"]:
        l2n.connect(regions[name])
    for a, b in CONTACTS:
        l2n.connect(regions[a], regions[b])
    l2n.extract_netlist()
    return l2n, regions


def antenna(l2n, regions, diff, ports, cell, name):
    nets = {}
    for layer, region in ports.items():
        if layer not in ROUTING:
            continue
        for polygon in region.each():
            inner = polygon.decompose_trapezoids(db.Polygon.TD_simple)[0].bbox().center()
            net = l2n.probe_net(regions[layer], inner)
            if net is None:
                raise LefError(f"{cell.name}: pin {name} has no net on {layer}")
            nets[net.cluster_id] = net
    gate = sd = 0
    for net in nets.values():
        gate += (l2n.shapes_of_net(net, regions["poly"], True) & diff).area()
        sd += l2n.shapes_of_net(net, regions["sd"], True).area()
    return gate, sd


def make_lef(gds_path, cell_name, pins, *, site=SITE_NAME, cell_class="CORE", symmetry="X Y", command="python -m layout.lef",
             wells=True):
    """wells=False is for a cell whose wells are tied inside it, such as the tap cell: no VPB or VNB pin."""
    if cell_class not in CLASSES:
        raise LefError(f"class {cell_class} is not one of {', '.join(CLASSES)}")
    for name, direction in pins.items():
        if direction not in DIRECTIONS:
            raise LefError(f"pin {name} has direction {direction}, not one of {', '.join(DIRECTIONS)}")
        if name in SUPPLIES and direction != "INOUT":
            raise LefError(f"supply pin {name} must be INOUT, not {direction}")
    layout, cell = read(gds_path, cell_name)
    dbu = layout.dbu
    box = boundary(layout, cell)
    found = labels(layout, cell)
    required = set(SUPPLIES) if wells else set(ABUTMENT)
    for name in sorted(set(pins) | required):
        if name not in found:
            raise LefError(f"{cell_name}: pin {name} has no label")
    for name in sorted(found):
        if name not in pins and name not in SUPPLIES:
            raise LefError(f"{cell_name}: label {name} is neither a listed pin nor a supply")

    # device subcells are flattened so that every shape and net is in the top cell
    cell.flatten(True)
    shapes = {}
    for layer in PIN_LAYERS + OBS_LAYERS:
        shapes[layer] = list(db.Region(cell.begin_shapes_rec(index(layout, SHAPE_LAYERS.get(layer, layer)))).each_merged())

    # a pin owns every whole merged shape that one of its labels sits on
    owner = {}
    for name in sorted(found):
        for layer, point in found[name]:
            hits = [i for i, polygon in enumerate(shapes[layer]) if polygon.inside(point)]
            if not hits:
                raise LefError(f"{cell_name}: label {name} at ({point.x * dbu:.3f}, {point.y * dbu:.3f}) is on no {layer} shape")
            for i in hits:
                if owner.setdefault((layer, i), name) != name:
                    raise LefError(f"{cell_name}: pins {owner[layer, i]} and {name} label one {layer} shape")
    ports = {name: {} for name in found}
    for (layer, i), name in owner.items():
        ports[name].setdefault(layer, db.Region()).insert(shapes[layer][i])

    l2n, regions = extract(layout, cell)
    diff = db.Region(cell.begin_shapes_rec(index(layout, "diff")))

    def um(value):
        return f"{value * dbu:.3f}"

    def geometry(layers, indent):
        lines = []
        for layer in sorted(layers, key=ORDER.index):
            lines.append(f"{indent}LAYER {layer} ;")
            for rect in rects(layers[layer], cell, layer):
                lines.append(f"{indent}  RECT {um(rect.left)} {um(rect.bottom)} {um(rect.right)} {um(rect.top)} ;")
        return lines

    lines = [
        f"# generated by {command}; do not edit",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell_name}",
        f"  CLASS {cell_class} ;",
        f"  FOREIGN {cell_name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {um(box.width())} BY {um(box.height())} ;",
        f"  SYMMETRY {symmetry} ;",
        f"  SITE {site} ;",
    ]
    for name in sorted(found):
        direction = "INOUT" if name in SUPPLIES else pins[name]
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {SUPPLIES.get(name, 'SIGNAL')} ;"]
        if name in ABUTMENT:
            lines.append("    SHAPE ABUTMENT ;")
        if name not in SUPPLIES:
            gate, sd = antenna(l2n, regions, diff, ports[name], cell, name)
            if direction == "INPUT" and not gate:
                raise LefError(f"{cell_name}: input {name} reaches no gate")
            if direction != "INPUT" and not sd:
                raise LefError(f"{cell_name}: {direction.lower()} {name} reaches no source or drain diffusion")
            if gate:
                lines.append(f"    ANTENNAGATEAREA {gate * dbu * dbu:.6f} ;")
            if sd:
                lines.append(f"    ANTENNADIFFAREA {sd * dbu * dbu:.6f} ;")
        lines += ["    PORT", *geometry(ports[name], "      "), "    END", f"  END {name}"]

    # every routing shape that no pin owns, and every cut
    obs = {layer: db.Region() for layer in OBS_LAYERS}
    for layer in OBS_LAYERS:
        for i, polygon in enumerate(shapes[layer]):
            if (layer, i) not in owner:
                obs[layer].insert(polygon)
    obs = {layer: region for layer, region in obs.items() if not region.is_empty()}
    if obs:
        lines += ["  OBS", *geometry(obs, "    "), "  END"]
    lines += [f"END {cell_name}", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write_lef(gds_path, cell_name, lef_path, pins, **options):
    text = make_lef(gds_path, cell_name, pins, **options)
    Path(lef_path).write_text(text)
    return text


def pin(text):
    name, _, direction = text.partition("=")
    if not name or not direction:
        raise LefError(f"--pin {text} is not NAME=DIRECTION")
    return name, direction.upper()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m layout.lef", description="Write the LEF abstract of one cell of a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("lef")
    parser.add_argument("--pin", action="append", default=[], metavar="NAME=DIRECTION", help="signal pin and its direction (INPUT, OUTPUT, INOUT)")
    parser.add_argument("--site", default=SITE_NAME)
    parser.add_argument("--class", dest="cell_class", default="CORE")
    parser.add_argument("--symmetry", default="X Y")
    parser.add_argument("--command", default="python -m layout.lef", help="command named in the first line of the LEF")
    parser.add_argument("--no-wells", dest="wells", action="store_false", help="no VPB or VNB pin (wells tied inside the cell)")
    args = parser.parse_args(argv)
    try:
        pins = {}
        for text in args.pin:
            name, direction = pin(text)
            if name in pins:
                raise LefError(f"pin {name} is given twice")
            pins[name] = direction
        write_lef(args.gds, args.cell, args.lef, pins, site=args.site, cell_class=args.cell_class, symmetry=args.symmetry, command=args.command,
                  wells=args.wells)
    except LefError as error:
        print("lef: " + " ".join(str(error).split()), file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
