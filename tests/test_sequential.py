import re

import pytest

from characterise import bisect, decks, flop, grid, run, sequential, tables
from characterise.cells import CELLS, when
from characterise.model import Corner

TT = Corner("tt_025C_0v50", "tt", 0.5, 25.0)
LATCH = CELLS["sky130_dc_sc_lv__dlxtp_1"]
INV = CELLS["sky130_dc_sc_lv__inv_1"]
NETLIST = "/nonexistent/sky130_dc_sc_lv__dlxtp_1.spice"


def test_latch_leakage_states():
    states = [when(state) for state in LATCH.leakage_states()]
    assert states == ["!D & !GATE & !Q", "!D & !GATE & Q", "!D & GATE & !Q", "D & !GATE & !Q", "D & !GATE & Q", "D & GATE & Q"]
    assert INV.leakage_states() == INV.states()


def test_output_edges():
    assert LATCH.arcs[0].output_rises() == {"r": True, "f": False}
    assert LATCH.arcs[1].output_rises() == {"r": True, "f": False}
    assert INV.arcs[0].output_rises() == {"r": False, "f": True}


def test_one_process_per_kind_of_table():
    assert run.jobs_of(LATCH.name) == [("pins", None), ("arc", 0), ("arc", 1), ("setup", 0), ("setup", 1),
                                       ("hold", 0), ("hold", 1), ("width", None), ("power", None)]
    assert run.jobs_of(INV.name) == [("pins", None), ("arc", 0)]


@pytest.mark.parametrize("kind", ["pins", "arc0", "arc1", "setup0", "setup1", "hold0", "hold1", "width"])
def test_decks_use_the_ports_only(kind):
    # an extracted netlist names its internal nets as it likes
    text, expected = run.deck(kind.rstrip("01"), LATCH, TT, NETLIST, int(kind[-1]) if kind[-1] in "01" else None)
    assert "x0." not in text
    assert re.search(rf"^x0 d gate 0 0 vpwr vpwr q {LATCH.name}$", text, re.M)
    assert len(expected) == len(set(expected))


def test_constraint_decks_hold_every_bisection():
    _, setup = sequential.setup_deck(LATCH, TT, NETLIST, 0.0005)
    _, hold = sequential.hold_deck(LATCH, TT, NETLIST, 0.05)
    _, width = sequential.width_deck(LATCH, TT, NETLIST)
    assert len(setup) == 3 * 2 * 9 + 1
    assert len(hold) == 3 * 2 * 9 + 1
    assert len(width) == 3 * 2 * 3 + 1


def test_constraint_decks_carry_their_load():
    light, _ = sequential.setup_deck(LATCH, TT, NETLIST, LATCH.constraint_loads_pf()[0])
    heavy, _ = run.deck("setup", LATCH, TT, NETLIST, 1)
    assert "alterparam load = 0.0005p" in light and "alterparam load = 0.05p" not in light
    assert "alterparam load = 0.05p" in heavy and "alterparam load = 0.0005p" not in heavy


def bisections(kind, edges, table):
    values = {}
    for edge, base in edges.items():
        for i in range(3):
            for j in range(3):
                key = f"{kind}_{edge}_{i}_{j}"
                values.update({key: table(base, i, j), f"{key}_status": 0.0, f"{key}_relaxed": 0.0})
    return values


def test_constraint_table_rows_are_related_slews():
    values = bisections("setup", {"r": 1e-7}, lambda base, i, j: base + 1e-9 * (i + 10 * j))
    table = run.constraint_table([values], "setup", "r")
    assert table.related_slews == table.constrained_slews == sequential.CONSTRAINT_SLEWS
    assert table.values[1][2] == pytest.approx(121.0)
    assert table.values[2][1] == pytest.approx(112.0)


def test_failed_bisection_fails_the_table():
    values = bisections("hold", {"f": -5e-8}, lambda base, i, j: base)
    values["hold_f_2_0_status"] = 1.0
    with pytest.raises(ValueError, match="hold_f_2_0: no passing point"):
        run.constraint_table([values], "hold", "f")


