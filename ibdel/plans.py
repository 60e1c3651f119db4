"""The points each arc is simulated at: side states, the unseen set, the lattices and their refinement, and the deck points made of them."""

import hashlib
import itertools
import re
from dataclasses import dataclass, field

import numpy as np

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


def grid_points(name, slews, loads, nodes):
    """Every point of the kit grid off its edges that no node meets, in slew then load order."""
    _check_grid(name, slews, loads)
    return [(float(slew), float(load)) for slew in slews[1:-1] for load in loads[1:-1]
            if not any(meets(node, (slew, load), slews, loads) for node in nodes)]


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


def _reach(points, slews, loads):
    """The log position of each unseen point and the reach of meets around it on each axis, for many nodes at once."""
    points = list(points)
    if not points:
        return np.zeros((0, 2)), np.zeros((0, 2))
    reach = [[NEAR * _interval(values, point[axis]) for axis, values in ((0, slews), (1, loads))] for point in points]
    return np.log(np.array(points, float)), np.array(reach)


def _meeting(node, reach):
    """Which unseen points a node meets, as meets decides."""
    logs, widths = reach
    return np.all(np.abs(np.log(np.array(node, float)) - logs) < widths, axis=1)


def _gap(node, point, slews, loads):
    return [abs(np.log(node[axis] / point[axis])) / _interval(values, point[axis]) for axis, values in ((0, slews), (1, loads))]


def place_lattice(name, slews, loads, count, depth, unseen):
    """A count by depth lattice over the grid's range, each node that meets an unseen point moved off it.

    A moved node steps a quarter of the lattice spacing toward the grid's middle, along its edge where it lies on one
    and else along the axis on which it is nearer the nearest point it meets. Where the step still meets a point, the
    node steps the same distance the other way, and an interior node then tries its other axis. The corners stay nodes.
    """
    axes = (lattice(slews[0], slews[-1], count), lattice(loads[0], loads[-1], depth))
    reach = _reach(unseen, slews, loads)
    return [_place(name, (float(slew), float(load)), axes, slews, loads, unseen, reach) for slew in axes[0] for load in axes[1]]


def nested_lattice(name, slews, loads, first, unseen):
    """The nodes that the nested lattice adds to the first: the log midpoints between the first lattice's nodes.

    first is the placed first lattice, whose nodes the nested lattice keeps as they are, so that every run is reused;
    an added node is moved off an unseen point by the same rule, with the nested lattice's spacing.
    """
    if len(first) != LATTICE_SLEWS * LATTICE_LOADS:
        raise FitError(f"{name}: the first lattice has {len(first)} nodes, not {LATTICE_SLEWS * LATTICE_LOADS}")
    axes = (lattice(slews[0], slews[-1], NESTED_SLEWS), lattice(loads[0], loads[-1], NESTED_LOADS))
    reach = _reach(unseen, slews, loads)
    return [_place(name, (float(slew), float(load)), axes, slews, loads, unseen, reach)
            for row, slew in enumerate(axes[0]) for column, load in enumerate(axes[1]) if row % 2 or column % 2]


def _place(name, node, axes, slews, loads, unseen, reach):
    spacing = [np.log(values[-1] / values[0]) / (len(values) - 1) for values in axes]
    middle = [0.5 * np.log(values[0] * values[-1]) for values in (slews, loads)]
    ends = [(np.log(values[0]), np.log(values[-1])) for values in (slews, loads)]
    met = sorted((point for point, meeting in zip(unseen, _meeting(node, reach)) if meeting),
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
    free = [trial for trial in trials if not _meeting(trial, reach).any()]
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
    # signoff re-simulates no disable table, so a disable arc is also judged at every grid point that neither lattice
    # holds; they are not handed to the placement, which would move the nodes that meet them
    if arc.timing_type == "three_state_disable":
        nested = nested_lattice(arc.name, slews, loads, arc.points["train"], edge + interior)
        interior = interior + grid_points(arc.name, slews, loads, arc.points["train"] + nested)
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
    edge, interior = unseen_set(arc.name, arc.slews, arc.loads)
    arc.points["nested"] = nested_lattice(arc.name, arc.slews, arc.loads, arc.points["train"], edge + interior)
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
