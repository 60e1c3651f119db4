import copy
import json
from types import SimpleNamespace

import numpy as np
import pytest

from ibdel import effort, flavour, plans
from ibdel.cells import ROOT, CellList
from ibdel.plans import EDGES, FitError, TABLES
from measures import built

# ohm·um and fF/um, unequal on the two sides and between the figures so that a swapped side or figure shows
DEVICES = {"nfet": {"rd_ohm_um": 3000.0, "cg_ff_per_um": 1.5, "cg_switch_ff_per_um": 1.9, "cd_ff_per_um": 0.8},
           "pfet": {"rd_ohm_um": 7000.0, "cg_ff_per_um": 1.7, "cg_switch_ff_per_um": 2.0, "cd_ff_per_um": 1.1}}

# ns and pF
SLEWS = [0.01, 0.05, 0.2, 1.5]
LOADS = [0.0005, 0.005, 0.05, 0.18]

# drains and switching gates of one unit inverter (pF), and the unit resistances (kohm)
INVERTER_DRAINS = (0.65 * 0.8 + 1.0 * 1.1) * 1e-3
INVERTER_GATES = (0.65 * 1.9 + 1.0 * 2.0) * 1e-3
NFET = 3.0 / 0.65
PFET = 7.0
PASS = 1 / (0.65 / 3.0 + 1.0 / 7.0)


@pytest.fixture(scope="module")
def cells():
    cell_list = CellList()
    names = ("inv_1", "inv_2", "nand4_1", "buf_1", "xor2_1", "tgate_1", "tgline2_1")
    return {name: cell_list.cell(f"ibdel_svt__{name}") for name in names}


def arc(pin, sides=None, sense="negative_unate"):
    sides = sides or {}
    return SimpleNamespace(pin=pin, sides=sides, sense=sense, name=f"cell/{pin}", loads=[0.0005, 0.18],
                           timing_type="combinational", sides_for=lambda edge: sides)


def planned(cell):
    return {arc.name.split("/", 1)[1]: arc for arc in plans.plan_arcs(cell, SLEWS, LOADS)}


# equivalent inverter by hand

def test_inverter(cells):
    inverter = cells["inv_1"]
    output = (0.65 * 0.8 + 1.0 * 1.1) * 1e-3
    fall = flavour.elmore(inverter, {"A": 1}, DEVICES)
    rise = flavour.elmore(inverter, {"A": 0}, DEVICES)

    assert fall.resistance == pytest.approx(3000.0 / 0.65 / 1e3)
    assert rise.resistance == pytest.approx(7.0)
    assert fall.parasitic == pytest.approx(fall.resistance * output)
    assert rise.parasitic == pytest.approx(7.0 * output)


def test_drive_halves_the_resistance(cells):
    one = flavour.elmore(cells["inv_1"], {"A": 1}, DEVICES)
    two = flavour.elmore(cells["inv_2"], {"A": 1}, DEVICES)
    assert two.resistance == pytest.approx(one.resistance / 2)
    assert two.parasitic == pytest.approx(one.parasitic)


def test_nand4_fall_weighs_the_stack(cells):
    nand = cells["nand4_1"]
    single = 3000.0 / 2.6 / 1e3
    output = (2.6 * 0.8 + 4 * 1.0 * 1.1) * 1e-3
    inner = 2 * 2.6 * 0.8 * 1e-3
    high = {"A": 1, "B": 1, "C": 1, "D": 1}
    stage = flavour.elmore(nand, high, DEVICES)
    bottom = flavour.elmore(nand, high, DEVICES, dict(high, D=0))
    top = flavour.elmore(nand, high, DEVICES, dict(high, A=0))

    assert stage.resistance == bottom.resistance == top.resistance == pytest.approx(4 * single)
    assert stage.parasitic == pytest.approx(4 * single * output + (3 + 2 + 1) * single * inner)
    assert bottom.parasitic == pytest.approx(stage.parasitic)

    # below a switching top input the stack is already at ground
    assert top.parasitic == pytest.approx(4 * single * output)


