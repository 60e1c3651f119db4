import numpy as np
import pytest

from ibdel import effort, plans
from ibdel.effort import FitError, TableModel
from test_effort import INVERTER, LOADS, SLEWS, TGATE, softplus

# a stand-in arc whose tables are these models exactly, so that the class shape fits it
DELAY = TableModel(base=(0.012, 4.5), reference=(0.02, 6.0), scale=(0.35, 0.05), offset=(0.04, -0.01),
                   loads=(LOADS[0], LOADS[-1]), slews=(SLEWS[0], SLEWS[-1]))
SLEW = TableModel(base=(0.008, 9.0), reference=(0.008, 9.0), scale=(0.6, -0.08), offset=(0.02, 0.01), shift=(0.3, -0.2),
                  loads=(LOADS[0], LOADS[-1]), tied=True, slews=(SLEWS[0], SLEWS[-1]))
FUNCTIONS = {edge: (softplus, softplus) for edge in plans.EDGES}
ARC = "ibdel_svt__inv_1/A"


def plain_arc():
    (arc,) = plans.plan_arcs(INVERTER, SLEWS, LOADS)
    return arc


def records_of(arc, bump=lambda slew, load: 0.0):
    records = {}
    for role, pairs in arc.points.items():
        records[role] = []
        for slew, load in pairs:
            record = {"slew": slew, "load": load}
            for edge in plans.EDGES:
                extra = bump(slew, load) if role != "step" else 0.0
                record[edge] = (float(DELAY(softplus, slew, load)) + extra, float(SLEW(softplus, slew, load)))
            records[role].append(record)
    return records


def fitted(records):
    return effort.fit_arc(records, FUNCTIONS, (LOADS[0], LOADS[-1]), (SLEWS[0], SLEWS[-1]))


# leave-one-out estimate

def test_estimate_names_the_point_that_is_off():
    arc = plain_arc()
    records = records_of(arc)
    index = 9
    off = records["train"][index]
    off["fall"] = (off["fall"][0] * 1.09, off["fall"][1])
    found = effort.leave_one_out(ARC, records, fitted(records), FUNCTIONS)

    worst = max(found, key=lambda point: point.share)
    assert (worst.table, worst.slew, worst.load) == ("cell_fall", off["slew"], off["load"])
    truth = float(DELAY(softplus, off["slew"], off["load"]))
    expected = abs(truth - off["fall"][0]) / max(0.045 * off["fall"][0], 0.0018)
    assert worst.share == pytest.approx(expected, rel=0.03)
    assert worst.part == "train"
    # the other tables saw no error
    assert all(point.share < 0.05 for point in found if point.table != "cell_fall")


def test_estimate_picks_the_same_worst_in_either_order():
    arc = plain_arc()
    records = records_of(arc)
    for index, factor in ((4, 1.06), (17, 0.91)):
        record = records["train"][index]
        record["rise"] = (record["rise"][0] * factor, record["rise"][1])
    forward = effort.leave_one_out(ARC, records, fitted(records), FUNCTIONS)
    backward_records = dict(records, train=records["train"][::-1])
    backward = effort.leave_one_out(ARC, backward_records, fitted(backward_records), FUNCTIONS)

    pick = [max(found, key=lambda point: point.share) for found in (forward, backward)]
    assert (pick[0].slew, pick[0].load) == (pick[1].slew, pick[1].load) == (records["train"][17]["slew"], records["train"][17]["load"])
    assert pick[0].share == pytest.approx(pick[1].share, rel=1e-3)


def test_estimate_needs_training_points():
    arc = plain_arc()
    records = records_of(arc)
    with pytest.raises(FitError, match="too few"):
        effort.leave_one_out(ARC, dict(records, train=records["train"][:1]), fitted(records), FUNCTIONS)


# the rule and its counts

@pytest.mark.parametrize("estimate, refined", [(plans.REFINE_SHARE - 1e-6, False), (plans.REFINE_SHARE + 1e-6, True)])
def test_rule_at_half_the_bound(estimate, refined):
    assert plans.refines(estimate) is refined


@pytest.mark.parametrize("estimate", [None, float("nan"), -0.1])
def test_rule_refuses_an_estimate_it_cannot_judge(estimate):
    with pytest.raises(FitError, match="cannot be judged"):
        plans.refines(estimate)


