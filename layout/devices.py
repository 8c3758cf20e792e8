"""Leaf cells drawn with gdstk: transistors, contacts and taps, each wrapped as a laygo2 template."""

import gdstk
import numpy as np
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

from layout import template as t
from layout.layers import LAYERS

LIBRARY = "sky130_dc_sc_lv"
PREFIX = "sky130_dc_sc_lv__leaf_"

LICON = 0.17
LICON_SPACE = 0.17
LICON_GATE_SPACE = 0.055
DIFF_LICON_END = 0.04
DIFF_LICON_SIDE = 0.06
TAP_LICON_END = 0.12
LI_LICON_END = 0.08
POLY_ENDCAP = 0.13
POLY_LICON_SIDE = 0.05
POLY_LICON_END = 0.08
MCON = 0.17
MET1_MCON_END = 0.06
MET1_MCON_SIDE = 0.03
VIA = 0.15
MET1_VIA_END = 0.085
MET1_VIA_SIDE = 0.055
MET2_VIA_END = 0.085
MET2_VIA_SIDE = 0.055

CONTACT_PITCH = LICON + 2 * LICON_GATE_SPACE + t.GATE_LENGTH
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8_lvt", "pfet": "sky130_fd_pr__pfet_01v8"}


class Leaf:
    """A gdstk cell with the laygo2 template that places it; coordinates in nm."""

    def __init__(self, name, cell, pins):
        self.name = name
        self.cell = cell
        (x0, y0), (x1, y1) = cell.bounding_box()
        bbox = np.array([[t.nm(x0), t.nm(y0)], [t.nm(x1), t.nm(y1)]])
        self.template = NativeInstanceTemplate(libname=LIBRARY, cellname=name, bbox=bbox, pins=pins)


def _box(cell, layer, x0, y0, x1, y1):
    layer_number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))


def _pin(name, layer, x0, y0, x1, y1):
    xy = np.array([[t.nm(x0), t.nm(y0)], [t.nm(x1), t.nm(y1)]])
    return Pin(xy=xy, layer=[layer, "drawing"], netname=name)


def licon_stack(bottom, top, end):
    """Centres of licons along a contact column between bottom and top, keeping end enclosure."""
    room = top - bottom - 2 * end
    count = int((room - LICON + 1e-9) // (LICON + LICON_SPACE)) + 1
    if room < LICON:
        raise ValueError(f"no room for a licon between {bottom} and {top}")
    span = count * LICON + (count - 1) * LICON_SPACE
    first = (bottom + top - span) / 2 + LICON / 2
    return [round(first + k * (LICON + LICON_SPACE), 4) for k in range(count)]


_cache = {}


def _extent(kind, width, bottom):
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"unknown device kind {kind}")
    limit = t.NFET_FINGER_MAX if kind == "nfet" else t.PFET_FINGER_MAX
    if not t.MIN_WIDTH - 1e-9 <= width <= limit + 1e-9:
        raise ValueError(f"{kind} finger width {width} outside {t.MIN_WIDTH} to {limit}")
    gate_bottom, gate_top = (t.NFET_GATE_BOTTOM, t.NFET_GATE_TOP) if kind == "nfet" else (t.PFET_GATE_BOTTOM, t.PFET_GATE_TOP)
    if bottom is None:
        bottom = gate_bottom if kind == "nfet" else gate_top - width
    if bottom < gate_bottom - 1e-9 or bottom + width > gate_top + 1e-9:
        raise ValueError(f"{kind} gate {bottom} to {bottom + width} leaves the template's gate extent")
    return bottom, bottom + width


