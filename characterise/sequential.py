"""ngspice decks of a latch: pins and leakage, the enable arc, and constraints by bisection."""

from characterise import bisect, decks, grid, ngspice
from characterise.cells import CellSpec

# constraint tables index the related and the constrained slew by three of the grid's slews
CONSTRAINT_SLEWS = [grid.slews()[k] for k in (0, 3, 6)]
MIDDLE = 1
# setup and hold are bisected with the smallest and the largest load on the output
CONSTRAINT_LOADS_PF = (grid.loads()[0], grid.loads()[-1])

LEAD_NS = 1.0
CONDITION_SLEW_NS = 1.0
PASS_SPANS = 10
FLOOR_SHARE = 0.01
RAIL_SHARE = 0.1
PUSH_OUT = 1.1
LEAKAGE_NS = 1e6
WAVE_POINTS = 5

STATE = ("tgate", "ending", "probe", "part")


def stage_ns(spec: CellSpec, process, load_pf):
    """Settling time of one stage into the load and the cell's own capacitance."""
    return spec.tau_ns_per_ff[process] * (load_pf + decks.SELF_LOAD_PF) * 1000


def _instance(spec: CellSpec):
    return decks._instance(spec, decks._nodes(spec))


def _output(spec: CellSpec):
    return next(iter(spec.outputs)).lower()


def _conditioning(spec: CellSpec, process):
    """Times in ns at which the enable falls after writing the stored value, D then changes, and both have settled."""
    ramp = CONDITION_SLEW_NS / 0.6
    settle = decks.SETTLE_SPANS * stage_ns(spec, process, grid.loads()[0])
    fall = LEAD_NS
    change = fall + ramp + settle
    return fall, change, change + ramp + settle


def _wave_source(node):
    """A source of WAVE_POINTS corners, each time and level a parameter, so that one netlist serves every case."""
    corners = " ".join(f"{{{node}_t{k}}} {{{node}_v{k}}}" for k in range(1, WAVE_POINTS))
    defaults = " ".join([f"{node}_v0=0"] + [f"{node}_t{k}={k}n {node}_v{k}=0" for k in range(1, WAVE_POINTS)])
    return f".param {defaults}", f"v{node} {node} 0 pwl(0 {{{node}_v0}} {corners})"


def _wave(node, points):
    """alterparam lines of one source from (time in ns, level) corners, the first at time 0, padded by holding the last."""
    if len(points) > WAVE_POINTS or points[0][0] != 0:
        raise ValueError(f"{node}: a wave needs 1 to {WAVE_POINTS} corners starting at 0, not {points}")
    padded = list(points)
    while len(padded) < WAVE_POINTS:
        padded.append((padded[-1][0] + 1.0, padded[-1][1]))
    lines = [f"alterparam {node}_v0 = {padded[0][1]:g}"]
    for k, (time, level) in enumerate(padded[1:], start=1):
        lines += [f"alterparam {node}_t{k} = {time:.6g}n", f"alterparam {node}_v{k} = {level:g}"]
    return lines