def test_nand4_rise_charges_the_stack_above_the_switching_input(cells):
    nand = cells["nand4_1"]
    output = (2.6 * 0.8 + 4 * 1.0 * 1.1) * 1e-3
    inner = 2 * 2.6 * 0.8 * 1e-3
    high = {"A": 1, "B": 1, "C": 1, "D": 1}
    top = flavour.elmore(nand, dict(high, A=0), DEVICES, high)
    bottom = flavour.elmore(nand, dict(high, D=0), DEVICES, high)

    assert top.resistance == pytest.approx(7.0)
    assert bottom.resistance == pytest.approx(7.0)
    assert top.parasitic == pytest.approx(7.0 * output)
    assert bottom.parasitic == pytest.approx(7.0 * (output + 3 * inner))


def test_stages_take_the_level_before_each_edge(cells):
    nand = cells["nand4_1"]
    case = arc("A", {"B": 1, "C": 1, "D": 1})
    found = flavour.stages(nand, case, DEVICES)
    high = {"A": 1, "B": 1, "C": 1, "D": 1}
    assert found["fall"].parasitic == pytest.approx(flavour.elmore(nand, high, DEVICES, dict(high, A=0)).parasitic)
    assert found["rise"].parasitic == pytest.approx(flavour.elmore(nand, dict(high, A=0), DEVICES, high).parasitic)
    assert found["fall"].parasitic < flavour.elmore(nand, high, DEVICES).parasitic


def test_output_that_reaches_no_rail_fails(cells):
    nand = cells["nand4_1"]
    blocked = {"A": 1, "B": 1, "C": 1, "D": 1}
    with pytest.raises(FitError, match="reaches no rail"):
        flavour.elmore(_without_nfets(nand), blocked, DEVICES)


def _without_nfets(cell):
    return SimpleNamespace(name=cell.name, output=cell.output, devices=[device for device in cell.devices if device.bulk == "VPB"])


def test_pin_capacitance(cells):
    assert flavour.pin_capacitance(cells["nand4_1"], "C", DEVICES) == pytest.approx((2.6 * 1.9 + 1.0 * 2.0) * 1e-3)
    assert flavour.pin_capacitance(cells["nand4_1"], "C", DEVICES, switching=False) == pytest.approx((2.6 * 1.5 + 1.0 * 1.7) * 1e-3)
    with pytest.raises(FitError, match="drives no gate"):
        flavour.pin_capacitance(cells["inv_1"], "B", DEVICES)


def test_pass_gates_count_the_gate_figure(cells):
    tgate = cells["tgate_1"]
    assert flavour.pin_capacitance(tgate, "EN", DEVICES) == pytest.approx(INVERTER_GATES + 0.65 * 1.5e-3)
    assert flavour.pin_capacitance(tgate, "enb", DEVICES) == pytest.approx(1.0 * 1.7e-3)


# levels and choices

@pytest.mark.parametrize("sense, rise, fall", [("negative_unate", 0, 1), ("positive_unate", 1, 0)])
def test_final_levels(sense, rise, fall):
    case = arc("A", {"B": 1}, sense)
    assert flavour.final_levels(case, "rise") == {"A": rise, "B": 1}
    assert flavour.final_levels(case, "fall") == {"A": fall, "B": 1}


@pytest.mark.parametrize("weak, edge", [("pfet", "rise"), ("nfet", "fall")])
def test_slowest_path_in_both_orders(cells, weak, edge):
    devices = {side: dict(DEVICES[side], rd_ohm_um=2000.0) for side in DEVICES}
    devices[weak]["rd_ohm_um"] = 50000.0
    inverter = cells["inv_1"]
    expected = flavour.elmore(inverter, flavour.final_levels(arc("A"), edge), devices)
    assert flavour.slowest(inverter, [arc("A")], devices) == (expected.resistance, expected.parasitic)


def test_coefficient_by_hand():
    assert flavour._coefficient([(1.0, 2.0), (2.0, 4.0)]) == pytest.approx(2.0)
    assert flavour._coefficient([(1.0, 1.0), (1.0, 3.0)]) == pytest.approx((1 + 1 / 3) / (1 + 1 / 9))
    with pytest.raises(FitError):
        flavour._coefficient([(1.0, 1.0), (-1.0, 1.0)])


def test_near_step_keeps_the_flavour_floor():
    assert flavour.near_step((7.0, 0.0095), 0.006) == 0.006
    assert flavour.near_step((20.8, 0.5), 0.006) == pytest.approx(0.02 * 0.5)
    assert flavour.near_step((20.8, 0.28), None) == pytest.approx(0.02 * 0.28)