def _strip(name, bottom, top, contacts, gates, rows=None):
    """Diffusion from the first to the last contact, gate poly with endcaps, licons and li1 on each contact."""
    cell = gdstk.Cell(name)
    _box(cell, "diff", contacts[0] - LICON / 2 - DIFF_LICON_END, bottom, contacts[-1] + LICON / 2 + DIFF_LICON_END, top)
    pins = {}
    for k, x in enumerate(gates):
        corners = (x - t.GATE_LENGTH / 2, bottom - POLY_ENDCAP, x + t.GATE_LENGTH / 2, top + POLY_ENDCAP)
        _box(cell, "poly", *corners)
        pins[f"G{k}"] = _pin(f"G{k}", "poly", *corners)
    stack = licon_stack(bottom, top, DIFF_LICON_SIDE)
    for k, x in enumerate(contacts):
        centres = (rows or {}).get(x, stack)
        for y in centres:
            _box(cell, "licon1", x - LICON / 2, y - LICON / 2, x + LICON / 2, y + LICON / 2)
        corners = (x - LICON / 2, centres[0] - LICON / 2 - LI_LICON_END, x + LICON / 2, centres[-1] + LICON / 2 + LI_LICON_END)
        _box(cell, "li1", *corners)
        pins[f"C{k}"] = _pin(f"C{k}", "li1", *corners)
    leaf = _cache[name] = Leaf(name, cell, pins)
    return leaf


def mos(kind, width, fingers=1, bottom=None):
    """A row of fingers sharing diffusion; contact k is centred at x = 0.24 + k * CONTACT_PITCH.

    The template origin is the site's lower left, so placing it on the site grid
    puts contact 0 on an li1 column. Gates are joined only by the cell.
    """
    bottom, top = _extent(kind, width, bottom)
    model = MODELS[kind].removeprefix("sky130_fd_pr__")
    name = f"{PREFIX}{model}_w{t.nm(width)}_f{fingers}_y{t.nm(bottom)}"
    if name in _cache:
        return _cache[name]
    contacts = [t.COLUMN_OFFSET + k * CONTACT_PITCH for k in range(fingers + 1)]
    gates = [x + CONTACT_PITCH / 2 for x in contacts[:-1]]
    return _strip(name, bottom, top, contacts, gates)


def chain(kind, width, contacts, gates, name, rows=None):
    """One diffusion strip with contacts and gates at the given x (um, cell coordinates).

    Gates next to each other without a contact between them share uncontacted
    diffusion. Poly is drawn over the diffusion with an endcap on each side; the
    cell draws the stems and pads that join gates to their nets. rows maps a
    contact's x to the y of its own licons, for a contact whose li1 must leave
    room for a pin beside the strip.
    """
    bottom, top = _extent(kind, width, None)
    for x, centres in (rows or {}).items():
        if x not in contacts or not centres:
            raise ValueError(f"{name}: licon rows given for {x}, which is no contact of the strip")
        # an end contact has only 0.04 of diffusion beside it, so it needs 0.06 above and below
        end = DIFF_LICON_SIDE if x in (min(contacts), max(contacts)) else DIFF_LICON_END
        if min(centres) - LICON / 2 < bottom + end - 1e-9 or max(centres) + LICON / 2 > top - end + 1e-9:
            raise ValueError(f"{name}: licons of the contact at {x} leave the diffusion's enclosure")
        if any(b - a < LICON + LICON_SPACE - 1e-9 for a, b in zip(sorted(centres), sorted(centres)[1:])):
            raise ValueError(f"{name}: licons of the contact at {x} are closer than the licon spacing")
    items = sorted([(x, "c") for x in contacts] + [(x, "g") for x in gates])
    if items[0][1] != "c" or items[-1][1] != "c":
        raise ValueError(f"{name}: a diffusion strip must start and end with a contact")
    for (x0, k0), (x1, k1) in zip(items, items[1:]):
        gap = x1 - x0
        if k0 == k1 == "c":
            raise ValueError(f"{name}: contacts at {x0} and {x1} have no gate between them")
        if k0 == k1 == "g" and gap < t.GATE_LENGTH + 0.21 - 1e-9:
            raise ValueError(f"{name}: gates at {x0} and {x1} are closer than the poly spacing")
        if k0 != k1 and gap < CONTACT_PITCH / 2 - 1e-9:
            raise ValueError(f"{name}: contact and gate at {x0} and {x1} are closer than {CONTACT_PITCH / 2}")
    return _strip(f"{PREFIX}{name}", bottom, top, contacts, gates, rows)


