import math
from types import SimpleNamespace

import numpy as np
import pytest

from ibdel import effort, plans
from ibdel.cells import CellList
from ibdel.effort import FitError, TableModel

# hd grid of inv_1 in sky130A (ns, pF)
SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
LOADS = [0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284]
VDD = 1.8


def cell(name, inputs, function, three_state=None):
    return SimpleNamespace(name=name, inputs=list(inputs), function=function, three_state=three_state)


INVERTER = cell("ibdel_svt__inv_1", "A", "!A")
NAND4 = cell("ibdel_svt__nand4_1", "ABCD", "!(A&B&C&D)")
XOR2 = CellList().cell("ibdel_svt__xor2_1")
TGATE = CellList().cell("ibdel_svt__tgate_1")


def softplus(x):
    return np.logaddexp(0.0, x)


# side states

@pytest.mark.parametrize("pin", "ABCD")
def test_nand4_switches_with_other_inputs_high(pin):
    states = plans.side_states(NAND4, pin)
    others = {other: 1 for other in "ABCD" if other != pin}
    assert states == [(others, "negative_unate")]


def test_inverter_is_negative_unate():
    assert plans.side_states(INVERTER, "A") == [({}, "negative_unate")]


def test_and_is_positive_unate():
    states = plans.side_states(cell("and2", "AB", "A&B"), "A")
    assert states == [({"B": 1}, "positive_unate")]


def test_xor2_has_two_states():
    states = plans.side_states(cell("xor2", "AB", "A^B"), "A")
    assert sorted(states, key=lambda state: state[0]["B"]) == [({"B": 0}, "positive_unate"), ({"B": 1}, "negative_unate")]


@pytest.mark.parametrize("function, count", [("A^B^C", 4), ("A^!B^C", 4)])
def test_xor_chains_switch_under_every_state(function, count):
    assert len(plans.side_states(cell("xor3", "ABC", function), "A")) == count


@pytest.mark.parametrize("function, expected", [("A B", [0, 0, 0, 1]), ("A'", [1, 1, 0, 0]), ("A+B", [0, 1, 1, 1]),
                                                ("(A|B)&!B", [0, 0, 1, 0])])
def test_liberty_operators(function, expected):
    assert [int(plans.evaluate_function(function, {"A": a, "B": b})) for a in (0, 1) for b in (0, 1)] == expected


@pytest.mark.parametrize("function", ["A&", "(A", "A#B", "A)"])
def test_garbled_function_raises(function):
    with pytest.raises(FitError):
        plans.evaluate_function(function, {"A": 1, "B": 0})


def test_unknown_pin_in_function_raises():
    with pytest.raises(FitError, match="Z"):
        plans.side_states(cell("bad", "AB", "!(A&Z)"), "A")


def test_pin_that_never_switches_raises():
    with pytest.raises(FitError, match="never switches"):
        plans.side_states(cell("tied", "AB", "!A"), "B")


# unseen points

def test_unseen_points_cover_every_interval():
    points = plans.unseen_points("ibdel_svt__inv_1/A", SLEWS, LOADS)
    assert len(points) == 12
    middle = math.sqrt(LOADS[0] * LOADS[-1])

    for left, right in zip(SLEWS[:-1], SLEWS[1:]):
        inside = [(slew, load) for slew, load in points if left <= slew <= right]
        assert len(inside) == 2
        assert sorted(load < middle for _, load in inside) == [False, True]

    for slew, load in points:
        assert SLEWS[0] <= slew <= SLEWS[-1]
        assert LOADS[0] <= load <= LOADS[-1]


def test_unseen_points_follow_the_arc_name():
    first = plans.unseen_points("ibdel_svt__inv_1/A", SLEWS, LOADS)
    assert plans.unseen_points("ibdel_svt__inv_1/A", SLEWS, LOADS) == first
    assert plans.unseen_points("ibdel_svt__nand4_1/A", SLEWS, LOADS) != first


# arc plan

