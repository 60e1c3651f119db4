import itertools
import math
from types import SimpleNamespace

import numpy as np
import pytest

from ibdel import kitcells, plans
from ibdel.cells import CellList, write_netlists
from ibdel.kit import Kit
from ibdel.plans import NEAR, FitError

ARC = "ibdel_svt__inv_1/A"
KIT_KINDS = ["inv_2", "nand4_1", "nor3_1", "xor2_1", "mux2i_1", "buf_8"]


def geometric(low, high, count):
    return [float(value) for value in np.geomspace(low, high, count)]


# made-up grids (ns, pF), no slew equal to a load
GRIDS = {"7x7": (geometric(0.01, 1.5, 7), geometric(0.0005, 0.2, 7)),
         "5x9": (geometric(0.01, 1.5, 5), geometric(0.0005, 0.2, 9))}
SLEWS, LOADS = GRIDS["7x7"]
LATTICES = [(plans.LATTICE_SLEWS, plans.LATTICE_LOADS), (plans.NESTED_SLEWS, plans.NESTED_LOADS)]


def corners(slews, loads):
    return [(slew, load) for slew in (slews[0], slews[-1]) for load in (loads[0], loads[-1])]


def meeting(nodes, points, slews, loads):
    """Node and point pairs that meet; a coarse numpy pass first, as plans.meets on every pair is slow."""
    if not nodes or not points:
        return []
    logs = [np.log(np.asarray(values, float)) for values in (nodes, points)]
    widest = [np.max(np.diff(np.log(values))) for values in (slews, loads)]
    close = np.ones((len(nodes), len(points)), bool)
    for axis in (0, 1):
        close &= np.abs(logs[0][:, None, axis] - logs[1][None, :, axis]) < NEAR * widest[axis]
    pairs = [(nodes[i], points[j]) for i, j in zip(*np.nonzero(close))]
    return [(node, point) for node, point in pairs if plans.meets(node, point, slews, loads)]


# unseen set

@pytest.mark.parametrize("grid", sorted(GRIDS))
def test_edge_points_hold_every_edge(grid):
    slews, loads = GRIDS[grid]
    edge = plans.edge_points(ARC, slews, loads)
    assert len(edge) == 2 * (len(slews) + len(loads)) == 28

    def inner(values):
        return [math.sqrt(values[0] * values[1]), *values[1:-1], math.sqrt(values[-2] * values[-1])]

    for load in (loads[0], loads[-1]):
        assert sorted(slew for slew, other in edge if other == load) == pytest.approx(inner(slews))
    for slew in (slews[0], slews[-1]):
        assert sorted(load for other, load in edge if other == slew) == pytest.approx(inner(loads))

    # nothing off the edges
    assert all(slew in (slews[0], slews[-1]) or load in (loads[0], loads[-1]) for slew, load in edge)


@pytest.mark.parametrize("grid", sorted(GRIDS))
def test_interior_points_in_every_slew_interval(grid):
    slews, loads = GRIDS[grid]
    interior = plans.unseen_points(ARC, slews, loads)
    assert len(interior) == 2 * (len(slews) - 1)
    middle = math.sqrt(loads[0] * loads[-1])
    for left, right in zip(slews[:-1], slews[1:]):
        inside = [load for slew, load in interior if left < slew < right]
        assert sorted(load < middle for load in inside) == [False, True]
    assert all(loads[0] < load < loads[-1] for _, load in interior)


@pytest.mark.parametrize("grid", sorted(GRIDS))
def test_no_unseen_point_at_a_corner(grid):
    slews, loads = GRIDS[grid]
    edge, interior = plans.unseen_set(ARC, slews, loads)
    assert meeting(corners(slews, loads), edge + interior, slews, loads) == []


@pytest.mark.parametrize("grid", sorted(GRIDS))
@pytest.mark.parametrize("count, depth", LATTICES)
def test_no_unseen_point_on_a_lattice_node(grid, count, depth):
    slews, loads = GRIDS[grid]
    edge, interior = plans.unseen_set(ARC, slews, loads)
    nodes = plans.place_lattice(ARC, slews, loads, count, depth, edge + interior)
    assert len(nodes) == count * depth
    assert meeting(nodes, edge + interior, slews, loads) == []
    for corner in corners(slews, loads):
        assert any(node == pytest.approx(corner, rel=1e-12) for node in nodes)


