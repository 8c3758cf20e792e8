import re

import pytest

from characterise import bisect, run, sequential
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
                                       ("hold", 0), ("hold", 1), ("width", None)]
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
    light, _ = sequential.setup_deck(LATCH, TT, NETLIST, sequential.CONSTRAINT_LOADS_PF[0])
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
    assert bench.step == pytest.approx((1.0 / 0.6 + 20.0) / 50)
    assert bisect.TOLERANCE == 0.02


def test_leakage_after_an_edge_is_averaged():
    latch_deck, _ = run.deck("arc", LATCH, TT, NETLIST, 0)
    inverter_deck, _ = run.deck("arc", INV, TT, NETLIST, 0)
    assert re.search(r"^meas tran after avg i\(vpwr\) from=", latch_deck, re.M)
    assert not re.search(r"^meas tran after find", latch_deck, re.M)
    assert re.search(r"^meas tran after avg i\(vpwr\) from=", inverter_deck, re.M)
