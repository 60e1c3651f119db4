import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import plans
from .libreader import LibertyError, when_holds
from .readback import ReadbackError, models

EDGE_WORDS = {"^": "rise", "v": "fall"}
EDGE_MARKS = {"rise": "^", "fall": "v"}
SENSES = ("positive_unate", "negative_unate", "non_unate")
LIMIT_PCT = 5.0
FLOOR_NS = 0.002


class DcalcError(Exception):
    pass


# report_dcalc lines

NUMBER = r"([-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?i:nan|inf|infinity))"
NAME = r"([\w\[\]./]+)"

# kind: pattern, whether its groups are numbers, and how a message names it
LINES = {
    "blank": (r"", False, "a blank line"),
    "dots": (r"\.{20,}", False, "the dotted line"),
    "library": (rf"Library: {NAME}", False, "Library:"),
    "cell": (rf"Cell: {NAME}", False, "Cell:"),
    "sense": (rf"Arc sense: ({'|'.join(SENSES)})", False, "Arc sense:"),
    "type": (r"Arc type: (\w+)", False, "Arc type:"),
    "edge": (rf"{NAME} ([\^v]) -> {NAME} ([\^v])", False, "an edge FROM ^ -> TO v"),
    "pi": (rf"Pi model C2={NUMBER} Rpi={NUMBER} C1={NUMBER}, Ceff={NUMBER}", True, "Pi model"),
    "conditions": (rf"P = {NUMBER} V = {NUMBER} T = {NUMBER}", True, "P = V = T ="),
    "transition": (rf"------- input_net_transition = {NUMBER}", True, "input_net_transition"),
    "capacitance": (rf"\|\s+total_output_net_capacitance = {NUMBER}", True, "total_output_net_capacitance"),
    "axis": (rf"\|\s+{NUMBER}\s+{NUMBER}", True, "the load axis row"),
    "rule": (r"v\s+-+", False, "the rule under the load axis"),
    "row": (rf"{NUMBER} \|\s+{NUMBER}\s+{NUMBER}", True, "a table row"),
    "value": (rf"Table value = {NUMBER}", True, "Table value"),
    "scale": (rf"PVT scale factor = {NUMBER}", True, "PVT scale factor"),
    "delay": (rf"Delay = {NUMBER}", True, "Delay"),
    "slew": (rf"Slew = {NUMBER}", True, "Slew"),
    "driver": (rf"Driver waveform slew = {NUMBER}", True, "Driver waveform slew"),
}
PATTERNS = {kind: re.compile(pattern) for kind, (pattern, _, _) in LINES.items()}

GROUP_HEAD = ("library", "cell", "sense", "type")
LOOKUP = ("transition", "capacitance", "axis", "rule", "row", "row", "value", "scale")
EDGE_BLOCK = ("edge", "pi", "conditions", *LOOKUP, "delay", "blank", *LOOKUP, "slew", "driver", "blank", "dots", "blank")


@dataclass(frozen=True)
class Token:
    number: int
    text: str
    kind: str
    values: tuple


@dataclass(frozen=True)
class ArcEdge:
    cell: str
    sense: str
    arc_type: str
    group: int
    from_pin: str
    to_pin: str
    from_edge: str
    to_edge: str
    transition: float
    ceff: float
    delay: float
    slew: float
    driver_slew: float
    line: int

    @property
    def label(self):
        return f"{self.from_pin} {EDGE_MARKS[self.from_edge]} -> {self.to_pin} {EDGE_MARKS[self.to_edge]}"


def stage_name(top, stage):
    instance, source, target = stage
    return f"{top} stage {instance} {source}->{target}"


def classify(where, number, line):
    for kind, pattern in PATTERNS.items():
        found = pattern.fullmatch(line)
        if not found:
            continue
        if not LINES[kind][1]:
            return Token(number, line, kind, found.groups())
        values = tuple(float(field) for field in found.groups())
        if not all(math.isfinite(value) for value in values):
            raise DcalcError(f"{where}: line {number}: a number that is not finite in {line!r}")
        return Token(number, line, kind, values)
    raise DcalcError(f"{where}: line {number}: unexpected line {line!r}")


