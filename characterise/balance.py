"""Rise and fall delays of every arc within a factor of 2 of each other, at the fastest input slew."""

LIMIT = 2.0


def imbalance(arc):
    """Largest ratio of the slower to the faster output edge over the loads of the first slew row."""
    worst = 1.0
    for rise, fall in zip(arc.cell_rise.values[0], arc.cell_fall.values[0]):
        if rise <= 0 or fall <= 0:
            raise ValueError(f"arc from {arc.related_pin} has a delay of {min(rise, fall)} ns at the fastest slew")
        worst = max(worst, rise / fall, fall / rise)
    return worst


def findings(cells, corner_name):
    found = []
    for cell in cells:
        for pin in cell.pins:
            for arc in pin.arcs:
                ratio = imbalance(arc)
                if ratio > LIMIT:
                    found.append(f"{cell.name} {arc.related_pin} to {pin.name} at {corner_name}: "
                                 f"rise and fall delays differ by a factor of {ratio:.2f}, more than {LIMIT:g}")
    return found
