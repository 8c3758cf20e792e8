"""ngspice decks of the characteriser: one deck serves one cell, corner and kind of table."""

from characterise import grid, ngspice
from characterise.cells import CellSpec

START_NS = 1.0
SELF_LOAD_PF = 0.002
SETTLE_SPANS = 25
STEPS_PER_STAGE = 50
OWN_SETTLE_SPANS = 100
OUTPUT_SPANS = 5
# leakage after an edge is averaged over the last tenth of the window, because a
# single sample of the supply current carries the ringing of trapezoidal integration
QUIET_SHARE = 0.1


def _instance(spec: CellSpec, nodes):
    return "x0 " + " ".join(nodes[port] for port in spec.ports) + f" {spec.name}"


def _nodes(spec: CellSpec):
    nodes = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    nodes.update({pin: pin.lower() for pin in spec.inputs})
    nodes.update({pin: pin.lower() for pin in spec.outputs})
    return nodes


def _sources(spec: CellSpec, driven):
    lines = ["vpwr vpwr 0 {vdd}"]
    for pin in spec.inputs:
        node = pin.lower()
        if pin == driven:
            lines.append(f"v{node} {node} 0 pwl(0 {{v0}} {{t0}} {{v0}} {{t0 + ramp}} {{v1}})")
        else:
            lines.append(f"v{node} {node} 0 {{side_{node}}}")
    return lines


def stage_ns(spec: CellSpec, process, load_pf):
    """Settling time of one stage into the load and the cell's own capacitance."""
    return spec.tau_ns_per_ff[process] * (load_pf + SELF_LOAD_PF) * 1000


def own_stage_ns(spec: CellSpec, process):
    """Stage time at the smallest load, which sets the pace of the cell's internal nodes."""
    return stage_ns(spec, process, grid.loads()[0])


def settle_ns(spec: CellSpec, process, load_pf):
    """Time after an edge for the cell's own nodes and then its output into load_pf to settle."""
    return OWN_SETTLE_SPANS * own_stage_ns(spec, process) + OUTPUT_SPANS * stage_ns(spec, process, load_pf)


def timing_window(spec: CellSpec, process, slew_ns, load_pf):
    """Transient length and largest step for one point: the input's ramp, then the cell's own
    settling and the output's.

    The window follows the cell, because a storage node or the Schmitt inverter's feedback
    node settles long after the output's edge, and the leakage after the edge is read at its
    end. The step follows the output's own edge, which a slow input ramp does not slow down.
    """
    return START_NS + slew_ns / 0.6 + settle_ns(spec, process, load_pf), stage_ns(spec, process, load_pf) / STEPS_PER_STAGE


def arc_deck(spec: CellSpec, arc, corner, netlist, slews, loads):
    """Delay, transition and energy of one arc over the slew and load grid, both input edges, every side state.

    Result names: s{state}_{edge}_{i}_{j}_{figure}, with edge r or f of the input.
    """
    vdd = corner.vdd
    low, high = 0.2 * vdd, 0.8 * vdd
    half = 0.5 * vdd
    out = arc.pin.lower()
    driven = arc.related_pin.lower()
    side_pins = [pin for pin in spec.inputs if pin != arc.related_pin]
    defaults = " ".join(f"side_{pin.lower()}=0" for pin in side_pins)
    lines = [
        f"* {spec.name} {corner.name} arc {arc.related_pin} to {arc.pin}",
        ngspice.header(corner, [netlist]),
        f".param slew=1n ramp='slew/0.6' t0={START_NS}n v0=0 v1={vdd:g} load=1f {defaults}",
        *_sources(spec, arc.related_pin),
        _instance(spec, _nodes(spec)),
        f"cload {out} 0 {{load}}",
        ".control",
    ]
    expected = []
    output_rises = {"r": arc.sense == "positive_unate", "f": arc.sense == "negative_unate"}
    for s, side in enumerate(arc.sides):
        for pin in side_pins:
            lines.append(f"alterparam side_{pin.lower()} = {vdd * side[pin]:g}")
        for edge, (v0, v1) in (("r", (0, vdd)), ("f", (vdd, 0))):
            rises = output_rises[edge]
            lines += [f"alterparam v0 = {v0:g}", f"alterparam v1 = {v1:g}"]
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    key = f"s{s}_{edge}_{i}_{j}"
                    stop, step = timing_window(spec, corner.process, slew, load)
                    in_dir = "rise" if edge == "r" else "fall"
                    out_dir = "rise" if rises else "fall"
                    first, second = (low, high) if rises else (high, low)
                    lines += [
                        f"alterparam slew = {slew:g}n",
                        f"alterparam load = {load:g}p",
                        "reset",
                        f"tran {step:.4g}n {stop:.6g}n 0 {step:.4g}n",
                        f"meas tran delay trig v({driven}) val={half:g} {in_dir}=1 targ v({out}) val={half:g} {out_dir}=1",
                        f"meas tran transition trig v({out}) val={first:g} {out_dir}=1 targ v({out}) val={second:g} {out_dir}=1",
                        f"meas tran charge integ i(vpwr) from=0 to={stop:.6g}n",
                        f"meas tran before find i(vpwr) at={START_NS * 0.5:g}n",
                        f"meas tran after avg i(vpwr) from={stop - QUIET_SHARE * (stop - START_NS):.6g}n to={stop:.6g}n",
                        f"meas tran final find v({out}) at={stop - step:.6g}n",
                        f"echo \"result {key}_delay $&delay\"",
                        f"echo \"result {key}_transition $&transition\"",
                        f"echo \"result {key}_charge $&charge\"",
                        f"echo \"result {key}_before $&before\"",
                        f"echo \"result {key}_after $&after\"",
                        f"echo \"result {key}_final $&final\"",
                    ]
                    expected += [f"{key}_{name}" for name in ("delay", "transition", "charge", "before", "after", "final")]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), expected


