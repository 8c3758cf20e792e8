from characterise.model import Arc, Cell, Corner, Leakage, Pin, Table

CORNER = Corner("xx_031C_0v47", "xx", 0.47, 31)
SLEWS = [0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.2]
LOADS = [0.0004, 0.0009, 0.002, 0.0045, 0.01, 0.022, 0.05]

# every entry differs from its transpose, and every table from the others
BASES = {
    "cell_rise": 0.1,
    "cell_fall": 0.2,
    "rise_transition": 0.3,
    "fall_transition": 0.4,
    "rise_energy": 0.5,
    "fall_energy": 0.6,
}


def entry(name, i, j):
    return BASES[name] + 0.001 * (1 + i + 10 * j)


def table(name):
    return Table(list(SLEWS), list(LOADS), [[entry(name, i, j) for j in range(len(LOADS))] for i in range(len(SLEWS))])


def arc(related="A", sense="negative_unate", **fields):
    return Arc(related, sense, **{name: table(name) for name in BASES}, **fields)


def inverter(name="sky130_dc_sc_lv__inv_1"):
    pins = [
        Pin("Y", "output", "(!A)", max_capacitance=0.05, max_transition=1.2, arcs=[arc()]),
        Pin("A", "input", rise_capacitance=0.0011, fall_capacitance=0.0015, max_transition=1.2),
    ]
    leakage = [Leakage("A", 0.012), Leakage("!A", 0.034)]
    return Cell(name, 1.5984, pins, leakage, footprint="sky130_dc_sc_lv__inv")


def tap():
    return Cell("sky130_dc_sc_lv__tapvpwrvgnd_1", 0.48 * 3.33, [])