@pytest.mark.parametrize("rise, fall", [(1e-7, 2e-7), (2e-7, 1e-7)])
def test_width_is_the_greater_of_both_levels(rise, fall):
    values = {}
    for edge, width in (("r", rise), ("f", fall)):
        for i in range(3):
            values.update({f"width_{edge}_{i}": width * (i + 1), f"width_{edge}_{i}_status": 0.0})
    assert run.width_table(values).values == [[pytest.approx(200.0 * (i + 1)) for i in range(3)]]


@pytest.mark.parametrize("light, heavy", [(100.0, 113.0), (113.0, 100.0), (-100.0, -90.0), (-90.0, -100.0)])
def test_constraint_is_the_greater_over_both_loads(light, heavy):
    one = bisections("setup", {"r": light * 1e-9}, lambda base, i, j: base)
    other = bisections("setup", {"r": heavy * 1e-9}, lambda base, i, j: base)
    table = run.constraint_table([one, other], "setup", "r")
    assert table.values[1][1] == pytest.approx(max(light, heavy))


def test_constraint_table_needs_a_bisection():
    with pytest.raises(ValueError, match="no setup bisection"):
        run.constraint_table([], "setup", "r")


def leakage_values(levels):
    return {f"leak_{k}_q": level for k, level in enumerate(levels)}


@pytest.mark.parametrize("shift, ok", [(0.049, True), (0.051, False)])
def test_stored_level_kept_in_every_state(shift, ok):
    rails = [0.5 * state["Q"] for state in LATCH.leakage_states()]
    for k in range(len(rails)):
        levels = list(rails)
        levels[k] += -shift if rails[k] else shift
        if ok:
            run.stored_levels(leakage_values(levels), LATCH, 0.5)
        else:
            with pytest.raises(ValueError, match="stored value was lost"):
                run.stored_levels(leakage_values(levels), LATCH, 0.5)


def test_missing_leakage_level_fails():
    with pytest.raises(KeyError):
        run.stored_levels(leakage_values([0.0, 0.5]), LATCH, 0.5)


def test_bisection_floor_and_reach():
    bench = sequential._Bench(LATCH, TT, 1.0, 44.72, 0.0005)
    assert bench.floor == pytest.approx(sequential.FLOOR_SHARE * 8.0 * 2.5)
    assert bench.step == pytest.approx(20.0 / sequential.STEPS_PER_OWN_STAGE)
    assert bisect.TOLERANCE == 0.02


@pytest.mark.parametrize("related, constrained, load", [(2000.0, 1.0, 0.0005), (1.0, 2000.0, 0.0005), (1.0, 1.0, 0.05)])
def test_constraint_step_and_floor_follow_the_cell(related, constrained, load):
    fast = sequential._Bench(LATCH, TT, 1.0, 1.0, 0.0005)
    bench = sequential._Bench(LATCH, TT, related, constrained, load)
    assert (bench.step, bench.floor) == (fast.step, fast.floor)


def test_constraint_window_follows_the_cell_and_its_load():
    light = sequential._Bench(LATCH, TT, 1.0, 1.0, 0.0005)
    heavy = sequential._Bench(LATCH, TT, 1.0, 1.0, 0.05)
    slow = sequential._Bench(LATCH, TT, 2000.0, 2000.0, 0.0005)
    assert light.settle == pytest.approx(decks.OWN_SETTLE_SPANS * 20.0 + decks.OUTPUT_SPANS * 20.0)
    assert heavy.settle - light.settle == pytest.approx(decks.OUTPUT_SPANS * 8.0 * (50.0 - 0.5))
    assert slow.settle == light.settle
    ss = sequential._Bench(LATCH, Corner("ss_025C_0v50", "ss", 0.5, 25.0), 1.0, 1.0, 0.0005)
    assert ss.settle == pytest.approx(5 * light.settle)


def test_leakage_after_an_edge_is_averaged():
    latch_deck, _ = run.deck("arc", LATCH, TT, NETLIST, 0)
    inverter_deck, _ = run.deck("arc", INV, TT, NETLIST, 0)
    assert re.search(r"^meas tran after avg i\(vpwr\) from=", latch_deck, re.M)
    assert not re.search(r"^meas tran after find", latch_deck, re.M)
    assert re.search(r"^meas tran after avg i\(vpwr\) from=", inverter_deck, re.M)


