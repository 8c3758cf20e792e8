# gds layer and datatype of the sky130 layers the cells draw on

LAYERS = {
    "nwell": (64, 20),
    "nwell.label": (64, 5),
    "nwell.pin": (64, 16),
    "pwell.label": (64, 59),
    "pwell.pin": (122, 16),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "areaid.standardc": (81, 4),
    "boundary": (235, 4),
}

# routing layers as the technology LEF names them, with their cut layer below
ROUTING = ["li1", "met1", "met2"]
CUTS = {"mcon": ("li1", "met1"), "via": ("met1", "met2")}


def gds(name):
    return LAYERS[name]
