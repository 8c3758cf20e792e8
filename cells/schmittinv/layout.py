"""Layout generator of sky130_dc_sc_lv__schmittinv_1."""

from laygo2.object.database import Design

from layout import devices, row
from layout import template as t
from layout.draw import HALF, STEM_HALF, Drawing, signal_pin

NAME = "sky130_dc_sc_lv__schmittinv_1"
SITES = 10
NFET_WIDTH = 0.74
PFET_WIDTH = 1.12
PINS = {"A": "INPUT", "Y": "OUTPUT"}

# contacts and gates on the contact pitch from the pfet's first contact, which
# is placed so that the Y contact lands on column C8
FIRST_CONTACT = 0.30


def position(k, offset=0.0):
    return round(FIRST_CONTACT + k * devices.CONTACT_PITCH + offset, 3)


# pfet strip: the input gates in the middle, a feedback gate at the left end and two at the right
P_GROUNDS = (position(0), position(6))
P_MIDDLES = (position(1), position(3), position(5), position(7))
P_POWER = position(2)
P_OUTPUT = position(4)
P_FEEDBACK = (position(0.5), position(5.5), position(6.5))
INPUTS = (position(1.5), position(2.5), position(3.5), position(4.5))
PFET_STRIP = dict(contacts=sorted(P_GROUNDS + P_MIDDLES + (P_POWER, P_OUTPUT)), gates=sorted(P_FEEDBACK + INPUTS))

# nfet strips: the input stack under the pfet's input gates, the feedback fingers at the right
# the feedback strip sits 0.09 left of the pitch, so that its first VPWR column keeps
# 0.17 of li1 space from the pfet's last contact
SHIFT = -0.09
N_GROUND = position(1)
N_OUTPUTS = (position(3), position(5))
N_MIDDLES = (position(2), position(4), position(7, SHIFT), position(9, SHIFT))
N_POWERS = (position(8, SHIFT), position(10, SHIFT))
N_FEEDBACK = (position(7.5, SHIFT), position(8.5, SHIFT), position(9.5, SHIFT))
LEFT_STRIP = dict(contacts=[N_GROUND, N_MIDDLES[0], N_OUTPUTS[0], N_MIDDLES[1], N_OUTPUTS[1]], gates=list(INPUTS))
RIGHT_STRIP = dict(contacts=[N_MIDDLES[2], N_POWERS[0], N_MIDDLES[3], N_POWERS[1]], gates=list(N_FEEDBACK))

# pins on li1 columns: A beside the pfet's first contact, where no nfet is drawn,
# and Y over the feedback strip, where no pfet is drawn
A_COLUMN = t.column(0)
Y_COLUMN = t.column(8)
# the input gates are contacted on the pfet's VPWR column, between the first two
A_CONTACT = P_POWER

# poly contacts sit in one row between the strips, inside the template's npc band;
# 0.19 from the nfet diffusion and 0.235 from the pfet diffusion leave only this row
CONTACT_ROW = (t.NPC_BOTTOM + t.NPC_TOP) / 2
# the input gates are joined by a bar under the row, the feedback gates by a bar over it
LOW_BAR = (1.20, 1.35)
HIGH_BAR = (1.60, 1.765)
# li1 joining the nfet and pfet output contacts runs along the row
OUTPUT_BAND = (1.40, 1.57)

