import hashlib
import json
import math
import re
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import checks, datasheet, devices, effort, kitcells, liberty, plots, spice
from . import flavour as flavour_level
from . import kit as kit_module
from . import plans as plans_module
from .cells import ROOT, CellError, CellList, write_netlists
from .kit import Kit

# the kit cells are the hd pair, nfet_01v8 with pfet_01v8_hvt, so they take the hvt inverters' slope shapes and tau
KIT = kitcells.FLAVOUR
KIT_SHAPES = "hvt"
PARTS = ("edge", "interior", "train")
# the read-back line that the exchange fault must print, for the first nor3 cell of hvt or lvt written at its corner
EXCHANGE_SAYS = "FAIL read-back {cell}/A cell_rise in ibdel_{flavour}__{corner}"
SVT_FAULTS = (
    ("zero_intercept", "tests/faults/zero_intercept.patch", "FAIL ibdel_svt__inv_1: unseen-point miss ibdel_svt__inv_1/A"),
    ("nand4_series_length", "tests/faults/nand4_series_length.patch",
     "FAIL ibdel_svt__nand4_1: cell-consistency miss ibdel_svt__nand4_1/B pin capacitance"))


@dataclass
class Run:
    flavour: str
    corner: str
    cells: list
    arcs: dict
    measured: dict
    fit: object
    unseen: dict
    training: dict
    keys: list
    hits: int
    transients: int
    devices: dict
    level: object
    stack_level: object = None
    consistency: object = None
    parts: dict = field(default_factory=dict)
    unmeasured: dict = field(default_factory=dict)

    @property
    def kit(self):
        return self.flavour == KIT

    @property
    def name(self):
        return hashlib.sha256("\n".join(self.keys).encode()).hexdigest()[:12]


def pairs(cell_list, flavours, corners):
    """Each flavour at each given corner that cells/flavours.yaml lists for it."""
    found = [(flavour, corner) for flavour in flavours for corner in corners if corner in cell_list.corners(flavour)]
    for flavour in flavours:
        if not any(pair[0] == flavour for pair in found):
            raise CellError(f"{cell_list.flavours_path}: flavour {flavour} lists none of the corners {', '.join(corners)}")
    for corner in corners:
        if not any(pair[1] == corner for pair in found):
            raise CellError(f"{cell_list.flavours_path}: corner {corner} is listed for none of the flavours {', '.join(flavours)}")
    return found


