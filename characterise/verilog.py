import re
from pathlib import Path

from lark.exceptions import LarkError
from liberty.boolean_functions import parse_boolean_function
from liberty.parser import ExceptionWithLineNum, LibertyParserError, parse_liberty
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken
from liberty.types import ArithExpression, EscapedString
from sympy.logic import boolalg

from characterise.liberty import SUPPLIES


# liberty reading

def failure(error):
    inner = error.e if isinstance(error, ExceptionWithLineNum) else error
    if isinstance(inner, UnexpectedToken):
        found = "the end of the file" if inner.actual is None else f"'{inner.actual}'"
        detail = f"expected {inner.expected}, found {found}"
    elif isinstance(inner, UnexpectedEndOfFile):
        detail = "the file ends inside a statement"
    else:
        detail = str(inner) or type(inner).__name__
    if isinstance(error, ExceptionWithLineNum):
        return f"unreadable text at line {error.line_num + 1}: {detail}"
    return detail


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such Liberty file")
    try:
        library = parse_liberty(path.read_text())
    except UnicodeDecodeError as error:
        raise ValueError(f"{path}: not a text file ({error.reason})") from None
    except LibertyParserError as error:
        raise ValueError(f"{path}: {failure(error)}") from None
    if library.group_name != "library" or not library.args:
        raise ValueError(f"{path}: expected one named library group, found {library.group_name}")
    return library


def plain(value):
    """A Liberty value as plain text, without the quotes of a string."""
    return value.value if isinstance(value, (EscapedString, ArithExpression)) else str(value)


def argument(group):
    return plain(group.args[0]) if group.args else ""


def attribute(group, key, where, default=None):
    """One simple attribute of a group as text; a second one of the same name is an error."""
    found = group.get_attributes(key)
    if len(found) > 1:
        raise ValueError(f"{where}: {len(found)} {key} attributes in one {group.group_name} group")
    return plain(found[0]) if found else default


def rows(group, key):
    """A complex attribute of quoted number lists, such as index_1 or values, as rows of floats."""
    found = group.get_attributes(key)
    if len(found) != 1:
        raise ValueError(f"expected one {key}, found {len(found)}")
    if not isinstance(found[0], list) or not found[0]:
        raise ValueError(f"{key} is not a list of quoted rows")
    return [[float(value) for value in plain(row).split(",")] for row in found[0]]


def numbers(group, name, where, second_index=True):
    """index_1, index_2 (empty where the table has none and second_index is False) and values of one table group."""
    tables = group.get_groups(name)
    if len(tables) != 1:
        raise ValueError(f"{where}: expected one {name} table, found {len(tables)}")
    found = tables[0]
    try:
        first = rows(found, "index_1")[0]
        second = rows(found, "index_2")[0] if second_index or "index_2" in found else []
        values = rows(found, "values")
    except ValueError as error:
        raise ValueError(f"{where} {name}: unreadable table ({error})") from None
    return first, second, values


# functions

OPERATORS = {boolalg.And: "&", boolalg.Or: "|", boolalg.Xor: "^"}


def render(function, where):
    if function.is_Symbol:
        return function.name
    if function in (boolalg.true, boolalg.false):
        return "1'b1" if function == boolalg.true else "1'b0"
    if isinstance(function, boolalg.Not):
        operand = function.args[0]
        inner = render(operand, where)
        return f"~{inner}" if operand.is_Symbol else f"~({inner})"
    operator = OPERATORS.get(type(function))
    if operator is None:
        raise ValueError(f"{where}: {type(function).__name__} is not a Liberty operator")
    parts = []
    for term in function.args:
        part = render(term, where)
        parts.append(part if term.is_Symbol or isinstance(term, boolalg.Not) else f"({part})")
    return f" {operator} ".join(parts)