def test_inverter_plan():
    (arc,) = plans.plan_arcs(INVERTER, SLEWS, LOADS)
    assert arc.name == "ibdel_svt__inv_1/A"
    assert arc.sense == "negative_unate"

    # each node sits on the geometric lattice, or a quarter of its spacing off it along one axis
    train = arc.points["train"]
    plain = [(slew, load) for slew in plans.lattice(SLEWS[0], SLEWS[-1], 6) for load in plans.lattice(LOADS[0], LOADS[-1], 4)]
    spacing = np.log([SLEWS[-1] / SLEWS[0], LOADS[-1] / LOADS[0]]) / [5, 3]
    assert len(train) == 24
    for node, before in zip(train, plain):
        steps = np.abs(np.log(np.divide(node, before))) / (spacing / 4)
        assert sorted(steps) == pytest.approx([0, 0]) or sorted(steps) == pytest.approx([0, 1])
    assert train != plain
    for corner in [(SLEWS[0], LOADS[0]), (SLEWS[0], LOADS[-1]), (SLEWS[-1], LOADS[0]), (SLEWS[-1], LOADS[-1])]:
        assert any(node == pytest.approx(corner, rel=1e-12) for node in train)

    edge, interior = plans.unseen_set(arc.name, SLEWS, LOADS)
    assert arc.points["unseen"] == edge + interior
    assert (len(arc.points["unseen"]), arc.edge_points) == (40, 28)

    assert arc.points["step"] == [(plans.STEP_SLEW, LOADS[0]), (plans.STEP_SLEW, LOADS[-1])]


def planned(cell):
    return {arc.name.split("/", 1)[1]: arc for arc in plans.plan_arcs(cell, SLEWS, LOADS)}


def test_xor2_plan():
    arcs = planned(XOR2)
    assert list(arcs) == ["A[B]", "A[!B]", "B[A]", "B[!A]"]
    assert [arc.sense for arc in arcs.values()] == ["negative_unate", "positive_unate"] * 2
    assert [arc.when for arc in arcs.values()] == ["B", "!B", "A", "!A"]
    assert [arc.sides for arc in arcs.values()] == [{"B": 1}, {"B": 0}, {"A": 1}, {"A": 0}]
    for arc in arcs.values():
        assert arc.timing_type == "combinational"
        assert arc.sides_for("rise") == arc.sides_for("fall") == arc.sides
        assert len(arc.points["train"]) == 24
        assert (len(arc.points["unseen"]), arc.edge_points) == (40, 28)


def test_tgate_plan():
    arcs = planned(TGATE)
    assert list(arcs) == ["A", "EN[enable]", "EN[disable]"]

    data = arcs["A"]
    assert (data.sides, data.sense, data.timing_type, data.when) == ({"EN": 1}, "positive_unate", "combinational", None)

    enable, disable = arcs["EN[enable]"], arcs["EN[disable]"]
    assert (enable.timing_type, enable.sense, enable.when) == ("three_state_enable", "positive_unate", None)
    assert enable.edge_sides == {"rise": {"A": 1}, "fall": {"A": 0}}
    assert plans.input_edge(enable) == "rise"

    # the output leaves 0 for Z on the disable arc's rise, so that edge starts from A low
    assert (disable.timing_type, disable.sense, disable.when) == ("three_state_disable", "negative_unate", None)
    assert disable.edge_sides == {"rise": {"A": 0}, "fall": {"A": 1}}
    assert disable.sides_for("rise") == {"A": 0}
    assert plans.input_edge(disable) == "fall"

    # every arc starts on the same lattice, two transients a point, one an output edge
    assert [len(arc.points["train"]) for arc in arcs.values()] == [24, 24, 24]
    assert [arc.transients for arc in arcs.values()] == [52, 52, 52]
    assert [(len(arc.points["unseen"]), arc.edge_points) for arc in (data, enable)] == [(40, 28), (40, 28)]

    # the disable arc adds the grid points off the edges but the five on the nested lattice's 0.1225 ns row
    edge, interior = plans.unseen_set(disable.name, SLEWS, LOADS)
    grid = [(slew, load) for slew in SLEWS[1:-1] for load in LOADS[1:-1] if slew != SLEWS[3]]
    assert disable.points["unseen"] == edge + interior + grid
    assert disable.edge_points == 28
    assert (0.0531329, 0.00133517) in disable.points["unseen"]
    train = list(disable.points["train"])
    plans.refine(disable)
    assert disable.points["train"] == train
    assert not any(plans.meets(node, point, SLEWS, LOADS) for node in train + disable.points["nested"]
                   for point in disable.points["unseen"])