def pin_deck(spec: CellSpec, corner, netlist, slew_ns, load_pf):
    """Pin capacitance of each input and edge, and leakage in every stored state, of a latch.

    D ramps with the enable low, holding the level D starts from; the enable ramps with D low
    and 0 stored. Each stored value is written while the enable is high, and leakage is read
    at the end of a long transient so that every node reaches its static level.
    Result names: cap_{pin}_{edge} (charge in C), leak_{state} (power in W), leak_{state}_q
    (the output at the end, in V).
    """
    vdd = corner.vdd
    data, enable = spec.latch.data, spec.latch.enable
    output = next(iter(spec.outputs))
    fall, change, start = _conditioning(spec, corner.process)
    closed = fall + CONDITION_SLEW_NS / 0.6
    lines = [f"* {spec.name} {corner.name} pin capacitance and leakage", ngspice.header(corner, [netlist])]

    # trapezoidal integration rings in the capacitor currents once the steps grow long, and
    # the leakage is read from those currents
    lines.append(".option method=gear")
    for pin in spec.inputs:
        lines += _wave_source(pin.lower())
    lines += ["vpwr vpwr 0 {vdd}", _instance(spec)]
    lines += [f"c{out.lower()} {out.lower()} 0 {load_pf:g}p" for out in spec.outputs]
    lines.append(".control")
    expected = []

    def case(waves, commands):
        for pin, points in waves.items():
            lines.extend(_wave(pin.lower(), points))
        lines.extend(["reset", *commands, "destroy all"])

    # leakage: the stored value written while enabled, then the inputs moved to the state
    at = f"{0.999 * LEAKAGE_NS:g}n"
    for k, state in enumerate(spec.leakage_states()):
        stored = vdd * state[output]
        total = " + ".join([f"{vdd:g} * isupply"] + [f"{vdd * state[pin]:g} * i{pin.lower()}" for pin in spec.inputs])
        case({data: [(0, stored), (change, stored), (change + CONDITION_SLEW_NS / 0.6, vdd * state[data])],
              enable: [(0, vdd), (fall, vdd), (closed, vdd * state[enable])]},
             [f"tran {LEAKAGE_NS / 1000:g}n {LEAKAGE_NS:g}n",
              f"meas tran isupply find i(vpwr) at={at}",
              *[f"meas tran i{pin.lower()} find i(v{pin.lower()}) at={at}" for pin in spec.inputs],
              f"meas tran final find v({output.lower()}) at={at}",
              f"let power = -({total})",
              f'echo "result leak_{k} $&power"',
              f'echo "result leak_{k}_q $&final"'])
        expected += [f"leak_{k}", f"leak_{k}_q"]

    # capacitance: charge drawn from the ramping source over its own edge
    ramp = slew_ns / 0.6
    stop, step = decks.timing_window(spec, corner.process, slew_ns, load_pf)
    stop += start - decks.START_NS
    holding = [(0, vdd), (fall, vdd), (closed, 0)]
    for pin in spec.inputs:
        for edge, (v0, v1) in (("r", (0, vdd)), ("f", (vdd, 0))):
            if pin == data:
                waves = {data: [(0, v0), (start, v0), (start + ramp, v1)], enable: holding}
            elif v0 == 0:
                waves = {data: [(0, 0)], enable: holding + [(start, 0), (start + ramp, vdd)]}
            else:
                waves = {data: [(0, 0)], enable: [(0, vdd), (start, vdd), (start + ramp, 0)]}
            case(waves, [f"tran {step:.4g}n {stop:.6g}n 0 {step:.4g}n",
                         f"meas tran charge integ i(v{pin.lower()}) from={start:.6g}n to={stop:.6g}n",
                         f'echo "result cap_{pin}_{edge} $&charge"'])
            expected.append(f"cap_{pin}_{edge}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), expected


def edge_window(spec: CellSpec, process, slew_ns, load_pf):
    """Start of the measured enable edge, transient length and largest step, in ns."""
    _, _, start = _conditioning(spec, process)
    stop, step = decks.timing_window(spec, process, slew_ns, load_pf)
    return start, stop + start - decks.START_NS, step


def clock_arc_deck(spec: CellSpec, arc, corner, netlist, slews, loads):
    """Delay, transition and energy from the enable's rising edge, for the output rising and falling.

    The enable starts high with D at the output's old level, falls, D moves to the new level
    while the latch holds, and the enable rises with the table's slew. The supply charge is
    integrated from the start of that edge. Result names as in decks.arc_deck, with edge r
    for the output rising and f for it falling.
    """
    # supply currents are averaged over quiet stretches, because trapezoidal integration
    # rings in a single sample of them once the steps grow long
    vdd = corner.vdd
    half, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    out = arc.pin.lower()
    enable = arc.related_pin.lower()
    data = spec.latch.data.lower()
    fall, change, start = _conditioning(spec, corner.process)
    condition = CONDITION_SLEW_NS / 0.6
    quiet = (start - change - condition) / 2
    lines = [
        f"* {spec.name} {corner.name} arc {arc.related_pin} to {arc.pin}, {arc.timing_type}",
        ngspice.header(corner, [netlist]),
        f".param slew=1n ramp='slew/0.6' t0={start:.6g}n old=0 new={vdd:g} load=1f",
        "vpwr vpwr 0 {vdd}",
        f"v{enable} {enable} 0 pwl(0 {{vdd}} {fall:g}n {{vdd}} {fall + condition:.6g}n 0 {{t0}} 0 {{t0 + ramp}} {{vdd}})",
        f"v{data} {data} 0 pwl(0 {{old}} {change:.6g}n {{old}} {change + condition:.6g}n {{new}})",
        _instance(spec),
        f"cload {out} 0 {{load}}",
        ".control",
    ]
    expected = []
    for edge, rises in arc.output_rises().items():
        old, new = (0, vdd) if rises else (vdd, 0)
        lines += [f"alterparam old = {old:g}", f"alterparam new = {new:g}"]
        direction = "rise" if rises else "fall"
        first, second = (low, high) if rises else (high, low)
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                key = f"s0_{edge}_{i}_{j}"
                _, stop, step = edge_window(spec, corner.process, slew, load)
                lines += [
                    f"alterparam slew = {slew:g}n",
                    f"alterparam load = {load:g}p",
                    "reset",
                    f"tran {step:.4g}n {stop:.6g}n 0 {step:.4g}n",
                    f"meas tran delay trig v({enable}) val={half:g} rise=1 targ v({out}) val={half:g} {direction}=1",
                    f"meas tran transition trig v({out}) val={first:g} {direction}=1 targ v({out}) val={second:g} {direction}=1",
                    f"meas tran charge integ i(vpwr) from={start:.6g}n to={stop:.6g}n",
                    f"meas tran before avg i(vpwr) from={start - quiet:.6g}n to={start:.6g}n",
                    f"meas tran after avg i(vpwr) from={stop - decks.QUIET_SHARE * (stop - start):.6g}n to={stop:.6g}n",
                    f"meas tran final find v({out}) at={stop - step:.6g}n",
                    *[f'echo "result {key}_{name} $&{name}"' for name in ("delay", "transition", "charge", "before", "after", "final")],
                    "destroy all",
                ]
                expected += [f"{key}_{name}" for name in ("delay", "transition", "charge", "before", "after", "final")]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), expected