def test_an_infinite_estimate_refines():
    assert plans.refines(float("inf"))


def test_estimate_of_a_fit_that_is_not_finite_is_infinite():
    arc = plain_arc()
    records = records_of(arc)
    models = fitted(records)
    broken = TableModel(**{**models["rise"][0].__dict__, "reference": (-1.0, 0.0)})
    with np.errstate(invalid="ignore"):
        found = effort.leave_one_out(ARC, records, {**models, "rise": (broken, models["rise"][1])}, FUNCTIONS)
    assert found[0].table == "cell_rise" and found[0].share == float("inf")
    assert all(np.isfinite(point.share) for point in found[1:])


def test_nested_lattice_reuses_every_first_run():
    arc = plain_arc()
    first = list(arc.points["train"])
    assert arc.transients == 52
    plans.refine(arc)
    assert arc.points["train"] == first
    added = arc.points["nested"]
    assert len(added) == 77 - 24 and len(set(added) | set(first)) == 77
    assert arc.transients == 158 <= plans.CAPS["combinational"]

    # the second batch holds the added nodes only, and nothing of the first lattice is run again
    points = plans.nested_points([arc])
    assert {point["role"] for point in points} == {"nested"}
    assert len(points) == 53
    assert not {(point["slew"], point["load"]) for point in points} & set(first)


def test_three_state_arcs_refine_within_their_cap():
    arcs = [arc for arc in plans.plan_arcs(TGATE, SLEWS, LOADS) if arc.timing_type != "combinational"]
    assert [arc.transients for arc in arcs] == [52, 52]
    for arc in arcs:
        plans.refine(arc)
        assert arc.transients == 158 <= plans.CAPS["three_state"]
    assert len(plans.nested_points(arcs)) == 2 * 2 * 53


def test_refinement_is_one_step():
    arc = plans.refine(plain_arc())
    with pytest.raises(FitError, match="one step"):
        plans.refine(arc)


def test_no_refinement_past_its_cap(monkeypatch):
    monkeypatch.setitem(plans.CAPS, "combinational", 157)
    arc = plain_arc()
    with pytest.raises(FitError, match="past its cap of 157"):
        plans.refine(arc)
    assert not arc.refined


# the correction

def refined_records(bump=lambda slew, load: 0.0):
    arc = plans.refine(plain_arc())
    return arc, records_of(arc, bump)


def lattice_arrays(records, edge="rise"):
    return effort._arrays(effort.training_records(records), edge)


def test_correction_is_zero_where_the_class_shape_fits():
    _, records = refined_records()
    models = fitted(records)
    slew, load, delay, _ = lattice_arrays(records)
    model = models["rise"][0]
    assert len(model.correction) == 9
    correction = model.correction_basis(slew, load) @ np.array(model.correction)
    assert np.max(np.abs(correction) / effort._bound(delay)) < 1e-3


def bump(slew, load):
    # a smooth error that grows with the slew, as a class shape that cannot follow an arc leaves
    x = np.log(slew / SLEWS[0]) / np.log(SLEWS[-1] / SLEWS[0])
    return 0.04 * slew * (x - 0.5) ** 2 * (1 + np.log(load / LOADS[0]))


def test_correction_is_orthogonal_to_the_effort_terms():
    _, records = refined_records(bump)
    models = fitted(records)
    slew, load, delay, _ = lattice_arrays(records)
    model = models["rise"][0]
    weight = 1 / effort._bound(delay)
    correction = model.correction_basis(slew, load) @ np.array(model.correction) * weight
    assert np.linalg.norm(correction) > 0.1, "the correction took nothing of the bump"
    terms = effort.effort_terms(model, softplus, slew, load) * weight[:, None]
    cosines = terms.T @ correction / (np.linalg.norm(terms, axis=0) * np.linalg.norm(correction))
    assert np.max(np.abs(cosines)) < 1e-8