# grid points of a disable arc

@pytest.mark.parametrize("grid", sorted(GRIDS))
def test_grid_points_are_the_points_off_the_edges(grid):
    slews, loads = GRIDS[grid]
    points = plans.grid_points(ARC, slews, loads, [])
    assert points == [(slew, load) for slew in slews[1:-1] for load in loads[1:-1]]


@pytest.mark.parametrize("share, kept", [(0.999, False), (1.001, True)], ids=["just-inside", "just-past"])
@pytest.mark.parametrize("axis", [0, 1], ids=["slew", "load"])
def test_grid_point_that_a_node_meets_is_left_to_the_node(share, kept, axis):
    point = (SLEWS[2], LOADS[3])
    values = (SLEWS, LOADS)[axis]
    moved = list(point)
    moved[axis] = point[axis] * math.exp(share * NEAR * math.log(values[3] / values[2]) * (1 if axis else -1))
    points = plans.grid_points(ARC, SLEWS, LOADS, [tuple(moved)])
    assert (point in points) == kept
    assert len(points) == 25 - (not kept)


def test_grid_points_of_a_garbled_grid_fail():
    with pytest.raises(FitError, match="fewer than the three"):
        plans.grid_points(ARC, SLEWS[:2], LOADS, [])
    with pytest.raises(FitError, match="not positive and increasing"):
        plans.grid_points(ARC, SLEWS, LOADS[::-1], [])


@pytest.mark.parametrize("grid", sorted(GRIDS))
def test_unseen_set_follows_the_arc_name(grid):
    slews, loads = GRIDS[grid]
    edge, interior = plans.unseen_set(ARC, slews, loads)
    assert plans.unseen_set(ARC, slews, loads) == (edge, interior)

    other_edge, other_interior = plans.unseen_set("ibdel_svt__nand4_1/A", slews, loads)
    assert other_edge == edge
    assert not set(other_interior) & set(interior)


@pytest.mark.parametrize("function", [plans.edge_points, plans.unseen_points, plans.unseen_set])
@pytest.mark.parametrize("axis", ["slew", "load"])
def test_short_axis_names_the_arc(function, axis):
    slews, loads = (SLEWS[::6], LOADS) if axis == "slew" else (SLEWS, LOADS[::6])
    with pytest.raises(FitError, match=rf"^{ARC}: the {axis} axis .* 2 points"):
        function(ARC, slews, loads)

    # three points is enough
    slews, loads = (SLEWS[::3], LOADS) if axis == "slew" else (SLEWS, LOADS[::3])
    assert len(function(ARC, slews, loads)) > 0


@pytest.mark.parametrize("axis", ["slew", "load"])
def test_plan_of_a_short_grid_names_the_arc(axis):
    inverter = SimpleNamespace(name="ibdel_svt__inv_1", inputs=["A"], function="!A", three_state=None)
    slews, loads = (SLEWS[:2], LOADS) if axis == "slew" else (SLEWS, LOADS[:2])
    with pytest.raises(FitError, match=rf"^{ARC}: the {axis} axis"):
        plans.plan_arcs(inverter, slews, loads)


@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("values", [[0.01, 0.05, 0.03, 1.5], [0.0, 0.05, 0.3, 1.5], [0.01, 0.05, 0.05, 1.5]],
                         ids=["unordered", "zero", "repeated"])
def test_garbled_axis_names_the_arc(axis, values):
    grid = [SLEWS, LOADS]
    grid[axis] = values
    with pytest.raises(FitError, match=rf"^{ARC}: the {('slew', 'load')[axis]} axis .* not positive and increasing"):
        plans.unseen_set(ARC, *grid)


# meeting a node

UNEVEN = [0.01, 0.02, 0.08, 0.2, 1.5]


