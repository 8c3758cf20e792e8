"""A cell for the npc rules: one gate, poly licons on pads and an npc rectangle, drawn with gdstk.

Layer numbers are written out here, not taken from the layout package, so that a
wrong number there shows up as a case that no longer matches.
"""

import gdstk

CELL = "npc_case"
DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
LICON_SIZE = 0.17
# the gate: poly 0.15 wide over diffusion from y 0.37 to 0.79
GATE = (1.0, 0.37, 1.15, 0.79)
# npc from x 0 to 4 and y 1.0 to 2.0 holds the licons
NPC_BOX = (0.0, 1.0, 4.0, 2.0)


def _rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def poly_licon(cell, x, y):
    """A licon with its lower left corner at (x, y) on a poly pad 0.05 and 0.08 beyond it."""
    _rect(cell, LICON, x, y, x + LICON_SIZE, y + LICON_SIZE)
    _rect(cell, POLY, x - 0.05, y - 0.08, x + LICON_SIZE + 0.05, y + LICON_SIZE + 0.08)


def write(path, licons=((1.5, 1.4),), npc=NPC_BOX, diff_licons=(), gate=GATE, nested=False):
    """Writes the case to path; licons are lower left corners of poly licons."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(CELL)
    inner = library.new_cell(f"{CELL}_inner") if nested else cell
    if nested:
        cell.add(gdstk.Reference(inner))
    x0, y0, x1, y1 = gate
    _rect(cell, DIFF, x0 - 0.3, y0, x1 + 0.3, y1)
    _rect(cell, POLY, x0, y0 - 0.13, x1, y1 + 0.13)
    for x, y in licons:
        poly_licon(inner, x, y)
    for x, y in diff_licons:
        _rect(cell, DIFF, x - 0.06, y - 0.06, x + LICON_SIZE + 0.06, y + LICON_SIZE + 0.06)
        _rect(cell, LICON, x, y, x + LICON_SIZE, y + LICON_SIZE)
    if npc is not None:
        _rect(cell, NPC, *npc)
    library.write_gds(str(path))
    return path
