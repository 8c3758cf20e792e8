"""Tables built from the measurements of the decks."""

from characterise.model import Table

FIGURES = ("delay", "transition", "charge", "before", "after", "final")
SETTLED = 0.01


def slowest(per_state, i, j):
    """Index of the side state with the largest delay at one point; ties keep the first."""
    if not per_state:
        raise ValueError("no side state was measured")
    delays = [state[i][j]["delay"] for state in per_state]
    return max(range(len(delays)), key=lambda k: (delays[k], -k))


def point(values, key, vdd, output_rises, load_pf, start_ns, stop_ns, from_ns=0.0):
    """Delay and transition in ns and internal energy in pJ of one transient whose supply charge is integrated from from_ns."""
    figures = {name: values[f"{key}_{name}"] for name in FIGURES}
    rail = vdd if output_rises else 0.0
    if abs(figures["final"] - rail) > SETTLED * vdd:
        raise ValueError(f"{key}: output ends at {figures['final']:.4g} V, not settled at its rail")
    if figures["delay"] <= 0 or figures["transition"] <= 0:
        raise ValueError(f"{key}: delay {figures['delay']:.4g} s or transition {figures['transition']:.4g} s is not positive")
    supplied = -figures["charge"]
    leaked = -figures["before"] * (start_ns - from_ns) * 1e-9 - figures["after"] * (stop_ns - start_ns) * 1e-9
    energy = vdd * (supplied - leaked)
    if output_rises:
        energy -= load_pf * 1e-12 * vdd * vdd
    return {"delay": figures["delay"] * 1e9, "transition": figures["transition"] * 1e9, "energy": energy * 1e12}


def table(slews, loads, rows, figure):
    return Table(list(slews), list(loads), [[rows[i][j][figure] for j in range(len(loads))] for i in range(len(slews))])
