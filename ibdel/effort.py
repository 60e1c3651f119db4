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
# the nested lattice adds the log midpoints between the first lattice's nodes
NESTED_SLEWS = 2 * LATTICE_SLEWS - 1
NESTED_LOADS = 2 * LATTICE_LOADS - 1
# an arc whose leave-one-out estimate passes this share of the gate bound is refined
REFINE_SHARE = 0.5
# training transients of one arc, the near-step runs included, at most: 80 points of two transients, one an output
# edge, on every arc
CAPS = {"combinational": 160, "three_state": 160}
UNSEEN_PER_INTERVAL = 2
# a lattice node this close to an unseen point, in kit intervals, is moved off it
NEAR = 0.1
STEP_SLEW = 0.0005
SPLINE_SIZE = 12
# second-difference penalty of a class shape, against the mean weight of one coefficient's column
SMOOTHING = 1e-4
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
    return [_place(name, (float(slew), float(load)), axes, slews, loads, unseen) for slew in axes[0] for load in axes[1]]


def nested_lattice(name, slews, loads, first, unseen):
    """The nodes that the nested lattice adds to the first: the log midpoints between the first lattice's nodes.

    first is the placed first lattice, whose nodes the nested lattice keeps as they are, so that every run is reused;
    an added node is moved off an unseen point by the same rule, with the nested lattice's spacing.
    """
    if len(first) != LATTICE_SLEWS * LATTICE_LOADS:
        raise FitError(f"{name}: the first lattice has {len(first)} nodes, not {LATTICE_SLEWS * LATTICE_LOADS}")
    axes = (lattice(slews[0], slews[-1], NESTED_SLEWS), lattice(loads[0], loads[-1], NESTED_LOADS))
    return [_place(name, (float(slew), float(load)), axes, slews, loads, unseen)
            for row, slew in enumerate(axes[0]) for column, load in enumerate(axes[1]) if row % 2 or column % 2]


def _place(name, node, axes, slews, loads, unseen):
    spacing = [np.log(values[-1] / values[0]) / (len(values) - 1) for values in axes]
    middle = [0.5 * np.log(values[0] * values[-1]) for values in (slews, loads)]
    ends = [(np.log(values[0]), np.log(values[-1])) for values in (slews, loads)]
    met = sorted((point for point in unseen if meets(node, point, slews, loads)),
                 key=lambda point: (sum(gap ** 2 for gap in _gap(node, point, slews, loads)), point))
    if not met:
        return node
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
    return free[0]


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
    estimate: float | None = None

    @property
    def refined(self):
        return "nested" in self.points

    @property
    def transients(self):
        """Training transients: the lattice's points and the near-step runs, two a point, one an output edge."""
        return 2 * sum(len(self.points.get(role, [])) for role in ("train", "nested", "step"))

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
    edge, interior = unseen_set(arc.name, slews, loads)
    arc.points["train"] = place_lattice(arc.name, slews, loads, LATTICE_SLEWS, LATTICE_LOADS, edge + interior)
    arc.points["unseen"] = edge + interior
    arc.edge_points = len(edge)
    arc.points["step"] = [(step_slew, loads[0]), (step_slew, loads[-1])]


def refines(estimate):
    """The refinement rule: a leave-one-out estimate past half the gate bound; an infinite one refines."""
    if estimate is None or np.isnan(estimate) or estimate < 0:
        raise FitError(f"leave-one-out estimate {estimate} cannot be judged")
    return estimate > REFINE_SHARE


def refine(arc):
    """Give an arc the nodes of its nested lattice, within its cap of training transients."""
    if arc.refined:
        raise FitError(f"{arc.name}: is refined already; refinement is one step")
    arc.points["nested"] = nested_lattice(arc.name, arc.slews, arc.loads, arc.points["train"], arc.points["unseen"])
    cap = cap_of(arc)
    if arc.transients > cap:
        del arc.points["nested"]
        raise FitError(f"{arc.name}: the nested lattice needs {arc.transients} training transients, past its cap of {cap}")
    return arc


