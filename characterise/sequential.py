"""ngspice decks of a latch, and those that a latch and a flop share: pins and leakage, input
pin energy, the enable arc, and constraints by bisection."""

from characterise import bisect, decks, grid, ngspice, tables
from characterise.cells import CellSpec

# constraint tables index the related and the constrained slew by three of the grid's slews
CONSTRAINT_SLEWS = [grid.slews()[k] for k in (0, 3, 6)]
MIDDLE = 1

LEAD_NS = 1.0
CONDITION_SLEW_NS = 1.0
PASS_SPANS = 10
FLOOR_SHARE = 0.01
RAIL_SHARE = 0.1
PUSH_OUT = 1.1
LEAKAGE_NS = 1e6
FIRST_CYCLE_SPANS = 25
# a constraint trial's step and bisection floor follow the cell's own stage time
STEPS_PER_OWN_STAGE = 10
WAVE_POINTS = 7
POWER_FIGURES = ("charge", "after", "low", "high")

STATE = ("tgate", "ending", "probe", "part")


def _instance(spec: CellSpec):
    return decks._instance(spec, decks._nodes(spec))


def _output(spec: CellSpec):
    return next(iter(spec.outputs)).lower()


def _conditioning(spec: CellSpec, process):
    """Times in ns at which the enable falls after writing the stored value, D then changes, and both have settled."""
    ramp = CONDITION_SLEW_NS / 0.6
    settle = decks.SETTLE_SPANS * decks.own_stage_ns(spec, process)
    fall = LEAD_NS
    change = fall + ramp + settle
    return fall, change, change + ramp + settle


def flop_conditioning(spec: CellSpec, process, load_pf):
    """Times in ns at which the clock rises to store D's first level, falls, D then changes, and the
    measured edge starts; and the earliest start of a constraint's edges, which move D themselves.

    The measured edge comes SETTLE_SPANS stage times after D's change, so that the master has
    settled as for a delay table, and Q has the first cycle and OUTPUT_SPANS stage times into
    load_pf from the first rising edge.
    """
    # the extracted flop needs more than 10 stage times from a clock edge to a settled Q, so
    # a shorter first cycle lets the clock fall before the slave has taken D
    ramp = CONDITION_SLEW_NS / 0.6
    stage = decks.own_stage_ns(spec, process)
    rise = LEAD_NS
    fall = rise + ramp + FIRST_CYCLE_SPANS * stage
    change = fall + ramp + FIRST_CYCLE_SPANS * stage
    settled = rise + ramp + FIRST_CYCLE_SPANS * stage + decks.OUTPUT_SPANS * decks.stage_ns(spec, process, load_pf)
    return rise, fall, change, max(change + ramp + decks.SETTLE_SPANS * stage, settled), max(change, settled)


def _state_start(spec: CellSpec, process):
    if spec.flop is not None:
        return flop_conditioning(spec, process, grid.loads()[0])[3]
    return _conditioning(spec, process)[2]


def state_waves(spec: CellSpec, process, vdd, state, pin=None, slew_ns=None):
    """Source corners that store state's output level, then set the inputs to state; with pin, that
    pin then ramps from its level in state to the other at the returned start time (ns).

    A latch stores while its enable is high from the start; a flop stores at a first rising
    clock edge, with the clock low from the start so that the master holds D.
    """
    ramp = CONDITION_SLEW_NS / 0.6
    stored = vdd * state[next(iter(spec.outputs))]
    if spec.flop is not None:
        clock, data = spec.flop.clock, spec.flop.data
        rise, fall, change, start, _ = flop_conditioning(spec, process, grid.loads()[0])
        waves = {clock: [(0, 0), (rise, 0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, vdd * state[clock])]}
    else:
        clock, data = spec.latch.enable, spec.latch.data
        fall, change, start = _conditioning(spec, process)
        waves = {clock: [(0, vdd), (fall, vdd), (fall + ramp, vdd * state[clock])]}
    waves[data] = [(0, stored), (change, stored), (change + ramp, vdd * state[data])]
    if pin is not None:
        level = vdd * state[pin]
        waves[pin] += [(start, level), (start + slew_ns / 0.6, vdd - level)]
    return waves, start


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


