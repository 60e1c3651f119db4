from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import least_squares

from . import effort, plans
from .effort import EDGES, TABLES, FitError, TableModel

RAILS = {"rise": "VPWR", "fall": "VGND"}
SUPPLY_NETS = ("VPWR", "VGND")


def side(device):
    return "nfet" if device.bulk == "VNB" else "pfet"


def conducts(device, levels):
    level = levels[device.gate]
    return level == 1 if side(device) == "nfet" else level == 0


def final_levels(arc, edge):
    """Input levels once the output has made the given edge; an enable arc reaches its enabling level on both edges."""
    if arc.timing_type == "three_state_disable":
        raise FitError(f"{arc.name}: a disable arc has no flavour-level path")
    if arc.timing_type == "three_state_enable":
        rising_input = arc.sense == "positive_unate"
    else:
        rising_input = (edge == "rise") == (arc.sense == "positive_unate")
    return {**arc.sides_for(edge), arc.pin: 1 if rising_input else 0}


def start_levels(arc, edge):
    """Input levels before the given edge."""
    final = final_levels(arc, edge)
    return {**final, arc.pin: 1 - final[arc.pin]}


@dataclass
class Stage:
    resistance: float
    parasitic: float
    nodes: dict

    def step(self, load):
        return self.resistance * load + self.parasitic


FORMS = ("chapter", "stack")


def channel_conductance(device, devices, form="chapter"):
    """Channel conductance of one device (mS): w/Rd, and in the stack form each device of an n-high series stack takes
    its share of the stack's factor, w.n/(I_1/I_n · Rd)."""
    figures = devices[side(device)]
    factor = 1.0
    if form == "stack" and device.role == "gate" and device.height > 1:
        stack = figures["stack_factor"]
        factor = stack.get(device.height, stack.get(str(device.height)))
        if factor is None:
            raise FitError(f"{device.name}: no stack factor for {device.height} in series")
        factor /= device.height
    elif form not in FORMS:
        raise FitError(f"no flavour-level form {form!r}")
    return device.width / (figures["rd_ohm_um"] * factor) * 1e3