FLOP = CELLS["sky130_dc_sc_lv__dfxtp_1"]
FLOP_NETLIST = "/nonexistent/sky130_dc_sc_lv__dfxtp_1.spice"


def test_flop_leakage_states():
    states = [when(state) for state in FLOP.leakage_states()]
    assert states == ["!CLK & !D & !Q", "!CLK & !D & Q", "!CLK & D & !Q", "!CLK & D & Q",
                      "CLK & !D & !Q", "CLK & !D & Q", "CLK & D & !Q", "CLK & D & Q"]


def test_flop_jobs():
    assert run.jobs_of(FLOP.name) == [("pins", None), ("arc", 0), ("setup", 0), ("setup", 1), ("hold", 0), ("hold", 1),
                                      ("width", None), ("power", None)]
    assert FLOP.constraint_loads_pf() == LATCH.constraint_loads_pf() == [0.0005, 0.05]
    assert INV.pin_power == [] and ("power", None) not in run.jobs_of(INV.name)


@pytest.mark.parametrize("kind", ["pins", "arc0", "setup0", "setup1", "hold0", "hold1", "width", "power"])
def test_flop_decks_use_the_ports_only(kind):
    text, expected = run.deck(kind.rstrip("01"), FLOP, TT, FLOP_NETLIST, int(kind[-1]) if kind[-1] in "01" else None)
    assert "x0." not in text
    assert re.search(rf"^x0 clk d 0 0 vpwr vpwr q {FLOP.name}$", text, re.M)
    assert len(expected) == len(set(expected))


def test_flop_decks_hold_every_bisection():
    _, setup = run.deck("setup", FLOP, TT, FLOP_NETLIST, 0)
    _, hold = run.deck("hold", FLOP, TT, FLOP_NETLIST, 0)
    _, width = run.deck("width", FLOP, TT, FLOP_NETLIST)
    assert len(setup) == len(hold) == 3 * 2 * 9 + 1
    assert len(width) == 3 * 2 * 2 * 3 + 1
    assert {key for key in width if key.endswith("_status")} == {
        f"width_{pulse}_{edge}_{i}_status" for pulse in ("high", "low") for edge in "rf" for i in range(3)}


def test_flop_constraints_follow_a_first_clock_edge():
    rise, fall, change, start, lead = sequential.flop_conditioning(FLOP, "tt", 0.0005)
    assert 0 < rise < fall < change < start and change <= lead <= start
    text, _ = run.deck("setup", FLOP, TT, FLOP_NETLIST, 0)
    ramp = 1 / 0.6
    assert (f"vclk clk 0 pwl(0 0 {rise:g}n 0 {rise + ramp:.6g}n {{vdd}} {fall:.6g}n {{vdd}} {fall + ramp:.6g}n 0 "
            "{tg - rg/2} 0 {tg + rg/2} {vdd})") in text
    # the judged delay runs from the second rising clock edge
    assert "meas tran push trig v(clk) val=0.25 rise=2 targ v(q)" in text
    hold, _ = run.deck("hold", FLOP, TT, FLOP_NETLIST, 0)
    assert f"meas tran low_q min v(q) from={lead * 1e-9:.6g}" in hold


def test_flop_output_settles_into_its_load_before_the_measured_edge():
    light = sequential.flop_conditioning(FLOP, "tt", 0.0005)
    heavy = sequential.flop_conditioning(FLOP, "tt", 0.05)
    assert heavy[:3] == light[:3]
    assert heavy[3] - heavy[0] >= decks.OUTPUT_SPANS * decks.stage_ns(FLOP, "tt", 0.05)
    assert heavy[4] > light[4] and heavy[3] > light[3]