def test_near_step_follows_the_parasitic_time():
    assert flavour.near_step((7.0, 0.0095)) == flavour.plans.STEP_SLEW
    assert flavour.near_step((20.8, 0.28)) == pytest.approx(0.02 * 0.28)
    assert flavour.near_step((20.8, 0.0251)) == pytest.approx(0.02 * 0.0251)


# channel-connected components

def split(cell):
    return [(component.stages, component.outputs, component.gates, [device.name for device in component.devices])
            for component in flavour.components(cell)]


def test_single_stage_cells_are_one_component(cells):
    assert split(cells["inv_1"]) == [((0,), ["Y"], ["A"], ["N1", "P1"])]
    ((_, outputs, gates, devices),) = split(cells["nand4_1"])
    assert outputs == ["Y"] and gates == ["A", "B", "C", "D"] and len(devices) == 8


def test_buffer_components(cells):
    assert split(cells["buf_1"]) == [((0,), ["n1"], ["A"], ["N1", "P1"]), ((1,), ["X"], ["n1"], ["N2", "P2"])]


def test_xor2_components(cells):
    assert split(cells["xor2_1"]) == [((0,), ["n1"], ["A", "B"], ["N1", "N2", "P1", "P2"]),
                                      ((1,), ["X"], ["A", "B", "n1"], ["N3", "N4", "N5", "P3", "P4", "P5"])]


def test_pass_stages_join_the_inverter_that_drives_them(cells):
    # the inner nets n2 and x1 gate nothing, so the line's second component drives X alone
    assert split(cells["tgline2_1"]) == [((0,), ["n1"], ["A"], ["N1", "P1"]),
                                         ((1, 2, 3), ["X"], ["n1"], ["N2", "P2", "N3", "P3", "N4", "P4"])]
    assert split(cells["tgate_1"]) == [((0,), ["n1"], ["A"], ["N1", "P1"]), ((2,), ["enb"], ["EN"], ["N3", "P3"]),
                                       ((1, 3), ["Z"], ["n1", "EN", "enb"], ["N2", "P2", "N4", "P4"])]


def test_xor2_pin_follows_each_device_swing(cells):
    # with B low, n1 falls and X rises under a rising A: the aoi nfet never inverts and its drain follows the gate
    low = (1.5 + 0.4) * 0.65 + (1.7 + 0.3) * 2.0 + (1.5 - (1.5 - 2 * 0.4) - 0.4) * 1.3 + (1.7 - 0.3) * 2.0
    # with B high, n1 stays low, so the nor2 pfet never inverts, and X falls against the gate
    high = 1.5 * 0.65 + (1.7 - (1.7 - 2 * 0.3)) * 2.0 + (1.5 + 0.4) * 1.3 + (1.7 + 0.3) * 2.0
    assert high > low
    assert flavour.pin_prediction(cells["xor2_1"], "A", DEVICES) == pytest.approx(high * 1e-3)


# paths by hand

def described(steps):
    return [(step.net, step.edge, step.trigger) for step in steps]


def test_buffer_path(cells):
    steps = flavour.path(cells["buf_1"], planned(cells["buf_1"])["A"], "rise", DEVICES)
    assert described(steps) == [("n1", "fall", "A"), ("X", "rise", "n1")]
    assert steps[0].stage.resistance == pytest.approx(NFET)
    assert steps[0].stage.parasitic == pytest.approx(NFET * INVERTER_DRAINS)
    assert steps[0].load == pytest.approx(INVERTER_GATES)
    assert steps[1].stage.resistance == pytest.approx(PFET)
    assert steps[1].stage.parasitic == pytest.approx(PFET * INVERTER_DRAINS)
    assert steps[1].load is None