def characterise(runs, kinds, build, kit, cell_list, until="gate", log=print, kit_kinds=()):
    cells = {}
    for flavour in dict.fromkeys(flavour for flavour, _ in runs):
        cells[flavour] = write_netlists([f"ibdel_{flavour}__{kind}" for kind in kinds], build / "netlists", kit, cell_list)
    kit_pairs = []
    if kit_kinds:
        kit_pairs = [(KIT, corner) for flavour, corner in runs if flavour == KIT_SHAPES]
        if not kit_pairs:
            raise CellError(f"the kit cells take the {KIT_SHAPES} flavour's slope shapes, so --flavour must name {KIT_SHAPES}")
        cells[KIT] = kitcells.kit_cells(kit_kinds, kit, cell_list, build / "netlists", KIT_SHAPES)
    if until == "cells":
        return []

    # device level first, because the cell decks take their time scale from it
    started = time.monotonic()
    device_values, device_hits, device_keys = devices.run(runs, kit, cell_list, build)
    log(f"devices: {2 * len(runs)} batches, {device_hits} from the cache, {time.monotonic() - started:.1f} s")
    for _, corner in kit_pairs:
        device_values[KIT, corner] = device_values[KIT_SHAPES, corner]

    arcs, plans, batches, owners, chosen, skipped, pulls = {}, [], [], [], {}, {}, []
    for flavour, corner in runs + kit_pairs:
        measured_devices = device_values[flavour, corner]
        skipped[flavour, corner] = {} if flavour == KIT else {
            cell.name: reason for cell in cells[flavour]
            for kind, reason in cell_list.unmeasured(flavour, corner).items() if cell.name == f"ibdel_{flavour}__{kind}"}
        chosen[flavour, corner] = [cell for cell in cells[flavour] if cell.name not in skipped[flavour, corner]]
        for cell in chosen[flavour, corner]:
            slews, loads = kit.grid(cell.grid, cell.drive)
            pull = flavour_level.slowest(cell, plans_module.plan_arcs(cell, slews, loads), measured_devices)
            floor = cell_list.near_step_slew(KIT_SHAPES if flavour == KIT else flavour)
            arcs[corner, cell.name] = plans_module.plan_arcs(cell, slews, loads, flavour_level.near_step(pull, floor))
            points = plans_module.spice_points(arcs[corner, cell.name], cell, slews, loads)
            plans.append(points)
            netlist = cell.text if flavour == KIT else cell_list.netlist(cell)
            batches.append([spice.cell_batch(cell, netlist, corner, kit, part, pull) for part in split(points)])
            owners.append((flavour, corner))
            pulls.append(pull)
    started = time.monotonic()
    flat, hits = spice.run([batch for parts in batches for batch in parts], build, log=log)
    values, position = [], 0
    for parts in batches:
        values.append([numbers for batch in flat[position:position + len(parts)] for numbers in batch])
        position += len(parts)
    total = sum(spice.transients(batch) for parts in batches for batch in parts)
    log(f"simulate: {sum(map(len, batches))} batches, {total} transients, {hits} from the cache, {time.monotonic() - started:.1f} s")
    if until == "simulate":
        return []

    # fits are independent for each flavour and corner, so they share the cores
    inputs = []
    for flavour, corner in runs + kit_pairs:
        mine = [number for number, owner in enumerate(owners) if owner == (flavour, corner)]
        vdd = kit.corner(corner)["voltage"]
        measured, capacitance = {}, {}
        for cell, number in zip(chosen[flavour, corner], mine):
            cell_measured, capacitance[cell.name] = plans_module.collect(plans[number], values[number], vdd)
            measured.update(cell_measured)
        every = [arc for cell in chosen[flavour, corner] for arc in arcs[corner, cell.name]]
        arc_classes = {arc.name: slope_class(cell, arc) for cell in chosen[flavour, corner] for arc in arcs[corner, cell.name]}
        classes = {}
        for cell in chosen[flavour, corner]:
            for arc in arcs[corner, cell.name]:
                if fits_class(cell):
                    classes.setdefault(arc_classes[arc.name], []).append(arc.name)
        inputs.append((flavour, corner, mine, measured, capacitance, every, classes, arc_classes))

    started = time.monotonic()
    own = [item for item in inputs if item[0] != KIT]
    with ProcessPoolExecutor(max_workers=min(spice.jobs(), len(inputs))) as pool:
        fits = dict(zip([item[:2] for item in own], pool.map(_fit, [item[:2] + item[3:] for item in own])))
        # the kit cells follow once the hvt inverters have given their slope shapes
        kit_inputs = [item for item in inputs if item[0] == KIT]
        shapes = [(fits[KIT_SHAPES, item[1]].functions["gate"], fits[KIT_SHAPES, item[1]].tau) for item in kit_inputs]
        fits.update(zip([item[:2] for item in kit_inputs],
                        pool.map(_fit_on_shapes, [item[:2] + item[3:6] + shape for item, shape in zip(kit_inputs, shapes)])))
    log(f"fit: {len(fits)} flavours and corners, {time.monotonic() - started:.1f} s")

    # one refinement step: an arc whose leave-one-out estimate asks for it takes its nested lattice in a second batch
    refined = {}
    for flavour, corner, mine, measured, capacitance, every, classes, arc_classes in inputs:
        fit = fits[flavour, corner]
        for arc in every:
            arc.estimate = fit.estimate(arc.name)
            if plans_module.refines(arc.estimate):
                plans_module.refine(arc)
                refined.setdefault((flavour, corner), []).append(arc)
    nested_plans, nested_batches = {}, {}
    for number, (flavour, corner) in enumerate(owners):
        cell = cells_of(chosen[flavour, corner], owners, number)
        points = plans_module.nested_points(arcs[corner, cell.name])
        if points:
            netlist = cell.text if flavour == KIT else cell_list.netlist(cell)
            nested_plans[number] = points
            nested_batches[number] = [spice.cell_batch(cell, netlist, corner, kit, part, pulls[number]) for part in split(points)]
    started = time.monotonic()
    flat, nested_hits = spice.run([batch for parts in nested_batches.values() for batch in parts], build, log=log)
    hits += nested_hits
    position = 0
    for number, parts in nested_batches.items():
        numbers = [values for batch in flat[position:position + len(parts)] for values in batch]
        position += len(parts)
        batches[number] = batches[number] + parts
        plans[number] = plans[number] + nested_plans[number]
        owner = owners[number]
        cell_measured, _ = plans_module.collect(nested_plans[number], numbers, kit.corner(owner[1])["voltage"])
        item = next(item for item in inputs if item[:2] == owner)
        for name, roles in cell_measured.items():
            item[3][name]["nested"] = roles["nested"]
    log(f"refine: {sum(map(len, refined.values()))} arcs, {sum(map(len, nested_batches.values()))} batches, "
        f"{sum(spice.transients(batch) for parts in nested_batches.values() for batch in parts)} transients, {nested_hits} from the cache, {time.monotonic() - started:.1f} s")
    started = time.monotonic()
    jobs = [(fits[pair], next(item for item in inputs if item[:2] == pair)[3], arcs_of) for pair, arcs_of in refined.items()]
    with ProcessPoolExecutor(max_workers=max(1, min(spice.jobs(), len(jobs)))) as pool:
        fits.update(zip(refined, pool.map(_refit, jobs)))
    log(f"refit: {len(jobs)} flavours and corners, {time.monotonic() - started:.1f} s")

    results = []
    shape_keys = {}
    for flavour, corner, mine, measured, capacitance, every, classes, arc_classes in inputs:
        fit = fits[flavour, corner]
        level = stack_level = None
        if flavour != KIT:
            level, stack_level = (flavour_level.fit_level(chosen[flavour, corner], every, fit, measured, device_values[flavour, corner],
                                                          cell_list.unit, form) for form in flavour_level.FORMS)
        log(f"fit: {flavour} at {corner}, {len(every)} arcs, tau {fit.tau * 1000:.2f} ps")

        unseen, training, parts = {}, {}, {}
        for cell in chosen[flavour, corner]:
            unseen[cell.name], training[cell.name] = [], []
            parts[cell.name] = {part: [] for part in PARTS}
            for arc in arcs[corner, cell.name]:
                records = measured[arc.name]
                shapes = fit.shapes(arc.name)
                found = {"unseen": effort.worst_points(arc.name, records["unseen"], fit.arcs[arc.name], shapes),
                         "train": effort.worst_points(arc.name, effort.training_records(records), fit.arcs[arc.name], shapes)}
                for part in ("edge", "interior"):
                    found[part] = effort.worst_points(arc.name, records["unseen"], fit.arcs[arc.name], shapes, part)
                for point in (point for points in found.values() for point in points):
                    point.count = arc.transients
                unseen[cell.name] += found["unseen"]
                training[cell.name] += found["train"]
                for part in ("edge", "interior"):
                    parts[cell.name][part] += found[part]
            parts[cell.name]["train"] = training[cell.name]
        device_key = device_keys[KIT_SHAPES if flavour == KIT else flavour, corner]
        if flavour == KIT:
            # the kit run's name covers the hvt inverters whose shapes and tau it takes, and nothing else of that run
            keys = [spice.batch_key(batch) for number in mine for batch in batches[number]] + shape_keys[corner] + device_key[:1]
        else:
            keys = [spice.batch_key(batch) for number in mine for batch in batches[number]] + device_key
        if flavour == KIT_SHAPES:
            shape_keys[corner] = [spice.batch_key(batch) for cell, number in zip(chosen[flavour, corner], mine)
                                  if fits_class(cell) and slope_class(cell, arcs[corner, cell.name][0]) == "gate" for batch in batches[number]]
        measured_cells = chosen[flavour, corner]
        results.append(Run(flavour, corner, measured_cells, {cell.name: arcs[corner, cell.name] for cell in measured_cells}, measured, fit, unseen,
                           training, keys, hits, sum(spice.transients(batch) for number in mine for batch in batches[number]), device_values[flavour, corner],
                           level, stack_level, parts=parts, unmeasured=skipped[flavour, corner]))
    return results


