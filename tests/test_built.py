"""Liberty figures that the sign-off run does not simulate again, against a second simulation."""

from pathlib import Path

import pytest

from characterise import grid, ngspice
from characterise.model import Corner
from cases.built_liberty import table_entry

pytestmark = pytest.mark.built

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_dc_sc_lv__inv_1"
TT = Corner("tt_025C_0v50", "tt", 0.5, 25.0)
# a grid point that the sign-off run does not pick for this arc
POINT = (1, 3)
STEP_NS = 0.02


def second_simulation(tmp_path, input_rises):
    """Plain transient at a fixed fine step, with the load's own current measured through a probe."""
    slew = grid.slews()[POINT[0]]
    load = grid.loads()[POINT[1]]
    ramp = slew / 0.6
    v0, v1 = (0, TT.vdd) if input_rises else (TT.vdd, 0)
    out = "fall" if input_rises else "rise"
    stop = 400.0
    deck = "\n".join([
        "* inv_1 second simulation at one grid point",
        ngspice.header(TT, [ROOT / "build" / "extracted" / f"{CELL}.spice"]),
        "vpwr vpwr 0 0.5",
        f"va a 0 pwl(0 {v0} 5n {v0} {5 + ramp:.6g}n {v1})",
        f"x0 a 0 0 vpwr vpwr y {CELL}",
        "vprobe y yload 0",
        f"cload yload 0 {load:g}p",
        ".control",
        f"tran {STEP_NS}n {stop}n 0 {STEP_NS}n",
        f"meas tran delay trig v(a) val=0.25 {'rise' if input_rises else 'fall'}=1 targ v(y) val=0.25 {out}=1",
        f"meas tran supply integ i(vpwr) from=0 to={stop - 1}n",
        f"meas tran stored integ i(vprobe) from=0 to={stop - 1}n",
        "meas tran idle find i(vpwr) at=2n",
        f"meas tran settled find i(vpwr) at={stop - 1}n",
        "echo \"result delay $&delay\"",
        "echo \"result supply $&supply\"",
        "echo \"result stored $&stored\"",
        "echo \"result idle $&idle\"",
        "echo \"result settled $&settled\"",
        ".endc",
        ".end",
    ])
    values, _ = ngspice.run(deck, tmp_path, "second", ["delay", "supply", "stored", "idle", "settled"])
    leak = -values["idle"] * 5e-9 - values["settled"] * (stop - 1 - 5) * 1e-9
    # energy beyond leakage that stays in the cell: supply charge less the charge the load took
    internal = TT.vdd * (-values["supply"] - leak - values["stored"])
    return values["delay"] * 1e9, internal * 1e12


def liberty_entry(group, name):
    return table_entry(ROOT / "build" / "lib" / f"sky130_dc_sc_lv__{TT.name}.lib", CELL, "Y", group, "A", name, POINT)


def test_delay_at_another_grid_point(tmp_path):
    fall_delay, _ = second_simulation(tmp_path / "fall", True)
    rise_delay, _ = second_simulation(tmp_path / "rise", False)
    assert liberty_entry("timing", "cell_fall") == pytest.approx(fall_delay, rel=0.02)
    assert liberty_entry("timing", "cell_rise") == pytest.approx(rise_delay, rel=0.02)


def test_rising_output_energy_at_another_grid_point(tmp_path):
    _, energy = second_simulation(tmp_path / "rise", False)
    assert energy > 0
    assert liberty_entry("internal_power", "rise_power") == pytest.approx(energy, rel=0.10)