def test_xor2_goes_through_the_nor2_only_when_it_switches(cells):
    xor = cells["xor2_1"]
    arcs = planned(xor)
    output = (1.3 * 0.8 + 0.65 * 0.8 + 2.0 * 1.1) * 1e-3
    nfet_stack = 2 * 1.3 * 0.8e-3
    pfet_stack = 3 * 2.0 * 1.1e-3

    # B low: A pulls n1 down, and n1 pulls X up through the n1 and B pfets
    steps = flavour.path(xor, arcs["A[!B]"], "rise", DEVICES)
    assert described(steps) == [("n1", "fall", "A"), ("X", "rise", "n1")]
    assert steps[0].stage.resistance == pytest.approx(NFET)
    assert steps[0].stage.parasitic == pytest.approx(NFET * (2 * 0.65 * 0.8 + 2.0 * 1.1) * 1e-3)
    assert steps[0].load == pytest.approx((0.65 * 1.9 + 2.0 * 2.0) * 1e-3)
    assert steps[1].stage.resistance == pytest.approx(PFET)
    # the pfet stack sat at VPWR already; the floating node between the A and B nfets charges with X
    assert steps[1].stage.parasitic == pytest.approx(PFET * (output + nfet_stack))

    # B high: n1 stays low and A pulls X down through the A and B nfets in one stage
    (step,) = flavour.path(xor, arcs["A[B]"], "fall", DEVICES)
    assert (step.net, step.edge, step.trigger, step.load) == ("X", "fall", "A", None)
    assert step.stage.resistance == pytest.approx(2 * 3.0 / 1.3)
    # the nfet stack node sat at ground already; the pfet stack node was at VPWR and follows X
    assert step.stage.parasitic == pytest.approx(2 * 3.0 / 1.3 * (output + pfet_stack))


def test_enable_edge_starts_from_the_opposite_level(cells):
    tgate = cells["tgate_1"]
    arcs = planned(tgate)
    for edge in EDGES:
        steps = flavour.path(tgate, arcs["EN[enable]"], edge, DEVICES)
        assert described(steps) == [("enb", "fall", "EN"), ("Z", edge, "enb")]
        assert steps[0].load == pytest.approx(1.0 * 1.7e-3)

    # n2 already sat at the final rail behind the open pass stage, so only Z charges
    rise = flavour.path(tgate, arcs["EN[enable]"], "rise", DEVICES)
    assert rise[1].stage.resistance == pytest.approx(PFET + PASS)
    assert rise[1].stage.parasitic == pytest.approx((PFET + PASS) * INVERTER_DRAINS)

    # a data edge charges n2 as well
    steps = flavour.path(tgate, arcs["A"], "rise", DEVICES)
    assert described(steps) == [("n1", "fall", "A"), ("Z", "rise", "n1")]
    assert steps[1].stage.parasitic == pytest.approx(PFET * 2 * INVERTER_DRAINS + (PFET + PASS) * INVERTER_DRAINS)

    with pytest.raises(FitError, match="disable"):
        flavour.path(tgate, arcs["EN[disable]"], "rise", DEVICES)


def test_stage_read_before_it_is_driven_fails(cells):
    buffer = copy.deepcopy(cells["buf_1"])
    for device in buffer.devices[:2]:
        device.stage = 5
    with pytest.raises(FitError, match="reads n1 before a stage drives it"):
        flavour.path(buffer, planned(buffer)["A"], "rise", DEVICES)


def test_output_change_without_a_gate_change_fails(cells):
    buffer = copy.deepcopy(cells["buf_1"])
    levels = buffer.levels
    buffer.levels = lambda inputs: {**levels(inputs), "n1": 1}
    with pytest.raises(FitError, match="X changes on the rise edge with none of its gates changing"):
        flavour.path(buffer, planned(buffer)["A"], "rise", DEVICES)


def test_slowest_adds_the_inner_stages(cells):
    buffer = cells["buf_1"]
    arcs = plans.plan_arcs(buffer, SLEWS, LOADS)
    inner = NFET * (INVERTER_GATES + INVERTER_DRAINS)
    assert flavour.slowest(buffer, arcs, DEVICES) == pytest.approx((PFET, PFET * INVERTER_DRAINS + inner))


def test_slowest_leaves_out_disable_arcs(cells):
    tgate = cells["tgate_1"]
    every = plans.plan_arcs(tgate, SLEWS, LOADS)
    timed = [arc for arc in every if arc.timing_type != "three_state_disable"]
    assert len(timed) < len(every)
    assert flavour.slowest(tgate, every, DEVICES) == flavour.slowest(tgate, timed, DEVICES)


# predictions by hand

DELAY_FACTOR = {"rise": 1.3, "fall": 1.1}
SLEW_FACTOR = {"rise": 2.1, "fall": 1.7}
TERMS = {edge: {0: {"scale": (1.0, 0.0), "offset": (0.02, 0.0), "shift": (0.0, 0.0)},
                1: {"scale": (1.0, 0.0), "offset": (0.01, 0.0), "shift": (0.0, 0.0)}} for edge in EDGES}
