"""Bracketed bisection in the control block of one ngspice process."""

TOLERANCE = 0.02
WIDENINGS = 3
HALVINGS = 24

# vectors of the search; they live in the const plot, so they must exist before the first analysis
STATE = ("value", "passed", "relaxed", "low", "high", "status", "tries", "searching", "count", "limit", "transients")

FAILURES = {
    1: "no passing point: the passing end still fails after {widenings} widenings",
    2: "no failing point: the failing end still passes after {widenings} widenings",
    3: "the bracket is not within {tolerance:.0%} of the value after {halvings} halvings",
}


def declarations():
    return [f"let {name} = 0" for name in STATE]


def _number(value):
    return f"{value:.6g}"


def _rounded(name):
    # the parameter is passed as echoed text of 6 digits, so the vector takes that same value
    return f"let {name} = $&{name}"


def bisection(key, fail, passing, trial, floor, relaxed=None, least=None,
              tolerance=TOLERANCE, widenings=WIDENINGS, halvings=HALVINGS):
    """Control lines that search the parameter `value` between a failing and a passing end.

    trial: lines that run one transient at `value` and set `passed` to 1 or 0.
    relaxed: lines that run at `value` with a generous margin, set `relaxed` and set `passed`
    when the cell settles; they run before the passing end is judged.
    The passing end moves away from the failing end, and the failing end away from the
    passing one, at most `widenings` times each; the bisection then halves until the bracket
    is within `tolerance` of the passing value, or `floor` near zero. Results: {key} (the
    passing end), {key}_status (0, or a key of FAILURES) and {key}_relaxed.
    """
    if not fail < passing and not fail > passing:
        raise ValueError(f"{key}: bracket ends {fail} and {passing} are equal")
    if floor <= 0:
        raise ValueError(f"{key}: bisection floor {floor} is not positive")
    if least is not None and not (least < fail < passing or least > fail > passing):
        raise ValueError(f"{key}: failing end {fail} is not between {least} and {passing}")
    lines = [
        f"* bisection {key}",
        f"let low = {_number(fail)}",
        f"let high = {_number(passing)}",
        "let status = 0",
        "let relaxed = 0",
        "let tries = 0",
        "let searching = 1",
    ]

    # passing end, with the relaxed figure beyond it
    lines.append("while searching")
    if relaxed is not None:
        lines += ["let value = high + (high - low)", _rounded("value"), *relaxed, "if passed",
                  "let value = high", *trial, "end"]
    else:
        lines += ["let value = high", *trial]
    lines += [
        "if passed", "let searching = 0", "else", "let tries = tries + 1",
        f"if tries gt {widenings}", "let status = 1", "let searching = 0", "else",
        "let high = high + (high - low)", _rounded("high"), "end", "end",
        "end",
    ]

    # failing end; a failing end that passes becomes the passing end
    lines += ["if status eq 0", "let tries = 0", "let searching = 1", "while searching", "let value = low", *trial,
              "if passed", "let tries = tries + 1", f"if tries gt {widenings}", "let status = 2", "let searching = 0",
              "else", "let value = high - low", "let high = low", "let low = low - value"]
    if least is not None:
        lines += [f"if (low - {_number(least)}) * (high - {_number(least)}) le 0",
                  f"let low = (high + {_number(least)}) / 2", "end"]
    lines += [_rounded("low"), "end", "else", "let searching = 0", "end", "end", "end"]

    # halving
    limit = [f"let limit = {tolerance:g} * abs(high)", f"if limit lt {_number(floor)}", f"let limit = {_number(floor)}", "end"]
    lines += [
        "if status eq 0", "let count = 0", *limit,
        "while abs(high - low) gt limit",
        f"if count ge {halvings}", "let status = 3", "break", "end",
        "let value = (low + high) / 2", _rounded("value"), *trial,
        "if passed", "let high = value", "else", "let low = value", "end",
        "let count = count + 1", *limit,
        "end", "end",
        f'echo "result {key} $&high"',
        f'echo "result {key}_status $&status"',
        f'echo "result {key}_relaxed $&relaxed"',
    ]
    return lines


def expected(key):
    return [key, f"{key}_status", f"{key}_relaxed"]


def outcome(values, key, tolerance=TOLERANCE, widenings=WIDENINGS, halvings=HALVINGS):
    """The passing end of one bisection; a search that found no bracket or did not converge fails."""
    status = values[f"{key}_status"]
    if status != 0:
        message = FAILURES.get(int(status), f"unknown status {status:g}")
        raise ValueError(f"{key}: " + message.format(tolerance=tolerance, widenings=widenings, halvings=halvings))
    return values[key]