def expression(text, names, where):
    """A Liberty function as Verilog. The terms of an and, or and xor come in the order that
    sympy keeps them, which sorts them and need not be the order of the Liberty text."""
    try:
        function = parse_boolean_function(text)
    except LarkError as error:
        detail = (str(error).splitlines() or [type(error).__name__])[0]
        raise ValueError(f"{where}: unreadable function '{text}' ({detail})") from None
    unknown = sorted(symbol.name for symbol in function.free_symbols if symbol.name not in names)
    if unknown:
        raise ValueError(f"{where}: '{unknown[0]}' is not an input of the cell in function '{text}'")
    return render(function, where)


def table(group, name, where):
    slews, loads, values = numbers(group, name, where)
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise ValueError(f"{where} {name}: {len(values)} rows do not match {len(slews)} slews by {len(loads)} loads")
    return slews, loads, values


# verilog text

def delay(value, where):
    if value < 0:
        raise ValueError(f"{where}: negative delay {value}")
    digits = 3
    while value > 0 and round(value, digits) == 0:
        digits += 1
    return f"{value:.{digits}f}"


def limit(value):
    """A timing check limit as the shortest text that reads back as the Liberty entry."""
    return repr(float(value))


def constraint_entry(group, name, where, point):
    """One entry of a constraint table: (related, constrained) for two indices, (related,) for one."""
    related, constrained, values = numbers(group, name, where, second_index=False)
    if constrained:
        shape = len(values) == len(related) and all(len(row) == len(constrained) for row in values)
    else:
        shape = len(values) == 1 and len(values[0]) == len(related)
    if not shape:
        raise ValueError(f"{where} {name}: values do not match {len(related)} by {len(constrained)} slews")
    i, j = point
    if not 0 <= i < len(related) or (constrained and not 0 <= j < len(constrained)):
        raise ValueError(f"{where} {name}: point {tuple(point)} is outside the {len(related)} by {len(constrained)} table")
    if constrained:
        return values[i][j], f"related slew {related[i]:.6g} ns, constrained slew {constrained[j]:.6g} ns"
    return values[0][i], f"related slew {related[i]:.6g} ns"


EDGES = {"rising": "posedge", "falling": "negedge"}


def timing_checks(cell, pins, inputs, constraint_point):
    """$setuphold and $width lines from the constraint groups of the input pins, each setup and hold
    limit the greater of the rise and fall constraints at the point; returns the lines and the
    points' slews. Setup and hold go in one $setuphold, which allows negative limits."""
    widths = []
    windows = {}
    corners = []
    for pin in inputs:
        for group in pins[pin].get_groups("timing"):
            kind = attribute(group, "timing_type", f"{cell}/{pin}", "combinational")
            where = f"{cell}/{pin} {kind}"
            related = attribute(group, "related_pin", where)
            if kind == "combinational":
                raise ValueError(f"{where}: a combinational timing group on an input pin is not supported")
            if related not in inputs:
                raise ValueError(f"{where}: related pin '{related}' is not an input")
            names = [name for name in ("rise_constraint", "fall_constraint") if group.get_groups(name)]
            if not names:
                raise ValueError(f"{where}: no rise_constraint or fall_constraint table")
            entries = {name: constraint_entry(group, name, where, constraint_point) for name in names}
            for _, corner in entries.values():
                corner = f"pulse width at {corner}" if kind == "min_pulse_width" else corner
                if corner not in corners:
                    corners.append(corner)
            check, _, edge = kind.rpartition("_")
            if kind == "min_pulse_width":
                for name, (value, _) in entries.items():
                    if value <= 0:
                        raise ValueError(f"{where} {name}: pulse width {value} is not positive")
                    widths.append(f"$width({'posedge' if name == 'rise_constraint' else 'negedge'} {pin}, {limit(value)});")
            elif check in ("setup", "hold") and edge in EDGES:
                window = windows.setdefault((pin, related, edge), {})
                if check in window:
                    raise ValueError(f"{where}: a second {kind} group against {related}")
                window[check] = max(value for value, _ in entries.values())
            else:
                raise ValueError(f"{where}: timing type {kind} is not supported")

    checks = []
    for (pin, related, edge), window in windows.items():
        for check in ("setup", "hold"):
            if check not in window:
                raise ValueError(f"{cell}/{pin}: no {check}_{edge} group against {related}, and $setuphold needs both limits")
        checks.append(f"$setuphold({EDGES[edge]} {related}, {pin}, {limit(window['setup'])}, {limit(window['hold'])});")
    return checks + widths, corners


