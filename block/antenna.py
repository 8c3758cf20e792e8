"""Antenna check of the routed block with OpenROAD: python -m block.antenna."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent / "antenna.tcl"

NET = re.compile(r"Net: (\S+)")
PIN = re.compile(r"  Pin:   (\S+/[^/\s]+) \((\S+)\)")
LAYER = re.compile(r"    Layer: (\S+)")
RATIO = re.compile(r"      (Partial|Cumulative) area ratio: +(-?\d+\.\d\d)")
REQUIRED = re.compile(r"      Required ratio: +(-?\d+\.\d\d) \(([a-z A-Z]+)\) (\(VIOLATED\))?")

# the ratios of a layer in the order of the report: a cut layer has the area
# ratios only, a routing layer the side-area ratios as well
AREA = [("Partial", "Gate area"), ("Cumulative", "Cumulative area")]
SIDE = [("Partial", "Side area"), ("Cumulative", "Cumulative side area")]
ORDERS = [AREA, AREA + SIDE]

LOG_NET = re.compile(r"antenna net (\S+)")
LOG_INPUT = re.compile(r"antenna input (\S+) (\S+) (\S+)")
LOG_RETURNED = re.compile(r"antenna violations (\d+)")
LOG_COUNTS = {"net_violations": re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\."),
              "pin_violations": re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")}
LOG_PROBLEM = re.compile(r"\[(WARNING|ERROR|CRITICAL)|Error")
FINISHED = "antenna done"


class AntennaError(Exception):
    pass


@dataclass
class Violation:
    net: str
    pin: str
    layer: str
    ratio: float
    required: float
    kind: str

    def __str__(self):
        return f"net {self.net} pin {self.pin} {self.layer}: {self.kind} ratio {self.ratio:.2f} against {self.required:.2f}"


@dataclass
class Report:
    pins: dict = field(default_factory=dict)
    violations: list = field(default_factory=list)


@dataclass
class Log:
    pins: dict = field(default_factory=dict)
    net_violations: int = None
    pin_violations: int = None
    returned: int = None
    finished: bool = False
    problems: list = field(default_factory=list)


class Lines:
    def __init__(self, text):
        if not text.strip():
            raise AntennaError("the report is empty")
        if not text.endswith("\n"):
            raise AntennaError("the report stops inside a line")
        self.lines = text[:-1].split("\n")
        self.index = 0

    def peek(self):
        return self.lines[self.index] if self.index < len(self.lines) else None

    def take(self, pattern, what):
        line = self.peek()
        match = pattern.fullmatch(line) if line is not None else None
        if not match:
            found = "the end of the report" if line is None else repr(line)
            raise AntennaError(f"report line {self.index + 1}: expected {what}, found {found}")
        self.index += 1
        return match

    def blank(self, what):
        self.take(re.compile(""), what)


def parse_layer(lines, net, pin, report):
    layer = lines.take(LAYER, "a layer").group(1)
    found = []
    while lines.peek() is not None and RATIO.fullmatch(lines.peek()):
        ratio = lines.take(RATIO, "a ratio")
        required = lines.take(REQUIRED, "a required ratio")
        found.append((ratio.group(1), required.group(2)))
        if required.group(3):
            report.violations.append(Violation(net, pin, layer, float(ratio.group(2)), float(required.group(1)),
                                               required.group(2)))
    if found not in ORDERS:
        raise AntennaError(f"report line {lines.index}: ratios {found} of {pin} on {layer} are not those of a layer")
    lines.blank("the blank line after a layer")


def parse_report(text):
    """Every line of the verbose report of check_antennas, strictly in its order."""
    lines = Lines(text)
    report = Report()
    while lines.peek() is not None:
        net = lines.take(NET, "a net").group(1)
        if net in report.pins:
            raise AntennaError(f"report line {lines.index}: net {net} a second time")
        report.pins[net] = {}
        while lines.peek() is not None and lines.peek().startswith("  Pin:"):
            match = lines.take(PIN, "a pin")
            pin = match.group(1)
            if pin in report.pins[net]:
                raise AntennaError(f"report line {lines.index}: pin {pin} a second time")
            report.pins[net][pin] = match.group(2)
            if lines.peek() is None or not LAYER.fullmatch(lines.peek()):
                raise AntennaError(f"report line {lines.index + 1}: pin {pin} has no routed layer")
            while lines.peek() is not None and LAYER.fullmatch(lines.peek()):
                parse_layer(lines, net, pin, report)
            lines.blank("the blank line after a pin")
    return report


def violation_count(line):
    for kind, pattern in LOG_COUNTS.items():
        if match := pattern.fullmatch(line):
            return kind, int(match.group(1))
    return None


def parse_log(text):
    """The records that block/antenna.tcl prints and the counts of check_antennas."""
    log = Log()
    for line in text.splitlines():
        if log.finished and line.strip():
            log.problems.append(f"output after the run finished: {line}")
        elif match := LOG_NET.fullmatch(line):
            log.pins.setdefault(match.group(1), {})
        elif match := LOG_INPUT.fullmatch(line):
            log.pins.setdefault(match.group(1), {})[match.group(2)] = match.group(3)
        elif match := LOG_RETURNED.fullmatch(line):
            log.returned = int(match.group(1))
        elif found := violation_count(line):
            kind, value = found
            if getattr(log, kind) is not None:
                log.problems.append(f"check_antennas counted its {kind.replace('_', ' ')} twice")
            setattr(log, kind, value)
        elif line == FINISHED:
            log.finished = True
        elif LOG_PROBLEM.match(line) or line.startswith("antenna"):
            log.problems.append(line)
    return log


def judge(report_text, log_text, returncode=0):
    """Faults that leave the check unfinished or unproven; the report's violations come back apart."""
    log = parse_log(log_text)
    faults = list(log.problems)
    if returncode != 0:
        faults.append(f"openroad stopped with exit status {returncode}")
    if not log.finished:
        faults.append("the run did not finish")
    if report_text is None:
        return faults + ["no report"], None
    try:
        report = parse_report(report_text)
    except AntennaError as error:
        return faults + [str(error)], None

    nets = {violation.net for violation in report.violations}
    pins = {(violation.net, violation.pin) for violation in report.violations}
    counted = {"net": (log.net_violations, len(nets)), "pin": (log.pin_violations, len(pins))}
    for kind, (logged, listed) in counted.items():
        if logged is None:
            faults.append(f"check_antennas gave no count of {kind} violations")
        elif logged != listed:
            faults.append(f"check_antennas counted {logged} {kind} violations and the report lists {listed}")
    if log.returned is None:
        faults.append("check_antennas returned no count")
    elif log.returned != len(nets):
        faults.append(f"check_antennas returned {log.returned} and the report lists {len(nets)} nets with violations")

    for net in sorted(set(log.pins) | set(report.pins)):
        if net not in report.pins:
            faults.append(f"net {net} is not in the report")
        elif net not in log.pins:
            faults.append(f"net {net} of the report is not in the block")
        else:
            for pin in sorted(set(log.pins[net]) | set(report.pins[net])):
                block_cell, report_cell = log.pins[net].get(pin), report.pins[net].get(pin)
                if block_cell != report_cell:
                    faults.append(f"net {net} pin {pin}: {block_cell or 'no input'} in the block, "
                                  f"{report_cell or 'not checked'} in the report")
    if not any(report.pins.values()):
        faults.append("the report checks no gate input")
    return faults, report