def _seconds(ns):
    return f"{ns * 1e-9:.6g}"


class _Bench:
    """Numbers of one constraint point, in ns and V."""

    def __init__(self, spec: CellSpec, corner, related_ns, constrained_ns, load_pf):
        self.vdd = corner.vdd
        self.related_ramp = related_ns / 0.6
        self.constrained_ramp = constrained_ns / 0.6
        self.stage = stage_ns(spec, corner.process, load_pf)
        self.settle = decks.SETTLE_SPANS * self.stage
        self.step = (min(self.related_ramp, self.constrained_ramp) + self.stage) / decks.STEPS_PER_SPAN
        self.floor = FLOOR_SHARE * self.stage
        self.load_pf = load_pf

    def run(self):
        return [f"tran {_seconds(self.step)} $&ending 0 {_seconds(self.step)}",
                "let transients = transients + 1",
                f"let probe = ending - {_seconds(self.step)}"]

    def settled(self, node, rises):
        rail = self.vdd if rises else 0.0
        return [f"meas tran final find v({node}) at=$&probe", f"if abs(final - {rail:g}) le {RAIL_SHARE * self.vdd:g}"]

    def push_out(self, trigger, target, relaxed):
        """Lines after a settled output: the delay either becomes the relaxed figure or is judged against it."""
        lines = [f"meas tran push trig {trigger} targ {target}"]
        if relaxed:
            return lines + ["let relaxed = push", "let passed = 1"]
        return lines + [f"let passed = push le {PUSH_OUT:g} * relaxed"]


def _constraint_header(spec, corner, netlist, title, sources, params=""):
    return [
        f"* {spec.name} {corner.name} {title}",
        ngspice.header(corner, [netlist]),
        ".param rd=1n rg=1n tg=1u shift=0 v0=0 v1={vdd} load=1f" + params,
        "vpwr vpwr 0 {vdd}",
        *sources,
        _instance(spec),
        f"cload {_output(spec)} 0 {{load}}",
        ".control",
        *bisect.declarations(),
        *[f"let {name} = 0" for name in STATE],
    ]


def _point(bench, v0, v1):
    return [f"alterparam rd = {bench.constrained_ramp:.6g}n", f"alterparam rg = {bench.related_ramp:.6g}n",
            f"alterparam v0 = {v0:g}", f"alterparam v1 = {v1:g}", f"alterparam load = {bench.load_pf:g}p"]