def split(points, most=spice.MOST_POINTS):
    """A cell's points in batches of at most most points, keeping each arc's points together where they fit."""
    runs = []
    for point in points:
        if runs and runs[-1][-1]["arc"] == point["arc"] and len(runs[-1]) < most:
            runs[-1].append(point)
        else:
            runs.append([point])
    groups = []
    for run in runs:
        if groups and len(groups[-1]) + len(run) <= most:
            groups[-1] += run
        else:
            groups.append(list(run))
    return groups


def _fit(item):
    return effort.fit_flavour(*item)


def _fit_on_shapes(item):
    return effort.fit_on_shapes(*item)


def _refit(item):
    return effort.refit(*item)


def cells_of(chosen, owners, number):
    """The cell of batch list number among the cells chosen for its flavour and corner."""
    return chosen[[index for index, owner in enumerate(owners) if owner == owners[number]].index(number)]


def slope_class(cell, arc):
    """Restoring gates share the inverters' slope shapes; pass stages, enable and disable edges each have their own."""
    if arc.timing_type == "three_state_enable":
        return "enable"
    if arc.timing_type == "three_state_disable":
        return "disable"
    return cell.slope_class


def fits_class(cell):
    """Cells whose arcs fit the slope shapes: the inverters, the tgates at every drive and the tglines at drive 1."""
    return cell.kind in ("inv", "tgate") or (cell.family == "tgline" and cell.drive == 1)