def test_flop_arc_measures_from_the_second_edge():
    text, expected = run.deck("arc", FLOP, TT, FLOP_NETLIST, 0)
    start, _, _ = flop.edge_window(FLOP, "tt", 1.0, 0.0005)
    assert f"alterparam t0 = {start:.6g}n" in text
    assert f"meas tran delay trig v(clk) val=0.25 td={start:.6g}n rise=1 targ v(q) val=0.25 td={start:.6g}n rise=1" in text
    assert len(expected) == 2 * 49 * 6


@pytest.mark.parametrize("spec, groups", [(LATCH, 2), (FLOP, 3)])
def test_power_deck_runs_every_state_edge_and_slew(spec, groups):
    text, expected = run.deck("power", spec, TT, NETLIST, None)
    assert len(expected) == groups * 2 * 2 * 7 * len(sequential.POWER_FIGURES)
    assert len(re.findall(r"^tran ", text, re.M)) == groups * 2 * 2 * 7
    with pytest.raises(ValueError, match="unknown job"):
        run.deck("power", INV, TT, NETLIST, None)


def test_power_states_are_every_state_each_when_allows():
    from characterise.function import truth

    for spec in (LATCH, FLOP):
        output = next(iter(spec.outputs))
        for group in spec.pin_power:
            others = [pin for pin in spec.inputs if pin != group.pin] + [output]
            condition = truth(group.when, others, group.when)
            allowed = []
            for code in range(2 ** len(others)):
                levels = {pin: (code >> (len(others) - 1 - k)) & 1 for k, pin in enumerate(others)}
                if condition(levels):
                    allowed.append(sorted(levels.items()))
            assert sorted(allowed) == sorted(sorted(state.items()) for state in group.states), group


def test_power_waves_store_q_then_ramp_the_pin():
    waves, start = sequential.state_waves(FLOP, "tt", 0.5, {"CLK": 0, "D": 1, "Q": 1}, "CLK", 1.0)
    assert waves["CLK"] == [(0, 0), (1.0, 0), (pytest.approx(1 + 1 / 0.6), 0.5), waves["CLK"][3], waves["CLK"][4],
                            (start, 0), (pytest.approx(start + 1 / 0.6), 0.5)]
    assert waves["D"][0] == (0, 0.5) and waves["D"][-1][1] == 0.5
    waves, start = sequential.state_waves(LATCH, "tt", 0.5, {"GATE": 0, "D": 0, "Q": 1}, "D", 1.0)
    assert waves["GATE"] == [(0, 0.5), (1.0, 0.5), (pytest.approx(1 + 1 / 0.6), 0)]
    assert waves["D"][0] == (0, 0.5) and waves["D"][-2:] == [(start, 0), (pytest.approx(start + 1 / 0.6), 0.5)]


@pytest.mark.parametrize("rise, fall", [(1e-7, 2e-7), (2e-7, 1e-7)])
def test_flop_pulse_widths_are_the_greater_of_both_levels(rise, fall):
    values = {}
    for pulse, scale in (("width_high", 1.0), ("width_low", 3.0)):
        for edge, width in (("r", rise), ("f", fall)):
            for i in range(3):
                values.update({f"{pulse}_{edge}_{i}": scale * width * (i + 1), f"{pulse}_{edge}_{i}_status": 0.0})
    assert run.width_table(values, "width_high").values == [[pytest.approx(200.0 * (i + 1)) for i in range(3)]]
    assert run.width_table(values, "width_low").values == [[pytest.approx(600.0 * (i + 1)) for i in range(3)]]
    with pytest.raises(KeyError):
        run.width_table(values)


@pytest.mark.parametrize("light, heavy, greater", [(100.0, 100.5, 1), (100.5, 100.0, 0), (-60.0, -59.0, 1), (-59.0, -60.0, 0)])
def test_load_growth_counts_points_where_the_heavy_load_is_greater(light, heavy, greater):
    one = bisections("setup", {"r": light * 1e-9, "f": 50e-9}, lambda base, i, j: base)
    other = bisections("setup", {"r": heavy * 1e-9, "f": 50e-9}, lambda base, i, j: base)
    other["setup_r_2_1"] = (light - 5.0) * 1e-9
    line = run.load_growth([one, other], "setup")
    assert line.startswith(f"greater with the largest load at {8 * greater} of 18 points")
    assert line.endswith(f"largest excess {heavy - light if greater else 0.0:+.4g} ns at "
                         f"{'setup_r_0_0' if greater else 'setup_f_0_0'}")


