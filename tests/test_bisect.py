import pytest

from characterise import bisect, ngspice

FAIL = 0.0
PASS = 2.0
FLOOR = 1e-3


def trial(limit):
    """Operating point of a source set to the parameter; it passes at or above the limit."""
    return ["alterparam p = $&value", "reset", "op", "let transients = transients + 1",
            f"let passed = v(a) ge {limit:g}", "destroy all"]


def search(tmp_path, limit, fail=FAIL, passing=PASS, **options):
    lines = bisect.bisection("probe", fail, passing, trial(limit), FLOOR, **options)
    deck = "\n".join(["* bisection of a source against a limit", ".param p=0", "v1 a 0 {p}", "r1 a 0 1k",
                      ".control", *bisect.declarations(), *lines,
                      'echo "result transients $&transients"', ".endc", ".end", ""])
    values, _ = ngspice.run(deck, tmp_path, "probe", bisect.expected("probe") + ["transients"])
    return values


@pytest.mark.parametrize("limit", [1.3, 0.05, 1.99])
def test_limit_inside_the_bracket(tmp_path, limit):
    values = search(tmp_path, limit)
    found = bisect.outcome(values, "probe")
    assert limit <= found <= limit + max(bisect.TOLERANCE * found, FLOOR)


def test_limit_just_past_the_passing_end(tmp_path):
    # the passing end fails once and moves out by the bracket's width
    found = bisect.outcome(search(tmp_path, 2.01), "probe")
    assert 2.01 <= found <= 2.01 * (1 + bisect.TOLERANCE)


def test_limit_just_past_the_failing_end(tmp_path):
    # the failing end passes, becomes the passing end, and a new failing end lies beyond it
    found = bisect.outcome(search(tmp_path, -0.01), "probe")
    assert -0.01 <= found <= -0.01 + FLOOR


def test_failing_end_stays_above_the_least_value(tmp_path):
    found = bisect.outcome(search(tmp_path, 0.1, fail=0.5, least=0.0), "probe")
    assert 0.1 <= found <= 0.1 * (1 + bisect.TOLERANCE) + FLOOR


def test_no_passing_point_writes_no_value(tmp_path):
    values = search(tmp_path, 100.0)
    assert values["probe_status"] == 1
    with pytest.raises(ValueError, match="no passing point"):
        bisect.outcome(values, "probe")


def test_no_failing_point_writes_no_value(tmp_path):
    with pytest.raises(ValueError, match="no failing point"):
        bisect.outcome(search(tmp_path, -100.0), "probe")


def test_too_few_halvings_fail(tmp_path):
    with pytest.raises(ValueError, match="not within 2% of the value after 3 halvings"):
        bisect.outcome(search(tmp_path, 1.3, halvings=3), "probe", halvings=3)


def test_ends_and_halvings_are_counted(tmp_path):
    # the passing and failing ends, then a halving for every factor of 2 down to the tolerance
    values = search(tmp_path, 1.3)
    assert values["transients"] == 2 + 7


def test_relaxed_figure_is_taken_beyond_the_passing_end(tmp_path):
    relaxed = ["alterparam p = $&value", "reset", "op", "let relaxed = v(a)", "let passed = 1", "destroy all"]
    values = search(tmp_path, 1.3, relaxed=relaxed)
    assert values["probe_relaxed"] == pytest.approx(PASS + (PASS - FAIL))
    assert bisect.outcome(values, "probe") == pytest.approx(1.3, rel=bisect.TOLERANCE)


def test_missing_result_fails(tmp_path):
    lines = [line for line in bisect.bisection("probe", FAIL, PASS, trial(1.3), FLOOR) if "probe_status" not in line]
    deck = "\n".join(["* bisection with its status left out", ".param p=0", "v1 a 0 {p}", "r1 a 0 1k",
                      ".control", *bisect.declarations(), *lines, ".endc", ".end", ""])
    with pytest.raises(ngspice.SimulationError, match="no result for probe_status"):
        ngspice.run(deck, tmp_path, "probe", bisect.expected("probe"))


def test_failed_measurement_in_a_trial_fails(tmp_path):
    broken = trial(1.3)[:3] + ["meas op never find v(b)", "let passed = 1", "destroy all"]
    deck = "\n".join(["* bisection whose trial measures a missing node", ".param p=0", "v1 a 0 {p}", "r1 a 0 1k",
                      ".control", *bisect.declarations(), *bisect.bisection("probe", FAIL, PASS, broken, FLOOR),
                      ".endc", ".end", ""])
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path, "probe", bisect.expected("probe"))


@pytest.mark.parametrize("fail, passing, floor, least, message", [
    (1.0, 1.0, FLOOR, None, "equal"),
    (0.0, 1.0, 0.0, None, "floor"),
    (0.0, 1.0, FLOOR, 0.5, "not between"),
])
def test_bad_bracket(fail, passing, floor, least, message):
    with pytest.raises(ValueError, match=message):
        bisect.bisection("probe", fail, passing, trial(0.5), floor, least=least)


def test_missing_status_in_the_values():
    with pytest.raises(KeyError):
        bisect.outcome({"probe": 1.0}, "probe")
