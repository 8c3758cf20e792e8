"""Constraints and clock energy of the flop that the sign-off run does not simulate again, against a second simulation."""

from pathlib import Path

import pytest

from characterise import ngspice
from characterise.model import Corner
from cases.built_liberty import constraint, pin_energy

pytestmark = pytest.mark.built

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_dc_sc_lv__dfxtp_1"
TT = Corner("tt_025C_0v50", "tt", 0.5, 25.0)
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


def liberty_constraint(kind, name):
    return constraint(TYPICAL, CELL, kind, name, POINT)


def simulate(tmp_path, name, cases, stop_ns, outputs=OUTPUTS):
    """Plain transients at a fixed fine step, one flop on each output (0.5 fF on q, 50 fF on qheavy);
    each case sets the D and CLK waves and runs its control lines."""
    lines = [
        f"* dfxtp_1 second simulation, {name}",
        ngspice.header(TT, [ROOT / "build" / "extracted" / f"{CELL}.spice"]),
        "vpwr vpwr 0 0.5",
        "vd d 0 pwl(0 0 1 0)",
        "vclk clk 0 pwl(0 0 1 0)",
    ]
    for k, out in enumerate(outputs):
        lines += [f"x{k} clk d 0 0 vpwr vpwr {out} {CELL}", f"c{out} {out} 0 {LOADS[out]}"]
    lines.append(".control")
    expected = []
    for key, (data, clock, commands, figures) in cases.items():
        lines += [f"alter @vd[pwl] = [ {data} ]", f"alter @vclk[pwl] = [ {clock} ]",
                  f"tran {STEP_NS}n {stop_ns:.6g}n 0 {STEP_NS}n", *commands]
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
