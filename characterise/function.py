"""Liberty functions: parsing and evaluation."""

import re


class Expression:
    def __init__(self, text, names, where):
        self.items = re.findall(r"[A-Za-z_][\w\[\]]*|[01]|\S", text)
        self.position = 0
        self.names = names
        self.where = where
        self.text = text

    def fail(self, message):
        raise ValueError(f"{self.where}: {message} in function '{self.text}'")

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else None

    def take(self):
        token = self.peek()
        if token is None:
            self.fail("unexpected end")
        self.position += 1
        return token

    def parse(self):
        if not self.items:
            self.fail("empty expression")
        tree = self.either()
        if self.peek() is not None:
            self.fail(f"unexpected '{self.peek()}'")
        return tree

    # liberty binds xor ahead of and, and and ahead of or
    def either(self):
        terms = [self.both()]
        while self.peek() in ("|", "+"):
            self.position += 1
            terms.append(self.both())
        return terms[0] if len(terms) == 1 else ("|", terms)

    def both(self):
        terms = [self.differ()]
        while self.peek() in ("&", "*"):
            self.position += 1
            terms.append(self.differ())
        return terms[0] if len(terms) == 1 else ("&", terms)

    def differ(self):
        terms = [self.unary()]
        while self.peek() == "^":
            self.position += 1
            terms.append(self.unary())
        return terms[0] if len(terms) == 1 else ("^", terms)

    def unary(self):
        token = self.take()
        if token == "!":
            tree = ("~", self.unary())
        elif token == "(":
            tree = self.either()
            if self.take() != ")":
                self.fail("unbalanced parenthesis")
        elif token in ("0", "1"):
            tree = f"1'b{token}"
        elif token in self.names:
            tree = token
        else:
            self.fail(f"'{token}' is not an input of the cell")
        while self.peek() == "'":
            self.position += 1
            tree = ("~", tree)
        return tree


def evaluate(tree, levels):
    """Value (0 or 1) of a parsed function at the given levels of its names."""
    if isinstance(tree, str):
        return {"1'b0": 0, "1'b1": 1}[tree] if tree.startswith("1'b") else levels[tree]
    operator, operand = tree
    if operator == "~":
        return 1 - evaluate(operand, levels)
    values = [evaluate(term, levels) for term in operand]
    if operator == "&":
        return int(all(values))
    if operator == "|":
        return int(any(values))
    return sum(values) % 2


def truth(text, names, where):
    """A function as a Python callable of a dict of levels."""
    tree = Expression(text, names, where).parse()
    return lambda levels: evaluate(tree, levels)