@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("side", [1, -1])
def test_meets_within_a_tenth_of_the_narrower_interval(axis, side):
    # at 0.08 the interval below is half as wide again, in log, as the one above
    point = [0.08, 0.08]
    narrower = math.log(0.2 / 0.08)
    for share, expected in ((0.999, True), (1.001, False)):
        node = list(point)
        node[axis] *= math.exp(side * share * NEAR * narrower)
        assert plans.meets(tuple(node), tuple(point), UNEVEN, UNEVEN) is expected


@pytest.mark.parametrize("axis", [0, 1])
def test_meets_needs_both_axes(axis):
    point = (0.05, 0.05)
    node = [0.05, 0.05]
    node[axis] *= math.exp(2 * NEAR * math.log(4))
    assert not plans.meets(tuple(node), point, UNEVEN, UNEVEN)
    assert plans.meets(point, point, UNEVEN, UNEVEN)


def test_meeting_of_many_points_agrees_with_meets():
    # the placement decides every node against all points at once; on and just past each reach it must agree with meets
    generator = np.random.default_rng(11)
    points = [tuple(float(np.exp(value)) for value in generator.uniform(np.log(0.011), np.log(0.99), 2)) for _ in range(60)]
    reach = plans._reach(points, UNEVEN, UNEVEN)
    nodes = [tuple(point[axis] * math.exp(sign * share * reach[1][index][axis] * (axis == along))
                   for axis in (0, 1))
             for index, point in enumerate(points) for along in (0, 1) for sign in (1, -1) for share in (0.999, 1.001)]
    nodes += [tuple(float(np.exp(value)) for value in generator.uniform(np.log(0.011), np.log(0.99), 2)) for _ in range(200)]
    for node in nodes:
        assert list(plans._meeting(node, reach)) == [plans.meets(node, point, UNEVEN, UNEVEN) for point in points]


def test_point_off_the_grid_is_refused():
    with pytest.raises(FitError, match="outside the grid"):
        plans.meets((0.05, 0.05), (2.0, 0.05), UNEVEN, UNEVEN)


# moving a node

SLEW_LATTICE = plans.lattice(SLEWS[0], SLEWS[-1], plans.LATTICE_SLEWS)
LOAD_LATTICE = plans.lattice(LOADS[0], LOADS[-1], plans.LATTICE_LOADS)
PLAIN = [(slew, load) for slew in SLEW_LATTICE for load in LOAD_LATTICE]
SPACING = (math.log(SLEWS[-1] / SLEWS[0]) / (plans.LATTICE_SLEWS - 1), math.log(LOADS[-1] / LOADS[0]) / (plans.LATTICE_LOADS - 1))
INTERVAL = (math.log(SLEWS[1] / SLEWS[0]), math.log(LOADS[1] / LOADS[0]))


def placed_near(slew_index, load_index, offsets):
    """The lattice with one unseen point put off its node by the given shares of a kit interval."""
    node = PLAIN[slew_index * plans.LATTICE_LOADS + load_index]
    point = tuple(value * math.exp(share * NEAR * width) for value, share, width in zip(node, offsets, INTERVAL))
    return node, point, plans.place_lattice(ARC, SLEWS, LOADS, plans.LATTICE_SLEWS, plans.LATTICE_LOADS, [point])


@pytest.mark.parametrize("slew_index, load_index, offsets, axis, direction", [
    (1, 1, (0.2, 0.5), 0, 1), (1, 1, (0.5, 0.2), 1, 1),
    (4, 2, (-0.2, -0.5), 0, -1), (4, 2, (-0.5, -0.2), 1, -1),
    (2, 0, (0.5, 0.2), 0, 1), (3, 3, (-0.5, -0.2), 0, -1),
    (0, 1, (0.2, 0.5), 1, 1), (5, 2, (-0.2, -0.5), 1, -1),
], ids=["nearer-slew", "nearer-load", "high-nearer-slew", "high-nearer-load", "low-load-edge", "high-load-edge", "fast-edge",
        "slow-edge"])
