"""Characterisation of the library: python -m characterise [--jobs N] [CELL ...]."""

import argparse
import multiprocessing
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from characterise import balance, decks, grid, ngspice, tables
from characterise.cells import CELLS, when
from characterise.model import Arc, Cell, Corner, Leakage, Pin

CORNERS = [Corner("tt_025C_0v50", "tt", 0.5, 25.0), Corner("ss_025C_0v50", "ss", 0.5, 25.0)]
CAPACITANCE_SLEW_NS = 10.0
VERILOG_POINT = (2, 2)
BUILD = Path("build")
COMMAND = "make liberty (python -m characterise)"

_folder = None


def _start_worker(queue, root):
    global _folder
    _folder = Path(root) / f"worker{queue.get()}"


def _job(job):
    kind, cell, corner, arc_index = job
    spec = CELLS[cell]
    netlist = BUILD / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist}: no extracted netlist; run signoff extract first")
    if kind == "arc":
        arc = spec.arcs[arc_index]
        deck, expected = decks.arc_deck(spec, arc, corner, netlist, grid.slews(), grid.loads())
        name = f"{cell}.{corner.name}.arc{arc_index}"
    else:
        deck, expected = decks.pin_deck(spec, corner, netlist, CAPACITANCE_SLEW_NS, grid.loads()[0])
        name = f"{cell}.{corner.name}.pins"
    values, seconds = ngspice.run(deck, _folder, name, expected)
    transients = len(re.findall(r"^tran ", deck, re.M))
    return job, values, seconds, transients


def _arc(spec, arc_spec, corner, values):
    slews, loads = grid.slews(), grid.loads()
    rises = {"r": arc_spec.sense == "positive_unate", "f": arc_spec.sense == "negative_unate"}
    built = {}
    for edge in "rf":
        per_state = []
        for s in range(len(arc_spec.sides)):
            rows = []
            for i, slew in enumerate(slews):
                row = []
                for j, load in enumerate(loads):
                    stop, _ = decks.timing_window(spec, corner.process, slew, load)
                    row.append(tables.point(values, f"s{s}_{edge}_{i}_{j}", corner.vdd, rises[edge], load, decks.START_NS, stop))
                rows.append(row)
            per_state.append(rows)
        rows = [[per_state[tables.slowest(per_state, i, j)][i][j] for j in range(len(loads))] for i in range(len(slews))]
        built["rise" if rises[edge] else "fall"] = rows
    return Arc(
        related_pin=arc_spec.related_pin,
        sense=arc_spec.sense,
        when=arc_spec.when,
        cell_rise=tables.table(slews, loads, built["rise"], "delay"),
        cell_fall=tables.table(slews, loads, built["fall"], "delay"),
        rise_transition=tables.table(slews, loads, built["rise"], "transition"),
        fall_transition=tables.table(slews, loads, built["fall"], "transition"),
        rise_energy=tables.table(slews, loads, built["rise"], "energy"),
        fall_energy=tables.table(slews, loads, built["fall"], "energy"),
    )


def area(cell):
    text = Path("lef", f"{cell}.lef").read_text()
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not match:
        raise ValueError(f"lef/{cell}.lef has no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def assemble(cell, corner, results):
    spec = CELLS[cell]
    pins_values = results[("pins", cell, corner.name, None)]
    pins = []
    for pin in spec.inputs:
        rise = -pins_values[f"cap_{pin}_r"] / corner.vdd * 1e12
        fall = pins_values[f"cap_{pin}_f"] / corner.vdd * 1e12
        if rise <= 0 or fall <= 0:
            raise ValueError(f"{cell} {pin}: pin capacitance {rise:.4g} or {fall:.4g} pF is not positive")
        pins.append(Pin(pin, "input", rise_capacitance=rise, fall_capacitance=fall, max_transition=grid.slews()[-1]))
    for out, function in spec.outputs.items():
        arcs = [_arc(spec, arc, corner, results[("arc", cell, corner.name, k)])
                for k, arc in enumerate(spec.arcs) if arc.pin == out]
        pins.append(Pin(out, "output", function=function, max_capacitance=grid.loads()[-1],
                        max_transition=max(max(max(row) for row in arc.rise_transition.values + arc.fall_transition.values) for arc in arcs),
                        arcs=arcs))
    leakage = []
    for k, state in enumerate(spec.states()):
        power = pins_values[f"leak_{k}"] * 1e9
        if power <= 0:
            raise ValueError(f"{cell} state {when(state)}: leakage {power:.4g} nW is not positive")
        leakage.append(Leakage(when(state), power))
    return Cell(cell, area(cell), pins, leakage, footprint=spec.footprint)


def schedule(seconds, workers):
    """Longest job first onto the least loaded worker; returns the busiest worker's total."""
    loads = [0.0] * workers
    for value in sorted(seconds, reverse=True):
        loads[loads.index(min(loads))] += value
    return max(loads)


def characterise(cells, jobs_count):
    jobs = []
    for cell in cells:
        for corner in CORNERS:
            jobs.append(("pins", cell, corner, None))
            jobs += [("arc", cell, corner, k) for k in range(len(CELLS[cell].arcs))]
    root = BUILD / "characterise"
    queue = multiprocessing.Queue()
    for k in range(jobs_count):
        queue.put(k)
    results, cpu, transients = {}, [], 0
    start = time.monotonic()
    with ProcessPoolExecutor(jobs_count, initializer=_start_worker, initargs=(queue, root)) as pool:
        for (kind, cell, corner, arc), values, seconds, count in pool.map(_job, jobs):
            results[(kind, cell, corner.name, arc)] = values
            cpu.append(seconds)
            transients += count
            table = kind if arc is None else f"{kind}{arc}"
            print(f"characterise: {cell} {corner.name} {table}: {count} transients, {seconds:.1f} CPU s")
    wall = time.monotonic() - start
    library = {corner.name: [assemble(cell, corner, results) for cell in cells] for corner in CORNERS}
    print(f"characterise: {len(jobs)} model loads, {transients} transients, {sum(cpu):.1f} CPU s, "
          f"{wall:.1f} s on {jobs_count} workers; projected {schedule(cpu, 2):.1f} s on two cores")
    return library


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=sorted(CELLS))
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--out", type=Path, default=BUILD)
    args = parser.parse_args(argv)
    unknown = [cell for cell in args.cells if cell not in CELLS]
    if unknown:
        print(f"characterise: unknown cell {' '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        library = characterise(args.cells, args.jobs)
    except (ngspice.SimulationError, ValueError, FileNotFoundError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    from characterise import liberty, verilog

    problems = [line for corner in CORNERS for line in balance.findings(library[corner.name], corner.name)]
    for line in problems:
        print(f"characterise: {line}", file=sys.stderr)
    for corner in CORNERS:
        path = args.out / "lib" / f"sky130_dc_sc_lv__{corner.name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        liberty.write_library(corner, library[corner.name], path, COMMAND)

    # specify delays come from the typical Liberty at one stated point
    typical = args.out / "lib" / f"sky130_dc_sc_lv__{CORNERS[0].name}.lib"
    for cell in args.cells:
        path = args.out / "verilog" / f"{cell}.v"
        path.parent.mkdir(parents=True, exist_ok=True)
        verilog.write_verilog(cell, typical, VERILOG_POINT, path, COMMAND, CELLS[cell].ports)
    return 1 if problems else 0