def test_low_enable_plan():
    arcs = planned(cell("tgate_low", ["A", "OEB"], "A", three_state="OEB"))
    enable, disable = arcs["OEB[enable]"], arcs["OEB[disable]"]
    assert (enable.sense, plans.input_edge(enable)) == ("negative_unate", "fall")
    assert (disable.sense, plans.input_edge(disable)) == ("positive_unate", "rise")
    assert enable.edge_sides == {"rise": {"A": 1}, "fall": {"A": 0}}
    assert disable.edge_sides == {"rise": {"A": 0}, "fall": {"A": 1}}


def test_three_state_pins():
    assert plans.three_state_pins(TGATE) == ["EN"]
    assert plans.three_state_pins(XOR2) == []
    assert plans.three_state_pins(cell("two", ["A", "EN", "ENB"], "A", three_state="!EN|ENB")) == ["EN", "ENB"]


@pytest.mark.parametrize("three_state", ["!EN|!A", "!(EN^A)"])
def test_enable_that_misses_an_edge_is_refused(three_state):
    with pytest.raises(FitError, match="does not enable both output edges"):
        plans.plan_arcs(cell("odd", ["A", "EN"], "A", three_state=three_state), SLEWS, LOADS)


@pytest.mark.parametrize("target, pin, states", [
    (TGATE, "EN", [{"A": 1}, {"A": 0}]),
    (TGATE, "A", [{"EN": 1}]),
    (NAND4, "A", [{"B": 1, "C": 1, "D": 1}]),
    (XOR2, "B", [{"A": 1}, {"A": 0}]),
])
def test_capacitance_states(target, pin, states):
    assert plans.capacitance_states(target, pin) == states


# deck points

def tgate_points(train):
    arcs = plans.plan_arcs(TGATE, SLEWS, LOADS)
    for arc in arcs:
        arc.points = {"train": list(train)}
    return plans.spice_points(arcs, TGATE, SLEWS, LOADS)


def test_tgate_spice_points():
    points = tgate_points([(0.05, 0.002), (0.2, 0.01)])
    kinds = [point["kind"] for point in points]
    assert kinds == ["arc"] * 2 + ["enable"] * 4 + ["disable"] * 4 + ["cap"] * 3 + ["off"]

    enable = [point for point in points if point["kind"] == "enable"]
    assert [(point["position"], point["edge"], point["sides"], point["in_edge"]) for point in enable] == [
        (0, "rise", {"A": 1}, "rise"), (0, "fall", {"A": 0}, "rise"), (1, "rise", {"A": 1}, "rise"), (1, "fall", {"A": 0}, "rise")]
    assert [(point["slew"], point["load"]) for point in enable] == [(0.05, 0.002)] * 2 + [(0.2, 0.01)] * 2
    assert {point["arc"] for point in enable} == {"ibdel_svt__tgate_1/EN[enable]"}

    disable = [point for point in points if point["kind"] == "disable"]
    assert [(point["edge"], point["sides"], point["in_edge"]) for point in disable[:2]] == [
        ("rise", {"A": 0}, "fall"), ("fall", {"A": 1}, "fall")]

    caps = [(point["pin"], point["sides"]) for point in points if point["kind"] == "cap"]
    assert caps == [("A", {"EN": 1}), ("EN", {"A": 1}), ("EN", {"A": 0})]

    (off,) = [point for point in points if point["kind"] == "off"]
    assert (off["pin"], off["sides"], off["arc"], off["load"]) == ("EN", {"A": 0, "EN": 0}, "ibdel_svt__tgate_1/Z", LOADS[0])


