import hashlib
import itertools
import re
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import BSpline
from scipy.optimize import least_squares

EDGES = ("rise", "fall")
TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
LATTICE_SLEWS = 6
LATTICE_LOADS = 4
# an enable or disable edge turns with the slew where the pass devices start to conduct, so it needs more slews
THREE_STATE_SLEWS = 10
THREE_STATE_LOADS = 6
UNSEEN_PER_INTERVAL = 2
# a lattice node this close to an unseen point, in kit intervals, is moved off it
NEAR = 0.1
STEP_SLEW = 0.0005
SPLINE_SIZE = 12
BOUND_RELATIVE = 0.045
BOUND_ABSOLUTE = 0.0018


class FitError(Exception):
    pass


def evaluate_function(function, values):
    """Value of a Liberty function: ! and ' invert, ^ is exclusive or, & * and space are and, | + are or."""
    text = re.sub(r"(?<=[\w)'])\s+(?=[\w(!])", "&", function.strip())
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01]|\S", text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value = both() or value
        return value

    def both():
        value = exclusive()
        while peek() in ("&", "*"):
            take()
            value = exclusive() and value
        return value

    def exclusive():
        value = unary()
        while peek() == "^":
            take()
            value = unary() != value
        return value

    def unary():
        token = take() if peek() is not None else None
        if token == "!":
            value = not unary()
        elif token == "(":
            value = either()
            if peek() != ")":
                raise FitError(f"function '{function}' has an unclosed parenthesis")
            take()
        elif token in ("0", "1"):
            value = token == "1"
        elif token is not None and (token[0].isalpha() or token[0] == "_"):
            if token not in values:
                raise FitError(f"function '{function}' names {token}, which has no value")
            value = bool(values[token])
        else:
            raise FitError(f"function '{function}' cannot be read at '{token}'")
        while peek() == "'":
            take()
            value = not value
        return value

    result = either()
    if peek() is not None:
        raise FitError(f"function '{function}' cannot be read at '{peek()}'")
    return result


def side_states(cell, pin):
    """Side-input states under which the pin switches the output, with the arc's sense."""
    others = [other for other in cell.inputs if other != pin]
    states = []
    for levels in itertools.product((1, 0), repeat=len(others)):
        sides = dict(zip(others, levels))
        low = evaluate_function(cell.function, {**sides, pin: 0})
        high = evaluate_function(cell.function, {**sides, pin: 1})
        if low != high:
            states.append((sides, "negative_unate" if low else "positive_unate"))
    if not states:
        raise FitError(f"{cell.name}: pin {pin} never switches the output")
    return states


def arc_seed(name):
    return int(hashlib.sha256(name.encode()).hexdigest()[:8], 16)


def lattice(low, high, count):
    return list(np.geomspace(low, high, count))


def _check_grid(name, slews, loads):
    for axis, values in (("slew", slews), ("load", loads)):
        if len(values) < 3:
            raise FitError(f"{name}: the {axis} axis of its grid has {len(values)} points, fewer than the three an unseen edge needs")
        if not all(value > 0 for value in values) or any(right <= left for left, right in zip(values[:-1], values[1:])):
            raise FitError(f"{name}: the {axis} axis of its grid is not positive and increasing: {list(values)}")


def _edge_values(values):
    """Inner grid points of one axis, and the log midpoints of its first and last interval."""
    return [float(np.sqrt(values[0] * values[1])), *map(float, values[1:-1]), float(np.sqrt(values[-2] * values[-1]))]


def edge_points(name, slews, loads):
    """Every grid point on the grid's four edges but the corners, and the log midpoint of each edge's end intervals."""
    _check_grid(name, slews, loads)
    points = [(slew, float(load)) for load in (loads[0], loads[-1]) for slew in _edge_values(slews)]
    points += [(float(slew), load) for slew in (slews[0], slews[-1]) for load in _edge_values(loads)]
    return points


