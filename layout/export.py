"""GDS writer for laygo2 designs.

laygo2's own writer drops the unit scale, instance transforms and referenced
cells, and puts labels on layer 0, so designs are written here with gdstk.
"""

import math

import gdstk
import numpy as np

from layout import template as t
from layout.layers import LAYERS

# laygo2 transform to gdstk (rotation, x_reflection); reflection is applied first
TRANSFORMS = {
    "R0": (0.0, False),
    "R90": (math.pi / 2, False),
    "R180": (math.pi, False),
    "R270": (3 * math.pi / 2, False),
    "MX": (0.0, True),
    "MY": (math.pi, True),
}


class ExportError(Exception):
    pass


def _layer(layer, purpose):
    key = layer if purpose == "drawing" else f"{layer}.{purpose}"
    if key not in LAYERS:
        raise ExportError(f"no gds layer for {layer} {purpose}")
    return LAYERS[key]


def _um(points):
    return [(x * t.UNIT, y * t.UNIT) for x, y in np.asarray(points)]


def _rect(cell, xy, layer, purpose, hextension=0, vextension=0):
    low, high = np.sort(np.asarray(xy), axis=0)
    (x0, y0), (x1, y1) = _um([low - (hextension, vextension), high + (hextension, vextension)])
    number, datatype = _layer(layer, purpose)
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0), (x1, y1)


def _label(cell, text, layer, position):
    number, datatype = _layer(layer, "label")
    cell.add(gdstk.Label(text, position, layer=number, texttype=datatype))


def to_gdstk(design, leaves):
    """Build the gdstk cell of a laygo2 design; leaves maps cell names to gdstk cells."""
    cell = gdstk.Cell(design.cellname)
    used = {}

    for rect in design.rects.values():
        layer, purpose = rect.layer[0], rect.layer[1]
        _rect(cell, rect.xy, layer, purpose, rect.hextension, rect.vextension)

    for pin in design.pins.values():
        layer, purpose = pin.layer[0], pin.layer[1]
        if purpose != "pin":
            raise ExportError(f"pin {pin.netname} is on {layer} {purpose}, not a pin purpose")
        (x0, y0), (x1, y1) = _rect(cell, pin.xy, layer, "pin")
        _label(cell, pin.netname, layer, ((x0 + x1) / 2, (y0 + y1) / 2))

    for text in design.texts.values():
        (x, y), = _um([text.xy])
        _label(cell, text.text, text.layer[0], (x, y))

    if getattr(design, "virtual_instances", None):
        raise ExportError("virtual instances are not written; place native leaf cells")

    for instance in design.instances.values():
        if instance.cellname not in leaves:
            raise ExportError(f"instance {instance.name} refers to unknown cell {instance.cellname}")
        if instance.transform not in TRANSFORMS:
            raise ExportError(f"instance {instance.name} has unsupported transform {instance.transform}")
        master = leaves[instance.cellname]
        used[master.name] = master
        rotation, reflection = TRANSFORMS[instance.transform]
        (x, y), = _um([instance.xy])
        columns, rows = (1, 1) if instance.shape is None else (int(instance.shape[0]), int(instance.shape[1]))
        spacing = None
        if columns > 1 or rows > 1:
            (pitch_x, pitch_y), = _um([instance.pitch])
            spacing = (pitch_x, pitch_y)
        cell.add(gdstk.Reference(master, (x, y), rotation=rotation, x_reflection=reflection,
                                 columns=columns, rows=rows, spacing=spacing))
    return cell, list(used.values())


def write_gds(design, leaves, path):
    """Write one design and the leaf cells it references into a GDS file in micrometres."""
    library = gdstk.Library(name=design.libname or "sky130_dc_sc_lv", unit=1e-6, precision=1e-9)
    cell, masters = to_gdstk(design, leaves)
    for master in masters:
        library.add(master, *master.dependencies(True))
    library.add(cell)
    library.write_gds(str(path))
    return cell
