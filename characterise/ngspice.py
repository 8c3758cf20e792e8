"""ngspice in batch mode, one thread, with results read back from tagged lines."""

import math
import os
import re
import subprocess
from pathlib import Path

from characterise.model import Corner

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# every figure a deck reports is echoed on a line of its own as: result NAME VALUE
TAG = "result"
LINE = re.compile(rf"^{TAG} (\S+) (\S+)\s*$")


class SimulationError(Exception):
    pass


def header(corner: Corner, netlists):
    lines = [
        f".lib {MODELS} {corner.process}",
        f".temp {corner.temperature:g}",
        ".option gmin=1e-12",
        f".param vdd={corner.vdd:g}",
    ]
    lines += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    return "\n".join(lines) + "\n"


def parse(text, expected):
    """Read 'result NAME VALUE' lines; every expected name must appear once with a finite number."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in values:
            raise SimulationError(f"result {name} is reported twice")
        try:
            number = float(value)
        except ValueError:
            raise SimulationError(f"result {name} is not a number: {value}") from None
        if not math.isfinite(number):
            raise SimulationError(f"result {name} is not finite: {value}")
        values[name] = number
    missing = [name for name in expected if name not in values]
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise SimulationError(f"no result for {shown}")
    return values


def run(deck, folder, name, expected):
    """Run one deck in folder; returns (values, cpu seconds)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                   env={**os.environ, "OMP_NUM_THREADS": "1"})
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited with {process.returncode} on {path}; see {log}")
    for line in text.splitlines():
        if line.startswith("Error") or "simulation(s) aborted" in line:
            raise SimulationError(f"ngspice reported '{line.strip()}' on {path}; see {log}")
    try:
        return parse(text, expected), seconds
    except SimulationError as error:
        raise SimulationError(f"{error} in {log}") from None
