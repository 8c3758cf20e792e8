"""Layout generator of sky130_dc_sc_lv__tapvpwrvgnd_1."""

from laygo2.object.database import Design

from layout import devices, row
from layout import template as t

NAME = "sky130_dc_sc_lv__tapvpwrvgnd_1"
SITES = 1
PINS = {}
PTAP = (0.33, 1.13)
NTAP = (2.19, 2.99)


def generate():
    design = Design(name=NAME, libname=devices.LIBRARY)
    place = t.placement_grid()

    row.outline(design, SITES)
    row.tap_implants(design, SITES)
    row.rails(design, SITES, well_pins=False)

    ptap = devices.tap("ptap", *PTAP)
    ntap = devices.tap("ntap", *NTAP)
    design.place(ptap.template.generate(name="TP0"), place, [0, 0])
    design.place(ntap.template.generate(name="TN0"), place, [0, 0])

    # tap li1 to the rails
    p_li = ptap.template.pins()["T"].xy * t.UNIT
    n_li = ntap.template.pins()["T"].xy * t.UNIT
    row.rect(design, "li1", p_li[0][0], 0, p_li[1][0], p_li[1][1])
    row.rect(design, "li1", n_li[0][0], n_li[0][1], n_li[1][0], t.ROW_HEIGHT)
    return design