def cap_of(arc):
    return CAPS["combinational" if arc.timing_type == "combinational" else "three_state"]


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
    # the nested lattice runs in a batch of its own, once the first fit has asked for it
    points = [point for arc in arcs for point in _arc_points(arc, [role for role in arc.points if role != "nested"])]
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


def nested_points(arcs):
    """The deck's points of the nodes that refined arcs add, the second batch of a cell."""
    return [point for arc in arcs if arc.refined for point in _arc_points(arc, ("nested",))]


def _arc_points(arc, roles):
    points = []
    for role in roles:
        for position, (slew, load) in enumerate(arc.points.get(role, [])):
            common = dict(pin=arc.pin, slew=slew, load=load, role=role, arc=arc.name, position=position)
            if role == "unseen":
                common["part"] = "edge" if position < arc.edge_points else "interior"
            if arc.timing_type == "combinational":
                points.append(dict(kind="arc", sides=arc.sides, sense=arc.sense, **common))
                continue
            kind = "enable" if arc.timing_type == "three_state_enable" else "disable"
            for edge in EDGES:
                points.append(dict(kind=kind, sides=arc.sides_for(edge), edge=edge, in_edge=input_edge(arc), **common))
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
        self._slope = self._curve.derivative()
        self._ends = (float(self._slope(self.low)), float(self._slope(self.high)))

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

    def derivative(self, x):
        x = np.asarray(x, float)
        return np.where(x < self.low, self._ends[0], np.where(x > self.high, self._ends[1], self._slope(np.clip(x, self.low, self.high))))

    def as_dict(self):
        return {"low": self.low, "high": self.high, "coefficients": [float(value) for value in self.coefficients]}


def derivative(shape, x):
    """A slope shape's derivative, by central differences where the shape gives none."""
    if hasattr(shape, "derivative"):
        return shape.derivative(x)
    step = 1e-6
    return (shape(x + step) - shape(x - step)) / (2 * step)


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
    slews: tuple = (1.0, 2.0)
    correction: tuple = ()

    def position(self, load):
        low, high = self.loads
        return np.log(load / low) / np.log(high / low)

    def correction_basis(self, slew, load):
        """Quadratic Bernstein terms in log slew and load position over the grid, their tensor product times the slew."""
        low, high = self.slews
        x = np.clip(np.log(np.asarray(slew, float) / low) / np.log(high / low), 0.0, 1.0)
        u = np.clip(self.position(np.asarray(load, float)), 0.0, 1.0)
        along = [np.stack([(1 - t) ** 2, 2 * t * (1 - t), t ** 2], axis=-1) for t in (x, u)]
        return np.asarray(slew, float)[..., None] * (along[0][..., :, None] * along[1][..., None, :]).reshape(*x.shape, 9)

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
        value = self.step(load) + slew * term
        if len(self.correction):
            value = value + self.correction_basis(slew, load) @ np.asarray(self.correction, float)
        return value

    def step(self, load):
        # the step response bows away from its line between the grid's end loads
        u = self.position(load)
        return self.base[0] + self.base[1] * load + (self.bow[0] + self.bow[1] * u) * u * (1 - u)

    def jacobian(self, shape, slew, load, free):
        """Derivatives of the model's value by each term that pack gives, in its order; the correction is held."""
        u = self.position(load)
        reference = self.reference_of(load)
        argument = self.argument(slew, load)
        value, slope = shape(argument), derivative(shape, argument)
        gain = slew * (self.scale[0] + self.scale[1] * u) * slope
        # the argument falls as the reference grows
        by_reference = [-gain / reference, -gain * load / reference]
        columns = [np.ones_like(slew), load]
        if self.tied:
            columns = [columns[0] + by_reference[0], columns[1] + by_reference[1]]
        else:
            columns += by_reference
        columns += [slew * value, slew * value * u]
        if "offset" in free:
            columns += [slew, slew * u]
        if "shift" in free:
            columns += [-gain, -gain * u]
        if "bow" in free:
            columns += [u * (1 - u), u * u * (1 - u)]
        return np.stack(columns, axis=-1)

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
                          taken.get("shift", self.shift), self.loads, self.tied, taken.get("bow", self.bow), self.slews, self.correction)

    def as_dict(self):
        keys = ("base", "reference", "scale", "offset", "shift", "bow", "loads", "slews", "correction")
        return {key: [float(value) for value in getattr(self, key)] for key in keys} | {"tied": self.tied}


