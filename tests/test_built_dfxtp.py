"""Constraints, clock energy and clock to Q transitions of the flop that the sign-off run does not simulate again,
against a second simulation."""

from pathlib import Path

import pytest

from characterise import grid, ngspice
from characterise.model import Corner
from cases.built_liberty import constraint, pin_energy, table_entry

pytestmark = pytest.mark.built

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_dc_sc_lv__dfxtp_1"
TT = Corner("tt_025C_0v50", "tt", 0.5, 25.0)
SS = Corner("ss_025C_0v50", "ss", 0.5, 25.0)
# a constraint point away from the middle one, which the Verilog limits come from; a slow clock
# against a fast D is where the characteriser's time step matters most
POINT = (2, 0)
# a slew index of the input energy tables
ENERGY_SLEW = 1
STEP_NS = 0.1
# the first clock edge stores D's first level; the measured edges come after Q has settled into 50 fF
FIRST_RISE_NS = 5.0
FIRST_FALL_NS = 1005.0
QUIET_NS = 3000.0
# time for Q to settle after the last edge
SETTLE_NS = 3000.0
# each constraint must hold at its value and fail this share of it shorter, beyond the bisection's 2%
SHORT = 0.05
OUTPUTS = ("q", "qheavy")
LOADS = {"q": "0.5f", "qheavy": "50f"}


TYPICAL = ROOT / "build" / "lib" / f"sky130_dc_sc_lv__{TT.name}.lib"
SLOW = ROOT / "build" / "lib" / f"sky130_dc_sc_lv__{SS.name}.lib"


def liberty_constraint(kind, name):
    return constraint(TYPICAL, CELL, kind, name, POINT)


def circuit(name, outputs, corner=TT):
    """Deck lines up to the control block: one flop on each output (0.5 fF on q, 50 fF on qheavy)."""
    lines = [
        f"* dfxtp_1 second simulation, {name}",
        ngspice.header(corner, [ROOT / "build" / "extracted" / f"{CELL}.spice"]),
        "vpwr vpwr 0 0.5",
        "vd d 0 pwl(0 0 1 0)",
        "vclk clk 0 pwl(0 0 1 0)",
    ]
    for k, out in enumerate(outputs):
        lines += [f"x{k} clk d 0 0 vpwr vpwr {out} {CELL}", f"c{out} {out} 0 {LOADS[out]}"]
    return lines + [".control"]


def simulate(tmp_path, name, cases, stop_ns, outputs=OUTPUTS, step_ns=STEP_NS):
    """Plain transients at a fixed fine step; each case sets the D and CLK waves and runs its control lines."""
    lines = circuit(name, outputs)
    expected = []
    for key, (data, clock, commands, figures) in cases.items():
        lines += [f"alter @vd[pwl] = [ {data} ]", f"alter @vclk[pwl] = [ {clock} ]",
                  f"tran {step_ns}n {stop_ns:.6g}n 0 {step_ns}n", *commands]
        lines += [f'echo "result {key}_{figure} $&{figure}"' for figure in figures]
        lines.append("destroy all")
        expected += [f"{key}_{figure}" for figure in figures]
    lines += [".endc", ".end", ""]
    values, _ = ngspice.run("\n".join(lines), tmp_path, name, expected)
    return values


def corners(*points):
    """pwl text of (time in ns, level) corners."""
    return " ".join(f"{time * 1e-9:.6g} {level:g}" for time, level in points)


def clock(edge_half_ns, ramp_ns):
    """A first rising edge and its fall, then the measured rising edge with its 50% point at edge_half_ns."""
    return corners((0, 0), (FIRST_RISE_NS, 0), (FIRST_RISE_NS + 1, 0.5), (FIRST_FALL_NS, 0.5), (FIRST_FALL_NS + 1, 0),
                   (edge_half_ns - ramp_ns / 2, 0), (edge_half_ns + ramp_ns / 2, 0.5))


