from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import least_squares

from . import effort
from .effort import EDGES, TABLES, FitError, TableModel

RAILS = {"rise": "VPWR", "fall": "VGND"}
SUPPLY_NETS = ("VPWR", "VGND")


def side(device):
    return "nfet" if device.bulk == "VNB" else "pfet"


def conducts(device, levels):
    level = levels[device.gate]
    return level == 1 if side(device) == "nfet" else level == 0


def final_levels(arc, edge):
    """Input levels once the output has made the given edge."""
    rising_input = (edge == "rise") == (arc.sense == "positive_unate")
    return {**arc.sides, arc.pin: 1 if rising_input else 0}


@dataclass
class Stage:
    resistance: float
    parasitic: float
    nodes: dict

    def step(self, load):
        return self.resistance * load + self.parasitic


def elmore(cell, levels, devices, before=None):
    """Transfer resistance of the output to itself (kohm) and the Elmore sum of its parasitics (ns), rails grounded.

    With the input levels before the edge, a node that already sits at the final rail (the inner nodes of a stack
    below its switching input) carries no charge and drops out.
    """
    capacitance = {}
    for device in cell.devices:
        per_width = devices[side(device)]["cd_ff_per_um"] * 1e-3
        for node in (device.drain, device.source):
            if node not in SUPPLY_NETS:
                capacitance[node] = capacitance.get(node, 0.0) + per_width * device.width

    rail = next((rail for rail in SUPPLY_NETS if cell.output in _connected(cell, levels, rail)), None)
    if rail is None:
        raise FitError(f"{cell.name}: output {cell.output} reaches no rail at {levels}")
    if before is not None:
        for node in _connected(cell, before, rail):
            capacitance[node] = 0.0

    nodes = sorted(capacitance)
    index = {node: number for number, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for device in cell.devices:
        if not conducts(device, levels):
            continue
        siemens = device.width / devices[side(device)]["rd_ohm_um"] * 1e3
        ends = [index.get(device.drain), index.get(device.source)]
        for end in ends:
            if end is not None:
                conductance[end, end] += siemens
        if None not in ends:
            conductance[ends[0], ends[1]] -= siemens
            conductance[ends[1], ends[0]] -= siemens

    # nodes with no conducting path to a rail hold their charge and drop out
    reached = _connected(cell, levels, SUPPLY_NETS[0]) | _connected(cell, levels, SUPPLY_NETS[1])
    keep = [index[node] for node in nodes if node in reached]
    reduced = conductance[np.ix_(keep, keep)]
    unit = np.zeros(len(keep))
    out = keep.index(index[cell.output])
    unit[out] = 1.0
    transfer = np.linalg.solve(reduced, unit)
    kept = [nodes[number] for number in keep]
    parasitic = float(sum(transfer[number] * capacitance[node] for number, node in enumerate(kept)))
    return Stage(float(transfer[out]), parasitic, {node: float(transfer[number]) for number, node in enumerate(kept)})


def _connected(cell, levels, rail):
    """Nodes tied to one rail through conducting devices."""
    reached, frontier = set(), {rail}
    while frontier:
        node = frontier.pop()
        for device in cell.devices:
            if not conducts(device, levels):
                continue
            for here, there in ((device.drain, device.source), (device.source, device.drain)):
                if here == node and there not in reached and there not in SUPPLY_NETS:
                    reached.add(there)
                    frontier.add(there)
    return reached


def pin_capacitance(cell, pin, devices):
    """Gate capacitance on one input from the cell list's widths (pF)."""
    total = sum(devices[side(device)]["cg_ff_per_um"] * device.width for device in cell.devices if device.gate == pin)
    if not total > 0:
        raise FitError(f"{cell.name}: pin {pin} drives no gate")
    return total * 1e-3


NEAR_STEP_SHARE = 0.02


def near_step(pull):
    """Ramp of the near-step runs, a small share of the slowest path's own parasitic time, never below effort.STEP_SLEW.

    A fixed 0.5 ps edge stops the g5v0d10v5 nand4 transients with a time step too small, because the edge couples
    far below ground into the stack's inner nodes.
    """
    return max(effort.STEP_SLEW, NEAR_STEP_SHARE * pull[1])


def slowest(cell, arcs, devices):
    """Resistance and parasitic of the path with the largest step delay at the largest load."""
    # every node counted as switching, which bounds the settling time from above
    found = [elmore(cell, final_levels(arc, edge), devices) for arc in arcs for edge in EDGES]
    load = max(arc.loads[-1] for arc in arcs)
    worst = max(found, key=lambda stage: stage.step(load))
    return worst.resistance, worst.parasitic


def stages(cell, arc, devices):
    found = {}
    for edge in EDGES:
        stage = elmore(cell, final_levels(arc, edge), devices, final_levels(arc, "fall" if edge == "rise" else "rise"))
        if not stage.resistance > 0:
            raise FitError(f"{arc.name}: {edge} path resistance {stage.resistance} is not positive")
        found[edge] = stage
    return found


# flavour parameters

def _coefficient(pairs):
    """Least-squares factor k in measured = k * predicted, on relative error."""
    ratios = np.array([predicted / measured for predicted, measured in pairs])
    if not np.all(np.isfinite(ratios)) or not np.all(ratios > 0):
        raise FitError("a flavour coefficient has a non-positive ratio")
    return float(ratios.sum() / (ratios ** 2).sum())


SLOPE_TERMS = {0: ("scale", "offset"), 1: ("scale", "offset", "shift")}


def _prediction(which, step_delay, step_slew, terms, loads):
    delay_line = (step_delay.parasitic, step_delay.resistance)
    slew_line = (step_slew.parasitic, step_slew.resistance)
    if which == 0:
        return TableModel(delay_line, slew_line, terms["scale"], terms["offset"], (0.0, 0.0), tuple(loads))
    return TableModel(slew_line, slew_line, terms["scale"], terms["offset"], terms["shift"], tuple(loads), tied=True)


def _scaled(stage, factor):
    return Stage(stage.resistance * factor, stage.parasitic * factor, stage.nodes)


def _fit_terms(which, shape, rows, start):
    names = SLOPE_TERMS[which]

    def unpack(values):
        terms = dict(start)
        for number, name in enumerate(names):
            terms[name] = (values[2 * number], values[2 * number + 1])
        return terms

    def residual(values):
        terms = unpack(values)
        parts = []
        for step_delay, step_slew, loads, slew, load, target in rows:
            model = _prediction(which, step_delay, step_slew, terms, loads)
            if np.any(model.reference_of(load) <= 0):
                return np.full(sum(len(row[3]) for row in rows), 1e3)
            parts.append((model(shape, slew, load) - target) / effort._bound(target))
        return np.concatenate(parts)

    values = [value for name in names for value in start[name]]
    result = least_squares(residual, values, x_scale="jac", method="trf", max_nfev=20000)
    if not np.all(np.isfinite(result.x)):
        raise FitError("flavour slope terms did not converge")
    return unpack(result.x)


@dataclass
class FlavourLevel:
    beta: float
    delay_factor: dict
    slew_factor: dict
    terms: dict
    tau: dict
    parasitic: dict
    stages: dict = field(default_factory=dict)
    predicted: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    errors: dict = field(default_factory=dict)

    def as_dict(self):
        return {"beta": self.beta, "a": self.delay_factor, "slew_factor": self.slew_factor, "tau_ns": self.tau,
                "p_inverter": self.parasitic,
                "terms": {edge: {str(which): {name: list(value) for name, value in terms.items()}
                                 for which, terms in self.terms[edge].items()} for edge in EDGES},
                "capacitance_pf": {f"{cell}/{pin}": pair for (cell, pin), pair in self.capacitance.items()},
                "errors": self.errors}


def fit_level(cells, arcs, fit, measured, devices, unit):
    """a, slope terms and tau of the flavour from its inverters, then every arc predicted from its sizes."""
    by_name = {cell.name: cell for cell in cells}
    inverters = [arc for arc in arcs if by_name[arc.cell].kind == "inv"]
    if not inverters:
        raise FitError("no inverter arcs for the flavour level")
    paths = {arc.name: stages(by_name[arc.cell], arc, devices) for arc in arcs}

    # a and the slew factor from the inverters' step lines
    delay_factor, slew_factor = {}, {}
    for edge in EDGES:
        delay_pairs, slew_pairs = [], []
        for arc in inverters:
            stage = paths[arc.name][edge]
            delay, slew = fit.arcs[arc.name][edge]
            for load in arc.loads:
                delay_pairs.append((stage.step(load), delay.base[0] + delay.base[1] * load))
                slew_pairs.append((stage.step(load), slew.base[0] + slew.base[1] * load))
        delay_factor[edge] = _coefficient(delay_pairs)
        slew_factor[edge] = _coefficient(slew_pairs)

    # slope terms with the flavour's own shapes
    terms = {}
    for edge in EDGES:
        terms[edge] = {}
        for which in (0, 1):
            shape = fit.functions[edge][which]
            rows, starts = [], []
            for arc in inverters:
                stage = paths[arc.name][edge]
                records = measured[arc.name]["train"] + measured[arc.name]["step"]
                slew, load, delay, output = effort._arrays(records, edge)
                rows.append((_scaled(stage, delay_factor[edge]), _scaled(stage, slew_factor[edge]), (arc.loads[0], arc.loads[-1]),
                             slew, load, delay if which == 0 else output))
                starts.append(fit.arcs[arc.name][edge][which])
            start = {name: tuple(np.mean([getattr(model, name) for model in starts], axis=0)) for name in ("scale", "offset", "shift")}
            terms[edge][which] = _fit_terms(which, shape, rows, start)

    # the chapter's unit inverter
    inverter = next((cell for cell in cells if cell.kind == "inv" and cell.drive == 1), None)
    beta = unit["pfet_width"] / unit["nfet_width"]
    tau, parasitic = {}, {}
    if inverter is not None:
        arc = next(arc for arc in inverters if arc.cell == inverter.name)
        cin = pin_capacitance(inverter, arc.pin, devices)
        for edge in EDGES:
            stage = paths[arc.name][edge]
            tau[edge] = delay_factor[edge] * stage.resistance * cin
            parasitic[edge] = stage.parasitic / (stage.resistance * cin)
        tau["mean"] = float(np.mean([tau[edge] for edge in EDGES]))

    level = FlavourLevel(beta, delay_factor, slew_factor, terms, tau, parasitic, paths)

    # every arc from its sizes
    for arc in arcs:
        cell = by_name[arc.cell]
        level.capacitance[arc.cell, arc.pin] = (pin_capacitance(cell, arc.pin, devices), effort._mean(fit.capacitance[arc.cell][arc.pin]))
        level.predicted[arc.name] = {}
        level.errors[arc.name] = {}
        for edge in EDGES:
            stage = paths[arc.name][edge]
            models = tuple(_prediction(which, _scaled(stage, delay_factor[edge]), _scaled(stage, slew_factor[edge]),
                                       terms[edge][which], (arc.loads[0], arc.loads[-1])) for which in (0, 1))
            level.predicted[arc.name][edge] = models
            records = measured[arc.name]["train"] + measured[arc.name]["unseen"]
            _, _, rows = effort.errors(records, models, fit.functions, edge)
            for table, (predicted, target) in zip(TABLES[edge], rows):
                percent = 100 * (predicted - target) / np.abs(target)
                shares = effort.judge(predicted - target, target)
                worst = int(np.argmax(np.abs(percent)))
                level.errors[arc.name][table] = {"worst_pct": float(percent[worst]), "median_abs_pct": float(np.median(np.abs(percent))),
                                                 "worst_share": float(shares.max())}
    return level
