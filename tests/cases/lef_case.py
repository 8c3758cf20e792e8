import sys

import gdstk

CELL = "lef_case"

# two devices share poly (input A) and one drain each (output Y); the upper one is
# in a referenced subcell, so each antenna figure needs the flattened cell
GATE_AREA = 2 * 0.15 * 0.42
DIFF_AREA = 2 * 0.325 * 0.42

LAYERS = {
    "boundary": (235, 4),
    "nwell": (64, 20),
    "nwell.label": (64, 5),
    "pwell.label": (64, 59),
    "pwell.pin": (122, 16),
    "diff": (65, 20),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
}


def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def label(cell, layer, text, x, y):
    number, texttype = LAYERS[layer]
    cell.add(gdstk.Label(text, (x, y), layer=number, texttype=texttype))


def write_case(path, width=0.96, height=3.33, origin=(0.0, 0.0), boundary=True, drop=(), slant=False):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    device = library.new_cell(CELL + "_device")
    rect(device, "diff", 0.0, 0.0, 0.65, 0.42)
    rect(device, "poly", 0.175, -0.2, 0.325, 0.62)
    rect(device, "licon1", 0.40, 0.12, 0.57, 0.29)

    top = library.new_cell(CELL)
    top.add(gdstk.Reference(device, (0.05, 2.0)))
    if boundary:
        x, y = origin
        rect(top, "boundary", x, y, x + width, y + height)

    # rails and wells
    rect(top, "met1", 0.0, -0.24, 0.96, 0.24)
    rect(top, "met1", 0.0, 3.09, 0.96, 3.57)
    rect(top, "li1", 0.0, -0.085, 0.96, 0.085)
    rect(top, "mcon", 0.395, -0.085, 0.565, 0.085)
    rect(top, "nwell", -0.19, 1.66, 1.15, 3.52)
    rect(top, "pwell.pin", 0.10, 0.10, 0.86, 1.20)

    # lower device, its gate 0.15 by 0.42 and its right drain 0.325 by 0.42
    rect(top, "diff", 0.05, 0.50, 0.70, 0.92)
    rect(top, "poly", 0.225, 0.30, 0.375, 1.85)
    rect(top, "poly", 0.20, 1.10, 0.40, 1.40)
    rect(top, "licon1", 0.215, 1.16, 0.385, 1.33)
    rect(top, "licon1", 0.45, 0.60, 0.62, 0.77)

    # pins A and Y, and one li1 and one met1 shape of no pin
    rect(top, "li1", 0.20, 1.10, 0.40, 2.00)
    rect(top, "li1", 0.44, 0.55, 0.63, 2.30)
    rect(top, "li1", 0.44, 2.30, 0.90, 2.47)
    rect(top, "li1", 0.75, 0.40, 0.92, 1.20)
    rect(top, "met1", 0.70, 1.50, 0.90, 1.80)
    if slant:
        top.add(gdstk.Polygon([(0.70, 2.60), (0.90, 2.60), (0.90, 2.80)], layer=67, datatype=20))

    labels = [
        ("met1.label", "VGND", 0.48, 0.0),
        ("met1.label", "VPWR", 0.48, 3.33),
        ("nwell.label", "VPB", 0.48, 3.0),
        ("pwell.label", "VNB", 0.48, 0.30),
        ("li1.label", "A", 0.30, 1.80),
        ("li1.pin", "Y", 0.53, 1.50),
    ]
    for layer, text, x, y in labels:
        if text not in drop:
            label(top, layer, text, x, y)
    library.write_gds(path)


if __name__ == "__main__":
    write_case(sys.argv[1])