def test_setup_of_d_rising(tmp_path):
    setup, (related, constrained) = liberty_constraint("setup_rising", "rise_constraint")
    clock_ramp, data_ramp = related / 0.6, constrained / 0.6
    edge = QUIET_NS + max(clock_ramp / 2, setup + data_ramp / 2)
    stop = edge + clock_ramp / 2 + SETTLE_NS

    # the delay is measured only where Q reached its rail, so a missing crossing never stops the run
    commands, figures = [], []
    for out in OUTPUTS:
        commands += [f"meas tran final_{out} find v({out}) at={stop - 1:.6g}n", f"let delay_{out} = 0",
                     f"if final_{out} gt 0.45",
                     f"meas tran delay_{out} trig v(clk) val=0.25 rise=2 targ v({out}) val=0.25 rise=last", "end"]
        figures += [f"final_{out}", f"delay_{out}"]
    cases = {"relaxed": (corners((0, 0), (2000, 0), (2000 + data_ramp, 0.5)), clock(edge, clock_ramp), commands, figures)}
    for key, value in (("held", setup), ("short", setup - SHORT * abs(setup))):
        data_half = edge - value
        data = corners((0, 0), (data_half - data_ramp / 2, 0), (data_half + data_ramp / 2, 0.5))
        cases[key] = (data, clock(edge, clock_ramp), commands, figures)
    values = simulate(tmp_path, "setup", cases, stop)

    def works(key, out):
        delay = values[f"{key}_delay_{out}"]
        return values[f"{key}_final_{out}"] > 0.45 and 0 < delay <= 1.1 * values[f"relaxed_delay_{out}"]

    assert all(values[f"relaxed_final_{out}"] > 0.45 for out in OUTPUTS)
    assert all(works("held", out) for out in OUTPUTS), f"setup {setup} ns at {POINT} does not store D"
    assert not all(works("short", out) for out in OUTPUTS), \
        f"setup {setup} ns at {POINT} still stores D {SHORT:.0%} shorter with both loads"


def test_hold_of_d_falling(tmp_path):
    hold, (related, constrained) = liberty_constraint("hold_rising", "fall_constraint")
    clock_ramp, data_ramp = related / 0.6, constrained / 0.6
    edge = QUIET_NS + max(clock_ramp, data_ramp) / 2 + 2 * abs(hold)
    stop = edge + max(clock_ramp, data_ramp) / 2 + abs(hold) + SETTLE_NS
    cases = {}
    for key, value in (("held", hold), ("short", hold - SHORT * abs(hold))):
        data_half = edge + value
        data = corners((0, 0.5), (data_half - data_ramp / 2, 0.5), (data_half + data_ramp / 2, 0))
        cases[key] = (data, clock(edge, clock_ramp),
                      [f"meas tran lowest_{out} min v({out}) from={QUIET_NS:g}n" for out in OUTPUTS],
                      [f"lowest_{out}" for out in OUTPUTS])
    values = simulate(tmp_path, "hold", cases, stop)
    assert all(values[f"held_lowest_{out}"] >= 0.45 for out in OUTPUTS), \
        f"hold {hold} ns at {POINT} lets Q leave its stored 1"
    assert any(values[f"short_lowest_{out}"] < 0.45 for out in OUTPUTS), \
        f"hold {hold} ns at {POINT} still keeps Q {SHORT:.0%} shorter with both loads"


def liberty_pin_energy(pin_name, when, name):
    return pin_energy(TYPICAL, CELL, pin_name, when, name, ENERGY_SLEW)


