import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .effort import EDGES

PRESENT = re.compile(r"^(?P<name>[^:\s]+):liberty:(?P<cell>[^/\s]+)/(?P<corner>[^/\s]+)/present$")
ACCURACY_WORDS = ("unseen", "median", "reference", "timed", "accuracy")
ACCURACY_CHECKS = ("arcs", "reference")
SIGNOFF_MISS = "left out: signoff arcs miss"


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
        elif not misses and row.reason.startswith(SIGNOFF_MISS):
            # signoff's own off-grid point found what the unseen points did not, so the row stands
            result.dropped[cell] = []
            result.lines.append(f"left out  {cell}: {row.reason}")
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


# cell consistency

CAPACITANCE_BOUND = 0.10
# the worst |arc/predicted - 1| of the clean sample at the typical corners, rounded up to the next 0.05
EFFORT_BOUNDS = {"g": 0.50, "p": 2.00}
EFFORT_REASON = (
    "The g and p bounds are the worst deviation of the arc level from the flavour level over the clean sample at the\n"
    "typical corners, rounded up; the slow and fast corners and drives 2 and 4 are not measured yet.\n"
    "p is loose because the flavour level takes the parasitic delay from drain capacitance alone, and a trades\n"
    "intercept against slope on the inverters.")
EFFORT_FIGURES = ("g", "p")


@dataclass
class ConsistencyResult:
    failures: list = field(default_factory=list)
    lines: list = field(default_factory=list)
    worst: dict = field(default_factory=dict)

    @property
    def passed(self):
        return not self.failures


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def consistency_gate(level, bounds):
    """Each pin capacitance within CAPACITANCE_BOUND of its prediction, and each arc's g and p within the relative bounds given."""
    for figure in EFFORT_FIGURES:
        bound = bounds.get(figure) if isinstance(bounds, dict) else None
        if not _finite(bound) or not bound > 0:
            raise CheckError(f"consistency bound of {figure} is {bound!r}, not a positive number")
    arcs, capacitance, parameters = (getattr(level, name, None) for name in ("arcs", "capacitance", "parameters"))
    if not all(isinstance(table, dict) for table in (arcs, capacitance, parameters)):
        raise CheckError("the flavour level has no arcs, capacitances or parameters to judge")

    result = ConsistencyResult()
    judged, misses = [], []

    def judge(item, figure, measured, predicted, bound):
        for value, what in ((measured, "measured"), (predicted, "predicted")):
            if not _finite(value):
                misses.append((math.inf, f"{item} {figure}: the {what} value is {value!r}, not a number"))
                return
        if not predicted > 0:
            misses.append((math.inf, f"{item} {figure}: the predicted value is {predicted:.4g}, not positive"))
            return
        deviation = measured / predicted - 1
        share = abs(deviation) / bound
        text = (f"{item} {figure}: {measured:.4g} against {predicted:.4g} predicted, {100 * deviation:+.1f}%, "
                f"{share:.2f} of the {100 * bound:g}% bound")
        judged.append((figure, share, text))
        if not share <= 1.0:
            misses.append((share, text))

    if not arcs:
        misses.append((math.inf, "no arcs were judged"))
    for cell, pin in dict.fromkeys(arcs.values()):
        pair = capacitance.get((cell, pin))
        if not isinstance(pair, tuple) or len(pair) != 2:
            misses.append((math.inf, f"{cell}/{pin} pin capacitance: no prediction"))
            continue
        predicted, measured = pair
        judge(f"{cell}/{pin}", "pin capacitance", measured, predicted, CAPACITANCE_BOUND)
    for name in arcs:
        for edge in EDGES:
            edges = parameters.get(name)
            entry = edges.get(edge) if isinstance(edges, dict) else None
            if not isinstance(entry, dict):
                misses.append((math.inf, f"{name} {edge}: no flavour-level prediction"))
                continue
            for figure in EFFORT_FIGURES:
                pair = entry.get(figure) if isinstance(entry.get(figure), dict) else {}
                judge(f"{name} {edge}", figure, pair.get("arc"), pair.get("predicted"), bounds[figure])

    for figure in ("pin capacitance", *EFFORT_FIGURES):
        mine = [(share, text) for other, share, text in judged if other == figure]
        if mine:
            share, text = max(mine, key=lambda row: row[0])
            result.worst[figure] = (share, text)
            result.lines.append(f"worst  {text}")
    result.lines += [f"{'pass' if share <= 1.0 else 'miss'}  {text}" for _, share, text in judged]
    result.failures = [text for _, text in sorted(misses, key=lambda row: -row[0])]
    return result