def test_correction_cannot_stand_in_for_the_intercept():
    # every lattice point short by a constant, as with p held at zero: the correction puts none of it back
    _, records = refined_records(lambda slew, load: -0.004)
    slew, load, delay, _ = lattice_arrays(records)
    model = effort.fit_correction(records, "rise", 0, softplus, DELAY)
    values = model.correction_basis(slew, load) @ np.array(model.correction)
    assert np.max(np.abs(values)) < 1e-6
    # and it vanishes at the near-step, where the step line alone predicts
    step = model.correction_basis(np.array([plans.STEP_SLEW]), np.array([LOADS[0]])) @ np.array(model.correction)
    assert abs(step[0]) < 1e-9


def test_model_by_hand_with_a_correction():
    coefficients = np.arange(1, 10) / 100
    model = TableModel(**{**DELAY.__dict__, "correction": tuple(coefficients)})
    slew, load = 0.1224744871, float(np.sqrt(LOADS[0] * LOADS[-1]))
    x = np.log(slew / SLEWS[0]) / np.log(SLEWS[-1] / SLEWS[0])
    u = 0.5
    bx = [(1 - x) ** 2, 2 * x * (1 - x), x ** 2]
    bu = [(1 - u) ** 2, 2 * u * (1 - u), u ** 2]
    expected = slew * sum(coefficients[3 * i + j] * bx[i] * bu[j] for i in range(3) for j in range(3))
    assert float(model(softplus, slew, load) - DELAY(softplus, slew, load)) == pytest.approx(expected, rel=1e-9)



def test_model_by_hand_with_a_cubic_by_linear_correction():
    coefficients = np.arange(1, 9) / 100
    model = TableModel(**{**DELAY.__dict__, "correction": tuple(coefficients)})
    slew, load = 0.0733, float(LOADS[0] ** 0.3 * LOADS[-1] ** 0.7)
    x = np.log(slew / SLEWS[0]) / np.log(SLEWS[-1] / SLEWS[0])
    u = 0.7
    bx = [(1 - x) ** 3, 3 * x * (1 - x) ** 2, 3 * x ** 2 * (1 - x), x ** 3]
    bu = [1 - u, u]
    expected = slew * sum(coefficients[2 * i + j] * bx[i] * bu[j] for i in range(4) for j in range(2))
    assert float(model(softplus, slew, load) - DELAY(softplus, slew, load)) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("size", [7, 10, 16])
def test_a_correction_of_no_basis_fails(size):
    model = TableModel(**{**DELAY.__dict__, "correction": (0.01,) * size})
    with pytest.raises(FitError, match=f"no correction basis has {size} coefficients"):
        model(softplus, 0.1, LOADS[1])


@pytest.mark.parametrize("shares, size", [((0.8, 0.3), 8), ((0.3, 0.8), 9), ((0.5, 0.5), 9), ((0.5, 0.5 - 5e-7), 9),
                                          ((0.5, 0.5 - 2e-6), 8)], ids=["cubic lower", "quadratic lower", "equal",
                                                                         "within the margin", "just past the margin"])
def test_correction_keeps_the_basis_with_the_least_leave_one_out(monkeypatch, shares, size):
    _, records = refined_records(bump)
    worst = dict(zip(effort.CORRECTION_BASES, shares))
    real = effort._correction_on

    def stand_in(basis, terms, residual):
        coefficients, _ = real(basis, terms, residual)
        return coefficients, worst[{9: (3, 3), 8: (4, 2)}[basis.shape[1]]]

    monkeypatch.setattr(effort, "_correction_on", stand_in)
    model = effort.fit_correction(records, "rise", 0, softplus, DELAY)
    assert len(model.correction) == size


def test_no_basis_left_fails(monkeypatch):
    _, records = refined_records(bump)
    monkeypatch.setattr(effort, "_correction_on", lambda basis, terms, residual: None)
    with pytest.raises(FitError, match="no terms left"):
        effort.fit_correction(records, "rise", 0, softplus, DELAY)