def pin_deck(spec: CellSpec, corner, netlist, slew_ns, load_pf):
    """Input pin capacitance by charge over swing, each edge, and leakage in every input state.

    Result names: cap_{pin}_{edge} (charge in C), leak_{state} (supply current in A).
    """
    vdd = corner.vdd
    lines = [f"* {spec.name} {corner.name} pin capacitance and leakage", ngspice.header(corner, [netlist])]
    params = " ".join(f"lvl_{pin.lower()}=0" for pin in spec.inputs)
    lines.append(f".param {params} slew={slew_ns:g}n ramp='slew/0.6' t0={START_NS}n")
    lines.append("vpwr vpwr 0 {vdd}")
    for pin in spec.inputs:
        node = pin.lower()
        lines.append(f"v{node} {node} 0 pwl(0 {{lvl_{node}}} {{t0}} {{lvl_{node}}} {{t0 + ramp}} {{up_{node}}})")
    lines.append(".param " + " ".join(f"up_{pin.lower()}=0" for pin in spec.inputs))
    lines.append(_instance(spec, _nodes(spec)))
    for out in spec.outputs:
        lines.append(f"c{out.lower()} {out.lower()} 0 {load_pf:g}p")
    lines.append(".control")
    expected = []

    # leakage: every input held at its level, operating point only
    for k, state in enumerate(spec.states()):
        for pin in spec.inputs:
            level = vdd * state[pin]
            lines += [f"alterparam lvl_{pin.lower()} = {level:g}", f"alterparam up_{pin.lower()} = {level:g}"]
        lines += ["reset", "op"]
        total = " + ".join(["v(vpwr) * i(vpwr)"] + [f"v({pin.lower()}) * i(v{pin.lower()})" for pin in spec.inputs])
        lines += [f"let power = -({total})", f"echo \"result leak_{k} $&power\""]
        expected.append(f"leak_{k}")

    # capacitance: one input ramps with the others low, charge drawn from its source
    stop, step = timing_window(spec, corner.process, slew_ns, load_pf)
    for pin in spec.inputs:
        for other in spec.inputs:
            lines += [f"alterparam lvl_{other.lower()} = 0", f"alterparam up_{other.lower()} = 0"]
        for edge, (v0, v1) in (("r", (0, vdd)), ("f", (vdd, 0))):
            node = pin.lower()
            lines += [f"alterparam lvl_{node} = {v0:g}", f"alterparam up_{node} = {v1:g}", "reset",
                      f"tran {step:.4g}n {stop:.6g}n 0 {step:.4g}n",
                      f"meas tran charge integ i(v{node}) from=0 to={stop:.6g}n",
                      f"echo \"result cap_{pin}_{edge} $&charge\""]
            expected.append(f"cap_{pin}_{edge}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), expected
