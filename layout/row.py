"""Template shapes shared by every row cell: outline, wells, implants, rails and supply pins."""

import numpy as np
from laygo2.object.physical import Pin, Rect

from layout import devices
from layout import template as t


def _xy(x0, y0, x1, y1):
    return np.array([[t.nm(x0), t.nm(y0)], [t.nm(x1), t.nm(y1)]])


def rect(design, layer, x0, y0, x1, y1, purpose="drawing"):
    design.append(Rect(xy=_xy(x0, y0, x1, y1), layer=[layer, purpose]))


def pin(design, name, layer, x0, y0, x1, y1):
    design.append(Pin(xy=_xy(x0, y0, x1, y1), layer=[layer, "pin"], netname=name, name=name))


def outline(design, sites):
    width = t.cell_width(sites)
    rect(design, "boundary", 0, 0, width, t.ROW_HEIGHT)
    rect(design, "areaid.standardc", 0, 0, width, t.ROW_HEIGHT)
    rect(design, "nwell", -t.NWELL_OVERHANG, t.NWELL_BOTTOM, width + t.NWELL_OVERHANG, t.NWELL_TOP)
    return width


def logic_implants(design, sites, npc=False):
    width = t.cell_width(sites)
    rect(design, "nsdm", 0, t.NSDM_BOTTOM, width, t.NSDM_TOP)
    rect(design, "psdm", 0, t.PSDM_BOTTOM, width, t.PSDM_TOP)
    rect(design, "lvtn", t.LVTN_INSET, t.LVTN_BOTTOM, width - t.LVTN_INSET, t.LVTN_TOP)
    if npc:
        rect(design, "npc", 0, t.NPC_BOTTOM, width, t.NPC_TOP)


def tap_implants(design, sites):
    width = t.cell_width(sites)
    rect(design, "nsdm", 0, t.NSDM_BOTTOM, width, t.TAP_PSDM_BOTTOM)
    rect(design, "psdm", 0, t.TAP_PSDM_BOTTOM, width, t.TAP_PSDM_TOP)
    rect(design, "nsdm", 0, t.TAP_NSDM_BOTTOM, width, t.TAP_NSDM_TOP)
    rect(design, "psdm", 0, t.TAP_NSDM_TOP, width, t.PSDM_TOP)


def rails(design, sites, well_pins=True):
    """met1 rails over li1 rails, joined by mcon on every column, with the supply pins."""
    width = t.cell_width(sites)
    half = t.RAIL_WIDTH / 2
    li_half = t.LI1_RAIL_WIDTH / 2
    via = devices.mcon()
    for name, y in (("VGND", 0.0), ("VPWR", t.ROW_HEIGHT)):
        rect(design, "met1", 0, y - half, width, y + half)
        rect(design, "li1", 0, y - li_half, width, y + li_half)
        pin(design, name, "met1", 0, y - half, width, y + half)
        for i in range(sites):
            design.append(via.template.generate(name=f"{name}_mcon{i}", transform="R0"))
            design.instances[f"{name}_mcon{i}"].xy = np.array([t.nm(t.column(i)), t.nm(y)])
    if well_pins:
        pin(design, "VPB", "nwell", -t.NWELL_OVERHANG, t.NWELL_BOTTOM, width + t.NWELL_OVERHANG, t.NWELL_TOP)
        pin(design, "VNB", "pwell", 0, 0, width, t.NSDM_TOP)
    return {"mcon": via}