@pytest.mark.parametrize("basis", effort.CORRECTION_BASES)
def test_leave_one_out_of_the_correction_against_refits(basis):
    # the closed form r / (1 - h) against a least squares made again without each point
    _, records = refined_records(bump)
    slew, load, delay, _ = lattice_arrays(records)
    bound = effort._bound(delay)
    residual = (delay - DELAY(softplus, slew, load)) / bound
    columns = DELAY.correction_basis(slew, load, basis) / bound[:, None]
    terms = effort.effort_terms(DELAY, softplus, slew, load) / bound[:, None]
    terms = terms / np.linalg.norm(terms, axis=0)
    _, share = effort._correction_on(columns, terms, residual)
    scale = np.linalg.norm(columns, axis=0)
    _, values, rows = np.linalg.svd(terms.T @ (columns / scale))
    free = rows[int(np.sum(values > effort.NULL_SHARE * values[0])):].T
    design = (columns / scale) @ free
    errors = []
    for index in range(len(residual)):
        keep = np.arange(len(residual)) != index
        solution = np.linalg.lstsq(design[keep], residual[keep], rcond=None)[0]
        errors.append(abs(residual[index] - design[index] @ solution))
    assert share == pytest.approx(max(errors), rel=1e-6)

def test_refit_needs_the_nested_lattice():
    arc = plain_arc()
    records = records_of(arc)
    fit = effort.FlavourFit("svt", "tt_025C_1v80", 0.01, {"gate": FUNCTIONS}, {arc.name: fitted(records)},
                            {INVERTER.name: {"A": (0.002, 0.002)}}, slope_class={arc.name: "gate"})
    with pytest.raises(FitError, match="not refined"):
        effort.refit(fit, {arc.name: records}, [arc])
    plans.refine(arc)
    with pytest.raises(FitError, match="not measured"):
        effort.refit(fit, {arc.name: records}, [arc])


# the fit's derivatives

@pytest.mark.parametrize("model, free", [(DELAY, ("offset", "bow")), (SLEW, ("shift", "offset", "bow"))], ids=["delay", "slew"])
def test_jacobian_against_differences(model, free):
    model = TableModel(**{**model.__dict__, "bow": (0.002, -0.001)})
    slew = np.array([SLEWS[0], 0.03, 0.2, SLEWS[-1], 0.7])
    load = np.array([LOADS[0], 0.004, 0.02, LOADS[-1], 0.1])
    values = np.array(model.pack(free))
    exact = model.jacobian(softplus, slew, load, free)
    columns = []
    for index in range(len(values)):
        step = np.zeros(len(values))
        step[index] = 1e-7 * max(abs(values[index]), 1e-2)
        columns.append((model.unpack(values + step, free)(softplus, slew, load)
                        - model.unpack(values - step, free)(softplus, slew, load)) / (2 * step[index]))
    assert exact == pytest.approx(np.stack(columns, axis=-1), rel=1e-5, abs=1e-9)


def test_spline_derivative_beyond_its_range():
    spline = effort.Spline(-2.0, 3.0, np.linspace(0.0, 1.0, effort.SPLINE_SIZE) ** 2)
    x = np.array([-4.0, -2.0, 0.3, 3.0, 5.0])
    step = 1e-6
    assert spline.derivative(x) == pytest.approx((spline(x + step) - spline(x - step)) / (2 * step), rel=1e-4, abs=1e-6)


# class shapes

def test_class_shape_follows_dense_data():
    x = np.linspace(-3.0, 2.0, 200)
    target = 0.3 * x ** 3 - x + 1
    spline = effort._shape([(x, target, np.ones_like(x))])
    assert np.max(np.abs(spline(x) - target)) < 0.02


def test_class_shape_keeps_a_lightly_weighed_interval_smooth():
    x = np.concatenate([np.linspace(0.0, 1.0, 80), [2.5], np.linspace(4.0, 5.0, 80)])
    target = np.where(np.abs(x - 2.5) < 1e-9, 1e4, x)
    weight = np.where(np.abs(x - 2.5) < 1e-9, 1e-4, 1.0)
    spline = effort._shape([(x, target, weight)])
    assert abs(float(spline(2.5)) - 2.5) < 0.5
    assert np.max(np.abs(spline(x[weight == 1.0]) - x[weight == 1.0])) < 0.01


def test_first_batch_holds_every_role_but_the_nested_lattice():
    arc = plans.refine(plain_arc())
    arc.points["review"] = [(0.1, 0.01), (0.2, 0.02)]
    points = plans.spice_points([arc], INVERTER, SLEWS, LOADS)
    roles = [point["role"] for point in points if point["kind"] == "arc"]
    assert roles == ["train"] * 24 + ["unseen"] * 40 + ["step"] * 2 + ["review"] * 2
