"""Layout generator of sky130_dc_sc_lv__dfxtp_1."""

from laygo2.object.database import Design

from layout import devices, row
from layout import template as t
from layout.draw import HALF, STEM_HALF, Drawing, signal_pin

NAME = "sky130_dc_sc_lv__dfxtp_1"
SITES = 18
NFET_WIDTH = 0.42
PFET_WIDTH = 0.67
PINS = {"CLK": "INPUT", "D": "INPUT", "Q": "OUTPUT"}

# gate and contact positions, shared by the nfet and pfet strips
# left strip: the X1B inverter and the ckp inverter
X1B = 0.28
X1B_IN = 0.495
RAIL_LEFT = 0.765
CKP_IN = 1.04
CKP = 1.255
# main strip: input inverter, master, slave and the X2B inverter
DB = 2.02
D_IN = 2.235
RAIL_MASTER = 2.45
MASTER_CLOCK = 2.665
MASTER_DATA = 3.135
X1 = 3.35
MASTER_KEEP_DATA = 3.565
MASTER_KEEP_CLOCK = 4.065
RAIL_MIDDLE = 4.315
SLAVE_CLOCK = 4.565
SLAVE_DATA = 5.085
X2 = 5.30
SLAVE_KEEP_DATA = 5.515
SLAVE_KEEP_CLOCK = 5.935
RAIL_SLAVE = 6.15
X2B_IN = 6.365
X2B = 6.58
# right strip: output inverter and the ckn inverter
Q_OUT = 7.10
OUTPUT_IN = 7.315
RAIL_RIGHT = 7.53
CLK_IN = 7.745
CKN = 7.96

LEFT_STRIP = dict(contacts=[X1B, RAIL_LEFT, CKP], gates=[X1B_IN, CKP_IN])
MAIN_STRIP = dict(contacts=[DB, RAIL_MASTER, X1, RAIL_MIDDLE, X2, RAIL_SLAVE, X2B],
                  gates=[D_IN, MASTER_CLOCK, MASTER_DATA, MASTER_KEEP_DATA, MASTER_KEEP_CLOCK,
                         SLAVE_CLOCK, SLAVE_DATA, SLAVE_KEEP_DATA, SLAVE_KEEP_CLOCK, X2B_IN])
RIGHT_STRIP = dict(contacts=[Q_OUT, RAIL_RIGHT, CKN], gates=[OUTPUT_IN, CLK_IN])
RAILS = (RAIL_LEFT, RAIL_MASTER, RAIL_MIDDLE, RAIL_SLAVE, RAIL_RIGHT)
SIGNALS = (X1B, CKP, DB, X1, X2, X2B, Q_OUT, CKN)

# pins on li1 columns; the Q contact sits 0.14 right of its column, inside the pin's li1
D_COLUMN = t.column(3)
Q_COLUMN = t.column(14)
CLK_COLUMN = t.column(17)

# poly contact rows between the strips
# rows B keep 0.235 from the pfet diffusion, the implant rule Magic derives for a poly contact
ROW_A = 1.085
ROW_A_LOW = 1.065
ROW_M = 1.52
ROW_B = 1.97
ROW_B_LOW = 1.95
# npc comes as near the gates as npc.4 lets it, 0.09 from the nfet and pfet diffusion,
# so that it reaches 0.1 below the licon of row A_LOW (licon.15)
NPC = (0.88, 2.20)

# plain poly bars that pass under li1 columns, clear of a row M pad above or below them
LOW_BAR = (0.93, 1.08)
HIGH_BAR = (1.90, 2.05)
# poly from a data gate to the column of the net that drives it
CHANNEL = (ROW_M - 0.075, ROW_M + 0.075)

# internal met1 lines: the clock phases two tracks apart, X1 and X2 between them,
# and X1 again on track 7 to the slave's data gate
X1B_TRACK = t.met1_track(1)
CKN_TRACK = t.met1_track(3)
STORE_TRACK = t.met1_track(4)
CKP_TRACK = t.met1_track(5)
X1_TRACK = t.met1_track(7)
LINE_WIDTH = 0.14

# data contacts sit 0.125 off the gate, away from the storage column beside it
OFFSET = 0.125