def residuals(run):
    """Signed error as a share of the gate bound, for every training and unseen point of every table."""
    found = {"train": [], "unseen": []}
    for name, records in run.measured.items():
        for role in found:
            points = effort.training_records(records) if role == "train" else records[role]
            for edge in plans_module.EDGES:
                _, _, rows = effort.errors(points, run.fit.arcs[name][edge], run.fit.shapes(name), edge)
                for predicted, measured in rows:
                    found[role] += list((predicted - measured) / effort._bound(measured))
    return found


def estimate_area(cell, cell_list, site):
    columns = {}
    for device in cell.devices:
        side = "nfet" if device.bulk == "VNB" else "pfet"
        finger = cell_list.unit[f"{side}_width"]
        columns[side] = columns.get(side, 0) + math.ceil(device.width / finger - 1e-9)
    width, height = site
    return (max(columns.values()) + 2) * width * height


def parameter_sets(runs):
    """Each flavour's fitted arcs at each corner, named without the flavour."""
    sets = {}
    for run in runs:
        prefix = f"ibdel_{run.flavour}__"
        sets[run.flavour, run.corner] = {name.removeprefix(prefix): (run.fit.arcs[name], run.fit.shapes(name)) for name in run.fit.arcs}
    return sets


def liberty_cells(run, sets, kit, cell_list, keep):
    """The Liberty view of each kept cell, its tables the fitted model of its arcs."""
    site = kit.site()
    prefix = f"ibdel_{run.flavour}__"
    parameters = sets[run.flavour, run.corner]
    cells = []
    for cell in run.cells:
        if cell.name not in keep:
            continue
        inputs = [liberty.InputPin(pin, *run.fit.capacitance[cell.name][pin]) for pin in cell.inputs]
        arcs = []
        for arc in run.arcs[cell.name]:
            models, shapes = parameters[arc.name.removeprefix(prefix)]
            tables = {}
            for edge in plans_module.EDGES:
                psi, phi = shapes[edge]
                delay, slew = models[edge]
                for name, model, shape in zip(plans_module.TABLES[edge], (delay, slew), (psi, phi)):
                    tables[name] = liberty.Table(lambda slews, loads, model=model, shape=shape: model(shape, slews, loads),
                                                 arc.slews, arc.loads)
            arcs.append(liberty.Arc(arc.pin, arc.sense, timing_type=arc.timing_type, when=arc.when, **tables))
        # the tables' own range, so that a timer flags extrapolation
        slews, loads = kit.grid(cell.grid, cell.drive)
        output = liberty.OutputPin(cell.output, cell.function, max_capacitance=loads[-1])
        if cell.three_state is not None:
            output.three_state = cell.three_state
            output.capacitance = effort._mean(run.fit.capacitance[cell.name]["output"])
        if run.kit:
            width, height = kit.cell_size(cell.name)
            area = width * height
        else:
            area = estimate_area(cell, cell_list, site)
        cells.append(liberty.Cell(cell.name, round(area, 4), inputs, output, arcs, max_transition=slews[-1]))
    return cells


def table_misses(run, sets, kit, cell_list):
    """Cells whose model no table of at most 64 points per axis follows within the interpolation allowance, and the
    densified tables of the other cells, which the writer takes as they are."""
    misses, done = {}, {}
    for cell in liberty_cells(run, sets, kit, cell_list, [cell.name for cell in run.cells]):
        groups = []
        for arc in cell.arcs:
            try:
                groups.append(liberty.densified(cell, arc))
            except liberty.DensifyError as error:
                misses.setdefault(cell.name, []).append(_table_miss(cell.name, str(error)))
        if cell.name not in misses:
            done[cell.name] = groups
    return misses, done


def _table_miss(cell, message):
    found = re.search(r"arc (\S+) to \S+ (\w+): the (\w+) axis would need (\d+) points, more than most=(\d+); worst \w+ midpoint "
                      r"of table \d+ at slew (\S+), load (\S+): interpolated (\S+) against model (\S+) \((\S+) times", message)
    if not found:
        return f"{cell}: {message}"
    pin, table, axis, need, most, slew, load, interpolated, model, ratio = found.groups()
    error = float(interpolated) - float(model)
    return (f"{cell}/{pin} {table}: interpolation {100 * error / abs(float(model)):+.2f}% ({error * 1000:+.2f} ps) off the model "
            f"at slew {float(slew):.4g} ns, load {float(load):.4g} pF with the {axis} axis at {most} points, {float(ratio):.2f} "
            f"times the allowed error")