def poly_contact():
    """licon on a poly pad with its li1; centred on the site's li1 column at y = 0."""
    name = f"{PREFIX}polycon"
    if name in _cache:
        return _cache[name]
    cell = gdstk.Cell(name)
    x = t.COLUMN_OFFSET
    half = LICON / 2
    _box(cell, "licon1", x - half, -half, x + half, half)
    _box(cell, "poly", x - half - POLY_LICON_SIDE, -half - POLY_LICON_END, x + half + POLY_LICON_SIDE, half + POLY_LICON_END)
    _box(cell, "li1", x - half, -half - LI_LICON_END, x + half, half + LI_LICON_END)
    pins = {"P": _pin("P", "poly", x - half - POLY_LICON_SIDE, -half - POLY_LICON_END, x + half + POLY_LICON_SIDE, half + POLY_LICON_END)}
    leaf = _cache[name] = Leaf(name, cell, pins)
    return leaf


def tap(kind, bottom, top, width=0.20):
    """A substrate (ptap) or nwell (ntap) tap with its licons and li1, centred on the site's column."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"unknown tap kind {kind}")
    name = f"{PREFIX}{kind}_w{t.nm(width)}_y{t.nm(bottom)}_{t.nm(top)}"
    if name in _cache:
        return _cache[name]
    cell = gdstk.Cell(name)
    x = t.COLUMN_OFFSET
    _box(cell, "tap", x - width / 2, bottom, x + width / 2, top)
    centres = licon_stack(bottom, top, TAP_LICON_END)
    for y in centres:
        _box(cell, "licon1", x - LICON / 2, y - LICON / 2, x + LICON / 2, y + LICON / 2)
    li_bottom = centres[0] - LICON / 2 - LI_LICON_END
    li_top = centres[-1] + LICON / 2 + LI_LICON_END
    _box(cell, "li1", x - width / 2, li_bottom, x + width / 2, li_top)
    pins = {"T": _pin("T", "li1", x - width / 2, li_bottom, x + width / 2, li_top)}
    leaf = _cache[name] = Leaf(name, cell, pins)
    return leaf


def mcon():
    """mcon with its met1 pad, centred at the origin, for li1 to met1 crossings."""
    name = f"{PREFIX}mcon"
    if name in _cache:
        return _cache[name]
    cell = gdstk.Cell(name)
    half = MCON / 2
    _box(cell, "mcon", -half, -half, half, half)
    _box(cell, "li1", -half, -half, half, half)
    _box(cell, "met1", -half - MET1_MCON_SIDE, -half - MET1_MCON_END, half + MET1_MCON_SIDE, half + MET1_MCON_END)
    leaf = _cache[name] = Leaf(name, cell, {})
    return leaf


def via():
    """via with its met1 and met2 pads, centred at the origin, for met1 to met2 crossings."""
    name = f"{PREFIX}via"
    if name in _cache:
        return _cache[name]
    cell = gdstk.Cell(name)
    half = VIA / 2
    _box(cell, "via", -half, -half, half, half)
    _box(cell, "met1", -half - MET1_VIA_SIDE, -half - MET1_VIA_END, half + MET1_VIA_SIDE, half + MET1_VIA_END)
    _box(cell, "met2", -half - MET2_VIA_END, -half - MET2_VIA_SIDE, half + MET2_VIA_END, half + MET2_VIA_SIDE)
    leaf = _cache[name] = Leaf(name, cell, {})
    return leaf


def cells():
    """Every leaf cell drawn so far, by name, for the exporter."""
    return {name: leaf.cell for name, leaf in _cache.items()}
