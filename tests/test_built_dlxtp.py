"""Constraints and input energy of the latch that the sign-off run does not simulate again, against a second simulation."""

from pathlib import Path

import pytest

from characterise import ngspice
from characterise.model import Corner
from cases.built_liberty import constraint, pin_energy

pytestmark = pytest.mark.built

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_dc_sc_lv__dlxtp_1"
TT = Corner("tt_025C_0v50", "tt", 0.5, 25.0)
# constraint points away from the middle one, which the Verilog limits come from; a slow GATE
# against a fast D is where the characteriser's time step matters most
SETUP_POINT = (2, 1)
HOLD_POINT = (1, 0)
STEP_NS = 0.1
START_NS = 5.0
# time for Q to settle after the last edge
SETTLE_NS = 1000.0
# each constraint must hold at its value and fail this share of it shorter, beyond the bisection's 2%
SHORT = 0.05


TYPICAL = ROOT / "build" / "lib" / f"sky130_dc_sc_lv__{TT.name}.lib"


def liberty_constraint(kind, name, point):
    return constraint(TYPICAL, CELL, kind, name, point)


def simulate(tmp_path, name, cases, stop_ns):
    """Plain transients at a fixed fine step; each case sets the D and GATE waves and runs its control lines."""
    lines = [
        f"* dlxtp_1 second simulation, {name}",
        ngspice.header(TT, [ROOT / "build" / "extracted" / f"{CELL}.spice"]),
        "vpwr vpwr 0 0.5",
        "vd d 0 pwl(0 0 1 0)",
        "vgate gate 0 pwl(0 0 1 0)",
        f"x0 d gate 0 0 vpwr vpwr q {CELL}",
        f"x1 d gate 0 0 vpwr vpwr qheavy {CELL}",
        "cq q 0 0.5f",
        "cqheavy qheavy 0 50f",
        ".control",
    ]
    expected = []
    for key, (data, gate, commands, figures) in cases.items():
        lines += [f"alter @vd[pwl] = [ {data} ]", f"alter @vgate[pwl] = [ {gate} ]",
                  f"tran {STEP_NS}n {stop_ns:.6g}n 0 {STEP_NS}n", *commands]
        lines += [f'echo "result {key}_{figure} $&{figure}"' for figure in figures]
        lines.append("destroy all")
        expected += [f"{key}_{figure}" for figure in figures]
    lines += [".endc", ".end", ""]
    values, _ = ngspice.run("\n".join(lines), tmp_path, name, expected)
    return values


def ramp(start_ns, ramp_ns, v0, v1):
    return f"0 {v0} {start_ns * 1e-9:.6g} {v0} {(start_ns + ramp_ns) * 1e-9:.6g} {v1}"


# the written constraint is the greater of those bisected with 0.5 fF and with 50 fF on Q, so it must
# hold with both loads and fail, shorter, with at least one of them
OUTPUTS = ("q", "qheavy")


def test_setup_of_d_rising(tmp_path):
    setup, (related, constrained) = liberty_constraint("setup_falling", "rise_constraint", SETUP_POINT)
    gate_ramp, data_ramp = related / 0.6, constrained / 0.6
    data = ramp(START_NS, data_ramp, 0, 0.5)
    data_half = START_NS + data_ramp / 2
    stop = data_half + max(setup, 0) + max(gate_ramp, data_ramp) / 2 + SETTLE_NS

    # the delay is measured only where Q reached its rail, so a missing crossing never stops the run
    commands, figures = [], []
    for out in OUTPUTS:
        commands += [f"meas tran final_{out} find v({out}) at={stop - 1:.6g}n", f"let delay_{out} = 0",
                     f"if final_{out} gt 0.45",
                     f"meas tran delay_{out} trig v(d) val=0.25 rise=1 targ v({out}) val=0.25 rise=last", "end"]
        figures += [f"final_{out}", f"delay_{out}"]
    cases = {"relaxed": (data, "0 0.5 1 0.5", commands, figures)}
    for key, value in (("held", setup), ("short", setup - SHORT * abs(setup))):
        cases[key] = (data, ramp(data_half + value - gate_ramp / 2, gate_ramp, 0.5, 0), commands, figures)
    values = simulate(tmp_path, "setup", cases, stop)

    def works(key, out):
        delay = values[f"{key}_delay_{out}"]
        return values[f"{key}_final_{out}"] > 0.45 and 0 < delay <= 1.1 * values[f"relaxed_delay_{out}"]

    assert all(values[f"relaxed_final_{out}"] > 0.45 for out in OUTPUTS)
    assert all(works("held", out) for out in OUTPUTS), f"setup {setup} ns at {SETUP_POINT} does not write D"
    assert not all(works("short", out) for out in OUTPUTS), \
        f"setup {setup} ns at {SETUP_POINT} still writes D {SHORT:.0%} shorter with both loads"