def write_liberty(run, sets, kit, cell_list, keep, path, command, note=None, done=None):
    header = kit.header()
    facts = kit.corner(run.corner)
    corner = dict(name=run.corner, process=facts["nom_process"],
                  voltage=facts["voltage"], temperature=facts["temperature"])
    site = kit.site()
    comments = [
        f"generated by: {command}",
        f"run {run.name}: {run.transients} ngspice transients of {len(run.cells)} cells at {run.corner} with {spice.ngspice_name()}",
        f"tables are the fitted stage model of each arc, evaluated on the hd grid of the same kind and drive",
    ]
    if run.kit:
        comments += [
            f"netlists as the kit gives them in {kitcells.KIT_NETLIST}, functions from the kit's Verilog models",
            f"slope shapes and tau of the {KIT_SHAPES} inverters at this corner; area is the SIZE of each MACRO in {kit_module.CELL_LEF}"]
    else:
        comments.append(f"area is an estimate: finger columns of the drive-1 widths plus two, in {site[0]} x {site[1]} um sites")
    if any(cell.three_state is not None and cell.name in keep for cell in run.cells):
        comments += [
            f"three_state_disable: {spice.DISABLE_PULL_KOHM:g} kohm from the output to the opposite rail beside the load; delay to a "
            f"change of {spice.DISABLE_CHANGE * 100:g} percent of the supply, transition between the slew thresholds as the resistor pulls",
            "three-state output capacitance: charge over swing with the driver off and the data low"]
    comments += [note] if note else []
    cells = liberty_cells(run, sets, kit, cell_list, keep)
    library = liberty.Library(f"ibdel_{run.flavour}__{run.corner}", header, corner, comments=comments)
    path.parent.mkdir(parents=True, exist_ok=True)
    liberty.write_library(path, library, cells, done=done)
    return path


def report(run, gate, build, command):
    folder = build / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"unseen-point gate, {run.flavour} at {run.corner}, run {run.name}", f"generated by: {command}",
             f"bound: the larger of {effort.BOUND_RELATIVE * 100:g}% and {effort.BOUND_ABSOLUTE * 1000:g} ps on the worst point "
             f"of the edge, interior and training points", "",
             f"estimate: the leave-one-out estimate of the arc on its first lattice, as a share of the bound; an arc past "
             f"{plans_module.REFINE_SHARE:g} is refined; count: the arc's training transients",
             "",
             f"{'':51} {'edge':^22} {'interior':^22} {'training':^22}",
             f"{'arc':34} {'table':16} " + " ".join(f"{'%':>8} {'ps':>7} {'share':>5}" for _ in PARTS) + f" {'estimate':>8} {'count':>5}"]
    for cell in run.cells:
        by_name = {arc.name: arc for arc in run.arcs[cell.name]}
        for edge, interior, training in zip(*(run.parts[cell.name][part] for part in PARTS)):
            arc = by_name[edge.arc]
            lines.append(f"{edge.arc:34} {edge.table:16} " + " ".join(
                f"{point.percent:+8.2f} {point.error * 1000:+7.2f} {point.share:5.2f}" for point in (edge, interior, training))
                + f" {arc.estimate:8.2f} {arc.transients:5d}")
    worst = [max((point for cell in run.cells for point in run.parts[cell.name][part]), key=lambda point: point.share)
             for part in PARTS]
    lines += ["", *(f"worst {effort.PARTS[part]}: {point.line()}" for part, point in zip(PARTS, worst))]
    lines += ["", *gate.lines, *(f"FAIL {failure}" for failure in gate.failures)]
    path = folder / f"unseen__{run.flavour}__{run.corner}.txt"
    path.write_text("\n".join(lines) + "\n")
    training_report(run, folder, command)
    if run.level is not None:
        flavour_report(run, folder, command)

    fit = run.fit
    planned = {arc.name: arc for cell in run.cells for arc in run.arcs[cell.name]}
    data = {"flavour": run.flavour, "corner": run.corner, "run": run.name, "tau_ns": fit.tau,
            "functions": {name: {edge: [shape.as_dict() for shape in shapes[edge]] for edge in plans_module.EDGES}
                          for name, shapes in fit.functions.items()},
            "capacitance_pf": fit.capacitance, "devices": run.devices, "flavour_level": run.level.as_dict() if run.level else None,
            "flavour_level_stack": run.stack_level.as_dict() if run.stack_level else None,
            "arcs": {name: {"pin": planned[name].pin, "timing_type": planned[name].timing_type, "when": planned[name].when,
                            "slope_class": fit.slope_class[name],
                            **{edge: {"delay": fit.arcs[name][edge][0].as_dict(), "slew": fit.arcs[name][edge][1].as_dict(),
                                      "parameters": fit.parameters[name, edge]} for edge in plans_module.EDGES}} for name in fit.arcs},
            "measured": run.measured}
    (build / "fit").mkdir(parents=True, exist_ok=True)
    (build / "fit" / f"{run.flavour}__{run.corner}.json").write_text(json.dumps(data, indent=1, default=float))
    return path




