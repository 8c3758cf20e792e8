"""Strict reader of the LEF statements that datumcheck needs, for technology and cell LEF.

KLayout's LEF reader keeps no pin USE, CLASS, SYMMETRY or antenna statement, so the
cells' LEF is read here. Every number keeps its line for the findings.
"""

from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from datumcheck.findings import CannotRun, read_text

# blocks that end with END and their own name, by the block they sit in
NAMED_BLOCKS = {
    None: {"LAYER", "SITE", "VIA", "VIARULE", "MACRO", "NONDEFAULTRULE"},
    "MACRO": {"PIN"},
    "NONDEFAULTRULE": {"LAYER", "VIA"},
}
# blocks that end with END and a fixed word
WORD_BLOCKS = {None: {"UNITS": "UNITS", "PROPERTYDEFINITIONS": "PROPERTYDEFINITIONS", "SPACING": "SPACING"}}
# blocks that end with a bare END
BARE_BLOCKS = {"MACRO": {"OBS"}, "PIN": {"PORT"}}


@dataclass
class Statement:
    keyword: str
    words: list
    line: int


@dataclass
class Block:
    kind: str
    name: str | None
    line: int
    statements: list = field(default_factory=list)
    blocks: list = field(default_factory=list)
    qualifiers: list = field(default_factory=list)

    def first(self, keyword):
        for statement in self.statements:
            if statement.keyword == keyword:
                return statement
        return None


@dataclass
class Shape:
    layer: str
    rect: tuple | None
    polygon: tuple | None
    line: int


@dataclass
class Pin:
    name: str
    line: int
    direction: str | None = None
    use: str | None = None
    shape: str | None = None
    statements: list = field(default_factory=list)
    ports: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    file: str
    line: int
    cell_class: tuple = ()
    foreign: str | None = None
    origin: tuple | None = None
    size: tuple | None = None
    size_line: int | None = None
    symmetry: tuple = ()
    site: str | None = None
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)
    statements: list = field(default_factory=list)


@dataclass
class Site:
    name: str
    width: Decimal
    height: Decimal
    file: str
    line: int
    # the whole SITE block, for its CLASS and SYMMETRY with their lines
    block: Block | None = None


@dataclass
class Layer:
    name: str
    file: str
    line: int
    type: str | None = None
    direction: Statement | None = None
    pitch: Statement | None = None
    offset: Statement | None = None
    width: Statement | None = None
    statements: list = field(default_factory=list)


@dataclass
class Via:
    name: str
    file: str
    line: int
    shapes: list = field(default_factory=list)


@dataclass
class Lef:
    file: str
    database_microns: int | None = None
    manufacturing_grid: Statement | None = None
    sites: dict = field(default_factory=dict)
    layers: dict = field(default_factory=dict)
    vias: dict = field(default_factory=dict)
    macros: dict = field(default_factory=dict)


def tokens(text, path):
    """Words of the file with their line numbers; comments run from # to the end of the line."""
    result = []
    for number, line in enumerate(text.splitlines(), start=1):
        position = 0
        while position < len(line):
            character = line[position]
            if character.isspace():
                position += 1
            elif character == "#":
                break
            elif character == '"':
                end = line.find('"', position + 1)
                if end < 0:
                    raise CannotRun(path, "string without its closing quote", number)
                result.append((line[position:end + 1], number))
                position = end + 1
            elif character == ";":
                result.append((";", number))
                position += 1
            else:
                end = position
                while end < len(line) and not line[end].isspace() and line[end] not in ';"':
                    end += 1
                result.append((line[position:end], number))
                position = end
    return result