# measured records

def arc_point(sense, slew=0.05, load=0.002):
    return dict(kind="arc", pin="A", slew=slew, load=load, sense=sense, role="train", arc="ibdel_svt__inv_1/A")


CAP_POINT = dict(kind="cap", pin="A", slew=0.05, load=0.0005, sides={}, role="cap", arc="ibdel_svt__inv_1/A")


def test_pin_capacitance_in_pf():
    measured, capacitance = plans.collect([CAP_POINT], [(-2.0e-15 * VDD, 2.2e-15 * VDD)], VDD)
    assert measured == {}
    assert capacitance["A"] == pytest.approx((0.002, 0.0022))


@pytest.mark.parametrize("rising", [0.0, 2.0e-15 * VDD])
def test_pin_capacitance_must_be_positive(rising):
    with pytest.raises(FitError, match="not positive"):
        plans.collect([CAP_POINT], [(rising, 2.2e-15 * VDD)], VDD)


@pytest.mark.parametrize("slew", [0.0, -1e-12])
def test_output_slew_must_be_positive(slew):
    with pytest.raises(FitError, match="not positive"):
        plans.collect([arc_point("negative_unate")], [(2.0e-11, 3.0e-11, 2.5e-11, slew)], VDD)


@pytest.mark.parametrize("sense, first, second", [("negative_unate", "fall", "rise"), ("positive_unate", "rise", "fall")])
def test_delays_in_ns(sense, first, second):
    measured, _ = plans.collect([arc_point(sense)], [(2.0e-11, 3.0e-11, 2.5e-11, 4.0e-11)], VDD)
    (record,) = measured["ibdel_svt__inv_1/A"]["train"]
    assert (record["slew"], record["load"]) == (0.05, 0.002)
    assert record[first] == pytest.approx((0.020, 0.030))
    assert record[second] == pytest.approx((0.025, 0.040))


def charges(rise_ff, fall_ff):
    return (-rise_ff * 1e-15 * VDD, fall_ff * 1e-15 * VDD)


def single_values(points, slew=4.0e-11):
    # delay and slew of each single-edge point, unequal between points so that a mix-up shows
    return [(1.0e-11 * (index + 1), slew) for index in range(len(points))]


def test_enable_points_merge_into_one_record():
    points = [point for point in tgate_points([(0.05, 0.002), (0.2, 0.01)]) if point["kind"] in ("enable", "disable")]
    measured, _ = plans.collect(points, single_values(points), VDD)

    enable = measured["ibdel_svt__tgate_1/EN[enable]"]["train"]
    assert [(record["slew"], record["load"]) for record in enable] == [(0.05, 0.002), (0.2, 0.01)]
    assert enable[0]["rise"] == pytest.approx((0.01, 0.04))
    assert enable[0]["fall"] == pytest.approx((0.02, 0.04))
    assert enable[1]["rise"] == pytest.approx((0.03, 0.04))
    assert enable[1]["fall"] == pytest.approx((0.04, 0.04))
    disable = measured["ibdel_svt__tgate_1/EN[disable]"]["train"]
    assert disable[1]["fall"] == pytest.approx((0.08, 0.04))


@pytest.mark.parametrize("target, name, edges", [(INVERTER, "ibdel_svt__inv_1/A", 1), (TGATE, "ibdel_svt__tgate_1/EN[enable]", 2)],
                         ids=["combinational", "three-state"])
