"""Index grids of the tables."""

SLEW_RANGE_NS = (1.0, 2000.0)
LOAD_RANGE_PF = (0.0005, 0.05)
POINTS = 7


def geometric(low, high, count=POINTS):
    if not 0 < low < high or count < 2:
        raise ValueError(f"no geometric grid from {low} to {high} in {count} points")
    ratio = (high / low) ** (1 / (count - 1))
    return [float(f"{low * ratio ** k:.4g}") for k in range(count)]


def slews():
    return geometric(*SLEW_RANGE_NS)


def loads():
    return geometric(*LOAD_RANGE_PF)