def elmore(cell, levels, devices, before=None, output=None, form="chapter", extra=None):
    """Transfer resistance of the output to itself (kohm) and the Elmore sum of its parasitics (ns), rails grounded.

    With the levels before the edge, a node that already sits at the final rail (the inner nodes of a stack below its
    switching input) carries no charge and drops out. output names another net than the cell's, for a component.
    extra adds capacitance (pF) on named nodes.
    """
    output = output or cell.output
    capacitance = {}
    for device in cell.devices:
        per_width = devices[side(device)]["cd_ff_per_um"] * 1e-3
        for node in (device.drain, device.source):
            if node not in SUPPLY_NETS:
                capacitance[node] = capacitance.get(node, 0.0) + per_width * device.width
    for node, value in (extra or {}).items():
        if node in capacitance:
            capacitance[node] += value

    rail = next((rail for rail in SUPPLY_NETS if output in _connected(cell, levels, rail)), None)
    if rail is None:
        raise FitError(f"{cell.name}: output {output} reaches no rail at {levels}")
    if before is not None:
        for node in _connected(cell, before, rail):
            capacitance[node] = 0.0

    nodes = sorted(capacitance)
    index = {node: number for number, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for device in cell.devices:
        if not conducts(device, levels):
            continue
        siemens = channel_conductance(device, devices, form)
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
    out = keep.index(index[output])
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


def pin_capacitance(cell, pin, devices, switching=True):
    """Gate capacitance on one net from the cell list's widths (pF).

    A restoring device counts its switching figure, whose drain swings against the gate. A pass device counts Cg,
    because its channel follows the signal instead. Without switching every device counts Cg.
    """
    total = 0.0
    for device in cell.devices:
        if device.gate == pin:
            figure = "cg_switch_ff_per_um" if switching and device.role == "gate" else "cg_ff_per_um"
            total += devices[side(device)][figure] * device.width
    if not total > 0:
        raise FitError(f"{cell.name}: pin {pin} drives no gate")
    return total * 1e-3


def pin_prediction(cell, pin, devices):
    """Charge over swing on an input pin from the cell list's widths (pF), at the pin's largest side state.

    Each device counts Cg, less its channel where the channel never forms (a pfet whose drain and source sit low
    while it is on), and one gate-drain overlap more or less as its drain swings against or with the gate. An inner
    stack node swings as its stage's output does. A pass device counts Cg.
    """
    largest = 0.0
    for sides in plans.capacitance_states(cell, pin):
        low, high = cell.levels({**sides, pin: 0}), cell.levels({**sides, pin: 1})
        total = 0.0
        for device in cell.devices:
            if device.gate != pin:
                continue
            figures = devices[side(device)]
            plain = figures["cg_ff_per_um"]
            if device.role == "pass":
                total += plain * device.width
                continue
            overlap = figures["cg_switch_ff_per_um"] - plain
            output = cell.stages[device.stage].output

            # channel, where the device inverts while on
            on = high if (high[pin] == 1) == (side(device) == "nfet") else low
            rail = 0 if side(device) == "nfet" else 1
            known = [net for net in (device.drain, device.source) if low.get(net) is not None and high.get(net) is not None]
            inverts = not known or any(on[net] == rail for net in known)
            charge = plain if inverts else plain - (plain - 2 * overlap)

            # drain swing against the rising gate
            drain = device.drain if device.drain in known else output
            charge -= (high[drain] - low[drain]) * overlap
            total += charge * device.width
        largest = max(largest, total)
    if not largest > 0:
        raise FitError(f"{cell.name}: pin {pin} drives no gate")
    return largest * 1e-3


# channel-connected components

@dataclass
class Component:
    name: str
    devices: list
    outputs: list
    gates: list
    stages: tuple


def components(cell):
    """Devices joined through a drain or source net other than a rail, in the order of the stages that drive them.

    A component's outputs are its nets that are gates of another component or the cell's output.
    """
    groups = []
    for device in cell.devices:
        nets = {device.drain, device.source} - set(SUPPLY_NETS)
        joined = [group for group in groups if group[1] & nets]
        members, channel = [device], set(nets)
        for group in joined:
            members = group[0] + members
            channel |= group[1]
            groups.remove(group)
        groups.append((members, channel))

    order = {id(device): number for number, device in enumerate(cell.devices)}
    found = []
    for members, channel in groups:
        members = sorted(members, key=lambda device: order[id(device)])
        mine = {id(device) for device in members}
        nets = list(dict.fromkeys(net for device in members for net in (device.drain, device.source) if net in channel))
        gates = list(dict.fromkeys(device.gate for device in members if device.gate not in SUPPLY_NETS))
        outside = {device.gate for device in cell.devices if id(device) not in mine}
        outputs = [net for net in nets if net == cell.output or net in outside]
        if not outputs:
            raise FitError(f"{cell.name}: devices {', '.join(device.name for device in members)} drive neither the output nor a gate")
        found.append(Component(cell.name, members, outputs, gates, tuple(sorted({device.stage for device in members}))))
    # a component is ordered by its last stage, because a pass stage joins the restoring stage before it
    return sorted(found, key=lambda component: component.stages[-1])


@dataclass
class Step:
    """One equivalent-inverter stage of an arc's path; load is None where it drives the cell's output."""

    net: str
    edge: str
    trigger: str
    stage: Stage
    load: float | None

    def as_dict(self):
        return {"net": self.net, "edge": self.edge, "trigger": self.trigger, "resistance_kohm": self.stage.resistance,
                "parasitic_ns": self.stage.parasitic, "load_pf": self.load}


def miller(component, trigger, before, after, devices):
    """One more gate-drain overlap (pF) on each node that swings against the trigger gate of a device on it."""
    rising = after[trigger] > before[trigger]
    extra = {}
    for device in component.devices:
        if device.gate != trigger:
            continue
        for node in (device.drain, device.source):
            if node in SUPPLY_NETS or before.get(node) is None or after.get(node) is None or before[node] == after[node]:
                continue
            if (after[node] > before[node]) != rising:
                extra[node] = extra.get(node, 0.0) + devices[side(device)]["overlap_ff_per_um"] * device.width * 1e-3
    return extra


def path(cell, arc, edge, devices, every_node=False, form="chapter"):
    """The stages from the arc's pin to the output for one output edge.

    Each component whose output changes is one stage, triggered by its changed gate that a step input reaches last.
    With every_node each stage counts all of its nodes as switching. The stack form takes the stack factors and adds
    the overlap of each node that swings against its trigger gate.
    """
    final = 1 if edge == "rise" else 0
    after = cell.levels(final_levels(arc, edge))
    before = cell.levels(start_levels(arc, edge))
    if after.get(cell.output) != final:
        raise FitError(f"{arc.name}: output {cell.output} is {after.get(cell.output)} after the {edge} edge")
    if before.get(cell.output) is None:
        before[cell.output] = 1 - final
    if before[cell.output] == final:
        raise FitError(f"{arc.name}: output {cell.output} does not change on the {edge} edge")

    arrival = {arc.pin: (0.0, [])}
    for component in components(cell):
        for net in component.outputs:
            if before.get(net) == after.get(net):
                continue
            changed = [gate for gate in component.gates if before.get(gate) != after.get(gate)]
            if not changed:
                raise FitError(f"{arc.name}: {net} changes on the {edge} edge with none of its gates changing")
            unreached = [gate for gate in changed if gate not in arrival]
            if unreached:
                raise FitError(f"{arc.name}: {net} reads {', '.join(unreached)} before a stage drives it")
            trigger = max(changed, key=lambda gate: arrival[gate][0])
            extra = miller(component, trigger, before, after, devices) if form == "stack" else None
            stage = elmore(component, after, devices, None if every_node else before, net, form, extra)
            if not stage.resistance > 0:
                raise FitError(f"{arc.name}: {edge} path resistance to {net} is {stage.resistance}, not positive")
            load = None if net == cell.output else pin_capacitance(cell, net, devices)
            time, steps = arrival[trigger]
            step = Step(net, "rise" if after[net] == 1 else "fall", trigger, stage, load)
            arrival[net] = (time + stage.step(0.0 if load is None else load), steps + [step])
    if cell.output not in arrival:
        raise FitError(f"{arc.name}: no stage drives {cell.output} on the {edge} edge")
    return arrival[cell.output][1]


NEAR_STEP_SHARE = 0.02


def near_step(pull, floor=None):
    """Ramp of the near-step runs, a small share of the slowest path's own parasitic time, never below the flavour's
    floor or plans.STEP_SLEW.

    A fixed 0.5 ps edge stops the g5v0d10v5 nand4 transients with a time step too small, because the edge couples
    far below ground into the stack's inner nodes.
    """
    return max(plans.STEP_SLEW if floor is None else floor, NEAR_STEP_SHARE * pull[1])


def slowest(cell, arcs, devices):
    """Resistance and parasitic of the path with the largest step delay at the largest load.

    The step times of a path's inner stages add to its parasitic. Disable arcs have no path and are left out.
    """
    # every node counted as switching, which bounds the settling time from above
    found = []
    for arc in arcs:
        if arc.timing_type == "three_state_disable":
            continue
        for edge in EDGES:
            steps = path(cell, arc, edge, devices, every_node=True)
            inner = sum(step.stage.step(step.load) for step in steps[:-1])
            found.append(Stage(steps[-1].stage.resistance, steps[-1].stage.parasitic + inner, steps[-1].stage.nodes))
    if not found:
        raise FitError(f"{cell.name}: no arc has a path")
    load = max(arc.loads[-1] for arc in arcs)
    worst = max(found, key=lambda stage: stage.step(load))
    return worst.resistance, worst.parasitic


def stages(cell, arc, devices, form="chapter"):
    """Equivalent inverter of each output edge of a single-stage arc."""
    found = {}
    for edge in EDGES:
        steps = path(cell, arc, edge, devices, form=form)
        if len(steps) != 1:
            raise FitError(f"{arc.name}: the {edge} path has {len(steps)} stages, not one")
        found[edge] = steps[0].stage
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
class Prediction:
    """Delay and output slew of an arc's path, each stage driven by the output slew of the stage before."""

    steps: list
    models: list
    shapes: list

    def __call__(self, slew, load):
        slew, load = np.broadcast_arrays(np.asarray(slew, float), np.asarray(load, float))
        delay = np.zeros(slew.shape)
        for step, (delay_model, slew_model), (psi, phi) in zip(self.steps, self.models, self.shapes):
            here = load if step.load is None else np.full(load.shape, step.load)
            delay = delay + delay_model(psi, slew, here)
            slew = slew_model(phi, slew, here)
        return delay, slew

    def delay(self, slew, load):
        return self(slew, load)[0]

    def slew(self, slew, load):
        return self(slew, load)[1]


@dataclass
class FlavourLevel:
    form: str
    beta: float
    delay_factor: dict
    slew_factor: dict
    terms: dict
    tau: dict
    parasitic: dict
    paths: dict = field(default_factory=dict)
    arcs: dict = field(default_factory=dict)
    predicted: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    errors: dict = field(default_factory=dict)
    parameters: dict = field(default_factory=dict)
    percents: dict = field(default_factory=dict)

    def as_dict(self):
        return {"form": self.form, "beta": self.beta, "a": self.delay_factor, "slew_factor": self.slew_factor, "tau_ns": self.tau,
                "p_inverter": self.parasitic,
                "terms": {edge: {str(which): {name: list(value) for name, value in terms.items()}
                                 for which, terms in self.terms[edge].items()} for edge in EDGES},
                "capacitance_pf": {f"{cell}/{pin}": pair for (cell, pin), pair in self.capacitance.items()},
                "paths": {name: {edge: [step.as_dict() for step in steps] for edge, steps in edges.items()}
                          for name, edges in self.paths.items()},
                "parameters": self.parameters, "errors": self.errors}


def predict(arc, steps, delay_factor, slew_factor, terms, shapes):
    """The arc's prediction from its stages, each with the factors, slope terms and shapes of its own output edge."""
    loads = (arc.loads[0], arc.loads[-1])
    models = [tuple(_prediction(which, _scaled(step.stage, delay_factor[step.edge]), _scaled(step.stage, slew_factor[step.edge]),
                                terms[step.edge][which], loads) for which in (0, 1)) for step in steps]
    return Prediction(steps, models, [shapes[step.edge] for step in steps])


FIT_KEYS = {"chapter": "flavour_level", "stack": "flavour_level_stack"}


def from_fit(fit, name, edge, form="chapter"):
    """The flavour level's prediction of one output edge of an arc, rebuilt from a fit file's stages and terms."""
    level = fit.get(FIT_KEYS[form])
    try:
        steps = [Step(step["net"], step["edge"], step["trigger"], Stage(step["resistance_kohm"], step["parasitic_ns"], {}),
                      step["load_pf"]) for step in level["paths"][name][edge]]
        terms = {which_edge: {int(which): {key: tuple(value) for key, value in entry.items()}
                              for which, entry in level["terms"][which_edge].items()} for which_edge in EDGES}
        shapes = {which_edge: [effort.Spline(shape["low"], shape["high"], shape["coefficients"])
                               for shape in fit["functions"]["gate"][which_edge]] for which_edge in EDGES}
        loads = tuple(fit["arcs"][name][edge]["delay"]["loads"])
        delay_factor, slew_factor = level["a"], level["slew_factor"]
    except (KeyError, TypeError, ValueError) as error:
        raise FitError(f"the {form} flavour level of {name} {edge} cannot be read from the fit ({type(error).__name__} {error})") from None
    if not steps:
        raise FitError(f"the {form} flavour level of {name} {edge} has no stage")
    models = [tuple(_prediction(which, _scaled(step.stage, delay_factor[step.edge]), _scaled(step.stage, slew_factor[step.edge]),
                                terms[step.edge][which], loads) for which in (0, 1)) for step in steps]
    return Prediction(steps, models, [shapes[step.edge] for step in steps])


def effort_line(prediction, arc, tau, capacitance):
    """g and p of the predicted near-step delay line through the arc's first and last grid load."""
    loads = np.array([arc.loads[0], arc.loads[-1]])
    delays = prediction.delay(np.full(2, plans.STEP_SLEW), loads)
    slope = (delays[1] - delays[0]) / (loads[1] - loads[0])
    intercept = delays[0] - slope * loads[0]
    g = float(slope * capacitance / tau) if capacitance is not None else None
    return g, float(intercept / tau)


def _measured_capacitance(fit, arc):
    pair = fit.capacitance.get(arc.cell, {}).get(arc.pin)
    if pair is None:
        return None
    return effort._mean(pair)


def fit_level(cells, arcs, fit, measured, devices, unit, form="chapter"):
    """a, slope terms and tau of the flavour from its inverters, then every arc but the disable arcs predicted from its
    sizes, in the chapter's form or the stack form."""
    by_name = {cell.name: cell for cell in cells}
    timed = [arc for arc in arcs if arc.timing_type != "three_state_disable"]
    inverters = [arc for arc in timed if by_name[arc.cell].kind == "inv"]
    if not inverters:
        raise FitError("no inverter arcs for the flavour level")
    single = {arc.name: stages(by_name[arc.cell], arc, devices, form) for arc in inverters}
    shapes = fit.functions["gate"]

    # a and the slew factor from the inverters' step lines
    delay_factor, slew_factor = {}, {}
    for edge in EDGES:
        delay_pairs, slew_pairs = [], []
        for arc in inverters:
            stage = single[arc.name][edge]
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
            rows, starts = [], []
            for arc in inverters:
                stage = single[arc.name][edge]
                records = measured[arc.name]["train"] + measured[arc.name]["step"]
                slew, load, delay, output = effort._arrays(records, edge)
                rows.append((_scaled(stage, delay_factor[edge]), _scaled(stage, slew_factor[edge]), (arc.loads[0], arc.loads[-1]),
                             slew, load, delay if which == 0 else output))
                starts.append(fit.arcs[arc.name][edge][which])
            start = {name: tuple(np.mean([getattr(model, name) for model in starts], axis=0)) for name in ("scale", "offset", "shift")}
            terms[edge][which] = _fit_terms(which, shapes[edge][which], rows, start)

    # the chapter's unit inverter
    inverter = next((cell for cell in cells if cell.kind == "inv" and cell.drive == 1), None)
    beta = unit["pfet_width"] / unit["nfet_width"]
    tau, parasitic = {}, {}
    if inverter is not None:
        arc = next(arc for arc in inverters if arc.cell == inverter.name)
        cin = pin_capacitance(inverter, arc.pin, devices, switching=False)
        for edge in EDGES:
            stage = single[arc.name][edge]
            tau[edge] = delay_factor[edge] * stage.resistance * cin
            parasitic[edge] = stage.parasitic / (stage.resistance * cin)
        tau["mean"] = float(np.mean([tau[edge] for edge in EDGES]))

    level = FlavourLevel(form, beta, delay_factor, slew_factor, terms, tau, parasitic)

    # every arc from its sizes
    for arc in timed:
        cell = by_name[arc.cell]
        measured_capacitance = _measured_capacitance(fit, arc)
        predicted_capacitance = pin_prediction(cell, arc.pin, devices)
        level.arcs[arc.name] = (arc.cell, arc.pin)
        level.capacitance[arc.cell, arc.pin] = (predicted_capacitance, measured_capacitance)
        level.paths[arc.name], level.predicted[arc.name], level.errors[arc.name], level.parameters[arc.name] = {}, {}, {}, {}
        for edge in EDGES:
            steps = path(cell, arc, edge, devices, form=form)
            prediction = predict(arc, steps, delay_factor, slew_factor, terms, shapes)
            level.paths[arc.name][edge] = steps
            level.predicted[arc.name][edge] = (prediction.delay, prediction.slew)

            records = measured[arc.name]["train"] + measured[arc.name]["unseen"]
            slew, load, delay, output = effort._arrays(records, edge)
            for table, predicted, target in zip(TABLES[edge], prediction(slew, load), (delay, output)):
                percent = 100 * (predicted - target) / np.abs(target)
                shares = effort.judge(predicted - target, target)
                worst = int(np.argmax(np.abs(percent)))
                level.errors[arc.name][table] = {"worst_pct": float(percent[worst]), "median_abs_pct": float(np.median(np.abs(percent))),
                                                 "worst_share": float(shares.max())}
                level.percents.setdefault(arc.name, {})[table] = (np.abs(percent), shares)

            g, p = effort_line(prediction, arc, fit.tau, measured_capacitance)
            fitted = fit.parameters.get((arc.name, edge), {})
            level.parameters[arc.name][edge] = {"g": {"predicted": g, "arc": fitted.get("g")},
                                                "p": {"predicted": p, "arc": fitted.get("p")},
                                                "capacitance_pf": {"predicted": predicted_capacitance, "measured": measured_capacitance}}
    return level


def kinds(level, cells):
    """Median absolute percentage and worst share of the bound over every point of every table of each cell kind's arcs."""
    kind_of = {cell.name: cell.kind for cell in cells}
    found = {}
    for name, (cell, _) in level.arcs.items():
        entry = found.setdefault(kind_of[cell], {"arcs": 0, "percent": [], "share": []})
        entry["arcs"] += 1
        for percent, shares in level.percents[name].values():
            entry["percent"].append(percent)
            entry["share"].append(shares)
    return {kind: {"arcs": entry["arcs"], "median_abs_pct": float(np.median(np.concatenate(entry["percent"]))),
                   "worst_share": float(np.concatenate(entry["share"]).max())} for kind, entry in found.items()}