def test_unseen_points_carry_their_part(target, name, edges):
    arcs = plans.plan_arcs(target, SLEWS, LOADS)
    (arc,) = [arc for arc in arcs if arc.name == name]
    points = [point for point in plans.spice_points(arcs, target, SLEWS, LOADS) if point["arc"] == name and point["role"] != "cap"]
    parts = ["edge"] * arc.edge_points + ["interior"] * (len(arc.points["unseen"]) - arc.edge_points)
    assert [point["part"] for point in points if point["role"] == "unseen"] == [part for part in parts for _ in range(edges)]
    assert not [point for point in points if point["role"] != "unseen" and "part" in point]

    values = [(2.0e-11, 3.0e-11, 2.5e-11, 4.0e-11)] * len(points) if edges == 1 else single_values(points)
    measured, _ = plans.collect(points, values, VDD)
    records = measured[name]
    assert [record["part"] for record in records["unseen"]] == parts
    assert [(record["slew"], record["load"]) for record in records["unseen"]] == arc.points["unseen"]
    assert not [record for record in records["train"] + records["step"] if "part" in record]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_enable_record_missing_an_edge(edge):
    points = [point for point in tgate_points([(0.05, 0.002)]) if point["kind"] == "enable" and point["edge"] != edge]
    with pytest.raises(FitError, match=r"EN\[enable\]: train point .* lacks an output edge"):
        plans.collect(points, single_values(points), VDD)


@pytest.mark.parametrize("slew", [0.0, -1e-12, float("nan")])
def test_enable_slew_must_be_positive(slew):
    points = [point for point in tgate_points([(0.05, 0.002)]) if point["kind"] == "enable"]
    plans.collect(points, single_values(points, 1e-15), VDD)
    with pytest.raises(FitError, match=r"EN\[enable\]: fall slew .* not positive"):
        plans.collect(points, [(1e-11, 4e-11), (1e-11, slew)], VDD)


# fF; the larger sum has the smaller fall in one pair and the smaller rise in the other
@pytest.mark.parametrize("smaller, larger", [((2.0, 2.2), (2.5, 1.8)), ((2.5, 1.8), (2.0, 2.4))])
@pytest.mark.parametrize("order", [1, -1])
def test_largest_capacitance_state_is_kept(smaller, larger, order):
    points = [point for point in tgate_points([]) if point["kind"] == "cap" and point["pin"] == "EN"]
    values = [charges(*smaller), charges(*larger)]
    _, capacitance = plans.collect(points[::order], values[::order], VDD)
    assert capacitance["EN"] == pytest.approx(tuple(value * 1e-3 for value in larger))


OFF_POINT = dict(kind="off", pin="EN", slew=0.05, load=0.0005, sides={"A": 0, "EN": 0}, role="off", arc="ibdel_svt__tgate_1/Z")


def test_off_capacitance_takes_off_the_load():
    _, capacitance = plans.collect([OFF_POINT], [charges(0.5 + 1.6, 0.5 + 1.7)], VDD)
    assert capacitance == {"output": pytest.approx((0.0016, 0.0017))}


@pytest.mark.parametrize("side", [0, 1])
def test_off_capacitance_must_be_positive(side):
    total = [2.1, 2.2]
    total[side] = 0.51
    plans.collect([OFF_POINT], [charges(*total)], VDD)

    # the load is 0.5 fF
    for value in (0.49, -2.0, float("nan")):
        total[side] = value
        with pytest.raises(FitError, match="Z: off-state capacitance is not positive"):
            plans.collect([OFF_POINT], [charges(*total)], VDD)



@pytest.mark.parametrize("kind", ["cap", "off"])
def test_missing_values_are_refused(kind):
    points = [point for point in tgate_points([]) if point["kind"] == kind]
    values = [charges(2.0, 2.2)] * (len(points) - 1)
    with pytest.raises(FitError, match="values"):
        plans.collect(points, values, VDD)


# table model

DELAY = TableModel(base=(0.012, 4.5), reference=(0.02, 6.0), scale=(0.35, 0.05), offset=(0.04, -0.01),
                   shift=(0.0, 0.0), loads=(LOADS[0], LOADS[-1]))
SLEW = TableModel(base=(0.008, 9.0), reference=(0.0, 0.0), scale=(0.6, -0.08), offset=(0.02, 0.01),
                  shift=(0.3, -0.2), loads=(LOADS[0], LOADS[-1]), tied=True)


