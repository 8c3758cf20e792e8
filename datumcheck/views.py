import re
from dataclasses import dataclass, field

from liberty.parser import ExceptionWithLineNum, LibertyParserError, parse_liberty
from liberty.types import EscapedString

from datumcheck.findings import CannotRun, read_text

DIRECTIONS = ("input", "output", "inout")
VERILOG_WORDS = {"input", "output", "inout", "wire", "reg", "logic", "signed", "tri", "supply0", "supply1", "wand", "wor"}
MODULE = re.compile(r"\bmodule\s+([A-Za-z_][\w$]*)\s*(?:#\s*\((?:[^()]|\([^()]*\))*\)\s*)?\((.*?)\)\s*;(.*?)\bendmodule\b", re.S)
DECLARATION = re.compile(r"\b(input|output|inout)\b([^;]*);")
IDENTIFIER = re.compile(r"[A-Za-z_][\w$]*")


@dataclass
class Entry:
    """One cell of a view: its pins by name, each with its direction where the view gives one."""
    file: str
    line: int | None
    pins: dict = field(default_factory=dict)


def plain(value):
    if isinstance(value, EscapedString):
        value = value.value
    return str(value).strip('"')


def liberty(path):
    try:
        library = parse_liberty(read_text(path))
    except ExceptionWithLineNum as error:
        raise CannotRun(path, f"not a Liberty file: {error.e}", error.line_num + 1) from None
    except LibertyParserError as error:
        raise CannotRun(path, f"not a Liberty file: {error}") from None
    if library.group_name != "library":
        raise CannotRun(path, f"expected a library group, found {library.group_name}")
    cells = {}
    for group in library.get_groups("cell"):
        if len(group.args) != 1:
            raise CannotRun(path, "a cell group without exactly one name")
        entry = Entry(str(path), None)
        for pin in group.get_groups("pin"):
            direction = pin.get("direction")
            direction = plain(direction) if direction is not None else None
            if direction == "internal":
                continue
            for name in pin.args:
                entry.pins[plain(name)] = direction
        for pin in group.get_groups("pg_pin"):
            for name in pin.args:
                entry.pins[plain(name)] = None
        cells.setdefault(plain(group.args[0]), []).append(entry)
    if not cells:
        raise CannotRun(path, "no cell group")
    return cells


def without_comments(text):
    """Comments blanked out, with their newlines kept for the line numbers."""
    def blank(match):
        return re.sub(r"[^\n]", " ", match.group(0))
    return re.sub(r"/\*.*?\*/|//[^\n]*", blank, text, flags=re.S)


def names(text):
    text = re.sub(r"\[[^\]]*\]", " ", text)
    return [word for word in IDENTIFIER.findall(text) if word not in VERILOG_WORDS]


def verilog(path):
    text = without_comments(read_text(path))
    cells = {}
    matched = 0
    for match in MODULE.finditer(text):
        matched += 1
        line = text.count("\n", 0, match.start()) + 1
        entry = Entry(str(path), line)
        direction = None
        for piece in match.group(2).split(","):
            words = IDENTIFIER.findall(re.sub(r"\[[^\]]*\]", " ", piece))
            stated = [word for word in words if word in DIRECTIONS]
            if stated:
                direction = stated[-1]
            found = names(piece)
            if not found:
                continue
            entry.pins[found[-1]] = direction
        for declaration in DECLARATION.finditer(match.group(3)):
            for name in names(declaration.group(2)):
                if name in entry.pins:
                    entry.pins[name] = declaration.group(1)
        cells.setdefault(match.group(1), []).append(entry)
    opened = [match.start() for match in re.finditer(r"\bmodule\b", text)]
    if len(opened) != matched:
        starts = {match.start() for match in MODULE.finditer(text)}
        first = next(start for start in opened if start not in starts)
        raise CannotRun(path, "module without a port list or an endmodule", text.count("\n", 0, first) + 1)
    if not cells:
        raise CannotRun(path, "no module")
    return cells


def cdl(path):
    lines = read_text(path).splitlines()
    statements = []
    for number, line in enumerate(lines, start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and statements:
            statements[-1][1].extend(stripped[1:].split())
            continue
        statements.append((number, stripped.split()))
    cells = {}
    open_cell = None
    for number, words in statements:
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            if open_cell is not None:
                raise CannotRun(path, f".SUBCKT inside .SUBCKT {open_cell[0]} opened at line {open_cell[1]}", number)
            if len(words) < 2:
                raise CannotRun(path, ".SUBCKT without a name", number)
            entry = Entry(str(path), number)
            for word in words[2:]:
                if "=" in word:
                    break
                entry.pins[word] = None
            cells.setdefault(words[1], []).append(entry)
            open_cell = (words[1], number)
        elif keyword == ".ENDS":
            if open_cell is None:
                raise CannotRun(path, ".ENDS without a .SUBCKT", number)
            open_cell = None
    if open_cell is not None:
        raise CannotRun(path, f".SUBCKT {open_cell[0]} has no .ENDS", open_cell[1])
    if not cells:
        raise CannotRun(path, "no .SUBCKT")
    return cells
