import pytest

from characterise import balance, decks, grid, ngspice, run, tables
from characterise.cells import CELLS
from characterise.model import Arc, Corner, Table

TT = Corner("tt_025C_0v50", "tt", 0.5, 25.0)
INV = CELLS["sky130_dc_sc_lv__inv_1"]


def test_parse_reads_every_expected_result():
    text = "noise\nresult a 1.5e-09\n  result b -2 \n"
    assert ngspice.parse(text, ["a", "b"]) == {"a": 1.5e-09, "b": -2.0}


@pytest.mark.parametrize("text, message", [
    ("result a 1\n", "no result for b"),
    ("result a 1\nresult b nan\n", "not finite"),
    ("result a 1\nresult b $&b\n", "not a number"),
    ("result a 1\nresult a 2\nresult b 3\n", "twice"),
    ("", "no result for a, b"),
])
def test_parse_fails_on_missing_or_garbled_output(text, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.parse(text, ["a", "b"])


def test_failed_measurement_fails_the_run(tmp_path):
    deck = "\n".join([
        "* a measurement that never triggers",
        "v1 a 0 pwl(0 0 1n 0.5)",
        "r1 a 0 1k",
        ".control",
        "tran 0.1n 2n",
        "meas tran never when v(a)=2",
        "echo \"result never $&never\"",
        ".endc",
        ".end",
    ])
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path, "never", ["never"])


def test_good_run_returns_values_and_cpu(tmp_path):
    deck = "\n".join([
        "* a divider", "v1 a 0 1", "r1 a b 1k", "r2 b 0 1k", ".control", "op",
        "echo \"result half $&v(b)\"", ".endc", ".end",
    ])
    values, seconds = ngspice.run(deck, tmp_path, "divider", ["half"])
    assert values["half"] == pytest.approx(0.5)
    assert seconds >= 0


def states(delays):
    return [[[{"delay": value}]] for value in delays]


@pytest.mark.parametrize("delays, chosen", [([1.0, 2.0], 1), ([2.0, 1.0], 0), ([3.0, 3.0], 0), ([1.0, 5.0, 2.0], 1)])
def test_slowest_side_state(delays, chosen):
    assert tables.slowest(states(delays), 0, 0) == chosen


def test_slowest_needs_a_state():
    with pytest.raises(ValueError):
        tables.slowest([], 0, 0)


def test_geometric_grid():
    values = grid.geometric(1.0, 2000.0)
    assert values[0] == 1.0 and values[-1] == 2000.0 and len(values) == 7
    assert all(b > a for a, b in zip(values, values[1:]))
    with pytest.raises(ValueError):
        grid.geometric(2.0, 1.0)


def figures(delay=1e-8, transition=2e-8, charge=-2e-15, before=-1e-12, after=-1e-12, final=0.5):
    return {f"k_{name}": value for name, value in
            dict(delay=delay, transition=transition, charge=charge, before=before, after=after, final=final).items()}


def test_energy_of_a_rising_output_less_leakage_and_load():
    # 0.5 V x (2e-15 C less 1.01e-19 C of leakage) less 1 fF x 0.25 V2, in pJ
    result = tables.point(figures(), "k", 0.5, True, 0.001, 1.0, 101.0)
    assert result["energy"] == pytest.approx((0.5 * (2e-15 - 1.01e-19) - 2.5e-16) * 1e12)
    assert result["delay"] == pytest.approx(10.0)
    falling = tables.point(figures(final=0.0), "k", 0.5, False, 0.001, 1.0, 101.0)
    assert falling["energy"] == pytest.approx(0.5 * (2e-15 - 1.01e-19) * 1e12)


def test_energy_integrated_from_the_edge():
    # with the charge taken from the edge's start, only the leakage after it is removed
    result = tables.point(figures(before=-5e-12, final=0.0), "k", 0.5, False, 0.001, 1001.0, 1101.0, from_ns=1001.0)
    assert result["energy"] == pytest.approx(0.5 * (2e-15 - 1e-19) * 1e12)