SHAPES = {"rise": (lambda x: 0.5 + 0.1 * x, lambda x: 0.3 - 0.02 * x), "fall": (lambda x: 0.4 + 0.2 * x, lambda x: 0.2 + 0.03 * x)}


def inverter_stage(time, slew, edge):
    """Delay and output slew of one equivalent inverter whose step time R·C + E is given."""
    psi, phi = SHAPES[edge]
    reference = SLEW_FACTOR[edge] * time
    argument = np.log(slew / reference)
    return DELAY_FACTOR[edge] * time + slew * (0.02 + psi(argument)), reference + slew * (0.01 + phi(argument))


def test_buffer_is_two_inverter_stages(cells):
    buffer = cells["buf_1"]
    case = planned(buffer)["A"]
    slew, load = np.array([0.01, 0.2, 1.5]), np.array([0.001, 0.02, 0.15])
    for edge, first_edge, first, second in (("rise", "fall", NFET, PFET), ("fall", "rise", PFET, NFET)):
        prediction = flavour.predict(case, flavour.path(buffer, case, edge, DEVICES), DELAY_FACTOR, SLEW_FACTOR, TERMS, SHAPES)
        first_delay, first_slew = inverter_stage(first * (INVERTER_GATES + INVERTER_DRAINS), slew, first_edge)
        second_delay, second_slew = inverter_stage(second * (load + INVERTER_DRAINS), first_slew, edge)
        delay, output = prediction(slew, load)
        assert delay == pytest.approx(first_delay + second_delay, rel=1e-12)
        assert output == pytest.approx(second_slew, rel=1e-12)
        assert prediction.delay(slew, load) == pytest.approx(delay, rel=1e-12)
        assert not np.allclose(delay, second_delay)


def test_single_stage_prediction_is_the_equivalent_inverter(cells):
    inverter = cells["inv_1"]
    case = planned(inverter)["A"]
    slew, load = np.geomspace(0.001, 1.5, 7), np.geomspace(0.0005, 0.18, 7)
    for edge in EDGES:
        (step,) = flavour.path(inverter, case, edge, DEVICES)
        prediction = flavour.predict(case, [step], DELAY_FACTOR, SLEW_FACTOR, TERMS, SHAPES)
        for which, found in enumerate(prediction(slew, load)):
            model = flavour._prediction(which, flavour._scaled(step.stage, DELAY_FACTOR[edge]), flavour._scaled(step.stage, SLEW_FACTOR[edge]),
                                        TERMS[edge][which], (LOADS[0], LOADS[-1]))
            assert np.array_equal(found, model(SHAPES[edge][which], slew, load))


def test_effort_line_by_hand(cells):
    inverter = cells["inv_1"]
    case = planned(inverter)["A"]
    flat = {edge: (lambda x: 0 * x, lambda x: 0 * x) for edge in EDGES}
    (step,) = flavour.path(inverter, case, "fall", DEVICES)
    prediction = flavour.predict(case, [step], DELAY_FACTOR, SLEW_FACTOR, TERMS, flat)
    g, p = flavour.effort_line(prediction, case, 0.009, 0.002)
    assert g == pytest.approx(1.1 * NFET * 0.002 / 0.009)
    assert p == pytest.approx((1.1 * NFET * INVERTER_DRAINS + plans.STEP_SLEW * 0.02) / 0.009)
    assert flavour.effort_line(prediction, case, 0.009, None) == (None, p)


# the flavour level on its own predictions

def records(prediction, points):
    found = []
    for slew, load in points:
        record = {"slew": slew, "load": load}
        for edge in EDGES:
            delay, output = prediction[edge](np.array([slew]), np.array([load]))
            record[edge] = (float(delay[0]), float(output[0]))
        found.append(record)
    return found