def _wave_deck(spec: CellSpec, corner, netlist, title, load_pf):
    """Opening lines of a deck whose inputs are all wave sources."""
    lines = [f"* {spec.name} {corner.name} {title}", ngspice.header(corner, [netlist])]
    for pin in spec.inputs:
        lines += _wave_source(pin.lower())
    lines += ["vpwr vpwr 0 {vdd}", _instance(spec)]
    lines += [f"c{out.lower()} {out.lower()} 0 {load_pf:g}p" for out in spec.outputs]
    return lines + [".control"]


def _case(lines, waves, commands):
    for pin, points in waves.items():
        lines.extend(_wave(pin.lower(), points))
    lines.extend(["reset", *commands, "destroy all"])


def pin_deck(spec: CellSpec, corner, netlist, slew_ns, load_pf):
    """Pin capacitance of each input and edge, and leakage in every stored state, of a latch or flop.

    Each input ramps with the other inputs low and D's level stored, so that D ramps with the
    latch closed or the master open, and the clock or enable ramps with D low and 0 stored.
    Leakage is read at the end of a long transient so that every node reaches its static level.
    Result names: cap_{pin}_{edge} (charge in C), leak_{state} (power in W), leak_{state}_q
    (the output at the end, in V).
    """
    vdd = corner.vdd
    output = next(iter(spec.outputs))
    data = spec.sequential.data
    lines = _wave_deck(spec, corner, netlist, "pin capacitance and leakage", load_pf)

    # trapezoidal integration rings in the capacitor currents once the steps grow long, and
    # the leakage is read from those currents
    lines.insert(2, ".option method=gear")
    expected = []

    # leakage: the stored value written, then the inputs moved to the state
    at = f"{0.999 * LEAKAGE_NS:g}n"
    for k, state in enumerate(spec.leakage_states()):
        total = " + ".join([f"{vdd:g} * isupply"] + [f"{vdd * state[pin]:g} * i{pin.lower()}" for pin in spec.inputs])
        waves, _ = state_waves(spec, corner.process, vdd, state)
        _case(lines, waves,
              [f"tran {LEAKAGE_NS / 1000:g}n {LEAKAGE_NS:g}n",
               f"meas tran isupply find i(vpwr) at={at}",
               *[f"meas tran i{pin.lower()} find i(v{pin.lower()}) at={at}" for pin in spec.inputs],
               f"meas tran final find v({output.lower()}) at={at}",
               f"let power = -({total})",
               f'echo "result leak_{k} $&power"',
               f'echo "result leak_{k}_q $&final"'])
        expected += [f"leak_{k}", f"leak_{k}_q"]

    # capacitance: charge drawn from the ramping source over its own edge
    for pin in spec.inputs:
        for edge, level in (("r", 0), ("f", 1)):
            state = {name: 0 for name in spec.inputs}
            state[pin] = level
            state[output] = state[data]
            waves, start = state_waves(spec, corner.process, vdd, state, pin, slew_ns)
            stop, step = decks.timing_window(spec, corner.process, slew_ns, load_pf)
            stop += start - decks.START_NS
            _case(lines, waves, [f"tran {step:.4g}n {stop:.6g}n 0 {step:.4g}n",
                                 f"meas tran charge integ i(v{pin.lower()}) from={start:.6g}n to={stop:.6g}n",
                                 f'echo "result cap_{pin}_{edge} $&charge"'])
            expected.append(f"cap_{pin}_{edge}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), expected


def power_window(spec: CellSpec, process, slew_ns):
    """Start of an input pin's measured edge, transient length and largest step, in ns, with the smallest load."""
    start = _state_start(spec, process)
    stop, step = decks.timing_window(spec, process, slew_ns, grid.loads()[0])
    return start, stop + start - decks.START_NS, step


def power_deck(spec: CellSpec, corner, netlist, slews):
    """Supply charge over each edge of an input pin, in every state of each of its internal power groups.

    The output carries the smallest load. The charge is integrated from the start of the edge,
    the leakage after it is averaged over the last tenth of the window, and the output's
    extremes over the same span show whether the state held it.
    Result names: power_{group}_{state}_{edge}_{i}_{figure}, edge r or f of the pin, figures
    charge (C), after (A), low and high (V).
    """
    vdd = corner.vdd
    output = next(iter(spec.outputs))
    lines = _wave_deck(spec, corner, netlist, "input pin energy", grid.loads()[0])
    expected = []
    for g, group in enumerate(spec.pin_power):
        for s, side in enumerate(group.states):
            for edge, level in (("r", 0), ("f", 1)):
                for i, slew in enumerate(slews):
                    key = f"power_{g}_{s}_{edge}_{i}"
                    waves, start = state_waves(spec, corner.process, vdd, {**side, group.pin: level}, group.pin, slew)
                    _, stop, step = power_window(spec, corner.process, slew)
                    _case(lines, waves, [
                        f"tran {step:.4g}n {stop:.6g}n 0 {step:.4g}n",
                        f"meas tran charge integ i(vpwr) from={start:.6g}n to={stop:.6g}n",
                        f"meas tran after avg i(vpwr) from={stop - decks.QUIET_SHARE * (stop - start):.6g}n to={stop:.6g}n",
                        f"meas tran low min v({output.lower()}) from={start:.6g}n to={stop:.6g}n",
                        f"meas tran high max v({output.lower()}) from={start:.6g}n to={stop:.6g}n",
                        *[f'echo "result {key}_{name} $&{name}"' for name in POWER_FIGURES]])
                    expected += [f"{key}_{name}" for name in POWER_FIGURES]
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
    lines, expected = clock_points(lines, arc, enable, out, vdd, slews, loads,
                                   lambda slew, load: (start, *edge_window(spec, corner.process, slew, load)[1:], quiet))
    return "\n".join(lines), expected


def clock_points(lines, arc, clock, out, vdd, slews, loads, window, moved=False):
    """Control lines and result names of a clock arc over the slew and load grid, both output edges.

    window(slew, load) gives the start of the measured clock edge, the end of the transient,
    the step and the quiet stretch before the edge, in ns. moved: the edge's start differs
    between points, so it is set on t0 and the measures look only past it.
    """
    half, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    expected = []
    for edge, rises in arc.output_rises().items():
        old, new = (0, vdd) if rises else (vdd, 0)
        lines += [f"alterparam old = {old:g}", f"alterparam new = {new:g}"]
        direction = "rise" if rises else "fall"
        first, second = (low, high) if rises else (high, low)
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                key = f"s0_{edge}_{i}_{j}"
                start, stop, step, quiet = window(slew, load)
                after = f" td={start:.6g}n" if moved else ""
                lines += [f"alterparam slew = {slew:g}n", f"alterparam load = {load:g}p"]
                if moved:
                    lines.append(f"alterparam t0 = {start:.6g}n")
                lines += [
                    "reset",
                    f"tran {step:.4g}n {stop:.6g}n 0 {step:.4g}n",
                    f"meas tran delay trig v({clock}) val={half:g}{after} rise=1 targ v({out}) val={half:g}{after} {direction}=1",
                    f"meas tran transition trig v({out}) val={first:g}{after} {direction}=1 "
                    f"targ v({out}) val={second:g}{after} {direction}=1",
                    f"meas tran charge integ i(vpwr) from={start:.6g}n to={stop:.6g}n",
                    f"meas tran before avg i(vpwr) from={start - quiet:.6g}n to={start:.6g}n",
                    f"meas tran after avg i(vpwr) from={stop - decks.QUIET_SHARE * (stop - start):.6g}n to={stop:.6g}n",
                    f"meas tran final find v({out}) at={stop - step:.6g}n",
                    *[f'echo "result {key}_{name} $&{name}"' for name in tables.FIGURES],
                    "destroy all",
                ]
                expected += [f"{key}_{name}" for name in tables.FIGURES]
    lines += [".endc", ".end", ""]
    return lines, expected


def _seconds(ns):
    return f"{ns * 1e-9:.6g}"


class _Bench:
    """Numbers of one constraint point, in ns and V."""

    def __init__(self, spec: CellSpec, corner, related_ns, constrained_ns, load_pf):
        self.vdd = corner.vdd
        self.related_ramp = related_ns / 0.6
        self.constrained_ramp = constrained_ns / 0.6
        self.stage = decks.stage_ns(spec, corner.process, load_pf)
        own = decks.own_stage_ns(spec, corner.process)
        self.settle = decks.settle_ns(spec, corner.process, load_pf)
        self.step = own / STEPS_PER_OWN_STAGE
        self.floor = FLOOR_SHARE * own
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


def _constraint_header(spec, corner, netlist, title, sources, params="", tg_ns=1000.0):
    return [
        f"* {spec.name} {corner.name} {title}",
        ngspice.header(corner, [netlist]),
        f".param rd=1n rg=1n tg={tg_ns:g}n shift=0 v0=0 v1={{vdd}} load=1f" + params,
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


def setup_trial(bench, out, trigger, rises, relaxed, lead=LEAD_NS):
    """One transient at setup `value` (s): D's 50% point comes `value` before the related edge's 50% point.

    trigger: the ngspice trigger of the delay that must not push out; neither edge starts before lead (ns).
    """
    half = 0.5 * bench.vdd
    direction = "rise" if rises else "fall"
    rd, rg = bench.constrained_ramp / 2, bench.related_ramp / 2
    lines = [
        f"let tgate = {_seconds(lead + rg)}",
        f"if value + {_seconds(rd)} gt {_seconds(rg)}", f"let tgate = {_seconds(lead + rd)} + value", "end",
        f"let ending = tgate + {_seconds(rg)}",
        f"if tgate - value + {_seconds(rd)} gt ending", f"let ending = tgate - value + {_seconds(rd)}", "end",
        f"let ending = ending + {_seconds(bench.settle)}",
        "alterparam tg = $&tgate", "alterparam shift = $&value", "reset",
        *bench.run(),
        *bench.settled(out, rises),
        *bench.push_out(trigger, f"v({out}) val={half:g} {direction}=last", relaxed),
        "else", "let passed = 0", "end", "destroy all",
    ]
    return lines


def hold_trial(bench, out, stored, lead=LEAD_NS):
    """One transient at hold `value` (s): D's 50% point, leaving the stored level, comes `value` after the related edge's.

    Neither edge starts before lead (ns), and the output is watched from then on.
    """
    rd, rg = bench.constrained_ramp / 2, bench.related_ramp / 2
    margin = RAIL_SHARE * bench.vdd
    kept = f"let passed = low_q ge {bench.vdd - margin:g}" if stored else f"let passed = high_q le {margin:g}"
    return [
        f"let tgate = {_seconds(lead + rg)}",
        f"if {_seconds(rd)} - value gt {_seconds(rg)}", f"let tgate = {_seconds(lead + rd)} - value", "end",
        f"let ending = tgate + {_seconds(rg)}",
        f"if tgate + value + {_seconds(rd)} gt ending", f"let ending = tgate + value + {_seconds(rd)}", "end",
        f"let ending = ending + {_seconds(bench.settle)}",
        "alterparam tg = $&tgate", "alterparam shift = $&value", "reset",
        *bench.run(),
        f"meas tran low_q min v({out}) from={_seconds(lead)}",
        f"meas tran high_q max v({out}) from={_seconds(lead)}",
        kept,
        "destroy all",
    ]


def width_trial(bench, out, trigger, start, rises, relaxed):
    """One transient at pulse width `value` (s) between the 50% points of a pulse that starts at start (ns)."""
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
        *bench.push_out(trigger, f"v({out}) val={half:g} {direction}=last", relaxed),
        "else", "let passed = 0", "end", "destroy all",
    ]


def setup_points(spec: CellSpec, corner, load_pf, trigger, lead=LEAD_NS):
    """Bisections of setup over the constraint grid, each D edge; trigger(rises) is the ngspice
    trigger of the delay that must not push out, and no edge starts before lead (ns)."""
    vdd, out = corner.vdd, _output(spec)
    lines, expected = [], []
    for edge, key, related, constrained in _grid_points("setup"):
        rises = edge == "r"
        bench = _Bench(spec, corner, related, constrained, load_pf)
        reach = (bench.related_ramp + bench.constrained_ramp) / 2 + PASS_SPANS * bench.stage
        lines += _point(bench, *((0, vdd) if rises else (vdd, 0)))
        lines += bisect.bisection(key, -reach * 1e-9, reach * 1e-9, setup_trial(bench, out, trigger(rises), rises, False, lead),
                                  bench.floor * 1e-9, relaxed=setup_trial(bench, out, trigger(rises), rises, True, lead))
        expected += bisect.expected(key)
    return lines, expected


def hold_points(spec: CellSpec, corner, load_pf, lead=LEAD_NS):
    """Bisections of hold over the constraint grid, each D edge leaving the stored level."""
    vdd, out = corner.vdd, _output(spec)
    lines, expected = [], []
    for edge, key, related, constrained in _grid_points("hold"):
        rises = edge == "r"
        bench = _Bench(spec, corner, related, constrained, load_pf)
        reach = (bench.related_ramp + bench.constrained_ramp) / 2 + PASS_SPANS * bench.stage
        lines += _point(bench, *((0, vdd) if rises else (vdd, 0)))
        lines += bisect.bisection(key, -reach * 1e-9, reach * 1e-9, hold_trial(bench, out, not rises, lead), bench.floor * 1e-9)
        expected += bisect.expected(key)
    return lines, expected


def setup_deck(spec: CellSpec, corner, netlist, load_pf):
    """Setup of D against the enable falling, each D edge, on the constraint grid with load_pf on the output.

    Result names: setup_{edge}_{i}_{j} (s), each with the bisection's _status and _relaxed, and transients.
    """
    vdd = corner.vdd
    data, enable = spec.latch.data.lower(), spec.latch.enable.lower()
    sources = [f"v{data} {data} 0 pwl(0 {{v0}} {{tg - shift - rd/2}} {{v0}} {{tg - shift + rd/2}} {{v1}})",
               f"v{enable} {enable} 0 pwl(0 {{vdd}} {{tg - rg/2}} {{vdd}} {{tg + rg/2}} 0)"]
    lines = _constraint_header(spec, corner, netlist, f"setup of {spec.latch.data} against {spec.latch.enable} falling", sources)
    points, expected = setup_points(spec, corner, load_pf,
                                    lambda rises: f"v({data}) val={0.5 * vdd:g} {'rise' if rises else 'fall'}=1")
    return _finish(lines + points, expected)


def hold_deck(spec: CellSpec, corner, netlist, load_pf):
    """Hold of D after the enable falling, each D edge, on the constraint grid with load_pf on the output.

    Result names: hold_{edge}_{i}_{j} (s) with the bisection's _status and _relaxed, and transients.
    """
    data, enable = spec.latch.data.lower(), spec.latch.enable.lower()
    sources = [f"v{data} {data} 0 pwl(0 {{v0}} {{tg + shift - rd/2}} {{v0}} {{tg + shift + rd/2}} {{v1}})",
               f"v{enable} {enable} 0 pwl(0 {{vdd}} {{tg - rg/2}} {{vdd}} {{tg + rg/2}} 0)"]
    lines = _constraint_header(spec, corner, netlist, f"hold of {spec.latch.data} after {spec.latch.enable} falling", sources)
    points, expected = hold_points(spec, corner, load_pf)
    return _finish(lines + points, expected)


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
    trigger = f"v({enable}) val={0.5 * vdd:g} rise=1"
    expected = []
    for edge in "rf":
        rises = edge == "r"
        for i, related in enumerate(CONSTRAINT_SLEWS):
            key = f"width_{edge}_{i}"
            # D moves long before the pulse, so the pulse's own ramp sets the step
            bench = _Bench(spec, corner, related, related, grid.loads()[0])
            lines += _point(bench, *((0, vdd) if rises else (vdd, 0)))
            lines += bisect.bisection(key, 0.5 * bench.stage * 1e-9, (bench.related_ramp + PASS_SPANS * bench.stage) * 1e-9,
                                      width_trial(bench, out, trigger, start, rises, False), bench.floor * 1e-9,
                                      relaxed=width_trial(bench, out, trigger, start, rises, True), least=0.0)
            expected += bisect.expected(key)
    return _finish(lines, expected)