def parse(text, path):
    """The file's statement tree: blocks with their statements, each with its line."""
    words = tokens(text, path)
    top = Block("LIBRARY", None, 1)
    stack = [top]
    index = 0

    def take(position):
        if position >= len(words):
            opened = stack[-1]
            where = f" {opened.kind} {opened.name or ''}".rstrip()
            raise CannotRun(path, f"file ends inside{where} opened at line {opened.line}", words[-1][1] if words else None)
        return words[position]

    while index < len(words):
        word, line = words[index]
        block = stack[-1]
        context = None if block is top else block.kind

        if word == "END":
            name, _ = take(index + 1)
            if block is top:
                if name != "LIBRARY":
                    raise CannotRun(path, f"END {name} outside every block", line)
                if index + 2 < len(words):
                    raise CannotRun(path, f"text after END LIBRARY: {words[index + 2][0]}", words[index + 2][1])
                return top
            if block.name is None:
                stack.pop()
                index += 1
                continue
            expected = block.name
            if name != expected:
                raise CannotRun(path, f"END {name} closes {block.kind} {expected} opened at line {block.line}", line)
            stack.pop()
            index += 2
            continue

        if word in NAMED_BLOCKS.get(context, set()) and not ends_as_statement(words, index):
            name, _ = take(index + 1)
            child = Block(word, name, line)
            block.blocks.append(child)
            stack.append(child)
            index += 2
            # the rest of the opening line qualifies the block (VIA name DEFAULT, VIARULE name GENERATE)
            while index < len(words) and words[index][1] == line and words[index][0] != ";":
                child.qualifiers.append(words[index][0])
                index += 1
            continue
        if word in WORD_BLOCKS.get(context, {}) and not ends_as_statement(words, index):
            child = Block(word, WORD_BLOCKS[context][word], line)
            block.blocks.append(child)
            stack.append(child)
            index += 1
            continue
        if word in BARE_BLOCKS.get(context, set()):
            child = Block(word, None, line)
            block.blocks.append(child)
            stack.append(child)
            index += 1
            continue

        end = index
        while take(end)[0] != ";":
            if take(end)[0] == "END" and end > index:
                raise CannotRun(path, f"statement {word} has no closing semicolon", line)
            end += 1
        block.statements.append(Statement(word, [w for w, _ in words[index + 1:end]], line))
        index = end + 1

    if len(stack) > 1:
        take(len(words))
    raise CannotRun(path, "no END LIBRARY", words[-1][1] if words else None)


def ends_as_statement(words, index):
    """A block opener written as a statement (SITE name ; inside a MACRO, LAYER name ; in a VIA)."""
    return index + 2 < len(words) and words[index + 2][0] == ";"


def number(word, path, line):
    try:
        value = Decimal(word)
    except InvalidOperation:
        raise CannotRun(path, f"{word} is not a number", line) from None
    if not value.is_finite():
        raise CannotRun(path, f"{word} is not a number", line)
    return value


def numbers(words, path, line, count=None):
    values = tuple(number(word, path, line) for word in words)
    if count is not None and len(values) != count:
        raise CannotRun(path, f"{count} numbers wanted, found {len(words)}", line)
    return values


def shapes(block, path):
    """LAYER, RECT and POLYGON of a PORT or OBS, with MASK and ITERATE refused."""
    result = []
    layer = None
    for statement in block.statements:
        words = statement.words
        if statement.keyword == "LAYER":
            if not words:
                raise CannotRun(path, "LAYER without a name", statement.line)
            layer = words[0]
            continue
        if statement.keyword not in ("RECT", "POLYGON"):
            continue
        if layer is None:
            raise CannotRun(path, f"{statement.keyword} before any LAYER", statement.line)
        if words and words[0] == "MASK":
            words = words[2:]
        if statement.keyword == "RECT":
            values = numbers(words, path, statement.line, 4)
            x0, y0, x1, y1 = values
            rect = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
            result.append(Shape(layer, rect, None, statement.line))
        else:
            values = numbers(words, path, statement.line)
            if len(values) < 6 or len(values) % 2:
                raise CannotRun(path, "POLYGON needs three or more points", statement.line)
            points = tuple(zip(values[0::2], values[1::2]))
            result.append(Shape(layer, None, points, statement.line))
    return result


def read(path):
    path = Path(path)
    return interpret(parse(read_text(path), path), path)