def run(odb, report_path, log_path, command=("openroad", "-no_init", "-no_splash", "-exit", "-threads", "1")):
    report_path, log_path = Path(report_path), Path(log_path)
    report_path.parent.mkdir(parents=True, exist_ok=True)
    log_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.unlink(missing_ok=True)
    if not Path(odb).is_file():
        raise AntennaError(f"{odb}: no such file")
    environment = dict(os.environ, ANTENNA_ODB=str(odb), ANTENNA_REPORT=str(report_path))
    result = subprocess.run([*command, str(SCRIPT)], env=environment, capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    return result.returncode


def outcome(report_text, log_text, returncode=0):
    """Whether the check passed, and the lines that say so."""
    faults, report = judge(report_text, log_text, returncode)
    lines = [f"antenna: {fault}" for fault in faults]
    if report is None:
        return False, lines + ["antenna: FAIL, the check did not run to a readable report"]
    lines += [f"antenna: violation on {violation}" for violation in report.violations]
    inputs = sum(len(pins) for pins in report.pins.values())
    nets = {violation.net for violation in report.violations}
    pins = {(violation.net, violation.pin) for violation in report.violations}
    passed = not faults and not report.violations
    lines.append(f"antenna: {'PASS' if passed else 'FAIL'}, {len(report.pins)} nets and {inputs} gate inputs checked, "
                 f"violations on {len(nets)} nets and {len(pins)} gate inputs")
    return passed, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--odb", default="build/block/6_final.odb", type=Path)
    parser.add_argument("--report", default="build/block/reports/antenna.rpt", type=Path)
    parser.add_argument("--log", default="build/block/logs/antenna.log", type=Path)
    args = parser.parse_args(argv)
    try:
        returncode = run(args.odb, args.report, args.log)
    except (AntennaError, OSError) as error:
        print(f"antenna: FAIL, {error}")
        return 1
    report_text = args.report.read_text() if args.report.is_file() else None
    passed, lines = outcome(report_text, args.log.read_text(), returncode)
    print("\n".join(lines))
    print(f"antenna: report {args.report}, log {args.log}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
