from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path


class CannotRun(Exception):
    """A check that cannot run: the message names the file, and the line where there is one."""

    def __init__(self, path, reason, line=None):
        self.path = str(path)
        self.reason = reason
        self.line = line
        place = f"{self.path}:{line}" if line else self.path
        super().__init__(f"{place}: {reason}")


def read_text(path):
    """A file that the run needs, as text; one that cannot be read stops the run."""
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CannotRun(path, f"cannot read: {error}") from None


@dataclass(frozen=True)
class Finding:
    check: str
    cell: str
    rule: str
    x: float | None
    y: float | None
    measured: object
    limit: object
    source: str
    line: int | None
    message: str

    @classmethod
    def against(cls, limit, check, cell, x, y, measured, message, rule=None):
        """A finding whose limit, source file and line are the given limit's."""
        value = float(limit.value) if isinstance(limit.value, Decimal) else limit.value
        return cls(check, cell, rule or limit.rule, x, y, measured, value, limit.file, limit.line, message)


@dataclass(frozen=True)
class NotChecked:
    check: str
    cell: str
    item: str
    reason: str