def test_model_by_hand():
    model = TableModel(base=(0.01, 5.0), reference=(0.02, 4.0), scale=(0.5, 0.1), offset=(0.03, -0.02),
                       shift=(0.2, 0.1), loads=(0.001, 0.1))
    slew, load = 0.2, 0.01
    u = 0.5
    expected = 0.01 + 5.0 * load + slew * ((0.03 - 0.02 * u) + (0.5 + 0.1 * u) * (math.log(slew / (0.02 + 4.0 * load)) - (0.2 + 0.1 * u)))
    assert model(lambda x: x, slew, load) == pytest.approx(expected)


def test_position_at_grid_ends():
    assert DELAY.position(LOADS[0]) == pytest.approx(0.0, abs=1e-12)
    assert DELAY.position(LOADS[-1]) == pytest.approx(1.0)


@pytest.mark.parametrize("model", [DELAY, SLEW], ids=["delay", "slew"])
@pytest.mark.parametrize("free", [(), ("offset",), ("shift",), ("shift", "offset"), ("offset", "bow"), ("shift", "offset", "bow")])
def test_pack_round_trip(model, free):
    values = model.pack(free)
    assert len(values) == 2 * (3 - model.tied + len(free))
    assert model.unpack(values, free) == model

    moved = model.unpack([value + 1.0 for value in values], free)
    assert moved.base == (model.base[0] + 1.0, model.base[1] + 1.0)
    assert (moved.offset != model.offset) == ("offset" in free)
    assert (moved.shift != model.shift) == ("shift" in free)
    assert (moved.bow != model.bow) == ("bow" in free)
    assert (moved.reference != model.reference) == (not model.tied)


def test_bow_by_hand():
    model = TableModel(base=(0.01, 5.0), reference=(0.02, 4.0), bow=(0.003, -0.002), loads=(0.001, 0.1))
    load = 0.01
    u = 0.5
    assert model.step(load) == pytest.approx(0.01 + 5.0 * load + (0.003 - 0.002 * u) * u * (1 - u))
    assert model(np.zeros_like, 0.2, load) == pytest.approx(model.step(load))

    # the bow vanishes at the grid's end loads, where the near-step runs tie the line
    for end in (0.001, 0.1):
        assert model.step(end) == pytest.approx(0.01 + 5.0 * end)


# fit

def synthetic_records(arc):
    records = {}
    for role, pairs in arc.points.items():
        slew, load = np.array(pairs).T
        delay, output = DELAY(softplus, slew, load), SLEW(softplus, slew, load)
        records[role] = [{"slew": s, "load": c, "rise": (d, o)} for s, c, d, o in zip(slew, load, delay, output)]
    return records


def perturbed(model, factor):
    signs = np.resize([1.0, -1.0, -1.0, 1.0], 10)
    free = ("shift", "offset")
    values = np.array(model.pack(free))
    return model.unpack(values * (1 + factor * signs[:len(values)]), free)


@pytest.mark.parametrize("which, truth, stages", [(0, DELAY, effort.DELAY_STAGES), (1, SLEW, effort.SLEW_STAGES)],
                         ids=["delay", "slew"])
def test_fit_recovers_synthetic_table(which, truth, stages):
    (arc,) = plans.plan_arcs(INVERTER, SLEWS, LOADS)
    records = synthetic_records(arc)
    start = perturbed(truth, 0.15)
    if "shift" not in stages[-1]:
        start = TableModel(start.base, start.reference, start.scale, start.offset, truth.shift, start.loads, start.tied)

    fitted = effort.fit_table(records, "rise", which, softplus, start, stages)

    for role, limit in (("train", 0.005), ("step", 0.005), ("unseen", 0.01)):
        slew, load, delay, output = effort._arrays(records[role], "rise")
        target = delay if which == 0 else output
        assert np.max(np.abs(fitted(softplus, slew, load) / target - 1)) < limit, role


# worst points

def truth_records(pairs, errors):
    records = []
    for (slew, load), error in zip(pairs, errors):
        record = {"slew": slew, "load": load}
        for edge in plans.EDGES:
            record[edge] = (float(DELAY(softplus, slew, load)) + error, float(SLEW(softplus, slew, load)) - error)
        records.append(record)
    return records