def _grid_points(kind):
    """(edge, key, related slew, constrained slew) of every table point, edge r for D rising and f for falling."""
    return [(edge, f"{kind}_{edge}_{i}_{j}", related, constrained)
            for edge in "rf"
            for i, related in enumerate(CONSTRAINT_SLEWS)
            for j, constrained in enumerate(CONSTRAINT_SLEWS)]


def _finish(lines, expected):
    lines += ['echo "result transients $&transients"', ".endc", ".end", ""]
    return "\n".join(lines), expected + ["transients"]


def setup_trial(bench, out, data, rises, relaxed):
    """One transient at setup `value` (s): D's 50% point comes `value` before the enable's falling 50% point."""
    half = 0.5 * bench.vdd
    direction = "rise" if rises else "fall"
    rd, rg = bench.constrained_ramp / 2, bench.related_ramp / 2
    lines = [
        f"let tgate = {_seconds(LEAD_NS + rg)}",
        f"if value + {_seconds(rd)} gt {_seconds(rg)}", f"let tgate = {_seconds(LEAD_NS + rd)} + value", "end",
        f"let ending = tgate + {_seconds(rg)}",
        f"if tgate - value + {_seconds(rd)} gt ending", f"let ending = tgate - value + {_seconds(rd)}", "end",
        f"let ending = ending + {_seconds(bench.settle)}",
        "alterparam tg = $&tgate", "alterparam shift = $&value", "reset",
        *bench.run(),
        *bench.settled(out, rises),
        *bench.push_out(f"v({data}) val={half:g} {direction}=1", f"v({out}) val={half:g} {direction}=last", relaxed),
        "else", "let passed = 0", "end", "destroy all",
    ]
    return lines


def hold_trial(bench, out, stored):
    """One transient at hold `value` (s): D's 50% point, leaving the stored level, comes `value` after the enable's."""
    rd, rg = bench.constrained_ramp / 2, bench.related_ramp / 2
    margin = RAIL_SHARE * bench.vdd
    kept = f"let passed = low_q ge {bench.vdd - margin:g}" if stored else f"let passed = high_q le {margin:g}"
    return [
        f"let tgate = {_seconds(LEAD_NS + rg)}",
        f"if {_seconds(rd)} - value gt {_seconds(rg)}", f"let tgate = {_seconds(LEAD_NS + rd)} - value", "end",
        f"let ending = tgate + {_seconds(rg)}",
        f"if tgate + value + {_seconds(rd)} gt ending", f"let ending = tgate + value + {_seconds(rd)}", "end",
        f"let ending = ending + {_seconds(bench.settle)}",
        "alterparam tg = $&tgate", "alterparam shift = $&value", "reset",
        *bench.run(),
        f"meas tran low_q min v({out})",
        f"meas tran high_q max v({out})",
        kept,
        "destroy all",
    ]


def width_trial(bench, out, enable, start, rises, relaxed):
    """One transient at pulse width `value` (s) between the enable's 50% points, after D moved while it was low."""
    half = 0.5 * bench.vdd
    direction = "rise" if rises else "fall"
    rg = bench.related_ramp
    return [
        "let part = value",
        f"if part gt {_seconds(rg)}", f"let part = {_seconds(rg)}", "end",
        f"let ending = {_seconds(start + rg + bench.settle)} + value",
        "alterparam part = $&part", "alterparam shift = $&value", "reset",
        *bench.run(),
        *bench.settled(out, rises),
        *bench.push_out(f"v({enable}) val={half:g} rise=1", f"v({out}) val={half:g} {direction}=last", relaxed),
        "else", "let passed = 0", "end", "destroy all",
    ]


def setup_deck(spec: CellSpec, corner, netlist, load_pf):
    """Setup of D against the enable falling, each D edge, on the constraint grid with load_pf on the output.

    Result names: setup_{edge}_{i}_{j} (s), each with the bisection's _status and _relaxed, and transients.
    """
    vdd = corner.vdd
    data, enable, out = spec.latch.data.lower(), spec.latch.enable.lower(), _output(spec)
    sources = [f"v{data} {data} 0 pwl(0 {{v0}} {{tg - shift - rd/2}} {{v0}} {{tg - shift + rd/2}} {{v1}})",
               f"v{enable} {enable} 0 pwl(0 {{vdd}} {{tg - rg/2}} {{vdd}} {{tg + rg/2}} 0)"]
    lines = _constraint_header(spec, corner, netlist, f"setup of {spec.latch.data} against {spec.latch.enable} falling", sources)
    points = [(edge, key, related, constrained, load_pf) for edge, key, related, constrained in _grid_points("setup")]
    expected = []
    for edge, key, related, constrained, load in points:
        rises = edge == "r"
        bench = _Bench(spec, corner, related, constrained, load)
        reach = (bench.related_ramp + bench.constrained_ramp) / 2 + PASS_SPANS * bench.stage
        lines += _point(bench, *((0, vdd) if rises else (vdd, 0)))
        lines += bisect.bisection(key, -reach * 1e-9, reach * 1e-9, setup_trial(bench, out, data, rises, False),
                                  bench.floor * 1e-9, relaxed=setup_trial(bench, out, data, rises, True))
        expected += bisect.expected(key)
    return _finish(lines, expected)


