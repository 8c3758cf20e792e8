"""The npc rules licon.15 and npc.4 on a cell's GDS.

The sign-off's drc does not find a break of either rule in the library's cells, so
this check stands in for them. A poly licon (the part of a licon over poly) must lie
0.1 inside npc, and npc must keep 0.09 from every gate (poly over diffusion) without
covering one. Distances are euclidean, as in the kit's KLayout deck. The tests run it
on every cell that make cells writes.
"""

import klayout.db as db

from layout import lef

POLY_LICON_ENCLOSURE = 0.10
GATE_SPACE = 0.09


def faults(gds, cell_name):
    """Each break of licon.15 and npc.4 in the cell, as a line of text; raises lef.LefError if it can't run."""
    layout, cell = lef.read(gds, cell_name)

    def region(name):
        return db.Region(db.RecursiveShapeIterator(layout, cell, lef.index(layout, name)))

    def at(box):
        return f"({box.center().x * layout.dbu:.3f}, {box.center().y * layout.dbu:.3f})"

    def dbu(value):
        return round(value / layout.dbu)

    npc = region("npc")
    lines = []
    for licon in (region("licon1") & region("poly")).each():
        alone = db.Region(licon)
        if not npc.enclosing_check(alone, dbu(POLY_LICON_ENCLOSURE), metrics=db.Metrics.Euclidian).is_empty() or not (alone - npc).is_empty():
            lines.append(f"licon.15: npc encloses the poly licon at {at(licon.bbox())} by less than {POLY_LICON_ENCLOSURE}")
    for gate in (region("poly") & region("diff")).each():
        alone = db.Region(gate)
        if not npc.separation_check(alone, dbu(GATE_SPACE), metrics=db.Metrics.Euclidian).is_empty() or not (npc & alone).is_empty():
            lines.append(f"npc.4: npc lies within {GATE_SPACE} of the gate at {at(gate.bbox())}")
    return lines