def expect(where, tokens, start, kinds, owner):
    for offset, kind in enumerate(kinds):
        if start + offset >= len(tokens):
            raise DcalcError(f"{where}: {owner} ends before its {LINES[kind][2]} line")
        token = tokens[start + offset]
        if token.kind != kind:
            raise DcalcError(f"{where}: line {token.number}: {LINES[kind][2]} expected for {owner}, "
                             f"found {token.text!r}")
    return tokens[start:start + len(kinds)]


def read_edge(where, stage, group, block):
    _, source, target = stage
    head, pi = block[0], block[1]
    delay_lookup, delay, slew_lookup, slew, driver = block[3:11], block[11], block[13:21], block[21], block[22]
    from_pin, from_mark, to_pin, to_mark = head.values
    if (from_pin, to_pin) != (source, target):
        raise DcalcError(f"{where}: line {head.number}: an edge of {from_pin}->{to_pin} in the report of {source}->{target}")

    # the table lookups must both sit at the point that is compared with the model
    transition, load = delay_lookup[0].values[0], delay_lookup[1].values[0]
    if pi.values[3] != load:
        raise DcalcError(f"{where}: line {pi.number}: Ceff {pi.values[3]:g} pF, the delay lookup takes "
                         f"total_output_net_capacitance {load:g} pF")
    if (slew_lookup[0].values[0], slew_lookup[1].values[0]) != (transition, load):
        raise DcalcError(f"{where}: line {slew_lookup[0].number}: the slew lookup is at {slew_lookup[0].values[0]:g} ns "
                         f"and {slew_lookup[1].values[0]:g} pF, the delay lookup at {transition:g} ns and {load:g} pF")

    # ibdel writes no scaling, so the result must be the table's own value
    for lookup, result in ((delay_lookup, delay), (slew_lookup, slew)):
        value, scale = lookup[6].values[0], lookup[7].values[0]
        if scale != 1.0:
            raise DcalcError(f"{where}: line {lookup[7].number}: PVT scale factor {scale:g}, not 1")
        if result.values[0] != value:
            raise DcalcError(f"{where}: line {result.number}: {result.text!r} is not the table value {value:g}")

    return ArcEdge(cell=group["cell"], sense=group["sense"], arc_type=group["type"], group=group["index"],
                   from_pin=from_pin, to_pin=to_pin, from_edge=EDGE_WORDS[from_mark], to_edge=EDGE_WORDS[to_mark],
                   transition=transition, ceff=load, delay=delay.values[0], slew=slew.values[0],
                   driver_slew=driver.values[0], line=head.number)


def parse_dcalc(top, stage, lines):
    """Each arc edge of one stage's report_dcalc, numbered lines as parse_log keeps them."""
    where = stage_name(top, stage)
    if not lines:
        raise DcalcError(f"{where}: report_dcalc printed nothing")
    tokens = [classify(where, number, line) for number, line in lines]

    edges, position, group, counted = [], 0, None, 0
    while position < len(tokens):
        token = tokens[position]
        if token.kind == "library":
            if group is not None and counted == 0:
                raise DcalcError(f"{where}: line {token.number}: the timing group at line {group['line']} has no edge")
            head = expect(where, tokens, position, GROUP_HEAD, f"the timing group at line {token.number}")
            group = {"cell": head[1].values[0], "sense": head[2].values[0], "type": head[3].values[0],
                     "index": group["index"] + 1 if group else 0, "line": token.number}
            counted = 0
            position += len(GROUP_HEAD)
        elif token.kind == "edge" and group is not None:
            block = expect(where, tokens, position, EDGE_BLOCK, f"the edge at line {token.number}")
            edges.append(read_edge(where, stage, group, block))
            counted += 1
            position += len(EDGE_BLOCK)
        else:
            raise DcalcError(f"{where}: line {token.number}: {token.text!r} where a timing group or an edge begins")
    if counted == 0:
        raise DcalcError(f"{where}: the timing group at line {group['line']} has no edge")

    cells = {edge.cell for edge in edges}
    if len(cells) != 1:
        raise DcalcError(f"{where}: one stage reports the cells {sorted(cells)}")
    return edges