def hold_deck(spec: CellSpec, corner, netlist, load_pf):
    """Hold of D after the enable falling, each D edge, on the constraint grid with load_pf on the output.

    Result names: hold_{edge}_{i}_{j} (s) with the bisection's _status and _relaxed, and transients.
    """
    vdd = corner.vdd
    data, enable, out = spec.latch.data.lower(), spec.latch.enable.lower(), _output(spec)
    sources = [f"v{data} {data} 0 pwl(0 {{v0}} {{tg + shift - rd/2}} {{v0}} {{tg + shift + rd/2}} {{v1}})",
               f"v{enable} {enable} 0 pwl(0 {{vdd}} {{tg - rg/2}} {{vdd}} {{tg + rg/2}} 0)"]
    lines = _constraint_header(spec, corner, netlist, f"hold of {spec.latch.data} after {spec.latch.enable} falling", sources)
    expected = []
    for edge, key, related, constrained in _grid_points("hold"):
        rises = edge == "r"
        bench = _Bench(spec, corner, related, constrained, load_pf)
        reach = (bench.related_ramp + bench.constrained_ramp) / 2 + PASS_SPANS * bench.stage
        lines += _point(bench, *((0, vdd) if rises else (vdd, 0)))
        lines += bisect.bisection(key, -reach * 1e-9, reach * 1e-9, hold_trial(bench, out, not rises), bench.floor * 1e-9)
        expected += bisect.expected(key)
    return _finish(lines, expected)


def width_deck(spec: CellSpec, corner, netlist):
    """Least width of a high pulse on the enable that writes D, for each new level, at each constraint slew.

    Result names: width_{edge}_{i} (s), edge r for the output rising, with the bisection's
    _status and _relaxed, and transients.
    """
    vdd = corner.vdd
    data, enable, out = spec.latch.data.lower(), spec.latch.enable.lower(), _output(spec)
    fall, change, start = _conditioning(spec, corner.process)
    condition = CONDITION_SLEW_NS / 0.6
    sources = [f"v{data} {data} 0 pwl(0 {{v0}} {change:.6g}n {{v0}} {change + condition:.6g}n {{v1}})",
               f"v{enable} {enable} 0 pwl(0 {{vdd}} {fall:g}n {{vdd}} {fall + condition:.6g}n 0 {start:.6g}n 0 "
               f"{{{start:.6g}n + rg/2 + part/2}} {{peak}} {{{start:.6g}n + rg/2 + shift - part/2}} {{peak}} {{{start:.6g}n + rg + shift}} 0)"]
    lines = _constraint_header(spec, corner, netlist, f"pulse width of {spec.latch.enable} high", sources,
                               " part=1n peak='vdd * (part + rg) / (2 * rg)'")
    expected = []
    for edge in "rf":
        rises = edge == "r"
        for i, related in enumerate(CONSTRAINT_SLEWS):
            key = f"width_{edge}_{i}"
            # D moves long before the pulse, so the pulse's own ramp sets the step
            bench = _Bench(spec, corner, related, related, grid.loads()[0])
            lines += _point(bench, *((0, vdd) if rises else (vdd, 0)))
            lines += bisect.bisection(key, 0.5 * bench.stage * 1e-9, (bench.related_ramp + PASS_SPANS * bench.stage) * 1e-9,
                                      width_trial(bench, out, enable, start, rises, False), bench.floor * 1e-9,
                                      relaxed=width_trial(bench, out, enable, start, rises, True), least=0.0)
            expected += bisect.expected(key)
    return _finish(lines, expected)