def unseen_points(name, slews, loads):
    """Two points in each slew interval of the kit grid, one in each load half, random within the cell.

    Each point keeps a tenth of an interval (NEAR) off the grid's edges, so that no lattice node at a corner meets it.
    """
    _check_grid(name, slews, loads)
    generator = np.random.default_rng(arc_seed(name))
    middle = np.sqrt(loads[0] * loads[-1])
    first, last = (NEAR * np.log(loads[1] / loads[0]), NEAR * np.log(loads[-1] / loads[-2]))
    halves = [(np.log(loads[0]) + first, np.log(middle)), (np.log(middle), np.log(loads[-1]) - last)]
    points = []
    for interval, (left, right) in enumerate(zip(slews[:-1], slews[1:])):
        margin = NEAR * np.log(right / left)
        for count in range(UNSEEN_PER_INTERVAL):
            low, high = halves[(interval + count) % 2]
            slew = float(np.exp(generator.uniform(np.log(left) + margin, np.log(right) - margin)))
            load = float(np.exp(generator.uniform(low, high)))
            points.append((slew, load))
    return points


def unseen_set(name, slews, loads):
    """The fixed unseen set of an arc: its edge part, then its interior part."""
    return edge_points(name, slews, loads), unseen_points(name, slews, loads)


def _interval(values, value):
    """Log width of the kit interval that holds value, the narrower one at a grid point."""
    logs = np.log(values)
    x = np.log(value)
    widths = [right - left for left, right in zip(logs[:-1], logs[1:]) if left - 1e-12 <= x <= right + 1e-12]
    if not widths:
        raise FitError(f"{value} lies outside the grid {list(values)}")
    return min(widths)


def meets(node, point, slews, loads):
    """A node meets an unseen point within a tenth of the kit interval that holds the point, on both axes."""
    return all(abs(np.log(node[axis]) - np.log(point[axis])) < NEAR * _interval(values, point[axis])
               for axis, values in ((0, slews), (1, loads)))


def _gap(node, point, slews, loads):
    return [abs(np.log(node[axis] / point[axis])) / _interval(values, point[axis]) for axis, values in ((0, slews), (1, loads))]


def place_lattice(name, slews, loads, count, depth, unseen):
    """A count by depth lattice over the grid's range, each node that meets an unseen point moved off it.

    A moved node steps a quarter of the lattice spacing toward the grid's middle, along its edge where it lies on one
    and else along the axis on which it is nearer the nearest point it meets. Where the step still meets a point, the
    node steps the same distance the other way, and an interior node then tries its other axis. The corners stay nodes.
    """
    axes = (lattice(slews[0], slews[-1], count), lattice(loads[0], loads[-1], depth))
    spacing = [np.log(values[-1] / values[0]) / (len(values) - 1) for values in axes]
    middle = [0.5 * np.log(values[0] * values[-1]) for values in (slews, loads)]
    ends = [(np.log(values[0]), np.log(values[-1])) for values in (slews, loads)]
    nodes = []
    for node in ((float(slew), float(load)) for slew in axes[0] for load in axes[1]):
        met = sorted((point for point in unseen if meets(node, point, slews, loads)),
                     key=lambda point: (sum(gap ** 2 for gap in _gap(node, point, slews, loads)), point))
        if not met:
            nodes.append(node)
            continue
        on_edge = [any(abs(np.log(node[axis]) - end) < 1e-9 for end in ends[axis]) for axis in (0, 1)]
        if all(on_edge):
            raise FitError(f"{name}: the grid corner {node} meets the unseen point {met[0]}")
        if on_edge[1] or on_edge[0]:
            order = [0 if on_edge[1] else 1]
        else:
            gaps = _gap(node, met[0], slews, loads)
            order = [0, 1] if gaps[0] <= gaps[1] else [1, 0]
        trials = []
        for axis in order:
            position = np.log(node[axis])
            toward = 1.0 if position <= middle[axis] else -1.0
            for direction in (toward, -toward):
                moved = list(node)
                moved[axis] = float(np.exp(position + direction * spacing[axis] / 4))
                trials.append(tuple(moved))
        free = [trial for trial in trials if not any(meets(trial, point, slews, loads) for point in unseen)]
        if not free:
            raise FitError(f"{name}: the lattice node {node} meets the unseen point {met[0]} wherever it moves")
        nodes.append(free[0])
    return nodes