def test_fit_level_reproduces_its_own_flavour(cells):
    chosen = [cells[name] for name in ("inv_1", "inv_2", "buf_1", "xor2_1", "tgate_1")]
    arcs = [case for cell in chosen for case in plans.plan_arcs(cell, SLEWS, LOADS)]
    by_name = {cell.name: cell for cell in chosen}
    measured, models = {}, {}
    for case in arcs:
        if case.timing_type == "three_state_disable":
            continue
        cell = by_name[case.cell]
        predictions = {edge: flavour.predict(case, flavour.path(cell, case, edge, DEVICES), DELAY_FACTOR, SLEW_FACTOR, TERMS, SHAPES)
                       for edge in EDGES}
        measured[case.name] = {role: records(predictions, points) for role, points in case.points.items()}
        if cell.kind == "inv":
            models[case.name] = {}
            for edge in EDGES:
                (step,) = predictions[edge].steps
                models[case.name][edge] = tuple(flavour._prediction(which, flavour._scaled(step.stage, DELAY_FACTOR[edge]),
                                                                    flavour._scaled(step.stage, SLEW_FACTOR[edge]), TERMS[edge][which],
                                                                    (LOADS[0], LOADS[-1])) for which in (0, 1))
    capacitance = {cell.name: {pin: (1.05 * flavour.pin_capacitance(cell, pin, DEVICES),) * 2 for pin in cell.inputs} for cell in chosen}
    parameters = {(name, edge): {"g": 1.5, "p": 2.5} for name in measured for edge in EDGES}
    del parameters["ibdel_svt__xor2_1/A[B]", "fall"]
    fit = SimpleNamespace(tau=0.009, functions={"gate": SHAPES, "pass": {}}, arcs=models, capacitance=capacitance, parameters=parameters)
    unit = {"nfet_width": 0.65, "pfet_width": 1.0}

    level = flavour.fit_level(chosen, arcs, fit, measured, DEVICES, unit)
    assert level.delay_factor == pytest.approx(DELAY_FACTOR) and level.slew_factor == pytest.approx(SLEW_FACTOR)
    assert sorted(level.arcs) == sorted(measured) and "ibdel_svt__tgate_1/EN[disable]" not in level.errors
    for name in measured:
        for table in TABLES["rise"] + TABLES["fall"]:
            assert level.errors[name][table]["worst_share"] < 1e-6, f"{name} {table}"
    assert [step.net for step in level.paths["ibdel_svt__buf_1/A"]["rise"]] == ["n1", "X"]

    buffer = next(case for case in arcs if case.name == "ibdel_svt__buf_1/A")
    entry = level.parameters[buffer.name]["rise"]
    cin = 1.05 * flavour.pin_capacitance(by_name[buffer.cell], "A", DEVICES)
    assert (entry["g"]["arc"], entry["p"]["arc"]) == (1.5, 2.5)
    assert entry["capacitance_pf"] == pytest.approx({"predicted": cin / 1.05, "measured": cin})
    prediction = flavour.predict(buffer, level.paths[buffer.name]["rise"], DELAY_FACTOR, SLEW_FACTOR, TERMS, SHAPES)
    assert (entry["g"]["predicted"], entry["p"]["predicted"]) == pytest.approx(flavour.effort_line(prediction, buffer, 0.009, cin))
    assert level.parameters["ibdel_svt__xor2_1/A[B]"]["fall"]["g"]["arc"] is None


# stack form

STACKED = {side: dict(DEVICES[side], stack_factor={1: 1.0, 2: factors[0], 3: factors[1], 4: factors[2]}, overlap_ff_per_um=overlap)
           for side, factors, overlap in (("nfet", (1.7, 2.4, 3.1), 0.25), ("pfet", (2.2, 3.4, 4.6), 0.07))}


def test_stack_form_takes_the_factor_of_the_stack(cells):
    nand = cells["nand4_1"]
    high = {"A": 1, "B": 1, "C": 1, "D": 1}
    chapter = flavour.elmore(nand, high, STACKED)
    stack = flavour.elmore(nand, high, STACKED, form="stack")
    assert chapter.resistance == pytest.approx(4 * 3.0 / 2.6)
    assert stack.resistance == pytest.approx(3.1 * 3.0 / 2.6)

    # the parallel pull-up and an inverter are one device high and keep Rd/w
    low = dict(high, A=0)
    assert flavour.elmore(nand, low, STACKED, form="stack").resistance == pytest.approx(7.0 / 1.0)
    assert flavour.elmore(cells["inv_1"], {"A": 1}, STACKED, form="stack").resistance == pytest.approx(NFET)