def test_hold_of_d_falling(tmp_path):
    hold, (related, constrained) = liberty_constraint("hold_falling", "fall_constraint", HOLD_POINT)
    gate_ramp, data_ramp = related / 0.6, constrained / 0.6
    gate_half = START_NS + max(gate_ramp, data_ramp) / 2 + 2 * abs(hold)
    gate = ramp(gate_half - gate_ramp / 2, gate_ramp, 0.5, 0)
    cases = {}
    for key, value in (("held", hold), ("short", hold - SHORT * abs(hold))):
        data = ramp(gate_half + value - data_ramp / 2, data_ramp, 0.5, 0)
        cases[key] = (data, gate, [f"meas tran lowest_{out} min v({out})" for out in OUTPUTS],
                      [f"lowest_{out}" for out in OUTPUTS])
    values = simulate(tmp_path, "hold", cases, gate_half + max(gate_ramp, data_ramp) / 2 + SETTLE_NS)
    assert all(values[f"held_lowest_{out}"] >= 0.45 for out in OUTPUTS), \
        f"hold {hold} ns at {HOLD_POINT} lets Q leave its stored 1"
    assert any(values[f"short_lowest_{out}"] < 0.45 for out in OUTPUTS), \
        f"hold {hold} ns at {HOLD_POINT} still keeps Q {SHORT:.0%} shorter with both loads"


ENERGY_SLEW = 1
WINDOW_NS = 2000.0


def liberty_pin_energy(pin_name, when, name):
    return pin_energy(TYPICAL, CELL, pin_name, when, name, ENERGY_SLEW)


def test_data_energy_with_gate_low(tmp_path):
    rise, slew = liberty_pin_energy("D", "!GATE", "rise_power")
    fall, _ = liberty_pin_energy("D", "!GATE", "fall_power")
    ramp = slew / 0.6
    rising, falling = 3000.0, 3000.0 + WINDOW_NS
    stop = falling + WINDOW_NS

    # GATE stores D's first level and falls; D then goes low, rises and falls with the table's slew
    lines = [
        "* dlxtp_1 second simulation, D energy with GATE low",
        ngspice.header(TT, [ROOT / "build" / "extracted" / f"{CELL}.spice"]),
        "vpwr vpwr 0 0.5",
        "vd d 0 pwl(0 0 1 0)",
        "vgate gate 0 pwl(0 0.5 1 0.5)",
        f"x0 d gate 0 0 vpwr vpwr q {CELL}",
        "cq q 0 0.5f",
        ".control",
    ]
    expected = []
    for stored in (0, 1):
        data = " ".join(f"{time * 1e-9:.6g} {level:g}" for time, level in
                        ((0, 0.5 * stored), (1005, 0.5 * stored), (1006, 0), (rising, 0), (rising + ramp, 0.5),
                         (falling, 0.5), (falling + ramp, 0)))
        lines += ["alter @vgate[pwl] = [ 0 0.5 5e-09 0.5 6e-09 0 ]", f"alter @vd[pwl] = [ {data} ]",
                  f"tran {STEP_NS}n {stop:g}n 0 {STEP_NS}n"]
        for name, start in (("rise", rising), ("fall", falling)):
            end = start + WINDOW_NS
            key = f"q{stored}_{name}"
            lines += [f"meas tran charge integ i(vpwr) from={start:g}n to={end:g}n",
                      f"meas tran idle avg i(vpwr) from={end - 100:g}n to={end:g}n",
                      f"meas tran low min v(q) from={start:g}n to={end:g}n",
                      f"meas tran high max v(q) from={start:g}n to={end:g}n"]
            lines += [f'echo "result {key}_{figure} $&{figure}"' for figure in ("charge", "idle", "low", "high")]
            expected += [f"{key}_{figure}" for figure in ("charge", "idle", "low", "high")]
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    values, _ = ngspice.run("\n".join(lines), tmp_path, "energy", expected)

    for name, written in (("rise", rise), ("fall", fall)):
        energies = []
        for stored in (0, 1):
            key = f"q{stored}_{name}"
            assert values[f"{key}_low"] > 0.5 * stored - 0.05 and values[f"{key}_high"] < 0.5 * stored + 0.05
            supplied = -values[f"{key}_charge"] + values[f"{key}_idle"] * WINDOW_NS * 1e-9
            energies.append(0.5 * supplied * 1e12)
        # a rising D with GATE low returns charge to the supply, so its energy is below zero
        assert written == pytest.approx(max(energies), rel=0.15), f"D {name}_power at {slew} ns"