def training_counts(run):
    """Training transients per arc of each cell kind: arcs, refined arcs, mean and largest count."""
    kinds = {}
    for cell in run.cells:
        kind = cell.name.split("__", 1)[1].rsplit("_", 1)[0]
        kinds.setdefault(kind, []).extend(run.arcs[cell.name])
    return {kind: (len(arcs), sum(arc.refined for arc in arcs), sum(arc.transients for arc in arcs) / len(arcs),
                   max(arc.transients for arc in arcs)) for kind, arcs in kinds.items()}


def training_report(run, folder, command):
    counts = training_counts(run)
    lines = [f"training transients per arc, {run.flavour} at {run.corner}, run {run.name}", f"generated by: {command}",
             f"first lattice {plans_module.LATTICE_SLEWS} by {plans_module.LATTICE_LOADS} and two near-step runs, nested "
             f"{plans_module.NESTED_SLEWS} by {plans_module.NESTED_LOADS} where the leave-one-out estimate passes {plans_module.REFINE_SHARE:g} of "
             f"the bound; two transients a point, one an output edge; caps {plans_module.CAPS['combinational']} and "
             f"{plans_module.CAPS['three_state']}", "", f"{'kind':10} {'arcs':>5} {'refined':>8} {'mean':>7} {'largest':>8}"]
    lines += [f"{kind:10} {arcs:5d} {refined:8d} {mean:7.1f} {largest:8d}" for kind, (arcs, refined, mean, largest) in counts.items()]
    every = [arc for cell in run.cells for arc in run.arcs[cell.name]]
    lines += ["", f"{'all':10} {len(every):5d} {sum(arc.refined for arc in every):8d} "
                  f"{sum(arc.transients for arc in every) / len(every):7.1f} {max(arc.transients for arc in every):8d}"]
    path = folder / f"training__{run.flavour}__{run.corner}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def deviations(level):
    """Worst |arc/predicted - 1| of g and of p over every arc edge of a flavour level, with the arc edge."""
    worst = {}
    for name, edges in level.parameters.items():
        for edge, entry in edges.items():
            for figure in checks.EFFORT_FIGURES:
                arc, predicted = entry[figure]["arc"], entry[figure]["predicted"]
                if arc is None or predicted is None:
                    continue
                value = abs(arc / predicted - 1)
                if figure not in worst or value > worst[figure][0]:
                    worst[figure] = (value, f"{name} {edge}")
    return worst


def flavour_report(run, folder, command):
    """The flavour level of each cell kind in both forms, their worst points and g and p, and the consistency gate."""
    forms = (run.level, run.stack_level)
    summaries = [flavour_level.kinds(form, run.cells) for form in forms]
    lines = [f"flavour level, {run.flavour} at {run.corner}, run {run.name}", f"generated by: {command}",
             "every training and unseen point of every table, disable arcs left out; median absolute percentage and worst share",
             "of the gate bound (the larger of 4.5 percent and 1.8 ps); the chapter's form is the claim, the stack form is judged",
             "by the cell-consistency gate", "", *datasheet.kind_lines(*summaries), ""]
    for form in forms:
        share, where = max(((errors["worst_share"], f"{name} {table}") for name, tables in form.errors.items()
                            for table, errors in tables.items()), key=lambda row: row[0])
        lines.append(f"worst point, {form.form} form: {where}, {share:.2f} of the bound")
    for form in forms:
        for figure, (value, where) in deviations(form).items():
            lines.append(f"worst {figure}, {form.form} form: {where}, {100 * value:.1f} percent from the prediction")
    consistency = run.consistency
    if consistency is not None:
        lines += ["", f"cell consistency (stack form; g within {100 * checks.EFFORT_BOUNDS['g']:g} and p within "
                      f"{100 * checks.EFFORT_BOUNDS['p']:g} percent, pin capacitance within {100 * checks.CAPACITANCE_BOUND:g} percent)"]
        lines += [f"leaves out {cell}: {texts[0]}" for cell, texts in sorted(consistency.cells.items())] or ["leaves out no cell"]
    path = folder / f"flavour__{run.flavour}__{run.corner}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def miss_reason(cell, miss, run):
    """A pending row's reason for a left-out cell, from its worst miss."""
    if miss.startswith("not measured: "):
        return f"left out: not measured, {miss.removeprefix('not measured: ')} (run {run})"
    what, word, text = miss.split(" ", 2)
    return f"left out: {what} {word}, {text.removeprefix(cell + '/')} (run {run})"