# report_disabled_edges lines

@dataclass(frozen=True)
class Disabled:
    instance: str
    from_pin: str
    to_pin: str
    when: str
    reasons: tuple
    sense: str
    constants: dict
    line: int


DISABLED = re.compile(r"(\S+) ([\w\[\]]+) ([\w\[\]]+)(?: when: (\S+))? (.+)")
CONSTANT = re.compile(r"constant(?: (positive_unate|negative_unate))?((?: [\w\[\]]+=[01])*)")
REASONS = ("constraint", "cond_default", "loop", "timing_enable_preset_clear_arcs")


def parse_disabled(top, lines):
    """Each edge that report_disabled_edges prints, numbered lines as parse_log keeps them."""
    entries = []
    for number, line in lines:
        found = DISABLED.fullmatch(line)
        if not found:
            raise DcalcError(f"{top}: line {number}: garbled disabled edge {line!r}")
        instance, from_pin, to_pin, when, text = found.groups()
        reasons, sense, constants = [], None, {}
        for part in text.split(", "):
            constant = CONSTANT.fullmatch(part)
            if constant:
                sense = constant[1]
                for pair in constant[2].split():
                    pin, value = pair.split("=")
                    if pin in constants:
                        raise DcalcError(f"{top}: line {number}: the constant pin {pin} twice in {line!r}")
                    constants[pin] = int(value)
                reasons.append("constant")
            elif part in REASONS:
                reasons.append(part)
            else:
                raise DcalcError(f"{top}: line {number}: unknown reason {part!r} in {line!r}")
        if len(set(reasons)) != len(reasons):
            raise DcalcError(f"{top}: line {number}: a reason twice in {line!r}")
        entries.append(Disabled(instance, from_pin, to_pin, when, tuple(reasons), sense, constants, number))
    return entries


# the timing group in use

def holds(where, when, constants):
    try:
        return when_holds(when, constants)
    except LibertyError as error:
        raise DcalcError(f"{where}: {error}") from None


def edges_in_use(top, stage, arcs, disabled, expected_when, expected_sense):
    """The rising and the falling input edge of the timing group that OpenSTA times, which must be the expected one."""
    where = stage_name(top, stage)
    instance, source, target = stage
    groups = {}
    for edge in arcs:
        groups.setdefault(edge.group, []).append(edge)
    if not groups:
        raise DcalcError(f"{where}: no arc edge")
    off = [entry for entry in disabled if (entry.instance, entry.from_pin, entry.to_pin) == (instance, source, target)]

    if len(groups) == 1:
        if off:
            raise DcalcError(f"{where}: report_disabled_edges disables the only timing group (line {off[0].line})")
        sense = arcs[0].sense
        if sense != expected_sense:
            raise DcalcError(f"{where}: OpenSTA's group is {sense}, the Liberty's {expected_sense}")
    else:
        if not off:
            raise DcalcError(f"{where}: {len(groups)} timing groups and none is disabled, so OpenSTA times them all")
        if expected_when is None:
            raise DcalcError(f"{where}: {len(groups)} timing groups, and the expected one has no when")
        if len(off) != len(groups) - 1 or any(entry.when is None for entry in off):
            raise DcalcError(f"{where}: {len(off)} disables of {len(groups)} timing groups, not one for each group "
                             f"but the one in use: lines {[entry.line for entry in off]}")
        senses = {entry.sense for entry in off}
        if len(senses) != 1 or None in senses:
            raise DcalcError(f"{where}: no one sense under the constants: {sorted(map(str, senses))}")
        sense = senses.pop()
        for entry in off:
            if entry.when == expected_when or holds(where, entry.when, entry.constants):
                raise DcalcError(f"{where}: OpenSTA disables the group when {entry.when} under {entry.constants} "
                                 f"(line {entry.line}), the group expected in use is when {expected_when}")
            if not holds(where, expected_when, entry.constants):
                raise DcalcError(f"{where}: the expected group's when {expected_when} does not hold under OpenSTA's "
                                 f"constants {entry.constants} (line {entry.line})")
        if sense != expected_sense:
            raise DcalcError(f"{where}: OpenSTA times the arc {sense} under its constants, the group when "
                             f"{expected_when} is {expected_sense}")

    # the group in use is the one of OpenSTA's sense, and only one group may have it
    chosen = [index for index, edges in groups.items() if edges[0].sense == sense]
    if len(chosen) != 1:
        raise DcalcError(f"{where}: {len(chosen)} timing groups are {sense}, so the senses do not split the edges")
    edges = groups[chosen[0]]
    if edges[0].arc_type != "combinational":
        raise DcalcError(f"{where}: line {edges[0].line}: arc type {edges[0].arc_type}, not combinational")
    by_input = {edge.from_edge: edge for edge in edges}
    if len(edges) != 2 or set(by_input) != set(plans.EDGES):
        raise DcalcError(f"{where}: the group in use has the edges {[edge.label for edge in edges]}, "
                         f"not one for each input edge")
    for edge in edges:
        if (edge.to_edge == edge.from_edge) != (sense == "positive_unate"):
            raise DcalcError(f"{where}: line {edge.line}: the edge {edge.label} in a {sense} group")
    return [by_input[edge] for edge in plans.EDGES]