def interpret(top, path):
    lef = Lef(str(path))
    for statement in top.statements:
        if statement.keyword == "MANUFACTURINGGRID":
            numbers(statement.words, path, statement.line, 1)
            lef.manufacturing_grid = statement
    for block in top.blocks:
        if block.kind == "UNITS":
            database = block.first("DATABASE")
            if database:
                if len(database.words) != 2 or database.words[0] != "MICRONS":
                    raise CannotRun(path, "DATABASE MICRONS wants one number", database.line)
                lef.database_microns = int(number(database.words[1], path, database.line))
        elif block.kind == "SITE":
            lef.sites[block.name] = site(block, path)
        elif block.kind == "LAYER":
            lef.layers[block.name] = layer(block, path)
        elif block.kind == "VIA":
            via = Via(block.name, str(path), block.line)
            via.shapes = shapes(block, path)
            lef.vias[block.name] = via
        elif block.kind == "MACRO":
            if block.name in lef.macros:
                raise CannotRun(path, f"MACRO {block.name} defined twice", block.line)
            lef.macros[block.name] = macro(block, path)
    return lef


def site(block, path):
    size = block.first("SIZE")
    if size is None:
        raise CannotRun(path, f"SITE {block.name} has no SIZE", block.line)
    if len(size.words) != 3 or size.words[1] != "BY":
        raise CannotRun(path, "SIZE wants width BY height", size.line)
    width = number(size.words[0], path, size.line)
    height = number(size.words[2], path, size.line)
    return Site(block.name, width, height, str(path), size.line, block)


def layer(block, path):
    result = Layer(block.name, str(path), block.line, statements=block.statements)
    for statement in block.statements:
        if statement.keyword == "TYPE" and statement.words:
            result.type = statement.words[0]
        elif statement.keyword == "DIRECTION":
            if len(statement.words) != 1 or statement.words[0] not in ("HORIZONTAL", "VERTICAL", "DIAG45", "DIAG135"):
                raise CannotRun(path, f"DIRECTION {' '.join(statement.words)} is not a direction", statement.line)
            result.direction = statement
        elif statement.keyword in ("PITCH", "OFFSET"):
            values = numbers(statement.words, path, statement.line)
            if len(values) not in (1, 2):
                raise CannotRun(path, f"{statement.keyword} wants one or two numbers", statement.line)
            setattr(result, statement.keyword.lower(), statement)
        elif statement.keyword == "WIDTH":
            numbers(statement.words, path, statement.line, 1)
            result.width = statement
    return result


def macro(block, path):
    result = Macro(block.name, str(path), block.line, statements=block.statements)
    for statement in block.statements:
        words = statement.words
        if statement.keyword == "CLASS":
            result.cell_class = tuple(words)
        elif statement.keyword == "FOREIGN":
            result.foreign = words[0] if words else None
        elif statement.keyword == "ORIGIN":
            result.origin = numbers(words, path, statement.line, 2)
        elif statement.keyword == "SIZE":
            if len(words) != 3 or words[1] != "BY":
                raise CannotRun(path, "SIZE wants width BY height", statement.line)
            result.size = (number(words[0], path, statement.line), number(words[2], path, statement.line))
            result.size_line = statement.line
        elif statement.keyword == "SYMMETRY":
            result.symmetry = tuple(words)
        elif statement.keyword == "SITE":
            if not words:
                raise CannotRun(path, "SITE without a name", statement.line)
            result.site = words[0]
    for child in block.blocks:
        if child.kind == "PIN":
            if child.name in result.pins:
                raise CannotRun(path, f"PIN {child.name} of {block.name} defined twice", child.line)
            result.pins[child.name] = pin(child, path)
        elif child.kind == "OBS":
            result.obstructions.extend(shapes(child, path))
    return result


def pin(block, path):
    result = Pin(block.name, block.line, statements=block.statements)
    for statement in block.statements:
        if statement.keyword in ("DIRECTION", "USE", "SHAPE") and statement.words:
            setattr(result, statement.keyword.lower(), statement.words[0])
    for child in block.blocks:
        result.ports.append(shapes(child, path))
    return result