# the storage groups of Liberty, with the attributes that name the data and the clock
STORAGE = {"latch": ("data_in", "enable"), "ff": ("next_state", "clocked_on")}


def storage_group(cell, group, inputs):
    """The cell's one latch or ff group as kind, state, complement, data and clock; None without one."""
    found = [(kind, item) for kind in STORAGE for item in group.get_groups(kind)]
    if len(found) > 1:
        raise ValueError(f"{cell}: more than one latch or ff group")
    if not found:
        return None
    kind, item = found[0]
    states = [plain(value) for value in item.args]
    if len(states) != 2:
        raise ValueError(f"{cell}: {kind} group needs a state and its complement, not {states}")
    data, clock = STORAGE[kind]
    stored = {"kind": kind, "state": states[0], "complement": states[1],
              "data": attribute(item, data, cell), "clock": attribute(item, clock, cell)}
    for role in ("data", "clock"):
        if stored[role] not in inputs:
            raise ValueError(f"{cell}: {kind} {role} '{stored[role]}' is not an input")
    return stored


def verilog_text(cell, liberty_path, point, command, ports, constraint_point=(1, 1)):
    """Behavioural model of a Liberty cell, with the delays of table point (slew index, load index)
    and the timing check limits of constraint table point (related index, constrained index)."""
    library = read_liberty(liberty_path)
    library_name = argument(library)
    found = library.get_groups("cell", cell)
    if len(found) != 1:
        raise ValueError(f"{liberty_path}: expected one cell {cell}, found {len(found)}")
    pins = {argument(group): group for group in found[0].get_groups("pin") if group.args}
    directions = {name: attribute(group, "direction", f"{cell}/{name}") for name, group in pins.items()}
    inputs = [name for name, direction in directions.items() if direction == "input"]
    outputs = [name for name, direction in directions.items() if direction == "output"]
    if len(inputs) + len(outputs) != len(pins):
        raise ValueError(f"{cell}: pins other than inputs and outputs are not supported")
    if not outputs:
        raise ValueError(f"{cell}: no output pin in {liberty_path}")
    if sorted(ports) != sorted(list(pins) + list(SUPPLIES)):
        raise ValueError(f"{cell}: ports {', '.join(ports)} do not match the Liberty pins and supplies {', '.join(sorted(list(pins) + list(SUPPLIES)))}")

    stored = storage_group(cell, found[0], inputs)
    names = inputs + ([stored["state"], stored["complement"]] if stored else [])

    slew_index, load_index = point
    assigns = []
    paths = []
    corners = []
    for output in outputs:
        group = pins[output]
        where = f"{cell}/{output}"
        function = attribute(group, "function", where)
        if not function:
            raise ValueError(f"{where}: output pin has no function")
        assigns.append((output, expression(function, names, where)))

        arcs = group.get_groups("timing")
        if not arcs:
            raise ValueError(f"{where}: no timing arc")
        for arc in arcs:
            related = attribute(arc, "related_pin", where)
            if related not in inputs:
                raise ValueError(f"{where}: timing arc from '{related}', which is not an input")
            arc_where = f"{where} from {related}"
            kind = attribute(arc, "timing_type", arc_where, "combinational")
            if kind == "combinational":
                head = f"({related} => {output})"
            elif kind == "rising_edge" and stored is not None:
                if stored["kind"] == "ff" and related != stored["clock"]:
                    raise ValueError(f"{arc_where}: a rising_edge arc of a flip-flop from '{related}', which is not its clocked_on")
                head = f"(posedge {related} => ({output} +: {stored['data']}))"
            else:
                raise ValueError(f"{arc_where}: timing type {kind} is not supported")

            delays = []
            for name in ("cell_rise", "cell_fall"):
                slews, loads, values = table(arc, name, arc_where)
                if not (0 <= slew_index < len(slews) and 0 <= load_index < len(loads)):
                    raise ValueError(f"{arc_where} {name}: point {tuple(point)} is outside the {len(slews)} by {len(loads)} table")
                delays.append(delay(values[slew_index][load_index], f"{arc_where} {name}"))
                corner = f"slew {slews[slew_index]:.6g} ns, load {loads[load_index]:.6g} pF"
                if corner not in corners:
                    corners.append(corner)

            condition = attribute(arc, "when", arc_where)
            prefix = f"if ({expression(condition, inputs, arc_where)}) " if condition else ""
            head = prefix + head
            if any(path.startswith(head + " =") for path in paths):
                raise ValueError(f"{arc_where}: a second arc gives the same specify path {head}")
            paths.append(f"{head} = ({delays[0]}, {delays[1]});")
    checks, check_corners = timing_checks(cell, pins, inputs, constraint_point)

    lines = [
        f"// generated by {command}; do not edit",
        f"// delays of {library_name} at table point {tuple(point)}: {'; '.join(corners)}",
    ]
    if checks:
        lines.append(f"// timing check limits of {library_name} at constraint table point {tuple(constraint_point)}: "
                     f"{'; '.join(check_corners)}; setup and hold are the greater of the rise and fall constraints")
    lines += [
        "`timescale 1ns / 1ps",
        "",
        f"module {cell} ({', '.join(ports)});",
    ]
    for port in ports:
        lines.append(f"  {'output' if port in outputs else 'input'} {port};")
    lines.append("")
    powered = "VPWR == 1'b1 && VGND == 1'b0"
    if stored and stored["kind"] == "latch":
        state = stored["state"]
        lines += [
            f"  reg {state};",
            "",
            "  // an enable that is neither high nor low makes the state unknown unless D already equals it",
            "  always @*",
            f"    if (!({powered}))",
            f"      {state} = 1'bx;",
            f"    else if ({stored['clock']} == 1'b1)",
            f"      {state} = {stored['data']};",
            f"    else if ({stored['clock']} !== 1'b0 && {state} !== {stored['data']})",
            f"      {state} = 1'bx;",
            "",
        ]
    elif stored:
        state = stored["state"]
        lines += [
            f"  reg {state};",
            "",
            "  // a clock that rises to an unknown level makes the state unknown unless D already equals it",
            f"  always @(posedge {stored['clock']})",
            f"    if (!({powered}))",
            f"      {state} <= 1'bx;",
            f"    else if ({stored['clock']} === 1'b1)",
            f"      {state} <= {stored['data']};",
            f"    else if ({state} !== {stored['data']})",
            f"      {state} <= 1'bx;",
            "",
        ]
    if stored and any(stored["complement"] in re.findall(r"\w+", function) for _, function in assigns):
        lines += [f"  wire {stored['complement']} = ~{stored['state']};", ""]
    for output, function in assigns:
        lines.append(f"  assign {output} = ({powered}) ? {function} : 1'bx;")
    lines += ["", "  specify"]
    lines += [f"    {path}" for path in paths]
    lines += [f"    {check}" for check in checks]
    lines += ["  endspecify", "endmodule"]
    return "\n".join(lines) + "\n"


def write_verilog(cell, liberty_path, point, path, command, ports, constraint_point=(1, 1)):
    text = verilog_text(cell, liberty_path, point, command, ports, constraint_point)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return text


def tap_text(cell, ports, command):
    """Model of a cell with supply ports only, such as the tap cell: it has no function and no timing."""
    unknown = [port for port in ports if port not in SUPPLIES]
    if unknown or not ports:
        raise ValueError(f"{cell}: a tap model takes supply ports only, not {', '.join(unknown) or 'none'}")
    lines = [f"// generated by {command}; do not edit", "`timescale 1ns / 1ps", "",
             f"module {cell} ({', '.join(ports)});"]
    lines += [f"  input {port};" for port in ports]
    lines += ["endmodule", ""]
    return "\n".join(lines)