def _line(records, edge, which):
    first, second = sorted(records, key=lambda record: record["load"])
    slope = (second[edge][which] - first[edge][which]) / (second["load"] - first["load"])
    return first[edge][which] - slope * first["load"], slope


def start_models(records, edge, loads, slews=(1.0, 2.0)):
    """Delay and slew models from the near-step runs, with a unit slope term."""
    delay_line, slew_line = _line(records["step"], edge, 0), _line(records["step"], edge, 1)
    for load in (loads[0], loads[-1]):
        if slew_line[0] + slew_line[1] * load <= 0:
            raise FitError(f"step-response slew is not positive at {load} pF")
    return (TableModel(delay_line, slew_line, loads=tuple(loads), slews=tuple(slews)),
            TableModel(slew_line, slew_line, loads=tuple(loads), tied=True, slews=tuple(slews)))


def _arrays(records, edge):
    slew = np.array([record["slew"] for record in records])
    load = np.array([record["load"] for record in records])
    delay = np.array([record[edge][0] for record in records])
    output = np.array([record[edge][1] for record in records])
    return slew, load, delay, output


def _bound(measured):
    return np.maximum(BOUND_RELATIVE * np.abs(measured), BOUND_ABSOLUTE)


def _fit_records(records):
    return training_records(records) + records["step"]


def training_records(records):
    """The lattice's points of an arc: the first lattice, and the nested lattice's added nodes where it is refined."""
    return records["train"] + records.get("nested", [])


def fit_table(records, edge, which, shape, start, stages):
    """Least squares on the share of the bound, one stage for each set of free slope terms."""
    slew, load, delay, output = _arrays(_fit_records(records), edge)
    target = delay if which == 0 else output
    bound = _bound(target)
    model = start
    for free in stages:
        def allowed(trial):
            # the step-response time grows with the load, else it can reach zero inside the grid
            return not (np.any(trial.reference_of(load) <= 0) or trial.reference_of(1.0) < trial.reference_of(0.0))

        def residual(values):
            trial = model.unpack(values, free)
            if not allowed(trial):
                return np.full(len(slew), 1e3)
            return (trial(shape, slew, load) - target) / bound

        def jacobian(values):
            trial = model.unpack(values, free)
            if not allowed(trial):
                return np.zeros((len(slew), len(values)))
            return trial.jacobian(shape, slew, load, free) / bound[:, None]

        result = least_squares(residual, model.pack(free), jac=jacobian, x_scale="jac", method="trf", max_nfev=20000)
        if not np.all(np.isfinite(result.x)):
            raise FitError("table fit did not converge")
        model = model.unpack(result.x, free)
    return model


DELAY_STAGES = [("offset",), ("offset", "bow")]
SLEW_STAGES = [("shift",), ("shift", "offset"), ("shift", "offset", "bow")]


def fit_arc(records, functions, loads, slews=(1.0, 2.0)):
    """The arc's effort terms on its training points, and on a refined arc its own correction."""
    models = {}
    for edge in EDGES:
        delay_start, slew_start = start_models(records, edge, loads, slews)
        psi, phi = functions[edge]
        models[edge] = (fit_table(records, edge, 0, psi, delay_start, DELAY_STAGES),
                        fit_table(records, edge, 1, phi, slew_start, SLEW_STAGES))
        if "nested" in records:
            models[edge] = tuple(fit_correction(records, edge, which, shape, model)
                                 for which, (shape, model) in enumerate(zip((psi, phi), models[edge])))
    return models


def effort_terms(model, shape, slew, load):
    """The columns that the correction is held orthogonal to: the constant, the load term and the slope terms."""
    u = model.position(load)
    slope = slew * shape(model.argument(slew, load))
    return np.stack([np.ones_like(slew), load, slope, slope * u, slew, slew * u], axis=-1)