NMID_TRACK = t.met1_track(1)
A_TRACK = t.met1_track(2)
Y_TRACK = t.met1_track(5)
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
    for kind, size, side, spec in (("pfet", PFET_WIDTH, "main", PFET_STRIP),
                                   ("nfet", NFET_WIDTH, "left", LEFT_STRIP),
                                   ("nfet", NFET_WIDTH, "right", RIGHT_STRIP)):
        leaf = devices.chain(kind, size, spec["contacts"], spec["gates"], f"schmittinv_1_{kind}_{side}")
        design.place(leaf.template.generate(name=f"M{kind}_{side}"), place, [0, 0])
        strips[kind, side] = leaf
    n_bottom, n_top = strips["nfet", "left"].template.pins()["C0"].xy[:, 1] * t.UNIT
    p_bottom, p_top = strips["pfet", "main"].template.pins()["C0"].xy[:, 1] * t.UNIT
    n_gate_top = t.NFET_GATE_TOP + devices.POLY_ENDCAP - 0.01
    p_gate_bottom = t.PFET_GATE_BOTTOM - devices.POLY_ENDCAP + 0.01

    # supply contacts to the rails; the pfet's first VGND contact is joined to its
    # second on met1, because li1 down its own column would pass too close to the
    # feedback gate's contact beside it
    draw.li1(N_GROUND, 0, n_top)
    draw.li1(P_GROUNDS[1], 0, p_top)
    draw.li1(P_POWER, p_bottom, t.ROW_HEIGHT)
    for x in N_POWERS:
        draw.li1(x, n_bottom, t.ROW_HEIGHT)

    # input gates shared by both strips, joined under the contact row
    for x in INPUTS:
        draw.stem(x, n_gate_top, p_gate_bottom)
    draw.rect("poly", INPUTS[0] - STEM_HALF, LOW_BAR[0], INPUTS[-1] + STEM_HALF, LOW_BAR[1])
    draw.poly_contact(A_CONTACT, CONTACT_ROW, wide_poly=True, wide_li=False)

    # feedback gate at the pfet's left end, contacted below it
    draw.stem(P_FEEDBACK[0], CONTACT_ROW, p_gate_bottom)
    draw.poly_contact(P_FEEDBACK[0], CONTACT_ROW, wide_poly=False, wide_li=False)

    # the other feedback gates meet over the contact row and are contacted under the Y pin
    for x in P_FEEDBACK[1:]:
        draw.stem(x, HIGH_BAR[0], p_gate_bottom)
    for x in N_FEEDBACK:
        draw.stem(x, n_gate_top, HIGH_BAR[1])
    draw.rect("poly", P_FEEDBACK[1] - STEM_HALF, HIGH_BAR[0], N_FEEDBACK[-1] + STEM_HALF, HIGH_BAR[1])
    draw.poly_contact(Y_COLUMN, CONTACT_ROW, wide_poly=True, wide_li=False)

    # output contacts of both strips joined along the contact row
    for x in N_OUTPUTS:
        draw.li1(x, n_top - 0.01, OUTPUT_BAND[1])
    draw.li1(P_OUTPUT, OUTPUT_BAND[0], p_bottom + 0.01)
    draw.rect("li1", N_OUTPUTS[0] - HALF, OUTPUT_BAND[0], N_OUTPUTS[1] + HALF, OUTPUT_BAND[1])

    # internal met1 lines
    for y, xs in ((NMID_TRACK, N_MIDDLES), (PMID_TRACK, P_MIDDLES), (GROUND_TRACK, P_GROUNDS), (Y_TRACK, (P_OUTPUT, Y_COLUMN))):
        draw.met1_line(y, list(xs), width=LINE_WIDTH)

    # the left feedback gate reaches the Y line, the input contact the A pin
    feedback = P_FEEDBACK[0]
    draw.mcon(feedback, CONTACT_ROW)
    draw.rect("met1", feedback - HALF - 0.03, CONTACT_ROW - HALF - 0.06, feedback + HALF + 0.03, Y_TRACK + LINE_WIDTH / 2)
    draw.rect("met1", feedback - HALF - 0.03, Y_TRACK - LINE_WIDTH / 2, P_OUTPUT, Y_TRACK + LINE_WIDTH / 2)
    draw.mcon(A_CONTACT, CONTACT_ROW)
    draw.rect("met1", A_CONTACT - HALF - 0.03, A_TRACK - LINE_WIDTH / 2, A_CONTACT + HALF + 0.03, CONTACT_ROW + HALF + 0.06)
    draw.met1_line(A_TRACK, [A_COLUMN], width=LINE_WIDTH)
    draw.rect("met1", A_COLUMN, A_TRACK - LINE_WIDTH / 2, A_CONTACT, A_TRACK + LINE_WIDTH / 2)

    # signal pins; Y rises from its poly contact
    draw.li1(Y_COLUMN, CONTACT_ROW - HALF - 0.08, t.met1_track(4))
    signal_pin(design, route, "A", A_COLUMN, 1, 2)
    signal_pin(design, route, "Y", Y_COLUMN, 4, 7)
    return design
