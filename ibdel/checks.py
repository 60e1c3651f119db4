import re
from dataclasses import dataclass, field
from pathlib import Path

PRESENT = re.compile(r"^(?P<name>[^:\s]+):liberty:(?P<cell>[^/\s]+)/(?P<corner>[^/\s]+)/present$")
ACCURACY_WORDS = ("unseen", "median", "reference", "timed", "accuracy")
ACCURACY_CHECKS = ("arcs", "reference")


class CheckError(Exception):
    pass


@dataclass
class Row:
    key: str
    reason: str
    line: int


def read_pending(path):
    path = Path(path)
    if not path.exists():
        raise CheckError(f"{path}: no such file")
    rows = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        if not text.strip():
            continue
        parts = text.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise CheckError(f"{path}:{number}: a row is a key and its reason, '{text.strip()}' has no reason")
        if parts[0].count(":") < 1:
            raise CheckError(f"{path}:{number}: '{parts[0]}' is not a key of the form NAME:CHECK[:ITEM]")
        rows.append(Row(parts[0], parts[1].strip(), number))
    keys = [row.key for row in rows]
    twice = sorted({key for key in keys if keys.count(key) > 1})
    if twice:
        raise CheckError(f"{path}: rows listed twice: {', '.join(twice)}")
    return rows


def left_out(rows):
    found = {}
    for row in rows:
        match = PRESENT.match(row.key)
        if match:
            found.setdefault((match["cell"], match["corner"]), row)
    return found


def accuracy_rows(rows):
    wrong = []
    for row in rows:
        if PRESENT.match(row.key):
            if not re.search(r"\d+(\.\d+)?\s*%", row.reason):
                wrong.append((row, "a left-out cell's row must give its measured error in percent"))
            continue
        fields = row.key.lower().split(":")
        if len(fields) > 1 and fields[1] in ACCURACY_CHECKS:
            wrong.append((row, f"the {fields[1]} check is an accuracy gate"))
        elif any(word in row.key.lower() for word in ACCURACY_WORDS):
            wrong.append((row, "names an accuracy gate"))
    return wrong


@dataclass
class GateResult:
    kept: list = field(default_factory=list)
    dropped: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    lines: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


def unseen_gate(worst, corner, rows):
    listed = left_out(rows)
    result = GateResult()
    for cell in sorted(worst):
        points = worst[cell]
        if not points:
            result.failures.append(f"{cell}: no unseen points were judged")
            continue
        misses = [point for point in points if not point.share <= 1.0]
        row = listed.get((cell, corner))
        worst_point = max(points, key=lambda point: point.share)
        if not misses and row is None:
            result.kept.append(cell)
            result.lines.append(f"pass  {worst_point.line()}")
        elif not misses:
            result.failures.append(f"{cell}: passes the unseen-point gate ({worst_point.line()}) yet signoff/pending line {row.line} "
                                   f"leaves it out; remove the row")
        elif row is None:
            for point in sorted(misses, key=lambda point: -point.share):
                result.failures.append(f"{cell}: unseen-point miss {point.line()}")
        else:
            result.dropped[cell] = misses
            for point in misses:
                result.lines.append(f"left out  {point.line()}")
    return result
