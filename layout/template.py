"""Row template of sky130_dc_sc_lv, in micrometres, and the laygo2 grids built on it."""

import numpy as np

SITE_NAME = "unitlv"
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.33
MANUFACTURING_GRID = 0.005

# met1 tracks are horizontal, li1 and met2 columns vertical
MET1_TRACK_OFFSET = 0.185
MET1_TRACK_PITCH = 0.37
MET1_TRACK_COUNT = 9
MET1_SIGNAL_TRACKS = range(1, 8)
COLUMN_OFFSET = 0.24
COLUMN_PITCH = 0.48

RAIL_WIDTH = 0.48
LI1_RAIL_WIDTH = 0.17
RAIL_MCON_PITCH = 0.48

NWELL_BOTTOM = 1.66
NWELL_TOP = 3.52
NWELL_OVERHANG = 0.19
NSDM_BOTTOM = -0.19
NSDM_TOP = 1.66
PSDM_BOTTOM = 1.66
PSDM_TOP = 3.52

LVTN_BOTTOM = 0.19
LVTN_TOP = 1.30
LVTN_INSET = 0.19
LVTN_GATE_ENCLOSURE = 0.18

NFET_GATE_BOTTOM = 0.37
NFET_GATE_TOP = 1.11
PFET_GATE_BOTTOM = 1.84
PFET_GATE_TOP = 2.96
NFET_FINGER_MAX = 0.74
PFET_FINGER_MAX = 1.12

# tap cell implants, with the template implants kept as strips at the rails
TAP_PSDM_BOTTOM = 0.19
TAP_PSDM_TOP = 1.275
TAP_NSDM_BOTTOM = 2.04
TAP_NSDM_TOP = 3.14

# poly contacts of every cell sit in one npc band that runs edge to edge, so npc
# of abutting cells merges instead of leaving a gap under npc spacing
NPC_BOTTOM = 1.295
NPC_TOP = 1.665

# devices
GATE_LENGTH = 0.15
MIN_WIDTH = 0.42
PFET_TO_NFET_RATIO = 1.6

# latch-up reach and tap placement of the platform
TAP_DISTANCE = 14.0
LATCHUP_REACH = 14.915

UNIT = 0.001


def nm(value):
    """Micrometres to integer database units of 1 nm."""
    return int(round(value / UNIT))


def met1_track(j):
    return MET1_TRACK_OFFSET + MET1_TRACK_PITCH * j


def column(i):
    return COLUMN_OFFSET + COLUMN_PITCH * i


def cell_width(sites):
    return SITE_WIDTH * sites


def placement_grid():
    from laygo2.object.grid import OneDimGrid, PlacementGrid

    x = OneDimGrid(name="site_x", scope=[0, nm(SITE_WIDTH)], elements=[0])
    y = OneDimGrid(name="site_y", scope=[0, nm(ROW_HEIGHT)], elements=[0])
    return PlacementGrid(name="site", vgrid=x, hgrid=y)


def _routing_grid(name, vertical, horizontal, vertical_width, horizontal_width, via_template):
    from laygo2.object.grid import CircularMapping as Mapping
    from laygo2.object.grid import CircularMappingArray as MappingArray
    from laygo2.object.grid import OneDimGrid, RoutingGrid

    x = OneDimGrid(name=f"{vertical}_columns", scope=[0, nm(COLUMN_PITCH)], elements=[nm(COLUMN_OFFSET)])
    y = OneDimGrid(name=f"{horizontal}_tracks", scope=[0, nm(MET1_TRACK_PITCH)], elements=[nm(MET1_TRACK_OFFSET)])
    return RoutingGrid(
        name=name,
        vgrid=x,
        hgrid=y,
        vwidth=Mapping([nm(vertical_width)]),
        hwidth=Mapping([nm(horizontal_width)]),
        vextension=Mapping([nm(vertical_width / 2)]),
        hextension=Mapping([nm(0.145)]),
        vlayer=Mapping([[vertical, "drawing"]], dtype=object),
        hlayer=Mapping([[horizontal, "drawing"]], dtype=object),
        pin_vlayer=Mapping([[vertical, "pin"]], dtype=object),
        pin_hlayer=Mapping([[horizontal, "pin"]], dtype=object),
        viamap=MappingArray(elements=np.array([[via_template]], dtype=object), dtype=object),
        xcolor=Mapping([None], dtype=object),
        ycolor=Mapping([None], dtype=object),
        primary_grid="vertical",
        vextension0=Mapping([nm(vertical_width / 2)]),
        hextension0=Mapping([nm(0.145)]),
    )


def routing_grid(via_template):
    """li1 columns crossed by met1 tracks, with mcon at the crossings."""
    return _routing_grid("li1_met1", "li1", "met1", 0.17, 0.14, via_template)


def met2_grid(via_template):
    """met2 columns over the li1 columns, crossed by met1 tracks, with via at the crossings."""
    return _routing_grid("met2_met1", "met2", "met1", 0.14, 0.14, via_template)