# against the arc-level model

@dataclass(frozen=True)
class Row:
    stage: str
    label: str
    quantity: str
    table: str
    transition: float
    ceff: float
    sta: float
    model: float
    bound: float

    @property
    def error(self):
        return self.sta - self.model

    @property
    def error_pct(self):
        return 100 * self.error / self.model if self.model else math.inf

    @property
    def share(self):
        if not (math.isfinite(self.model) and math.isfinite(self.bound)):
            return math.inf
        return abs(self.error) / self.bound

    def line(self):
        return (f"{self.stage} {self.label} {self.quantity}: OpenSTA {self.sta:.6f} ns, {self.table} model "
                f"{self.model:.6f} ns at {self.transition:g} ns and {self.ceff:g} pF, error {self.error * 1e3:+.2f} ps "
                f"({self.error_pct:+.2f}%), bound {self.bound * 1e3:.2f} ps")


def check(top, stage, edges, model, limit_pct=LIMIT_PCT, floor_ns=FLOOR_NS):
    """Each edge's delay and slew against the model at OpenSTA's transition and Ceff; the rows and the worst."""
    where = stage_name(top, stage)
    if not edges:
        raise DcalcError(f"{where}: no edge to check")
    rows = []
    for edge in edges:
        for quantity, table in zip(("delay", "slew"), plans.TABLES[edge.to_edge]):
            expected = float(model(table, edge.transition, edge.ceff))
            bound = max(limit_pct / 100 * abs(expected), floor_ns)
            rows.append(Row(where, edge.label, quantity, table, edge.transition, edge.ceff,
                            getattr(edge, quantity), expected, bound))

    worst = rows[0]
    for row in rows[1:]:
        if row.share > worst.share:
            worst = row
    failing = [row for row in rows if not row.share <= 1]
    if failing:
        raise DcalcError(f"{where}: report_dcalc against the arc-level model, {limit_pct:g}% or "
                         f"{floor_ns * 1e3:g} ps: " + "; ".join(row.line() for row in failing))
    return rows, worst


# models of the fit

def fit_models(path):
    """The models of every arc of a fit file, per cell and (pin, timing type, when)."""
    path = Path(path)
    try:
        fit = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise DcalcError(f"{path}: cannot be read ({error})") from None
    try:
        return models(fit, path)
    except ReadbackError as error:
        raise DcalcError(str(error)) from None


def arc_model(fits, cell, pin, when=None):
    """model(table, slew, load) in ns of one combinational arc of a written cell."""
    try:
        _, tables = fits[cell][(pin, "combinational", when)]
    except KeyError:
        raise DcalcError(f"the fit holds no arc of {cell} from {pin}" + (f" when {when}" if when else "")) from None

    def model(table, slew, load):
        function, shape = tables[table]
        return float(function(shape, slew, load))

    return model
