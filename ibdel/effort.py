import math
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import BSpline
from scipy.optimize import least_squares

from .plans import EDGES, TABLES, FitError

SPLINE_SIZE = 12
# second-difference penalty of a class shape, against the mean weight of one coefficient's column
SMOOTHING = 1e-4
BOUND_RELATIVE = 0.045
BOUND_ABSOLUTE = 0.0018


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


# terms along slew and load of the correction's bases: quadratic by quadratic, and cubic in slew by linear in load
CORRECTION_BASES = ((3, 3), (4, 2))


def correction_basis_of(size):
    for basis in CORRECTION_BASES:
        if basis[0] * basis[1] == size:
            return basis
    raise FitError(f"no correction basis has {size} coefficients")


def bernstein(t, count):
    """The Bernstein terms of degree count - 1 at t, along the last axis."""
    degree = count - 1
    return np.stack([math.comb(degree, k) * t ** k * (1 - t) ** (degree - k) for k in range(count)], axis=-1)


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

    def correction_basis(self, slew, load, basis=None):
        """Bernstein terms in log slew and load position over the grid, their tensor product times the slew. The basis
        is one of CORRECTION_BASES, by default the one whose size the correction has."""
        terms = basis or correction_basis_of(len(self.correction))
        low, high = self.slews
        x = np.clip(np.log(np.asarray(slew, float) / low) / np.log(high / low), 0.0, 1.0)
        u = np.clip(self.position(np.asarray(load, float)), 0.0, 1.0)
        along = [bernstein(t, count) for t, count in zip((x, u), terms)]
        size = terms[0] * terms[1]
        return np.asarray(slew, float)[..., None] * (along[0][..., :, None] * along[1][..., None, :]).reshape(*x.shape, size)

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
    orthogonal, weighted as the fit weighs, to every effort term, so that it cannot take the place of p, g or a slope term.
    Of CORRECTION_BASES the one with the least worst leave-one-out share on the lattice is kept, the first unless
    another is lower by more than CHOICE_MARGIN."""
    slew, load, delay, output = _arrays(training_records(records), edge)
    target = delay if which == 0 else output
    bound = _bound(target)
    plain = TableModel(**{**model.__dict__, "correction": ()})
    residual = (target - plain(shape, slew, load)) / bound
    terms = effort_terms(plain, shape, slew, load) / bound[:, None]
    terms = terms / np.linalg.norm(terms, axis=0)
    best = None
    for basis in CORRECTION_BASES:
        found = _correction_on(plain.correction_basis(slew, load, basis) / bound[:, None], terms, residual)
        if found is not None and (best is None or found[1] < best[1] - CHOICE_MARGIN):
            best = found
    if best is None:
        raise FitError("the correction has no terms left once held orthogonal to the effort terms")
    return TableModel(**{**plain.__dict__, "correction": best[0]})


# shares of the bound by which a later basis must beat the first one's worst leave-one-out point
CHOICE_MARGIN = 1e-6


def _correction_on(basis, terms, residual):
    """One basis's correction coefficients and the worst leave-one-out share of its least squares, or None where no
    coefficient is left once held orthogonal to the effort terms."""
    scale = np.linalg.norm(basis, axis=0)
    _, values, rows = np.linalg.svd(terms.T @ (basis / scale), full_matrices=True)
    rank = int(np.sum(values > NULL_SHARE * values[0]))
    free = rows[rank:].T
    if free.shape[1] == 0:
        return None
    columns = (basis / scale) @ free
    solution = np.linalg.lstsq(columns, residual, rcond=None)[0]
    left, singular, _ = np.linalg.svd(columns, full_matrices=False)
    left = left[:, singular > NULL_SHARE * singular[0]]
    leverage = np.sum(left * left, axis=1)
    own = residual - columns @ solution
    shares = np.where(leverage < 1 - NULL_SHARE, np.abs(own) / np.maximum(1 - leverage, NULL_SHARE), np.inf)
    return tuple(float(value) for value in free @ solution / scale), float(np.max(shares))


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