def test_worst_point_in_either_order():
    models = {edge: (DELAY, SLEW) for edge in plans.EDGES}
    functions = {edge: (softplus, softplus) for edge in plans.EDGES}
    pairs = [(SLEWS[0], LOADS[0]), (SLEWS[2], LOADS[3]), (SLEWS[4], LOADS[5]), (SLEWS[-1], LOADS[-1])]
    records = truth_records(pairs, [0.004, 1e-5, 2e-5, 3e-5])

    first = effort.worst_points("ibdel_svt__inv_1/A", records, models, functions)
    last = effort.worst_points("ibdel_svt__inv_1/A", records[::-1], models, functions)
    assert first == last

    assert [point.table for point in first] == ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    for point in first:
        assert (point.slew, point.load) == pairs[0]
        assert abs(point.error) == pytest.approx(0.004)
        assert point.share > 1.0
        assert point.part == "train"
        assert point.line().endswith("training point")


# worst within each part, unequal within each part, and the training point worst of all
PART_PAIRS = [(SLEWS[0], LOADS[2]), (SLEWS[3], LOADS[-1]), (SLEWS[2], LOADS[1]), (SLEWS[4], LOADS[4]), (SLEWS[5], LOADS[2])]
PART_SHARES = [0.2, 0.5, 0.9, 0.1, 2.0]
PART_NAMES = ["edge", "edge", "interior", "interior", None]


def parted(shares, parts):
    """Records off the truth by about the given shares of the bound, each with its part."""
    records = []
    for (slew, load), share, part in zip(PART_PAIRS, shares, parts):
        record = {"slew": slew, "load": load} | ({"part": part} if part else {})
        for edge in plans.EDGES:
            values = [float(DELAY(softplus, slew, load)), float(SLEW(softplus, slew, load))]
            record[edge] = tuple(value + share * float(effort._bound(value)) for value in values)
        records.append(record)
    return records


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("part, worst", [("edge", 1), ("interior", 2), (None, 4)])
def test_worst_point_of_one_part(order, part, worst):
    models = {edge: (DELAY, SLEW) for edge in plans.EDGES}
    functions = {edge: (softplus, softplus) for edge in plans.EDGES}
    records = parted(PART_SHARES, PART_NAMES)[::order]
    found = effort.worst_points("ibdel_svt__inv_1/A", records, models, functions, part)
    assert len(found) == 4
    for point in found:
        assert (point.slew, point.load) == PART_PAIRS[worst]
        assert point.share == pytest.approx(PART_SHARES[worst], rel=0.1)
        assert point.part == (part or "train")
        assert point.line().endswith(effort.PARTS[part or "train"])


@pytest.mark.parametrize("part, names", [("edge", ["interior", None]), ("interior", ["edge", "edge"]), ("corner", ["edge", None]),
                                         ("edge", []), (None, [])], ids=["no-edge", "no-interior", "garbled", "empty", "none"])
def test_part_without_records_is_refused(part, names):
    models = {edge: (DELAY, SLEW) for edge in plans.EDGES}
    functions = {edge: (softplus, softplus) for edge in plans.EDGES}
    records = parted(PART_SHARES, names)
    with pytest.raises(FitError, match=r"ibdel_svt__inv_1/A: no .*to judge"):
        effort.worst_points("ibdel_svt__inv_1/A", records, models, functions, part)


def test_spline_continues_straight_beyond_its_range():
    spline = effort.Spline(-2.0, 3.0, [0.1, 0.4, 0.2, 0.5, 0.3, 0.6, 0.2, 0.45, 0.35, 0.5, 0.25, 0.4][:effort.SPLINE_SIZE])
    step = 1e-6
    slope = (spline(3.0) - spline(3.0 - step)) / step
    assert spline(4.0) == pytest.approx(spline(3.0) + slope, rel=1e-4)
    slope = (spline(-2.0 + step) - spline(-2.0)) / step
    assert spline(-3.5) == pytest.approx(spline(-2.0) - 1.5 * slope, rel=1e-4)