# a singular value below this share of the largest counts as zero
NULL_SHARE = 1e-9


def fit_correction(records, edge, which, shape, model):
    """The refined arc's correction: least squares on its lattice points, over the coefficients whose values there are
    orthogonal, weighted as the fit weighs, to every effort term, so that it cannot take the place of p, g or a slope term."""
    slew, load, delay, output = _arrays(training_records(records), edge)
    target = delay if which == 0 else output
    bound = _bound(target)
    plain = TableModel(**{**model.__dict__, "correction": ()})
    residual = (target - plain(shape, slew, load)) / bound
    basis = plain.correction_basis(slew, load) / bound[:, None]
    terms = effort_terms(plain, shape, slew, load) / bound[:, None]
    scale = np.linalg.norm(basis, axis=0)
    terms = terms / np.linalg.norm(terms, axis=0)
    _, values, rows = np.linalg.svd(terms.T @ (basis / scale), full_matrices=True)
    rank = int(np.sum(values > NULL_SHARE * values[0]))
    free = rows[rank:].T
    if free.shape[1] == 0:
        raise FitError("the correction has no terms left once held orthogonal to the effort terms")
    solution = np.linalg.lstsq((basis / scale) @ free, residual, rcond=None)[0]
    return TableModel(**{**plain.__dict__, "correction": tuple(float(value) for value in free @ solution / scale)})


def leave_one_out(arc, records, models, functions):
    """Each point of the first lattice predicted by the arc's fit made without it: the worst point of each table.

    The fit without point i is taken to first order, one Gauss-Newton step from the arc's fit over the terms that its
    last stage frees: the point's residual over one less its leverage, r_i / (1 - h_ii), in shares of the bound. It is
    exact where the model is linear in those terms. The class's slope shapes stay as fitted."""
    train = records["train"]
    if len(train) < 2:
        raise FitError(f"{arc}: {len(train)} training points, too few to leave one out")
    found = []
    for edge in EDGES:
        slew, load, delay, output = _arrays(train + records["step"], edge)
        for which, (table, shape, stages) in enumerate(zip(TABLES[edge], functions[edge], (DELAY_STAGES, SLEW_STAGES))):
            target = delay if which == 0 else output
            bound = _bound(target)
            model, free = models[edge][which], stages[-1]

            jacobian = model.jacobian(shape, slew, load, free) / bound[:, None]
            own = ((model(shape, slew, load) - target) / bound)[:len(train)]
            if not (np.all(np.isfinite(jacobian)) and np.all(np.isfinite(own))):
                # a fit that is not finite at its own points has no estimate, and is refined
                found.append(Worst(arc, table, np.inf, np.inf, float(target[0]), float(slew[0]), float(load[0]), "train"))
                continue
            left, singular, _ = np.linalg.svd(jacobian, full_matrices=False)
            rank = int(np.sum(singular > NULL_SHARE * singular[0])) if singular[0] > 0 else 0
            leverage = np.sum(left[:, :rank] ** 2, axis=1)[:len(train)]
            # a point that alone fixes a term cannot be predicted without it
            shares = np.where(leverage < 1 - NULL_SHARE, np.abs(own) / np.maximum(1 - leverage, NULL_SHARE), np.inf)
            index = int(np.argmax(shares))
            error = own[index] / max(1 - leverage[index], NULL_SHARE) * bound[index]
            found.append(Worst(arc, table, float(shares[index]), float(error), float(target[index]), float(slew[index]),
                               float(load[index]), "train"))
    return found


