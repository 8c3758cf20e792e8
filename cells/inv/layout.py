"""Layout generator of sky130_dc_sc_lv__inv_1."""

from laygo2.object.database import Design

from layout import devices, row
from layout import template as t

NAME = "sky130_dc_sc_lv__inv_1"
SITES = 3
NFET_WIDTH = 0.42
PFET_WIDTH = 0.67
PINS = {"A": "INPUT", "Y": "OUTPUT"}


def generate():
    design = Design(name=NAME, libname=devices.LIBRARY)
    place = t.placement_grid()
    route = t.routing_grid(devices.mcon().template)

    row.outline(design, SITES)
    row.logic_implants(design, SITES, npc=True)
    row.rails(design, SITES)

    # one finger each, drain on C1 and source towards the right edge
    nfet = devices.mos("nfet", NFET_WIDTH)
    pfet = devices.mos("pfet", PFET_WIDTH)
    design.place(nfet.template.generate(name="MN0"), place, [1, 0])
    design.place(pfet.template.generate(name="MP0"), place, [1, 0])
    drain = t.column(1)
    source = drain + devices.CONTACT_PITCH
    gate = drain + devices.CONTACT_PITCH / 2

    # gate poly joined across the npc band to the poly contact on C0
    contact_y = (t.NPC_BOTTOM + t.NPC_TOP) / 2
    contact = devices.poly_contact()
    design.place(contact.template.generate(name="PC0"), place, [0, 0])
    design.instances["PC0"].xy = [0, t.nm(contact_y)]
    half = t.GATE_LENGTH / 2
    nfet_top = nfet.template.pins()["G0"].xy[1][1] * t.UNIT
    pfet_bottom = pfet.template.pins()["G0"].xy[0][1] * t.UNIT
    row.rect(design, "poly", gate - half, nfet_top - 0.01, gate + half, pfet_bottom + 0.01)
    (pad_x0, pad_y0), (_, pad_y1) = contact.template.pins()["P"].xy * t.UNIT
    row.rect(design, "poly", pad_x0, contact_y + pad_y0, gate + half, contact_y + pad_y1)

    # sources to the rails
    n_li = nfet.template.pins()["C1"].xy * t.UNIT
    p_li = pfet.template.pins()["C1"].xy * t.UNIT
    li_half = devices.LICON / 2
    row.rect(design, "li1", source - li_half, 0, source + li_half, n_li[1][1])
    row.rect(design, "li1", source - li_half, p_li[0][1], source + li_half, t.ROW_HEIGHT)

    # signal columns, each over three or more met1 tracks
    design.route(route, [[0, 3], [0, 5]])
    design.pin("A", route, [[0, 3], [0, 5]])
    design.route(route, [[1, 1], [1, 7]])
    design.pin("Y", route, [[1, 1], [1, 7]])
    return design
