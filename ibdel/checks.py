import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .plans import EDGES

PRESENT = re.compile(r"^(?P<name>[^:\s]+):liberty:(?P<cell>[^/\s]+)/(?P<corner>[^/\s]+)/present$")
ACCURACY_WORDS = ("unseen", "median", "reference", "timed", "accuracy")
ACCURACY_CHECKS = ("arcs", "reference")
SIGNOFF_MISS = "left out: signoff arcs miss"
GRID_MISS = "left out: grid review miss"
# misses found outside the gate's own points: signoff's arcs check and the review of every grid point
FOUND_ELSEWHERE = (SIGNOFF_MISS, GRID_MISS)
NOT_MEASURED = "left out: not measured"
# a listed cell that misses by more than its row's share plus this fails, so that a row cannot absorb a regression
GROWTH = 0.01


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
            if row.reason.startswith(NOT_MEASURED):
                continue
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
    misses: dict = field(default_factory=dict)

    @property
    def passed(self):
        return not self.failures


def _share(text):
    found = re.search(r"(\d+(?:\.\d+)?) (?:of the (?:\d+(?:\.\d+)?% )?bound|times the allowed error)", text)
    return float(found[1]) if found else None


def _miss_name(point):
    return "training-point miss" if point.part == "train" else "unseen-point miss"


def cell_gate(worst, corner, rows, consistency=None, unmeasured=None):
    """worst maps each cell to the worst points of its tables, unseen and training; consistency maps cells to their
    misses, and unmeasured the cells that ngspice cannot simulate to the reason."""
    listed = left_out(rows)
    consistency = consistency or {}
    result = GateResult()
    for cell, reason in sorted((unmeasured or {}).items()):
        row = listed.get((cell, corner))
        miss = f"not measured: {reason}"
        result.misses[cell] = [miss]
        if row is None:
            result.failures.append(f"{cell}: {miss}")
        elif not row.reason.startswith(NOT_MEASURED):
            result.failures.append(f"{cell}: {miss}, yet signoff/pending line {row.line} gives another reason")
        else:
            result.dropped[cell] = [miss]
            result.lines.append(f"left out  {cell}: {miss}")
    for cell in sorted(set(worst) | set(consistency)):
        points = worst.get(cell, [])
        if not points or not any(point.part != "train" for point in points):
            result.failures.append(f"{cell}: no unseen points were judged")
            continue
        if not any(point.part == "train" for point in points):
            result.failures.append(f"{cell}: no training points were judged")
            continue
        ranked = [(point.share, f"{_miss_name(point)} {point.line()}") for point in points if not point.share <= 1.0]
        ranked += [(_share(text) or math.inf, text if text.startswith("table miss") else f"cell-consistency miss {text}")
                   for text in consistency.get(cell, [])]
        ranked.sort(key=lambda pair: -pair[0])
        misses = [text for _, text in ranked]
        shares = [share for share, _ in ranked]
        row = listed.get((cell, corner))
        worst_point = max(points, key=lambda point: point.share)
        if misses:
            result.misses[cell] = misses
        if not misses and row is None:
            result.kept.append(cell)
            result.lines.append(f"pass  {worst_point.line()}")
        elif row is not None and row.reason.startswith(NOT_MEASURED):
            result.failures.append(f"{cell}: is measured yet signoff/pending line {row.line} says it is not; remove the row")
        elif not misses and row.reason.startswith(FOUND_ELSEWHERE):
            # a check outside the gate found what the gate's points did not, so the row stands
            result.dropped[cell] = []
            result.lines.append(f"left out  {cell}: {row.reason}")
        elif not misses:
            result.failures.append(f"{cell}: passes the unseen-point, training and consistency gates ({worst_point.line()}) yet "
                                   f"signoff/pending line {row.line} leaves it out; remove the row")
        elif row is None:
            result.failures += [f"{cell}: {miss}" for miss in misses]
        elif _share(row.reason) is not None and shares and max(shares) > _share(row.reason) + GROWTH:
            result.failures.append(f"{cell}: misses by {max(shares):.2f} of the bound where signoff/pending line {row.line} "
                                   f"lists {_share(row.reason):.2f}")
            result.failures += [f"{cell}: {miss}" for miss in misses]
        else:
            result.dropped[cell] = misses
            result.lines += [f"left out  {cell}: {miss}" for miss in misses]
    return result


# cell consistency

CAPACITANCE_BOUND = 0.10
# the worst |arc/predicted - 1| in the stack form over the clean whole build, rounded up to the next 0.05
EFFORT_BOUNDS = {"g": 0.50, "p": 2.00}
EFFORT_REASON = (
    "The g and p bounds were first the worst deviation of the arc level from the chapter's form over the clean sample at\n"
    "the typical corners, rounded up. Measured again in the stack form over the clean whole build (every flavour, corner\n"
    "and drive), the worst are 46.1 percent for g (lvt tgline4_4 A fall at ff_n40C_1v95) and 198.5 percent for p (lvt\n"
    "nor3_1 B fall at ff_n40C_1v95, run 9d84e325edd0), which round up to the same bounds, so neither is tightened.\n"
    "p is loose because the flavour level takes the parasitic delay from drain capacitance alone, and a trades\n"
    "intercept against slope on the inverters.")
EFFORT_FIGURES = ("g", "p")


@dataclass
class ConsistencyResult:
    failures: list = field(default_factory=list)
    lines: list = field(default_factory=list)
    worst: dict = field(default_factory=dict)
    cells: dict = field(default_factory=dict)

    @property
    def passed(self):
        return not self.failures

    @property
    def general(self):
        """Misses that belong to no one cell, which no pending row can cover."""
        attributed = {text for texts in self.cells.values() for text in texts}
        return [text for text in self.failures if text not in attributed]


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
    for _, text in sorted(misses, key=lambda row: -row[0]):
        if text != "no arcs were judged":
            result.cells.setdefault(text.split("/")[0], []).append(text)
    return result
