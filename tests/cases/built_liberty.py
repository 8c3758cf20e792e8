from characterise.verilog import attribute, constraint_entry, read_liberty, rows, table


def one_group(path, cell, pin, kind, **wanted):
    """The one group of a kind under a pin whose simple attributes have the wanted values."""
    found = read_liberty(path).get_group("cell", cell).get_group("pin", pin).get_groups(kind)
    found = [group for group in found if all(attribute(group, key, f"{cell}/{pin}") == value for key, value in wanted.items())]
    assert len(found) == 1, f"expected one {kind} group on {pin} with {wanted}, found {len(found)}"
    return found[0]


def table_entry(path, cell, pin, kind, related, name, point):
    group = one_group(path, cell, pin, kind, related_pin=related)
    _, _, values = table(group, name, f"{cell}/{pin} {kind}")
    return values[point[0]][point[1]]


def constraint(path, cell, kind, name, point):
    """A constraint of D at a point, with the related and constrained slews of the point."""
    group = one_group(path, cell, "D", "timing", timing_type=kind)
    value, _ = constraint_entry(group, name, f"{cell}/D {kind}", point)
    index = group.get_group(name)
    return value, [rows(index, key)[0][k] for key, k in zip(("index_1", "index_2"), point)]


def pin_energy(path, cell, pin, when, name, slew):
    """An input pin energy at one slew index, with that slew."""
    power = one_group(path, cell, pin, "internal_power", when=when).get_group(name)
    return rows(power, "values")[0][slew], rows(power, "index_1")[0][slew]