def write_misses(run, gate, build):
    """Every cell that misses a gate, with the reason its pending row needs."""
    path = build / "reports" / f"misses__{run.flavour}__{run.corner}.txt"
    lines = [f"{cell} {run.corner} {miss_reason(cell, misses[0], run.name)}" for cell, misses in sorted(gate.misses.items())]
    path.write_text("".join(line + "\n" for line in lines))
    return path


def build(flavours, corners, kinds, build_folder, command, until="liberty", kit_kinds=(), sample=(), kit_sample=(), log=print):
    """Characterise, fit, gate and write every flavour at every corner; 1 where a gate failed."""
    build_folder = Path(build_folder).resolve()
    kit, cell_list = Kit(), CellList()
    runs = characterise(pairs(cell_list, flavours, corners), kinds, build_folder, kit, cell_list, until, log=log,
                        kit_kinds=kit_kinds)
    if not runs:
        return 0
    rows = checks.read_pending(ROOT / "signoff" / "pending")
    sets = parameter_sets(runs)
    failed = 0
    written = []
    for run in runs:
        # the kit cells have no flavour level of their own, so they have no consistency gate
        consistency = checks.ConsistencyResult() if run.kit else checks.consistency_gate(run.stack_level, checks.EFFORT_BOUNDS)
        run.consistency = consistency
        judged = {cell.name: run.unseen[cell.name] + run.training[cell.name] for cell in run.cells}
        found, done = table_misses(run, sets, kit, cell_list)
        misses = {cell: consistency.cells.get(cell, []) + [f"table miss {text}" for text in texts] for cell, texts in found.items()}
        gate = checks.cell_gate(judged, run.corner, rows, {**consistency.cells, **misses}, run.unmeasured)
        gate.failures += [f"cell consistency: {text}" for text in consistency.general]
        path = report(run, gate, build_folder, command)
        log(path.read_text(), end="")
        for line in consistency.lines[:3]:
            log(f"cell consistency in the stack form, {run.flavour} at {run.corner}: {line}")
        log(f"misses: {write_misses(run, gate, build_folder)}")
        if not gate.passed:
            log(f"{run.flavour} at {run.corner}: FAIL, {len(gate.failures)} findings of the unseen-point, training and "
                f"cell-consistency gates")
            failed += 1
        else:
            log(f"gates, {run.flavour} at {run.corner}: pass, {len(gate.kept)} cells kept, {len(gate.dropped)} left out as listed")
        if until != "liberty":
            continue
        # a failed run still writes the cells that passed, so that the read-back judges them; the build fails all the same
        path = write_liberty(run, sets, kit, cell_list, gate.kept, build_folder / "lib" / f"ibdel_{run.flavour}__{run.corner}.lib",
                             command, done=done)
        written.append(path)
        log(f"liberty: {path} ({path.stat().st_size // 1024} kB, {len(gate.kept)} cells)")
        if not gate.passed:
            continue
        chosen = kit_sample if run.kit else sample
        if chosen:
            names = [kitcells.full_name(kind) if run.kit else f"ibdel_{run.flavour}__{kind}" for kind in chosen]
            missing = [name for name in names if name not in [cell.name for cell in run.cells]]
            if missing:
                raise CellError(f"sample cells {', '.join(missing)} are not built")
            kept = [name for name in gate.kept if name in names]
            path = write_liberty(run, sets, kit, cell_list, kept,
                                 build_folder / "lib" / "sample" / f"ibdel_{run.flavour}__{run.corner}.lib",
                                 command, f"sample of the library above: {', '.join(kept)}", done=done)
            written.append(path)
            log(f"liberty sample: {path} ({path.stat().st_size // 1024} kB, {len(kept)} cells)")
        if not run.kit:
            log(f"datasheet: {datasheet.write(run, build_folder / 'datasheet', command)}")

    # every written library read back against the fit of the flavour and corner in its own name, outside the writer
    for path in written:
        if not read_back(path, build_folder / "fit", log):
            failed += 1

    if until == "liberty":
        for flavour in dict.fromkeys(run.flavour for run in runs):
            mine = [run for run in runs if run.flavour == flavour]
            figure = plots.residual_histogram(build_folder / "figures" / f"residuals__{flavour}.png", flavour,
                                              {run.corner: residuals(run) for run in mine},
                                              [run.name for run in mine], command)
            log(f"figure: {figure}")
    return 1 if failed else 0


def read_back(path, fits, log=print):
    """Log every table of a written library that differs from its own flavour's model; False where one does."""
    # the reader is the review's, which imports this module
    from . import readback

    differences, tables, name = readback.read_back(path, fits)
    for difference in differences:
        log(difference.line())
    verdict = f"{len(differences)} of {tables} tables differ" if differences else "pass"
    log(f"read-back: {path}: {tables} tables against the fit of run {name}, {verdict}")
    return not differences


