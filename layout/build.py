"""Build the GDS and LEF of every cell: python -m layout.build [CELL ...]."""

import argparse
import importlib
import pathlib
import sys

from layout import devices
from layout.export import write_gds
from layout.lef import write_lef

FAMILIES = {
    "sky130_dc_sc_lv__inv_1": "cells.inv.layout",
    "sky130_dc_sc_lv__dlxtp_1": "cells.dlxtp.layout",
    "sky130_dc_sc_lv__dfxtp_1": "cells.dfxtp.layout",
    "sky130_dc_sc_lv__schmittinv_1": "cells.schmittinv.layout",
    "sky130_dc_sc_lv__tapvpwrvgnd_1": "cells.tap.layout",
}
TAPS = {"sky130_dc_sc_lv__tapvpwrvgnd_1"}
COMMAND = "make cells (python -m layout.build)"


def build(cell, out):
    module = importlib.import_module(FAMILIES[cell])
    design = module.generate()
    gds = out / "gds" / f"{cell}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    write_gds(design, devices.cells(), gds)

    lef = out / "lef" / f"{cell}.lef"
    lef.parent.mkdir(parents=True, exist_ok=True)
    tap = cell in TAPS
    write_lef(gds, cell, lef, module.PINS, cell_class="CORE WELLTAP" if tap else "CORE", command=COMMAND, wells=not tap)
    return gds, lef


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=sorted(FAMILIES))
    parser.add_argument("--out", default="build", type=pathlib.Path)
    args = parser.parse_args(argv)
    for cell in args.cells:
        if cell not in FAMILIES:
            print(f"unknown cell {cell}", file=sys.stderr)
            return 2
        gds, lef = build(cell, args.out)
        print(f"{cell}: {gds} {lef}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