def test_stack_form_of_the_nor3_pull_up_takes_the_pfet_factor():
    nor = CellList().cell("ibdel_svt__nor3_1")
    rise = flavour.elmore(nor, {"A": 0, "B": 0, "C": 0}, STACKED, form="stack")
    assert rise.resistance == pytest.approx(3.4 * 7.0 / 3.0)
    assert not rise.resistance == pytest.approx(2.4 * 7.0 / 3.0)


def test_stack_form_adds_the_overlap_where_the_drain_swings_against_its_gate(cells):
    inverter = cells["inv_1"]
    arc_a = planned(inverter)["A"]
    overlap = (0.65 * 0.25 + 1.0 * 0.07) * 1e-3
    for edge in EDGES:
        chapter = flavour.path(inverter, arc_a, edge, STACKED)[0].stage
        stack = flavour.path(inverter, arc_a, edge, STACKED, form="stack")[0].stage
        assert stack.resistance == pytest.approx(chapter.resistance)
        assert stack.parasitic == pytest.approx(chapter.parasitic + chapter.resistance * overlap)

    # a buffer's second stage swings against its own gate n1, and the first stage's output is no drain of the pin
    buffer = cells["buf_1"]
    steps = flavour.path(buffer, planned(buffer)["A"], "rise", STACKED, form="stack")
    plain = flavour.path(buffer, planned(buffer)["A"], "rise", STACKED)
    for step, reference in zip(steps, plain):
        assert step.stage.parasitic > reference.stage.parasitic


def test_overlap_is_not_added_where_the_drain_follows_its_gate():
    extra = flavour.miller(SimpleNamespace(devices=CellList().cell("ibdel_svt__inv_1").devices), "A", {"A": 0, "Y": 0},
                           {"A": 1, "Y": 1}, STACKED)
    assert extra == {}
    extra = flavour.miller(SimpleNamespace(devices=CellList().cell("ibdel_svt__inv_1").devices), "A", {"A": 0, "Y": 1},
                           {"A": 1, "Y": 0}, STACKED)
    assert extra == {"Y": pytest.approx((0.65 * 0.25 + 1.0 * 0.07) * 1e-3)}


@pytest.mark.parametrize("change, words", [
    (lambda devices: devices["nfet"]["stack_factor"].pop(4), "no stack factor for 4"),
    (lambda devices: devices["nfet"].pop("stack_factor"), "stack_factor"),
])
def test_missing_stack_figure_fails(cells, change, words):
    devices = copy.deepcopy(STACKED)
    change(devices)
    with pytest.raises((FitError, KeyError), match=words):
        flavour.elmore(cells["nand4_1"], {"A": 1, "B": 1, "C": 1, "D": 1}, devices, form="stack")


def test_unknown_form_fails(cells):
    with pytest.raises(FitError, match="no flavour-level form 'other'"):
        flavour.elmore(cells["inv_1"], {"A": 1}, STACKED, form="other")


# the flavour level read back from a fit file

def test_prediction_from_the_fit_file_repeats_its_errors():
    fit = json.loads(built(ROOT / "build" / "fit" / "svt__tt_025C_1v80.json").read_text())
    for name in ("ibdel_svt__nand4_1/A", "ibdel_svt__xor2_1/A[!B]"):
        records = fit["measured"][name]["train"] + fit["measured"][name]["unseen"]
        for form, key in flavour.FIT_KEYS.items():
            for edge in EDGES:
                slew, load, delay, output = effort._arrays(records, edge)
                predicted = flavour.from_fit(fit, name, edge, form)(slew, load)
                for table, value, target in zip(TABLES[edge], predicted, (delay, output)):
                    percent = 100 * (value - target) / np.abs(target)
                    assert percent[np.argmax(np.abs(percent))] == pytest.approx(fit[key]["errors"][name][table]["worst_pct"], rel=1e-9)


def test_prediction_from_a_garbled_fit_fails():
    fit = json.loads(built(ROOT / "build" / "fit" / "svt__tt_025C_1v80.json").read_text())
    with pytest.raises(FitError, match="no_such_arc"):
        flavour.from_fit(fit, "no_such_arc", "rise")
    del fit["flavour_level_stack"]["terms"]["fall"]
    with pytest.raises(FitError, match="stack flavour level"):
        flavour.from_fit(fit, "ibdel_svt__nand4_1/A", "rise", "stack")