@dataclass
class Arc:
    """One timing group. A three-state arc drives each output edge from its own side state (edge_sides)."""

    cell: str
    pin: str
    sides: dict
    sense: str
    slews: list
    loads: list
    points: dict = field(default_factory=dict)
    timing_type: str = "combinational"
    edge_sides: dict | None = None
    label: str = ""
    edge_points: int = 0

    @property
    def name(self):
        return f"{self.cell}/{self.pin}" + (f"[{self.label}]" if self.label else "")

    @property
    def when(self):
        # a combinational arc carries a label only where its pin has several side states
        return self.label if self.timing_type == "combinational" and self.label else None

    def sides_for(self, edge):
        return self.edge_sides[edge] if self.edge_sides else self.sides


def _enabled(cell, levels):
    return cell.three_state is None or not evaluate_function(cell.three_state, levels)


def three_state_pins(cell):
    if cell.three_state is None:
        return []
    return [pin for pin in cell.inputs if re.search(rf"\b{pin}\b", cell.three_state)]


def plan_arcs(cell, slews, loads, step_slew=STEP_SLEW):
    arcs = []
    enables = three_state_pins(cell)
    for pin in cell.inputs:
        if pin in enables:
            arcs += _three_state_arcs(cell, pin, slews, loads, step_slew)
            continue
        states = [(sides, sense) for sides, sense in side_states(cell, pin) if _enabled(cell, sides)]
        if not states:
            raise FitError(f"{cell.name}: pin {pin} never switches an enabled output")
        for sides, sense in states:
            arc = Arc(cell.name, pin, sides, sense, list(slews), list(loads))
            if len(states) > 1:
                arc.label = "&".join(other if level else f"!{other}" for other, level in sides.items())
            _lattice(arc, slews, loads, step_slew)
            arcs.append(arc)
    return arcs


def _lattice(arc, slews, loads, step_slew):
    plain = arc.timing_type == "combinational"
    count = LATTICE_SLEWS if plain else THREE_STATE_SLEWS
    depth = LATTICE_LOADS if plain else THREE_STATE_LOADS
    edge, interior = unseen_set(arc.name, slews, loads)
    arc.points["train"] = place_lattice(arc.name, slews, loads, count, depth, edge + interior)
    arc.points["unseen"] = edge + interior
    arc.edge_points = len(edge)
    arc.points["step"] = [(step_slew, loads[0]), (step_slew, loads[-1])]


def _three_state_arcs(cell, pin, slews, loads, step_slew):
    """The enable arc (the pin's edge that drives the output) and the disable arc, each edge from the data level it needs."""
    others = [other for other in cell.inputs if other != pin]
    found = {}
    for levels in itertools.product((1, 0), repeat=len(others)):
        sides = dict(zip(others, levels))
        on = [level for level in (0, 1) if _enabled(cell, {**sides, pin: level})]
        if len(on) != 1:
            continue
        edge = "rise" if evaluate_function(cell.function, {**sides, pin: on[0]}) else "fall"
        found.setdefault(edge, (sides, on[0]))
    if set(found) != set(EDGES) or len({level for _, level in found.values()}) != 1:
        raise FitError(f"{cell.name}: pin {pin} does not enable both output edges with one level")
    level = found["rise"][1]
    driven = {edge: sides for edge, (sides, _) in found.items()}
    # a disable arc's rise is the output leaving 0 for Z, so it starts from the data that drove it low
    released = {"rise": driven["fall"], "fall": driven["rise"]}
    arcs = []
    for timing_type, label, sense, edge_sides in (
            ("three_state_enable", "enable", "positive_unate" if level else "negative_unate", driven),
            ("three_state_disable", "disable", "negative_unate" if level else "positive_unate", released)):
        arc = Arc(cell.name, pin, {}, sense, list(slews), list(loads), timing_type=timing_type, edge_sides=edge_sides, label=label)
        _lattice(arc, slews, loads, step_slew)
        arcs.append(arc)
    return arcs


def input_edge(arc):
    """The pin's own edge on a three-state arc: the one that enables or disables the output."""
    return "rise" if arc.sense == "positive_unate" else "fall"


def capacitance_states(cell, pin):
    """Side states at which a pin's capacitance is measured: those where it switches an enabled output, or every data level of an enable pin."""
    if pin in three_state_pins(cell):
        others = [other for other in cell.inputs if other != pin]
        return [dict(zip(others, levels)) for levels in itertools.product((1, 0), repeat=len(others))]
    return [sides for sides, _ in side_states(cell, pin) if _enabled(cell, sides)]