def test_moved_node_steps_a_quarter_toward_the_middle(slew_index, load_index, offsets, axis, direction):
    node, point, nodes = placed_near(slew_index, load_index, offsets)
    assert meeting(PLAIN, [point], SLEWS, LOADS) == [(node, point)]
    assert meeting(nodes, [point], SLEWS, LOADS) == []
    moved = [(before, after) for before, after in zip(PLAIN, nodes) if before != after]
    assert [before for before, _ in moved] == [node]
    _, after = moved[0]
    assert math.log(after[axis] / node[axis]) == pytest.approx(direction * SPACING[axis] / 4)
    assert after[1 - axis] == node[1 - axis]


def test_two_points_at_one_node_in_either_order():
    node, nearer_slew, _ = placed_near(1, 1, (0.2, 0.5))
    _, nearer_load, _ = placed_near(1, 1, (0.5, 0.2))
    both = [nearer_slew, nearer_load]
    first = plans.place_lattice(ARC, SLEWS, LOADS, plans.LATTICE_SLEWS, plans.LATTICE_LOADS, both)
    last = plans.place_lattice(ARC, SLEWS, LOADS, plans.LATTICE_SLEWS, plans.LATTICE_LOADS, both[::-1])
    assert first == last
    assert meeting(first, both, SLEWS, LOADS) == []


@pytest.mark.parametrize("axis", [0, 1])
def test_node_just_past_a_tenth_stays(axis):
    offsets = [0.0, 0.0]
    offsets[axis] = 1.001
    _, _, nodes = placed_near(2, 1, offsets)
    assert nodes == PLAIN

    offsets[axis] = 0.999
    _, _, nodes = placed_near(2, 1, offsets)
    assert nodes != PLAIN


@pytest.mark.parametrize("corner", range(4))
def test_corner_that_meets_an_unseen_point_is_refused(corner):
    slew, load = corners(SLEWS, LOADS)[corner]
    point = (slew * (1.01 if slew == SLEWS[0] else 0.99), load * (1.01 if load == LOADS[0] else 0.99))
    with pytest.raises(FitError, match=rf"^{ARC}: the grid corner"):
        plans.place_lattice(ARC, SLEWS, LOADS, plans.LATTICE_SLEWS, plans.LATTICE_LOADS, [point])


# every grid the cell list uses

@pytest.fixture(scope="module")
def kit():
    return Kit()


def sampled_names(cell_list):
    """One flavour for each kind and drive, the flavours taken in turn, so that every grid and every flavour is planned."""
    kinds = [f"{kind}{length}" for kind, entry in cell_list.kinds.items() for length in entry.get("lengths", [""])]
    flavours = list(cell_list.flavours)
    return [f"ibdel_{flavours[number % len(flavours)]}__{kind}_{drive}"
            for number, (kind, drive) in enumerate(itertools.product(kinds, cell_list.drives))]


def test_no_unseen_point_among_the_nodes_of_any_cell(kit, tmp_path):
    cell_list = CellList()
    cells = write_netlists(sampled_names(cell_list), tmp_path / "netlists", kit, cell_list)
    cells += kitcells.kit_cells(KIT_KINDS, kit, cell_list, tmp_path / "kit", "hvt")
    grids = {(entry.get("grid", kind), drive) for kind, entry in cell_list.kinds.items() for drive in cell_list.drives}
    assert {(cell.grid, cell.drive) for cell in cells} == grids | {(cell.grid, cell.drive) for cell in cells[-len(KIT_KINDS):]}

    found = []
    for cell in cells:
        slews, loads = kit.grid(cell.grid, cell.drive)
        try:
            arcs = plans.plan_arcs(cell, slews, loads)
        except FitError as error:
            found.append(f"planned: {error}")
            continue
        for arc in arcs:
            if len(arc.points["train"]) != plans.LATTICE_SLEWS * plans.LATTICE_LOADS:
                found.append(f"planned: {arc.name} has {len(arc.points['train'])} nodes")
            found += [f"planned: {arc.name} node {node} meets {point}"
                      for node, point in meeting(arc.points["train"], arc.points["unseen"], slews, loads)]
            try:
                nested = plans.refine(arc).points["nested"]
            except FitError as error:
                found.append(f"nested: {error}")
                continue
            found += [f"nested: {arc.name} node {node} meets {point}"
                      for node, point in meeting(nested, arc.points["unseen"], slews, loads)]
    assert not found, f"{len(found)} findings:\n" + "\n".join(found)
