"""Layout generator of sky130_dc_sc_lv__schmittinv_1."""

from laygo2.object.database import Design

from layout import devices, row
from layout import template as t
from layout.draw import HALF, STEM_HALF, Drawing, signal_pin

NAME = "sky130_dc_sc_lv__schmittinv_1"
SITES = 11
NFET_WIDTH = 0.74
PFET_WIDTH = 1.12
PINS = {"A": "INPUT", "Y": "OUTPUT"}

# contacts and gates of the pfet strip and the nfet input strip on the contact
# pitch from the first contact, which is placed so that the pfet's Y contact
# lies 0.02 left of column C3, where the Y pin is drawn
FIRST_CONTACT = 0.37


def position(k, offset=0.0):
    return round(FIRST_CONTACT + k * devices.CONTACT_PITCH + offset, 3)


# pfet strip: the input fingers at the left, the four feedback fingers at the right
P_MIDDLES = (position(0), position(2), position(4), position(6), position(8))
P_POWER = position(1)
P_OUTPUT = position(3)
P_GROUNDS = (position(5), position(7))
INPUTS = (position(0.5), position(1.5), position(2.5), position(3.5))
P_FEEDBACK = (position(4.5), position(5.5), position(6.5), position(7.5))
PFET_STRIP = dict(contacts=sorted(P_MIDDLES + P_GROUNDS + (P_POWER, P_OUTPUT)), gates=sorted(INPUTS + P_FEEDBACK))

# nfet input strip under the pfet's input fingers
N_GROUND = position(0)
N_OUTPUTS = (position(2), position(4))
LEFT_MIDDLES = (position(1), position(3))
LEFT_STRIP = dict(contacts=sorted((N_GROUND,) + N_OUTPUTS + LEFT_MIDDLES), gates=list(INPUTS))

# nfet feedback strip to the right; its first contact keeps 0.17 of li1 space
# from the pfet's first VGND contact, whose li1 runs down between the strips
FEEDBACK_START = round(P_GROUNDS[0] + 2 * HALF + 0.17, 3)


def feedback(k):
    return round(FEEDBACK_START + k * devices.CONTACT_PITCH, 3)


RIGHT_MIDDLES = (feedback(0), feedback(2), feedback(4))
N_POWERS = (feedback(1), feedback(3), feedback(5))
N_FEEDBACK = tuple(feedback(k + 0.5) for k in range(5))
RIGHT_STRIP = dict(contacts=sorted(RIGHT_MIDDLES + N_POWERS), gates=list(N_FEEDBACK))

# pins: A on C1 over the input contact, Y on C3 over the pfet's Y contact
A_COLUMN = t.column(1)
Y_COLUMN = t.column(3)
A_CONTACT = P_POWER
A_TRACKS = (3, 6)
Y_TRACKS = (3, 6)

# the contacts under and over the A pin and under the Y pin keep one licon,
# which leaves room for the pin's li1 between the strips
N_LOW_LICON = 0.57
P_HIGH_LICON = 2.835
LEFT_ROWS = {LEFT_MIDDLES[0]: [N_LOW_LICON], LEFT_MIDDLES[1]: [N_LOW_LICON]}
PFET_ROWS = {P_POWER: [P_HIGH_LICON]}

# poly contacts sit in one row between the strips, inside the template's npc band;
# 0.19 from the nfet diffusion and 0.235 from the pfet diffusion leave only this row
CONTACT_ROW = (t.NPC_BOTTOM + t.NPC_TOP) / 2
# the input gates are joined by a bar under the row, the feedback gates by a bar over it
LOW_BAR = (1.20, 1.35)
HIGH_BAR = (1.60, 1.765)
# the feedback gates are contacted right of the VGND li1 that runs between the strips
Y_CONTACT = round(P_GROUNDS[0] + 2 * HALF + 0.17, 3)
# li1 joining the nfet and pfet output contacts runs along the row, and reaches
# far enough right that its mcon keeps clear of the Y pin's track crossings
OUTPUT_BAND = (1.395, 1.575)
OUTPUT_END = round(P_GROUNDS[0] - HALF - 0.17, 3)
OUTPUT_MCON = round(OUTPUT_END - HALF, 3)