def test_clock_energy_with_d_equal_to_q(tmp_path):
    rise, slew = liberty_pin_energy("CLK", "(D & Q) | (!D & !Q)", "rise_power")
    fall, _ = liberty_pin_energy("CLK", "(D & Q) | (!D & !Q)", "fall_power")
    ramp = slew / 0.6
    window = 2000.0
    rising, falling = QUIET_NS, QUIET_NS + window
    stop = falling + window
    wave = corners((0, 0), (FIRST_RISE_NS, 0), (FIRST_RISE_NS + 1, 0.5), (FIRST_FALL_NS, 0.5), (FIRST_FALL_NS + 1, 0),
                   (rising, 0), (rising + ramp, 0.5), (falling, 0.5), (falling + ramp, 0))

    # supply charge over each edge's window, less the current at the window's quiet end
    commands, figures = [], []
    for name, start in (("rise", rising), ("fall", falling)):
        end = start + window
        commands += [f"meas tran charge_{name} integ i(vpwr) from={start:g}n to={end:g}n",
                     f"meas tran idle_{name} avg i(vpwr) from={end - 100:g}n to={end:g}n",
                     f"meas tran low_{name} min v(q) from={start:g}n to={end:g}n",
                     f"meas tran high_{name} max v(q) from={start:g}n to={end:g}n"]
        figures += [f"{figure}_{name}" for figure in ("charge", "idle", "low", "high")]
    cases = {f"d{level}": (corners((0, 0.5 * level)), wave, commands, figures) for level in (0, 1)}
    values = simulate(tmp_path, "clock energy", cases, stop, ("q",))

    for name, written in (("rise", rise), ("fall", fall)):
        energies = []
        for level in (0, 1):
            key = f"d{level}"
            assert values[f"{key}_low_{name}"] > 0.5 * level - 0.05 and values[f"{key}_high_{name}"] < 0.5 * level + 0.05
            supplied = -values[f"{key}_charge_{name}"] + values[f"{key}_idle_{name}"] * window * 1e-9
            energies.append(0.5 * supplied * 1e12)
        assert min(energies) > 0
        assert written == pytest.approx(max(energies), rel=0.15), f"CLK {name}_power at {slew} ns"


# the slowest clock of the delay tables, with 0.5 fF on Q
EDGE_POINT = (6, 0)
# from 2 ns down to 0.25 ns both transitions agree within 0.03 ns; 4 ns moves them by 0.1 ns
EDGE_STEP_NS = 2.0
# D moves while the clock is low after the first cycle
CHANGE_NS = 2000.0
# time for Q to settle after the clock's ramp
EDGE_SETTLE_NS = 200.0


def test_clock_to_q_transition_with_a_slow_clock(tmp_path):
    slew, load = grid.slews()[EDGE_POINT[0]], grid.loads()[EDGE_POINT[1]]
    assert f"{load * 1000:g}f" == LOADS["q"]
    ramp = slew / 0.6
    edge = QUIET_NS + ramp / 2
    stop = edge + ramp / 2 + EDGE_SETTLE_NS

    # Q from 80% to 20% of the supply as it falls, 20% to 80% as it rises, once the measured edge starts
    cases = {}
    for direction, old, first, second in (("fall", 0.5, 0.4, 0.1), ("rise", 0.0, 0.1, 0.4)):
        data = corners((0, old), (CHANGE_NS, old), (CHANGE_NS + 1, 0.5 - old))
        commands = [f"meas tran before find v(q) at={QUIET_NS:g}n", f"meas tran final find v(q) at={stop - 1:.6g}n",
                    f"meas tran transition trig v(q) val={first} td={QUIET_NS:g}n {direction}=1 "
                    f"targ v(q) val={second} td={QUIET_NS:g}n {direction}=1"]
        cases[direction] = (data, clock(edge, ramp), commands, ["before", "final", "transition"])
    values = simulate(tmp_path, "transition", cases, stop, ("q",), EDGE_STEP_NS)

    # both edges are judged before the test fails, so that its message shows each
    mismatches = []
    for direction, old in (("fall", 0.5), ("rise", 0.0)):
        assert abs(values[f"{direction}_before"] - old) < 0.05, f"Q leaves {old:g} V before the measured clock edge"
        assert abs(values[f"{direction}_final"] - (0.5 - old)) < 0.05, f"Q does not {direction} on the measured clock edge"
        written = table_entry(TYPICAL, CELL, "Q", "timing", "CLK", f"{direction}_transition", EDGE_POINT)
        simulated = values[f"{direction}_transition"] * 1e9
        if written != pytest.approx(simulated, rel=0.05):
            mismatches.append(f"CLK to Q {direction}_transition at {EDGE_POINT} ({slew} ns, {load * 1000:g} fF): "
                              f"{written} ns written, {simulated:.1f} ns simulated")
    assert not mismatches, "; ".join(mismatches)


