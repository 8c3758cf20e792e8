"""The npc rules licon.15 and npc.4 on a cell's GDS.

The sign-off's drc does not find a break of either rule in the library's cells, so
this check stands in for them. A poly licon (the part of a licon over poly) must lie
0.1 inside npc, and npc must keep 0.09 from every gate (poly over diffusion) without
covering one. Distances are euclidean, as in the kit's KLayout deck. The tests run it
on every cell that make cells writes.
"""

import gdstk

from layout.layers import LAYERS

POLY_LICON_ENCLOSURE = 0.10
GATE_SPACE = 0.09
# gdstk's boolean and offset work on a 1 nm grid; shapes at exactly a limit leave
# slivers of zero area, and one 5 nm step past it leaves at least 0.005 by 0.005
PRECISION = 0.001
SLIVER = 1e-6


class RuleError(Exception):
    """The GDS can't be read or holds no such cell."""


def _layer(polygons, name):
    layer, datatype = LAYERS[name]
    return [p for p in polygons if (p.layer, p.datatype) == (layer, datatype)]


def _grown(polygons, distance):
    return gdstk.offset(polygons, distance, join="round", tolerance=PRECISION / 10, precision=PRECISION)


def _and(a, b):
    return gdstk.boolean(a, b, "and", precision=PRECISION)


def _at(polygons):
    (x0, y0), (x1, y1) = gdstk.Cell("bbox").add(*polygons).bounding_box()
    return f"({(x0 + x1) / 2:.3f}, {(y0 + y1) / 2:.3f})"


def faults(gds, cell):
    """Each break of licon.15 and npc.4 in cell, as a line of text; raises RuleError if it can't run."""
    try:
        library = gdstk.read_gds(str(gds))
    except Exception as error:
        raise RuleError(f"{gds}: {error}") from error
    found = [c for c in library.cells if c.name == cell]
    if not found:
        raise RuleError(f"{gds}: no cell {cell}")
    polygons = found[0].get_polygons()
    npc = _layer(polygons, "npc")
    poly = _layer(polygons, "poly")
    diff = _layer(polygons, "diff")
    lines = []
    for licon in _and(_layer(polygons, "licon1"), poly):
        outside = gdstk.boolean(_grown([licon], POLY_LICON_ENCLOSURE), npc, "not", precision=PRECISION)
        if sum(p.area() for p in outside) > SLIVER:
            lines.append(f"licon.15: npc encloses the poly licon at {_at([licon])} by less than {POLY_LICON_ENCLOSURE}")
    for gate in _and(poly, diff):
        near = _and(_grown([gate], GATE_SPACE), npc)
        if sum(p.area() for p in near) > SLIVER:
            lines.append(f"npc.4: npc lies within {GATE_SPACE} of the gate at {_at([gate])}")
    return lines