def _shape(rows):
    x = np.concatenate([row[0] for row in rows])
    target = np.concatenate([row[1] for row in rows])
    weight = np.concatenate([row[2] for row in rows])
    spline = Spline(float(x.min()), float(x.max()))
    design = spline.basis(x) * weight[:, None]
    # a knot interval that few points weigh would otherwise take any value, so second differences are penalised
    smooth = np.diff(np.eye(SPLINE_SIZE), 2, axis=0)
    strength = SMOOTHING * np.sum(design ** 2) / SPLINE_SIZE
    stacked = np.vstack([design, np.sqrt(strength) * smooth])
    spline.coefficients = np.linalg.lstsq(stacked, np.concatenate([target * weight, np.zeros(len(smooth))]), rcond=None)[0]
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
    count: int = 0

    @property
    def percent(self):
        return 100 * self.error / abs(self.measured)

    def line(self):
        trained = f", arc trained on {self.count} transients" if self.count else ""
        return (f"{self.arc} {self.table}: {self.percent:+.2f}% ({self.error * 1000:+.2f} ps) at slew {self.slew:.4g} ns, "
                f"load {self.load:.4g} pF, {self.share:.2f} of the bound, {PARTS[self.part]}{trained}")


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
    estimates: dict = field(default_factory=dict)

    def shapes(self, name):
        return self.functions[self.slope_class[name]]

    def estimate(self, name):
        """An arc's leave-one-out estimate: the worst share of the gate bound over its tables."""
        return max(point.share for point in self.estimates[name])


def fit_flavour(flavour, corner, measured, capacitance, arcs, classes, arc_classes):
    """classes names the arcs that fit each stage class's slope shapes; arc_classes gives each arc's class."""
    loads = {arc.name: (arc.loads[0], arc.loads[-1]) for arc in arcs}
    needed = {arc_classes[arc.name] for arc in arcs}
    functions = {}
    for slope_class in sorted(needed):
        if not classes.get(slope_class):
            raise FitError(f"{flavour} at {corner}: no arcs to fit the {slope_class} class's slope functions on")
        functions[slope_class] = fit_slope_functions({name: first_lattice(measured[name]) for name in classes[slope_class]},
                                                     classes[slope_class], loads)
    models = {arc.name: fit_arc(measured[arc.name], functions[arc_classes[arc.name]], loads[arc.name], _range(arc.slews))
              for arc in arcs}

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

    fit = FlavourFit(flavour, corner, tau, functions, models, capacitance, _parameters(arcs, models, capacitance, tau),
                     {arc.name: arc_classes[arc.name] for arc in arcs})
    return _estimated(fit, measured, arcs)


def fit_on_shapes(flavour, corner, measured, capacitance, arcs, shapes, tau, slope_class="gate"):
    """Arc-level fit of cells that take another flavour's slope shapes and tau, as the kit cells take the hvt inverters'."""
    loads = {arc.name: (arc.loads[0], arc.loads[-1]) for arc in arcs}
    models = {arc.name: fit_arc(measured[arc.name], shapes, loads[arc.name], _range(arc.slews)) for arc in arcs}
    fit = FlavourFit(flavour, corner, tau, {slope_class: shapes}, models, capacitance, _parameters(arcs, models, capacitance, tau),
                     {arc.name: slope_class for arc in arcs})
    return _estimated(fit, measured, arcs)


def _estimated(fit, measured, arcs):
    for arc in arcs:
        if "nested" in measured[arc.name]:
            raise FitError(f"{arc.name}: the first fit sees the nested lattice")
        fit.estimates[arc.name] = leave_one_out(arc.name, measured[arc.name], fit.arcs[arc.name], fit.shapes(arc.name))
    return fit


def refit(fit, measured, arcs):
    """The refined arcs fitted again on their nested lattices, on the class's slope shapes as they were fitted."""
    for arc in arcs:
        if not arc.refined or "nested" not in measured[arc.name]:
            raise FitError(f"{arc.name}: is not refined, or its nested lattice was not measured")
        fit.arcs[arc.name] = fit_arc(measured[arc.name], fit.shapes(arc.name), (arc.loads[0], arc.loads[-1]), _range(arc.slews))
    fit.parameters.update(_parameters(arcs, fit.arcs, fit.capacitance, fit.tau))
    return fit


def first_lattice(records):
    return {role: values for role, values in records.items() if role != "nested"}


def _range(values):
    return (float(values[0]), float(values[-1]))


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