NMID_TRACK = t.met1_track(1)
POWER_TRACK = t.met1_track(2)
GROUND_TRACK = t.met1_track(6)
PMID_TRACK = t.met1_track(7)
LINE_WIDTH = 0.14


def generate():
    design = Design(name=NAME, libname=devices.LIBRARY)
    route = t.routing_grid(devices.mcon().template)
    place = t.placement_grid()
    draw = Drawing(design)

    row.outline(design, SITES)
    row.logic_implants(design, SITES, npc=True)
    row.rails(design, SITES)

    strips = {}
    for kind, size, side, spec, rows in (("pfet", PFET_WIDTH, "main", PFET_STRIP, PFET_ROWS),
                                         ("nfet", NFET_WIDTH, "left", LEFT_STRIP, LEFT_ROWS),
                                         ("nfet", NFET_WIDTH, "right", RIGHT_STRIP, None)):
        leaf = devices.chain(kind, size, spec["contacts"], spec["gates"], f"schmittinv_1_{kind}_{side}", rows)
        design.place(leaf.template.generate(name=f"M{kind}_{side}"), place, [0, 0])
        strips[kind, side] = leaf
    n_bottom, n_top = strips["nfet", "right"].template.pins()["C0"].xy[:, 1] * t.UNIT
    p_bottom, p_top = strips["pfet", "main"].template.pins()["C0"].xy[:, 1] * t.UNIT
    n_gate_top = t.NFET_GATE_TOP + devices.POLY_ENDCAP - 0.01
    p_gate_bottom = t.PFET_GATE_BOTTOM - devices.POLY_ENDCAP + 0.01

    # supply contacts to the rails; the second pfet VGND contact and the first
    # nfet VPWR contact sit under the other strip and are joined on met1 instead
    draw.li1(N_GROUND, 0, n_top)
    draw.li1(P_GROUNDS[0], 0, p_top)
    draw.li1(P_POWER, P_HIGH_LICON, t.ROW_HEIGHT)
    for x in N_POWERS[1:]:
        draw.li1(x, n_bottom, t.ROW_HEIGHT)

    # input gates shared by both strips, joined under the contact row
    for x in INPUTS:
        draw.stem(x, n_gate_top, p_gate_bottom)
    draw.rect("poly", INPUTS[0] - STEM_HALF, LOW_BAR[0], INPUTS[-1] + STEM_HALF, LOW_BAR[1])
    draw.poly_contact(A_CONTACT, CONTACT_ROW, wide_poly=True, wide_li=False)

    # feedback gates of both strips meet in a bar over the contact row
    for x in P_FEEDBACK:
        draw.stem(x, HIGH_BAR[0], p_gate_bottom)
    for x in N_FEEDBACK:
        draw.stem(x, n_gate_top, HIGH_BAR[1])
    draw.rect("poly", P_FEEDBACK[0] - STEM_HALF, HIGH_BAR[0], N_FEEDBACK[-1] + STEM_HALF, HIGH_BAR[1])
    draw.poly_contact(Y_CONTACT, CONTACT_ROW, wide_poly=True, wide_li=False)

    # output contacts of both strips joined along the contact row, and on met1
    # over the VGND li1 to the feedback gates' contact
    for x in N_OUTPUTS:
        draw.li1(x, n_top - 0.01, OUTPUT_BAND[1])
    draw.li1(P_OUTPUT, OUTPUT_BAND[0], p_bottom + 0.01)
    draw.rect("li1", N_OUTPUTS[0] - HALF, OUTPUT_BAND[0], OUTPUT_END, OUTPUT_BAND[1])
    draw.met1_line(CONTACT_ROW, [OUTPUT_MCON, Y_CONTACT], width=LINE_WIDTH)

    # internal met1 lines
    for y, xs in ((NMID_TRACK, LEFT_MIDDLES + RIGHT_MIDDLES), (POWER_TRACK, N_POWERS[:2]),
                  (GROUND_TRACK, P_GROUNDS), (PMID_TRACK, P_MIDDLES)):
        draw.met1_line(y, list(xs), width=LINE_WIDTH)

    # signal pins, each over its own contacts
    signal_pin(design, route, "A", A_COLUMN, *A_TRACKS)
    signal_pin(design, route, "Y", Y_COLUMN, *Y_TRACKS)
    return design