def exchange_cell(kinds, corner, rows):
    """The nor3 cell of the exchange fault: hvt before lvt, the smallest drive, the first that no row leaves out at the
    corner; hvt nor3_1 where none is written, whose row in signoff/pending then says so."""
    listed = checks.left_out(rows)
    nor3 = sorted((kind for kind in kinds if kind.startswith("nor3_")), key=lambda kind: int(kind.split("_")[1]))
    for flavour in ("hvt", "lvt"):
        for kind in nor3:
            if (f"ibdel_{flavour}__{kind}", corner) not in listed:
                return flavour, f"ibdel_{flavour}__{kind}"
    return "hvt", "ibdel_hvt__nor3_1"


def write_config(name, flavours, corners, kinds, kit_kinds, rebuilt, remake, root=ROOT, exchange_corner=None):
    """A signoff configuration of these cells and corners, with the command that remakes its libraries."""
    kit, cell_list = Kit(), CellList()
    if kit_kinds:
        if flavours or kinds:
            raise CellError("a configuration of kit cells names no flavour and no own cells")
        runs = [(KIT, corner) for corner in corners if corner in cell_list.corners(KIT_SHAPES)]
        if len(runs) != len(corners):
            raise CellError(f"the kit cells are built at the {KIT_SHAPES} flavour's corners only: {', '.join(cell_list.corners(KIT_SHAPES))}")
        cells = [kitcells.full_name(kind) for kind in kit_kinds]
        chosen = f"--kit {' '.join(kit_kinds)} --corner {' '.join(corners)}"
    else:
        if not flavours or not kinds:
            raise CellError("a configuration names --flavour and --cells, or --kit")
        runs = pairs(cell_list, flavours, corners)
        cells = [f"ibdel_{flavour}__{kind}" for flavour in flavours for kind in kinds]
        chosen = f"--flavour {' '.join(flavours)} --corner {' '.join(corners)} --cells {' '.join(kinds)}"
    if exchange_corner is not None and exchange_corner not in corners:
        raise CellError(f"the exchange fault's corner {exchange_corner} is not a corner of the configuration")
    if exchange_corner is not None:
        chosen += f" --exchange-corner {exchange_corner}"
    lines = [f"# generated by: ibdel config {name} {chosen}"
             + (" --rebuilt" if rebuilt else "") + f" --remake '{remake}'",
             'include = "signoff/common.toml"', ""]
    for corner in corners:
        facts = kit.corner(corner)
        libraries = [f"build/lib/ibdel_{flavour}__{corner}.lib" for flavour, other in runs if other == corner]
        lines += ["[[corner]]", f'name = "{corner}"', f'process = "{facts["process"]}"',
                  f"vdd = {facts['voltage']:g}", f"temp = {facts['temperature']:g}",
                  "lib = [" + ", ".join(f'"{path}"' for path in libraries) + "]", ""]
    lines += ["[library]", "cells = [" + ", ".join(f'"{cell}"' for cell in cells) + "]"]
    # signoff simulates a kit cell's own netlist from the kit when no netlist is named
    lines += [""] if kit_kinds else ['netlist = "build/netlists/{cell}.sp"', ""]
    # the fitter and netlist faults build the svt gate, so they run where svt is signed, once for each corner group
    if "svt" in (flavours or []):
        lines += [line for name, patch, says in SVT_FAULTS for line in (
            "[[fault]]", f'name = "{name}"', f'patch = "{patch}"', 'command = "make gate-svt"', f'says = "{says}"', "")]
    # the exchange fault needs both flavours in one configuration; its command remakes this configuration's libraries,
    # whose read-back must name the exchanged nor3 tables
    if {"lvt", "hvt"} <= set(flavours or []):
        corner = exchange_corner or corners[0]
        flavour, cell = exchange_cell(kinds, corner, checks.read_pending(root / "signoff" / "pending"))
        lines += ["[[fault]]", 'name = "lvt_hvt_exchange"', 'patch = "tests/faults/lvt_hvt_exchange.patch"',
                  f'command = "{remake}"', f'says = "{EXCHANGE_SAYS.format(cell=cell, flavour=flavour, corner=corner)}"', ""]
    if rebuilt:
        for flavour, corner in runs:
            lines += ["[[rebuilt]]", f'committed = "samples/ibdel_{flavour}__{corner}.lib"',
                      f'built = "build/lib/sample/ibdel_{flavour}__{corner}.lib"', ""]
    path = root / "signoff" / f"{name}.toml"
    path.write_text("\n".join(lines))
    return path