def generate():
    design = Design(name=NAME, libname=devices.LIBRARY)
    place = t.placement_grid()
    route = t.routing_grid(devices.mcon().template)
    draw = Drawing(design)

    width = row.outline(design, SITES)
    row.logic_implants(design, SITES, npc=False)
    row.rect(design, "npc", 0, NPC[0], width, NPC[1])
    row.rails(design, SITES)

    strips = {}
    for kind, size in (("nfet", NFET_WIDTH), ("pfet", PFET_WIDTH)):
        for side, spec in (("left", LEFT_STRIP), ("main", MAIN_STRIP), ("right", RIGHT_STRIP)):
            leaf = devices.chain(kind, size, spec["contacts"], spec["gates"], f"dfxtp_1_{kind}_{side}")
            design.place(leaf.template.generate(name=f"M{kind}_{side}"), place, [0, 0])
            strips[kind, side] = leaf
    n_bottom, n_top = strips["nfet", "left"].template.pins()["C0"].xy[:, 1] * t.UNIT
    p_bottom, p_top = strips["pfet", "left"].template.pins()["C0"].xy[:, 1] * t.UNIT
    n_gate_top = t.NFET_GATE_BOTTOM + NFET_WIDTH + devices.POLY_ENDCAP - 0.01
    p_gate_bottom = t.PFET_GATE_TOP - PFET_WIDTH - devices.POLY_ENDCAP + 0.01

    def lower(x, y):
        draw.stem(x, n_gate_top, y)

    def upper(x, y):
        draw.stem(x, y, p_gate_bottom)

    # supply contacts to the rails, signal contacts joined across by li1
    for x in RAILS:
        draw.li1(x, 0, n_top)
        draw.li1(x, p_bottom, t.ROW_HEIGHT)
    for x in SIGNALS:
        draw.li1(x, n_bottom, p_top)

    # gates shared by both strips
    for x in (CKP_IN, X1B_IN, MASTER_DATA, MASTER_KEEP_DATA, SLAVE_DATA, SLAVE_KEEP_DATA, OUTPUT_IN):
        draw.stem(x, n_gate_top, p_gate_bottom)

    # X1B and ckp inverter inputs, contacted toward the rail
    x1b_in = X1B_IN + OFFSET
    draw.poly_contact(x1b_in, ROW_B_LOW, wide_poly=False, wide_li=False)
    draw.li1(x1b_in, STORE_TRACK - HALF, ROW_B_LOW + HALF + 0.08)
    ckp_in = CKP_IN - OFFSET
    draw.poly_contact(ckp_in, ROW_A, wide_poly=False, wide_li=False)
    draw.li1(ckp_in, ROW_A - HALF - 0.08, CKN_TRACK + HALF)

    # both halves of the input gate reach the D pin by bars under the db column
    for y, (bottom, top) in ((ROW_A, LOW_BAR), (ROW_B, HIGH_BAR)):
        draw.poly_contact(D_COLUMN, y, wide_poly=False, wide_li=False)
        draw.rect("poly", D_COLUMN, bottom, D_IN + STEM_HALF, top)
    lower(D_IN, LOW_BAR[1])
    upper(D_IN, HIGH_BAR[0])

    # db reaches the master data gate along the channel; its contact sits right of the
    # column, over the split input gate, to clear the pin contacts
    db = DB + 0.15
    draw.poly_contact(db, ROW_M, wide_poly=False, wide_li=False)
    draw.rect("poly", db, CHANNEL[0], MASTER_DATA, CHANNEL[1])

    # master clock: nfet on ckn, pfet on ckp
    master = MASTER_CLOCK + 0.02
    draw.poly_contact(master, ROW_A, wide_poly=True, wide_li=False)
    lower(MASTER_CLOCK, ROW_A)
    draw.li1(master, ROW_A - HALF - 0.08, CKN_TRACK + HALF)
    draw.poly_contact(master, ROW_B, wide_poly=True, wide_li=True)
    upper(MASTER_CLOCK, ROW_B)
    draw.rect("li1", master - HALF - 0.08, ROW_B - HALF, master + HALF + 0.08, CKP_TRACK + HALF)

    # master keeper data on X1B, slave data on X1
    keep = MASTER_KEEP_DATA + OFFSET
    draw.poly_contact(keep, ROW_M, wide_poly=True, wide_li=False)
    draw.li1(keep, X1B_TRACK - HALF, ROW_M + HALF + 0.08)
    slave = SLAVE_DATA - OFFSET
    draw.poly_contact(slave, ROW_M, wide_poly=True, wide_li=False)
    draw.li1(slave, ROW_M - HALF - 0.08, X1_TRACK + HALF)

    # master keeper and slave clocks share the middle rail: nfets on ckp, pfets on ckn
    left = MASTER_KEEP_CLOCK - STEM_HALF
    right = SLAVE_CLOCK + STEM_HALF
    middle_a = RAIL_MIDDLE - 0.16
    middle_b = RAIL_MIDDLE + 0.18
    draw.rect("poly", left, ROW_A - 0.135, right, ROW_A + 0.135)
    draw.poly_contact(middle_a, ROW_A, wide_poly=True, wide_li=False)
    draw.li1(middle_a, ROW_A - HALF - 0.08, CKP_TRACK + HALF)
    draw.rect("poly", left, ROW_B - 0.135, right, ROW_B + 0.135)
    draw.poly_contact(middle_b, ROW_B_LOW, wide_poly=False, wide_li=False)
    draw.li1(middle_b, CKN_TRACK - HALF, ROW_B_LOW + HALF + 0.08)
    for x in (MASTER_KEEP_CLOCK, SLAVE_CLOCK):
        lower(x, ROW_A)
        upper(x, ROW_B)

    # slave keeper clock: nfet on ckn, pfet on ckp
    draw.poly_contact(SLAVE_KEEP_CLOCK, ROW_A_LOW, wide_poly=False, wide_li=True)
    lower(SLAVE_KEEP_CLOCK, ROW_A_LOW)
    draw.li1(SLAVE_KEEP_CLOCK, ROW_A_LOW - HALF, CKN_TRACK + HALF)
    draw.poly_contact(SLAVE_KEEP_CLOCK, ROW_B, wide_poly=False, wide_li=True)
    upper(SLAVE_KEEP_CLOCK, ROW_B)
    draw.rect("li1", SLAVE_KEEP_CLOCK - HALF - 0.08, ROW_B - HALF, SLAVE_KEEP_CLOCK + HALF + 0.08, CKP_TRACK + HALF)

    # X2B reaches the slave keeper data gate along the channel
    draw.poly_contact(X2B, ROW_M, wide_poly=False, wide_li=False)
    draw.rect("poly", SLAVE_KEEP_DATA, CHANNEL[0], X2B, CHANNEL[1])

    # both halves of the X2B inverter gate join the output inverter gate by bars under X2B and Q
    for bottom, top in (LOW_BAR, HIGH_BAR):
        draw.rect("poly", X2B_IN - STEM_HALF, bottom, OUTPUT_IN + STEM_HALF, top)
    lower(X2B_IN, LOW_BAR[1])
    upper(X2B_IN, HIGH_BAR[0])
    output = OUTPUT_IN + OFFSET
    draw.poly_contact(output, ROW_M, wide_poly=False, wide_li=False)
    draw.li1(output, ROW_M - HALF - 0.08, STORE_TRACK + HALF)

    # both halves of the ckn inverter gate reach the CLK pin by bars under the ckn column
    for y, (bottom, top) in ((ROW_A, LOW_BAR), (ROW_B, HIGH_BAR)):
        draw.poly_contact(CLK_COLUMN, y, wide_poly=False, wide_li=False)
        draw.rect("poly", CLK_IN - STEM_HALF, bottom, CLK_COLUMN, top)
    lower(CLK_IN, LOW_BAR[1])
    upper(CLK_IN, HIGH_BAR[0])

    # internal met1 lines
    for y, xs in ((X1B_TRACK, [X1B, keep]),
                  (CKN_TRACK, [ckp_in, master, middle_b, SLAVE_KEEP_CLOCK, CKN]),
                  (CKP_TRACK, [CKP, master, middle_a, SLAVE_KEEP_CLOCK]),
                  (STORE_TRACK, [x1b_in, X1]),
                  (STORE_TRACK, [X2, output]),
                  (X1_TRACK, [X1, slave])):
        draw.met1_line(y, xs, width=LINE_WIDTH)

    # signal pins, each over every signal track
    for name, column in (("D", D_COLUMN), ("Q", Q_COLUMN), ("CLK", CLK_COLUMN)):
        signal_pin(design, route, name, column)
    return design