def test_load_growth_needs_two_loads_and_whole_searches():
    one = bisections("hold", {"r": 1e-8, "f": 1e-8}, lambda base, i, j: base)
    with pytest.raises(ValueError, match="two bisections"):
        run.load_growth([one], "hold")
    other = dict(one)
    other["hold_f_1_1_status"] = 2.0
    with pytest.raises(ValueError, match="hold_f_1_1: no failing point"):
        run.load_growth([one, other], "hold")
    del other["hold_r_0_0"]
    with pytest.raises(KeyError):
        run.load_growth([one, other], "hold")


def power_values(spec, energies, low=None, high=None):
    """Power deck results whose energy at 0.5 V is energies[(group, state, edge)] pJ less nothing, with Q at its rail."""
    values = {}
    output = next(iter(spec.outputs))
    for g, group in enumerate(spec.pin_power):
        for s, side in enumerate(group.states):
            for edge in "rf":
                for i in range(7):
                    key = f"power_{g}_{s}_{edge}_{i}"
                    rail = 0.5 * side[output]
                    values.update({f"{key}_charge": -energies.get((g, s, edge), 1.0) * (1 + i) * 1e-12 / 0.5,
                                   f"{key}_after": 0.0, f"{key}_low": rail if low is None else low,
                                   f"{key}_high": rail if high is None else high})
    return values


@pytest.mark.parametrize("first, second", [(2.0, 3.0), (3.0, 2.0)])
def test_input_energy_is_the_greatest_over_the_states(first, second):
    values = power_values(FLOP, {(0, 0, "r"): first, (0, 1, "r"): second, (2, 1, "f"): 4.0})
    power = run.pin_power(FLOP, TT, values)
    assert [item.when for item in power["CLK"]] == ["(D & Q) | (!D & !Q)"]
    assert [item.when for item in power["D"]] == ["!CLK", "CLK"]
    assert power["CLK"][0].rise_energy.values == [pytest.approx(max(first, second) * (1 + i)) for i in range(7)]
    assert power["CLK"][0].fall_energy.values == [pytest.approx(1 + i) for i in range(7)]
    assert power["D"][1].fall_energy.values[2] == pytest.approx(12.0)
    assert power["D"][1].rise_energy.slews == grid.slews()


def test_input_energy_less_leakage_after_the_edge():
    values = power_values(LATCH, {})
    key = "power_1_0_r_3"
    start, stop, _ = sequential.power_window(LATCH, "tt", grid.slews()[3])
    values[f"{key}_after"] = -2e-12
    power = run.pin_power(LATCH, TT, values)
    assert power["GATE"][0].rise_energy.values[3] == pytest.approx(4.0 - 0.5 * 2e-12 * (stop - start) * 1e-9 * 1e12)


@pytest.mark.parametrize("moved, ok", [(0.049, True), (0.051, False)])
def test_input_energy_needs_the_output_held(moved, ok):
    key = "k"
    for rail in (0.0, 0.5):
        for side in ("low", "high"):
            values = {f"{key}_charge": -1e-15, f"{key}_after": 0.0, f"{key}_low": rail, f"{key}_high": rail}
            values[f"{key}_{side}"] = rail + (moved if rail == 0.0 else -moved)
            if ok:
                assert tables.pin_energy(values, key, 0.5, rail, 1.0, 101.0) == pytest.approx(0.5e-3)
            else:
                with pytest.raises(ValueError, match="does not hold it"):
                    tables.pin_energy(values, key, 0.5, rail, 1.0, 101.0)


def test_input_energy_missing_figure_fails():
    with pytest.raises(KeyError):
        tables.pin_energy({"k_charge": -1e-15, "k_after": 0.0, "k_low": 0.0}, "k", 0.5, 0.0, 1.0, 101.0)
    with pytest.raises(ValueError, match="no state"):
        tables.greatest([])