# the bracket of the hold search, either side of the written value, halved to 1 ns
HOLD_POINT = (1, 1)
HOLD_REACH_NS = 16.0
HOLD_HALVINGS = 5
# from 16 ns down to 1 ns the hold found agrees within 0.13 ns; 32 ns moves it by 0.75 ns
HOLD_STEP_NS = 16.0
# the operating point starts Q high, and at ss the 50 fF Q comes within 0.05 V of the stored 0
# only about 6 us after the first edge
HOLD_QUIET_NS = 8000.0
# near the boundary the master resolves slowly at ss, so Q can leave its rail long after the edge (17 us
# with D 0.2 ns past the boundary); 10 us misses only trials within about 0.5 ns of it, and 20 us gives the same hold
HOLD_WINDOW_NS = 10000.0


def search_hold(folder, hold, related, constrained):
    """Bisection of hold with D rising from a stored 0, in the control block of one deck; figures in ns."""
    clock_ramp, data_ramp = related / 0.6, constrained / 0.6
    fail, passing = hold - HOLD_REACH_NS, hold + HOLD_REACH_NS
    edge = HOLD_QUIET_NS + max(clock_ramp, data_ramp) / 2 - min(fail, 0)
    stop = edge + max(clock_ramp / 2, passing + data_ramp / 2) + HOLD_WINDOW_NS

    # one trial at hold `value` (s); both flops must keep Q within 10% of the supply of its stored 0
    trial = [
        f"let leaving = {(edge - data_ramp / 2) * 1e-9:.6g} + value",
        f"let leaving_end = leaving + {data_ramp * 1e-9:.6g}",
        "alter @vd[pwl] = [ 0 0 $&leaving 0 $&leaving_end 0.5 ]",
        f"tran {HOLD_STEP_NS}n {stop:.6g}n 0 {HOLD_STEP_NS}n",
        *[f"meas tran peak_{out} max v({out}) from={HOLD_QUIET_NS:g}n" for out in OUTPUTS],
        "let kept = " + " * ".join(f"(peak_{out} le {0.1 * SS.vdd:g})" for out in OUTPUTS),
        "destroy all",
    ]

    # bracket ends, then halvings while they hold the boundary
    state = ("low", "high", "value", "leaving", "leaving_end", "kept", "passing_end_kept", "failing_end_kept", "count")
    lines = circuit("hold search", OUTPUTS, SS) + [f"let {name} = 0" for name in state]
    lines += [
        f"alter @vclk[pwl] = [ {clock(edge, clock_ramp)} ]",
        f"let low = {fail * 1e-9:.6g}",
        f"let high = {passing * 1e-9:.6g}",
        "let value = high", *trial, "let passing_end_kept = kept",
        "let value = low", *trial, "let failing_end_kept = kept",
        "if passing_end_kept * (1 - failing_end_kept)",
        f"while count lt {HOLD_HALVINGS}",
        "let value = (low + high) / 2", *trial,
        "if kept", "let high = value", "else", "let low = value", "end",
        "let count = count + 1",
        "end", "end",
    ]
    figures = {"hold": "high", "passing_end_kept": "passing_end_kept", "failing_end_kept": "failing_end_kept"}
    lines += [f'echo "result {key} $&{name}"' for key, name in figures.items()]
    lines += [".endc", ".end", ""]
    values, _ = ngspice.run("\n".join(lines), folder, "hold_search", list(figures))
    return {**values, "hold": values["hold"] * 1e9}


def test_hold_of_d_rising_at_ss(tmp_path):
    hold, (related, constrained) = constraint(SLOW, CELL, "hold_rising", "rise_constraint", HOLD_POINT)
    values = search_hold(tmp_path, hold, related, constrained)
    where = f"hold_rising rise_constraint at {HOLD_POINT} ({SS.name}, CLK slew {related} ns, D slew {constrained} ns)"
    assert values["passing_end_kept"] == 1, \
        f"{where}: Q leaves its stored 0 at {hold + HOLD_REACH_NS:g} ns, {HOLD_REACH_NS:g} ns above the written {hold} ns"
    assert values["failing_end_kept"] == 0, \
        f"{where}: Q keeps its stored 0 at {hold - HOLD_REACH_NS:g} ns, {HOLD_REACH_NS:g} ns below the written {hold} ns"
    assert hold == pytest.approx(values["hold"], rel=0.05), \
        f"{where}: {hold} ns written, {values['hold']:.1f} ns simulated"