def spice_points(arcs, cell, slews, loads):
    """The deck's points for every arc, then capacitance points for each input pin at each of its side states."""
    points = []
    for arc in arcs:
        for role, pairs in arc.points.items():
            for position, (slew, load) in enumerate(pairs):
                common = dict(pin=arc.pin, slew=slew, load=load, role=role, arc=arc.name, position=position)
                if role == "unseen":
                    common["part"] = "edge" if position < arc.edge_points else "interior"
                if arc.timing_type == "combinational":
                    points.append(dict(kind="arc", sides=arc.sides, sense=arc.sense, **common))
                    continue
                kind = "enable" if arc.timing_type == "three_state_enable" else "disable"
                for edge in EDGES:
                    points.append(dict(kind=kind, sides=arc.sides_for(edge), edge=edge, in_edge=input_edge(arc), **common))
    for pin in cell.inputs:
        for sides in capacitance_states(cell, pin):
            points.append(dict(kind="cap", pin=pin, slew=slews[len(slews) // 2], load=loads[0], sides=sides, role="cap",
                               arc=f"{cell.name}/{pin}"))

    # a three-state output's own capacitance, its driver off and the data low
    for pin in three_state_pins(cell):
        off = next(level for level in (0, 1) if not _enabled(cell, {**{other: 0 for other in cell.inputs}, pin: level}))
        sides = {**{other: 0 for other in cell.inputs if other != pin}, pin: off}
        points.append(dict(kind="off", pin=pin, slew=slews[len(slews) // 2], load=loads[0], sides=sides, role="off",
                           arc=f"{cell.name}/{cell.output}"))
    return points


def collect(points, values, vdd):
    """Measured delays and slews per arc, role and output edge, and pin capacitances (pF) at the pin's largest side state."""
    if len(values) != len(points):
        raise FitError(f"{len(points)} points but {len(values)} sets of values")
    measured, capacitance = {}, {}
    for point, numbers in zip(points, values):
        if point["kind"] == "off":
            # the pull's current leaves the output, and the load's own charge is taken off
            rise = -numbers[0] / vdd * 1e12 - point["load"]
            fall = numbers[1] / vdd * 1e12 - point["load"]
            if not (rise > 0 and fall > 0):
                raise FitError(f"{point['arc']}: off-state capacitance is not positive ({rise:.4g}, {fall:.4g} pF)")
            capacitance["output"] = (rise, fall)
            continue
        if point["kind"] == "cap":
            rise, fall = -numbers[0] / vdd * 1e12, numbers[1] / vdd * 1e12
            if not (rise > 0 and fall > 0):
                raise FitError(f"{point['arc']}: pin capacitance is not positive ({rise:.4g}, {fall:.4g} pF) at {point['sides']}")
            held = capacitance.get(point["pin"])
            if held is None or rise + fall > sum(held):
                capacitance[point["pin"]] = (rise, fall)
            continue
        entry = measured.setdefault(point["arc"], {}).setdefault(point["role"], [])
        if point["kind"] == "arc":
            edges = ("fall", "rise") if point["sense"] == "negative_unate" else ("rise", "fall")
            record = _record(point)
            entry.append(record)
        else:
            edges = (point["edge"],)
            if len(entry) == point["position"]:
                entry.append(_record(point))
            record = entry[point["position"]]
        for number, edge in enumerate(edges):
            delay, slew = numbers[2 * number] * 1e9, numbers[2 * number + 1] * 1e9
            if not (slew > 0):
                raise FitError(f"{point['arc']}: {edge} slew {slew} ns at slew {point['slew']}, load {point['load']} is not positive")
            record[edge] = (delay, slew)
    for name, roles in measured.items():
        for role, records in roles.items():
            for record in records:
                if not all(edge in record for edge in EDGES):
                    raise FitError(f"{name}: {role} point at slew {record['slew']}, load {record['load']} lacks an output edge")
    return measured, capacitance


def _record(point):
    record = {"slew": point["slew"], "load": point["load"]}
    if "part" in point:
        record["part"] = point["part"]
    return record


class Spline:
    def __init__(self, low, high, coefficients=None):
        if not high > low:
            raise FitError(f"slope function range {low} to {high} is empty")
        inner = np.linspace(low, high, SPLINE_SIZE - 2)
        self.low, self.high = float(low), float(high)
        self.knots = np.concatenate([[low] * 3, inner, [high] * 3])
        self.coefficients = np.zeros(SPLINE_SIZE) if coefficients is None else np.asarray(coefficients, float)

    @property
    def coefficients(self):
        return self._coefficients

    @coefficients.setter
    def coefficients(self, values):
        self._coefficients = np.asarray(values, float)
        self._curve = BSpline(self.knots, self._coefficients, 3, extrapolate=False)
        slope = self._curve.derivative()
        self._ends = (float(slope(self.low)), float(slope(self.high)))

    def basis(self, x):
        # straight on beyond the fitted range, because holding the end value puts a kink into the tables
        x = np.asarray(x, float)
        inside = np.clip(x, self.low, self.high)
        matrix = BSpline.design_matrix(inside, self.knots, 3).toarray()
        beyond = x != inside
        if np.any(beyond):
            slope = BSpline(self.knots, np.eye(SPLINE_SIZE), 3).derivative()(inside[beyond])
            matrix[beyond] += (x - inside)[beyond, None] * slope
        return matrix

    def __call__(self, x):
        x = np.asarray(x, float)
        inside = np.clip(x, self.low, self.high)
        value = self._curve(inside)
        value = value + np.where(x < self.low, (x - self.low) * self._ends[0], 0.0) + np.where(x > self.high, (x - self.high) * self._ends[1], 0.0)
        return value

    def as_dict(self):
        return {"low": self.low, "high": self.high, "coefficients": [float(value) for value in self.coefficients]}


@dataclass
class TableModel:
    base: tuple
    reference: tuple
    scale: tuple = (1.0, 0.0)
    offset: tuple = (0.0, 0.0)
    shift: tuple = (0.0, 0.0)
    loads: tuple = (1.0, 2.0)
    tied: bool = False
    bow: tuple = (0.0, 0.0)

    def position(self, load):
        low, high = self.loads
        return np.log(load / low) / np.log(high / low)

    def reference_of(self, load):
        line = self.base if self.tied else self.reference
        return line[0] + line[1] * load

    def argument(self, slew, load):
        u = self.position(load)
        return np.log(slew / self.reference_of(load)) - (self.shift[0] + self.shift[1] * u)

    def __call__(self, shape, slew, load):
        slew, load = np.broadcast_arrays(np.asarray(slew, float), np.asarray(load, float))
        u = self.position(load)
        term = (self.offset[0] + self.offset[1] * u) + (self.scale[0] + self.scale[1] * u) * shape(self.argument(slew, load))
        return self.step(load) + slew * term

    def step(self, load):
        # the step response bows away from its line between the grid's end loads
        u = self.position(load)
        return self.base[0] + self.base[1] * load + (self.bow[0] + self.bow[1] * u) * u * (1 - u)

    def pack(self, free):
        values = list(self.base)
        if not self.tied:
            values += list(self.reference)
        values += list(self.scale)
        if "offset" in free:
            values += list(self.offset)
        if "shift" in free:
            values += list(self.shift)
        if "bow" in free:
            values += list(self.bow)
        return values

    def unpack(self, values, free):
        values = list(values)
        taken = {}
        for name, present in (("base", True), ("reference", not self.tied), ("scale", True), ("offset", "offset" in free), ("shift", "shift" in free), ("bow", "bow" in free)):
            if present:
                taken[name], values = tuple(values[:2]), values[2:]
        return TableModel(taken["base"], taken.get("reference", self.reference), taken["scale"], taken.get("offset", self.offset),
                          taken.get("shift", self.shift), self.loads, self.tied, taken.get("bow", self.bow))

    def as_dict(self):
        return {key: list(getattr(self, key)) for key in ("base", "reference", "scale", "offset", "shift", "bow", "loads")} | {"tied": self.tied}


def _line(records, edge, which):
    first, second = sorted(records, key=lambda record: record["load"])
    slope = (second[edge][which] - first[edge][which]) / (second["load"] - first["load"])
    return first[edge][which] - slope * first["load"], slope


def start_models(records, edge, loads):
    """Delay and slew models from the near-step runs, with a unit slope term."""
    delay_line, slew_line = _line(records["step"], edge, 0), _line(records["step"], edge, 1)
    for load in (loads[0], loads[-1]):
        if slew_line[0] + slew_line[1] * load <= 0:
            raise FitError(f"step-response slew is not positive at {load} pF")
    return (TableModel(delay_line, slew_line, loads=tuple(loads)),
            TableModel(slew_line, slew_line, loads=tuple(loads), tied=True))


def _arrays(records, edge):
    slew = np.array([record["slew"] for record in records])
    load = np.array([record["load"] for record in records])
    delay = np.array([record[edge][0] for record in records])
    output = np.array([record[edge][1] for record in records])
    return slew, load, delay, output


def _bound(measured):
    return np.maximum(BOUND_RELATIVE * np.abs(measured), BOUND_ABSOLUTE)


def _fit_records(records):
    return records["train"] + records["step"]


def fit_table(records, edge, which, shape, start, stages):
    """Least squares on the share of the bound, one stage for each set of free slope terms."""
    slew, load, delay, output = _arrays(_fit_records(records), edge)
    target = delay if which == 0 else output
    bound = _bound(target)
    model = start
    for free in stages:
        def residual(values):
            trial = model.unpack(values, free)
            # the step-response time grows with the load, else it can reach zero inside the grid
            if np.any(trial.reference_of(load) <= 0) or trial.reference_of(1.0) < trial.reference_of(0.0):
                return np.full(len(slew), 1e3)
            return (trial(shape, slew, load) - target) / bound

        result = least_squares(residual, model.pack(free), x_scale="jac", method="trf", max_nfev=20000)
        if not np.all(np.isfinite(result.x)):
            raise FitError("table fit did not converge")
        model = model.unpack(result.x, free)
    return model


DELAY_STAGES = [("offset",), ("offset", "bow")]
SLEW_STAGES = [("shift",), ("shift", "offset"), ("shift", "offset", "bow")]


def fit_arc(records, functions, loads):
    models = {}
    for edge in EDGES:
        delay_start, slew_start = start_models(records, edge, loads)
        psi, phi = functions[edge]
        models[edge] = (fit_table(records, edge, 0, psi, delay_start, DELAY_STAGES),
                        fit_table(records, edge, 1, phi, slew_start, SLEW_STAGES))
    return models


def _shape(rows):
    x = np.concatenate([row[0] for row in rows])
    target = np.concatenate([row[1] for row in rows])
    weight = np.concatenate([row[2] for row in rows])
    spline = Spline(float(x.min()), float(x.max()))
    spline.coefficients = np.linalg.lstsq(spline.basis(x) * weight[:, None], target * weight, rcond=None)[0]
    return spline


def _shape_rows(records, edge, which, model):
    slew, load, delay, output = _arrays(_fit_records(records), edge)
    target = delay if which == 0 else output
    u = model.position(load)
    scale = model.scale[0] + model.scale[1] * u
    offset = model.offset[0] + model.offset[1] * u
    base = model.step(load)
    return model.argument(slew, load), ((target - base) / slew - offset) / scale, slew * np.abs(scale) / _bound(target)


def fit_slope_functions(measured, arcs, loads, rounds=4):
    """The stage class's slope shapes, fitted in turn with its arcs' own terms."""
    functions = {}
    for edge in EDGES:
        models = {name: start_models(measured[name], edge, loads[name]) for name in arcs}
        for _ in range(rounds):
            psi = _shape([_shape_rows(measured[name], edge, 0, models[name][0]) for name in arcs])
            phi = _shape([_shape_rows(measured[name], edge, 1, models[name][1]) for name in arcs])
            models = {name: (fit_table(measured[name], edge, 0, psi, models[name][0], DELAY_STAGES),
                             fit_table(measured[name], edge, 1, phi, models[name][1], SLEW_STAGES)) for name in arcs}
        functions[edge] = (psi, phi)
    return functions


def errors(records, models, functions, edge):
    psi, phi = functions[edge]
    slew, load, delay, output = _arrays(records, edge)
    return slew, load, [(models[0](psi, slew, load), delay), (models[1](phi, slew, load), output)]


def judge(error, measured):
    """Error as a share of the bound: above 1 misses."""
    return np.abs(error) / _bound(measured)


PARTS = {"edge": "edge point", "interior": "interior point", "train": "training point"}


@dataclass
class Worst:
    arc: str
    table: str
    share: float
    error: float
    measured: float
    slew: float
    load: float
    part: str = "interior"

    @property
    def percent(self):
        return 100 * self.error / abs(self.measured)

    def line(self):
        return (f"{self.arc} {self.table}: {self.percent:+.2f}% ({self.error * 1000:+.2f} ps) at slew {self.slew:.4g} ns, "
                f"load {self.load:.4g} pF, {self.share:.2f} of the bound, {PARTS[self.part]}")


def worst_points(arc, records, models, functions, part=None):
    """The worst point of each table of one arc over the given records, or over those of one part of the unseen set."""
    if part is not None:
        records = [record for record in records if record.get("part") == part]
    if not records:
        raise FitError(f"{arc}: no {PARTS.get(part, 'unseen point') if part else 'point'}s to judge")
    found = []
    for edge in EDGES:
        slew, load, rows = errors(records, models[edge], functions, edge)
        for table, (predicted, measured) in zip(TABLES[edge], rows):
            shares = judge(predicted - measured, measured)
            index = int(np.argmax(shares))
            found.append(Worst(arc, table, float(shares[index]), float(predicted[index] - measured[index]), float(measured[index]),
                               float(slew[index]), float(load[index]), records[index].get("part", "train")))
    return found


@dataclass
class FlavourFit:
    flavour: str
    corner: str
    tau: float
    functions: dict
    arcs: dict
    capacitance: dict
    parameters: dict = field(default_factory=dict)
    slope_class: dict = field(default_factory=dict)

    def shapes(self, name):
        return self.functions[self.slope_class[name]]


def fit_flavour(flavour, corner, measured, capacitance, arcs, classes, arc_classes):
    """classes names the arcs that fit each stage class's slope shapes; arc_classes gives each arc's class."""
    loads = {arc.name: (arc.loads[0], arc.loads[-1]) for arc in arcs}
    needed = {arc_classes[arc.name] for arc in arcs}
    functions = {}
    for slope_class in sorted(needed):
        if not classes.get(slope_class):
            raise FitError(f"{flavour} at {corner}: no arcs to fit the {slope_class} class's slope functions on")
        functions[slope_class] = fit_slope_functions(measured, classes[slope_class], loads)
    models = {arc.name: fit_arc(measured[arc.name], functions[arc_classes[arc.name]], loads[arc.name]) for arc in arcs}

    inverter_arcs = classes.get("gate", [])
    if not inverter_arcs:
        raise FitError(f"{flavour} at {corner}: no inverter arcs to fit tau on")
    slopes = []
    for name in inverter_arcs:
        cell, pin = name.split("/")
        slopes += [models[name][edge][0].base[1] * _mean(capacitance[cell][pin]) for edge in EDGES]
    tau = float(np.mean(slopes))
    if not tau > 0:
        raise FitError(f"{flavour} at {corner}: tau {tau} ns is not positive")

    return FlavourFit(flavour, corner, tau, functions, models, capacitance, _parameters(arcs, models, capacitance, tau),
                      {arc.name: arc_classes[arc.name] for arc in arcs})


def fit_on_shapes(flavour, corner, measured, capacitance, arcs, shapes, tau, slope_class="gate"):
    """Arc-level fit of cells that take another flavour's slope shapes and tau, as the kit cells take the hvt inverters'."""
    loads = {arc.name: (arc.loads[0], arc.loads[-1]) for arc in arcs}
    models = {arc.name: fit_arc(measured[arc.name], shapes, loads[arc.name]) for arc in arcs}
    return FlavourFit(flavour, corner, tau, {slope_class: shapes}, models, capacitance, _parameters(arcs, models, capacitance, tau),
                      {arc.name: slope_class for arc in arcs})


def _parameters(arcs, models, capacitance, tau):
    parameters = {}
    for arc in arcs:
        pin_capacitance = _mean(capacitance[arc.cell][arc.pin])
        for edge in EDGES:
            delay, slew = models[arc.name][edge]
            parameters[arc.name, edge] = {
                "g": delay.base[1] * pin_capacitance / tau, "p": delay.base[0] / tau,
                "h": delay.reference[1] * pin_capacitance / tau, "q": delay.reference[0] / tau,
                "slope_scale": delay.scale[0], "slew_g": slew.base[1] * pin_capacitance / tau, "slew_p": slew.base[0] / tau}
    return parameters


def _mean(pair):
    return 0.5 * (pair[0] + pair[1])
