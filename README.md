# sky130_dc_sc_lv and datumcheck

This project makes two things.

- **sky130_dc_sc_lv** is a standard-cell library for SKY130 that works at a 0.5 V supply.
  Every cell is drawn on one row template of 3.33 um height with the site `unitlv`
  (0.48 by 3.33). nMOS devices are `sky130_fd_pr__nfet_01v8_lvt` and pMOS devices
  `sky130_fd_pr__pfet_01v8`. Wells are tied only by the tap cell.
- **datumcheck** is a Python QA kit that checks any cell library for abutment, pin access,
  grid, wells and taps, and LEF against GDS. Its first part is built: the grid and lef
  checks. The abutment, wells and taps, and pin access checks follow. It runs on this
  library, on the kit's sky130_fd_sc_hd and on the sky130hs platform.

The row template, device policy and cells are described in the library manual, the
platform and the routed block in the routed block manual, datumcheck in the datumcheck
manual, and the reviews and the runs that answer them in the design review record.

## Commands

| Command | What it does |
| --- | --- |
| `make library` | builds the cells (GDS in build/, LEF), signs them off and prints the open items |
| `make test` | what CI runs: unit tests, the cells, characterisation and its checks against second simulations, the routed block, the whole sign-off run, the block's antenna check and timing, and the open items |
| `make liberty` | extracts the cells with `signoff extract` and characterises them into build/lib and build/verilog |
| `make views-update` | copies freshly built LEF, Liberty and Verilog over the committed views |
| `make platform` | writes the OpenROAD-flow-scripts platform sky130dclv into build/platform/sky130dclv |
| `make block` | runs the flow on the routed block, with as many threads as `nproc` gives (`BLOCK_THREADS=N` to change), to build/block/6_final.odb and 6_final.gds |
| `make antenna` | runs check_antennas on the routed block and fails on any violation |
| `make timing` | prints the block's setup and hold slack at tt and ss from OpenSTA with the routed parasitics |
| `make pin-access` | rewrites tests/cases/pin_access_central_block.csv, the access points that the router chose for each pin |
| `make qa` | runs datumcheck on the three libraries of qa/ and writes a summary of each to reports/ |
| `make venv` | makes the Python virtual environment in .venv |

`.ci/run` installs what is missing, makes the virtual environment and calls `make test`.

## datumcheck

datumcheck reads a library description and writes its report (report.json and a KLayout
marker database) to the folder given. `make venv` installs the command in .venv/bin. The
project's description reads the GDS that `make cells` writes and the technology LEF that
`make platform` writes (which makes the cells first):

    make platform
    datumcheck qa/sky130_dc_sc_lv.toml --report DIR

It exits with 0 when every check ran and found nothing, 1 with findings, and 2 when a check
could not run. `make qa` runs it on sky130_dc_sc_lv, which must exit 0, and on
sky130_fd_sc_hd and sky130hs, whose findings are the kit's and are not required to be
zero. Their findings go to reports/, beside the project's summary, and an exit of 2 on any
library fails the step.

## Tools

The build needs Python 3.11 or later with the packages of pyproject.toml, and the
SKY130A kit under `$PDK_ROOT`. Sign-off needs the machine's `signoff` command, with the
Magic, Netgen, KLayout and ngspice it drives. `signoff run signoff/sky130_dc_sc_lv.toml`
judges DRC, LVS, extraction, LEF, originality, abutment, logic, Liberty, arcs, the
specification table, rebuilt views and the routed block. Its last line decides: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed
in signoff/pending, which CI prints. The project writes no checks of its own for what
`signoff` judges, but for two rules of the kit that its drc does not find in these cells:
npc's enclosure of poly licons (licon.15) and its spacing to gates (npc.4). The unit tests
check both on every cell (library manual, section Row template).

The routed block needs OpenROAD-flow-scripts under `$FLOW_HOME`, with its OpenROAD and
Yosys in `$FLOW_HOME/../tools/install`, and KLayout on the path.

## The platform

`make platform` writes build/platform/sky130dclv from the sky130hs platform of
`$FLOW_HOME` and the library's built LEF and GDS and committed typical Liberty. No file of
sky130hs is committed. A design runs on it with the flow's own Makefile:

    make platform
    make -f $FLOW_HOME/Makefile DESIGN_CONFIG=path/to/config.mk \
        PLATFORM_DIR=$PWD/build/platform/sky130dclv

where the design's config.mk sets `PLATFORM = sky130dclv`. The library has no buffer,
tie cell or NAND yet, so a design comes as a structural netlist (`SYNTH_NETLIST_FILES`).
The platform and the block are described in the routed block manual, section Platform.

## Layout generation

Cells are laygo2 0.6.9 designs placed and routed on the template's grids (the site grid of
0.48, li1 columns at x = 0.24 + 0.48 i, met1 tracks at y = 0.185 + 0.37 j). Leaf devices,
contacts and taps are drawn with gdstk. laygo2 falls short at GDS output: its writer
ignores the unit scale, drops instance transforms, leaves referenced cells out and puts
labels on layer 0. The GDS is therefore written by the project's own gdstk exporter
(layout/export.py), and the LEF by the project's writer from that GDS read with klayout.db
(layout/lef.py).

## Folders

| Folder | Contents |
| --- | --- |
| cells/FAMILY/ | CDL schematic and layout generator of each cell family |
| layout/ | row template, grids, leaf devices, GDS exporter, LEF writer |
| characterise/ | ngspice characteriser, Liberty and Verilog writers |
| benches/ | specification benches, the tap cell's stated bench, and benches/cost.py, which prints the CPU seconds of each bench in a sign-off run |
| lef/, lib/, verilog/ | committed LEF, Liberty and Verilog views |
| block/ | the platform writer (block/platform.py) with the project's own platform files (block/sky130dclv/), and the routed block: its netlist writer, constraints, flow configuration and hooks |
| studies/ | sizing studies on schematics, each committed with its output (not run in CI) |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | unit tests; tests/cases holds inputs and records the project writes, tests/fixtures tool output taken verbatim |
| datumcheck/ | the QA kit: readers of the library description, rules, LEF and GDS, the checks and the report writers |
| qa/ | datumcheck's descriptions of the three libraries it runs on |
| reports/ | committed summaries of a `make qa` run, each naming its commit |
| doc/ | library manual, routed block manual, datumcheck manual and design review record |