@pytest.mark.parametrize("change, message", [
    (dict(final=0.49), "not settled"),
    (dict(delay=-1e-9), "not positive"),
    (dict(transition=0.0), "not positive"),
])
def test_point_rejects_bad_transients(change, message):
    with pytest.raises(ValueError, match=message):
        tables.point(figures(**change), "k", 0.5, True, 0.001, 1.0, 101.0)


def test_schedule_longest_first():
    assert run.schedule([10, 8, 6, 4], 2) == 14
    assert run.schedule([4, 6, 8, 10], 2) == 14
    assert run.schedule([5], 2) == 5


def test_window_grows_with_slew_and_load():
    small = decks.timing_window(INV, "tt", 1.0, 0.0005)
    slow = decks.timing_window(INV, "tt", 100.0, 0.0005)
    heavy = decks.timing_window(INV, "tt", 1.0, 0.05)
    assert slow[0] > small[0] and heavy[0] > small[0]
    assert decks.timing_window(INV, "ss", 1.0, 0.05)[0] > heavy[0]


def test_window_settles_after_the_ramp():
    for slew in (1.0, 2000.0):
        stop, _ = decks.timing_window(INV, "tt", slew, 0.0005)
        assert stop == pytest.approx(decks.START_NS + slew / 0.6 + (decks.OWN_SETTLE_SPANS + decks.OUTPUT_SPANS) * 20.0)


def test_step_follows_the_output_and_not_the_ramp():
    fast = decks.timing_window(INV, "tt", 1.0, 0.0005)[1]
    assert fast == pytest.approx(20.0 / decks.STEPS_PER_STAGE)
    assert decks.timing_window(INV, "tt", 2000.0, 0.0005)[1] == fast
    assert decks.timing_window(INV, "tt", 1.0, 0.05)[1] > fast
    assert decks.timing_window(INV, "ss", 1.0, 0.0005)[1] > fast


def synthetic(edge_scale):
    """Arc measurements where the input's rising edge is edge_scale times slower than its falling one."""
    values = {}
    for edge, scale in (("r", edge_scale), ("f", 1.0)):
        for i, slew in enumerate(grid.slews()):
            for j, load in enumerate(grid.loads()):
                key = f"s0_{edge}_{i}_{j}"
                values.update({f"{key}_delay": scale * (1 + i + 10 * j) * 1e-9, f"{key}_transition": 1e-9,
                               f"{key}_charge": -1e-15, f"{key}_before": 0.0, f"{key}_after": 0.0,
                               f"{key}_final": 0.5 if edge == "f" else 0.0})
    return values


def test_negative_unate_edges_map_to_output_edges():
    arc = run._arc(INV, INV.arcs[0], TT, synthetic(3.0))
    # the input rising makes Y fall, so the slower rising-input edge is cell_fall
    assert arc.cell_fall.values[2][3] == pytest.approx(3 * arc.cell_rise.values[2][3])
    assert arc.cell_rise.values[2][3] == pytest.approx(1 + 2 + 30)


def arc(rise, fall):
    table = lambda value: Table([1.0, 2.0], [0.1, 0.2], [[value, value], [1.0, 1.0]])
    return Arc("A", "negative_unate", table(rise), table(fall), table(1.0), table(1.0), table(0.0), table(0.0))


@pytest.mark.parametrize("rise, fall, ok", [(1.99, 1.0, True), (2.01, 1.0, False), (1.0, 1.99, True), (1.0, 2.01, False)])
def test_balance_limit_each_side(rise, fall, ok):
    assert (balance.imbalance(arc(rise, fall)) <= balance.LIMIT) == ok


def test_balance_rejects_a_non_positive_delay():
    with pytest.raises(ValueError):
        balance.imbalance(arc(0.0, 1.0))
