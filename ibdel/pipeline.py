import hashlib
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import checks, datasheet, devices, effort, kitcells, plots, readback, reports, spice, views
from . import flavour as flavour_level
from . import plans as plans_module
from .cells import ROOT, CellError, CellList, write_netlists
from .kit import Kit

KIT = kitcells.FLAVOUR
KIT_SHAPES = kitcells.SHAPES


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


@dataclass
class Plan:
    """Every measured cell of every flavour and corner, an entry each, with its points, batches and values."""
    cells: list = field(default_factory=list)
    owners: list = field(default_factory=list)
    points: list = field(default_factory=list)
    batches: list = field(default_factory=list)
    pulls: list = field(default_factory=list)
    values: list = field(default_factory=list)
    arcs: dict = field(default_factory=dict)
    chosen: dict = field(default_factory=dict)
    skipped: dict = field(default_factory=dict)
    hits: int = 0

    def entries(self, pair):
        return [number for number, owner in enumerate(self.owners) if owner == pair]


@dataclass
class Inputs:
    """What the fit of one flavour and corner takes."""
    flavour: str
    corner: str
    entries: list
    measured: dict
    capacitance: dict
    arcs: list
    classes: dict
    arc_classes: dict

    @property
    def pair(self):
        return self.flavour, self.corner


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
    cells, kit_pairs = netlists(runs, kinds, build, kit, cell_list, kit_kinds)
    if until == "cells":
        return []

    # device level first, because the cell decks take their time scale from it
    started = time.monotonic()
    device_values, device_hits, device_keys = devices.run(runs, kit, cell_list, build)
    log(f"devices: {2 * len(runs)} batches, {device_hits} from the cache, {time.monotonic() - started:.1f} s")
    for _, corner in kit_pairs:
        device_values[KIT, corner] = device_values[KIT_SHAPES, corner]

    started = time.monotonic()
    plan = plan_cells(runs + kit_pairs, cells, device_values, kit, cell_list)
    log(f"plan: {len(plan.cells)} cells, {sum(map(len, plan.points))} points, {time.monotonic() - started:.1f} s")
    simulate(plan, build, log)
    if until == "simulate":
        return []

    inputs = [fit_inputs(plan, pair, kit) for pair in runs + kit_pairs]
    fits = fit_all(inputs, log)
    refine(plan, inputs, fits, kit, cell_list, build, log)

    started = time.monotonic()
    shape_keys = {}
    runs = [judge(plan, item, fits[item.pair], device_values, device_keys, shape_keys, cell_list, log) for item in inputs]
    log(f"judge: {len(runs)} flavours and corners, {time.monotonic() - started:.1f} s")
    return runs


def netlists(runs, kinds, build, kit, cell_list, kit_kinds):
    """The netlist of every cell of each flavour, and the corners at which the kit cells run beside their shapes."""
    cells = {}
    for flavour in dict.fromkeys(flavour for flavour, _ in runs):
        cells[flavour] = write_netlists([f"ibdel_{flavour}__{kind}" for kind in kinds], build / "netlists", kit, cell_list)
    kit_pairs = []
    if kit_kinds:
        kit_pairs = [(KIT, corner) for flavour, corner in runs if flavour == KIT_SHAPES]
        if not kit_pairs:
            raise CellError(f"the kit cells take the {KIT_SHAPES} flavour's slope shapes, so --flavour must name {KIT_SHAPES}")
        cells[KIT] = kitcells.kit_cells(kit_kinds, kit, cell_list, build / "netlists", KIT_SHAPES)
    return cells, kit_pairs


def plan_cells(pairs_to_run, cells, device_values, kit, cell_list):
    plan = Plan()
    for flavour, corner in pairs_to_run:
        measured_devices = device_values[flavour, corner]
        plan.skipped[flavour, corner] = {} if flavour == KIT else {
            cell.name: reason for cell in cells[flavour]
            for kind, reason in cell_list.unmeasured(flavour, corner).items() if cell.name == f"ibdel_{flavour}__{kind}"}
        plan.chosen[flavour, corner] = [cell for cell in cells[flavour] if cell.name not in plan.skipped[flavour, corner]]
        for cell in plan.chosen[flavour, corner]:
            slews, loads = kit.grid(cell.grid, cell.drive)
            pull = flavour_level.slowest(cell, plans_module.plan_arcs(cell, slews, loads), measured_devices)
            floor = cell_list.near_step_slew(KIT_SHAPES if flavour == KIT else flavour)
            arcs = plan.arcs[corner, cell.name] = plans_module.plan_arcs(cell, slews, loads, flavour_level.near_step(pull, floor))
            points = plans_module.spice_points(arcs, cell, slews, loads)
            plan.cells.append(cell)
            plan.owners.append((flavour, corner))
            plan.points.append(points)
            plan.batches.append(cell_batches(cell, flavour, corner, points, pull, kit, cell_list))
            plan.pulls.append(pull)
    return plan


def cell_batches(cell, flavour, corner, points, pull, kit, cell_list):
    netlist = cell.text if flavour == KIT else cell_list.netlist(cell)
    return [spice.cell_batch(cell, netlist, corner, kit, part, pull) for part in split(points)]


def simulate(plan, build, log):
    started = time.monotonic()
    flat, plan.hits = spice.run([batch for parts in plan.batches for batch in parts], build, log=log)
    position = 0
    for parts in plan.batches:
        plan.values.append([numbers for batch in flat[position:position + len(parts)] for numbers in batch])
        position += len(parts)
    total = sum(spice.transients(batch) for parts in plan.batches for batch in parts)
    log(f"simulate: {sum(map(len, plan.batches))} batches, {total} transients, {plan.hits} from the cache, "
        f"{time.monotonic() - started:.1f} s")


def fit_inputs(plan, pair, kit):
    flavour, corner = pair
    entries = plan.entries(pair)
    vdd = kit.corner(corner)["voltage"]
    measured, capacitance = {}, {}
    for cell, number in zip(plan.chosen[pair], entries):
        cell_measured, capacitance[cell.name] = plans_module.collect(plan.points[number], plan.values[number], vdd)
        measured.update(cell_measured)
    every = [arc for cell in plan.chosen[pair] for arc in plan.arcs[corner, cell.name]]
    arc_classes = {arc.name: slope_class(cell, arc) for cell in plan.chosen[pair] for arc in plan.arcs[corner, cell.name]}
    classes = {}
    for cell in plan.chosen[pair]:
        for arc in plan.arcs[corner, cell.name]:
            if fits_class(cell):
                classes.setdefault(arc_classes[arc.name], []).append(arc.name)
    return Inputs(flavour, corner, entries, measured, capacitance, every, classes, arc_classes)


def fit_all(inputs, log):
    """Fits are independent for each flavour and corner, so they share the cores; the kit cells follow once the hvt
    inverters have given their slope shapes."""
    started = time.monotonic()
    own = [item for item in inputs if item.flavour != KIT]
    kit_inputs = [item for item in inputs if item.flavour == KIT]
    with ProcessPoolExecutor(max_workers=min(spice.jobs(), len(inputs))) as pool:
        fits = dict(zip([item.pair for item in own], pool.map(_fit, [
            (item.flavour, item.corner, item.measured, item.capacitance, item.arcs, item.classes, item.arc_classes) for item in own])))
        shapes = [(fits[KIT_SHAPES, item.corner].functions["gate"], fits[KIT_SHAPES, item.corner].tau) for item in kit_inputs]
        fits.update(zip([item.pair for item in kit_inputs], pool.map(_fit_on_shapes, [
            (item.flavour, item.corner, item.measured, item.capacitance, item.arcs) + shape for item, shape in zip(kit_inputs, shapes)])))
    log(f"fit: {len(fits)} flavours and corners, {time.monotonic() - started:.1f} s")
    return fits


def refine(plan, inputs, fits, kit, cell_list, build, log):
    """One refinement step: an arc whose leave-one-out estimate asks for it takes its nested lattice in a second batch."""
    refined = {}
    for item in inputs:
        fit = fits[item.pair]
        for arc in item.arcs:
            arc.estimate = fit.estimate(arc.name)
            if plans_module.refines(arc.estimate):
                plans_module.refine(arc)
                refined.setdefault(item.pair, []).append(arc)
    nested_points, nested_batches = {}, {}
    for number, (flavour, corner) in enumerate(plan.owners):
        cell = plan.cells[number]
        points = plans_module.nested_points(plan.arcs[corner, cell.name])
        if points:
            nested_points[number] = points
            nested_batches[number] = cell_batches(cell, flavour, corner, points, plan.pulls[number], kit, cell_list)
    started = time.monotonic()
    flat, hits = spice.run([batch for parts in nested_batches.values() for batch in parts], build, log=log)
    plan.hits += hits
    by_pair = {item.pair: item for item in inputs}
    position = 0
    for number, parts in nested_batches.items():
        numbers = [values for batch in flat[position:position + len(parts)] for values in batch]
        position += len(parts)
        plan.batches[number] = plan.batches[number] + parts
        plan.points[number] = plan.points[number] + nested_points[number]
        owner = plan.owners[number]
        cell_measured, _ = plans_module.collect(nested_points[number], numbers, kit.corner(owner[1])["voltage"])
        for name, roles in cell_measured.items():
            by_pair[owner].measured[name]["nested"] = roles["nested"]
    log(f"refine: {sum(map(len, refined.values()))} arcs, {sum(map(len, nested_batches.values()))} batches, "
        f"{sum(spice.transients(batch) for parts in nested_batches.values() for batch in parts)} transients, {hits} from the "
        f"cache, {time.monotonic() - started:.1f} s")

    started = time.monotonic()
    jobs = [(fits[pair], by_pair[pair].measured, arcs) for pair, arcs in refined.items()]
    with ProcessPoolExecutor(max_workers=max(1, min(spice.jobs(), len(jobs)))) as pool:
        fits.update(zip(refined, pool.map(_refit, jobs)))
    log(f"refit: {len(jobs)} flavours and corners, {time.monotonic() - started:.1f} s")


def judge(plan, item, fit, device_values, device_keys, shape_keys, cell_list, log):
    """The flavour level and the worst points of every arc of one flavour and corner, with the run's name."""
    flavour, corner = item.pair
    chosen = plan.chosen[item.pair]
    level = stack_level = None
    if flavour != KIT:
        level, stack_level = (flavour_level.fit_level(chosen, item.arcs, fit, item.measured, device_values[item.pair],
                                                      cell_list.unit, form) for form in flavour_level.FORMS)
    log(f"fit: {flavour} at {corner}, {len(item.arcs)} arcs, tau {fit.tau * 1000:.2f} ps")

    unseen, training, parts = {}, {}, {}
    for cell in chosen:
        unseen[cell.name], training[cell.name] = [], []
        parts[cell.name] = {part: [] for part in reports.PARTS}
        for arc in plan.arcs[corner, cell.name]:
            records = item.measured[arc.name]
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

    # the kit run's name covers the hvt inverters whose shapes and tau it takes, and nothing else of that run
    keys = [spice.batch_key(batch) for number in item.entries for batch in plan.batches[number]]
    device_key = device_keys[KIT_SHAPES if flavour == KIT else flavour, corner]
    keys += shape_keys[corner] + device_key[:1] if flavour == KIT else device_key
    if flavour == KIT_SHAPES:
        shape_keys[corner] = [spice.batch_key(batch) for cell, number in zip(chosen, item.entries)
                              if fits_class(cell) and slope_class(cell, plan.arcs[corner, cell.name][0]) == "gate"
                              for batch in plan.batches[number]]
    transients = sum(spice.transients(batch) for number in item.entries for batch in plan.batches[number])
    return Run(flavour, corner, chosen, {cell.name: plan.arcs[corner, cell.name] for cell in chosen}, item.measured, fit, unseen,
               training, keys, plan.hits, transients, device_values[item.pair], level, stack_level, parts=parts,
               unmeasured=plan.skipped[item.pair])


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


def _table_misses(item):
    return views.table_misses(*item)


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


def build(flavours, corners, kinds, build_folder, command, until="liberty", kit_kinds=(), sample=(), kit_sample=(), log=print):
    """Characterise, fit, gate and write every flavour at every corner; 1 where a gate failed."""
    build_folder = Path(build_folder).resolve()
    kit, cell_list = Kit(), CellList()
    runs = characterise(pairs(cell_list, flavours, corners), kinds, build_folder, kit, cell_list, until, log=log,
                        kit_kinds=kit_kinds)
    if not runs:
        return 0
    rows = checks.read_pending(ROOT / "signoff" / "pending")
    sets = views.parameter_sets(runs)
    failed = 0
    written = []
    started = time.monotonic()
    # each run's tables are densified on their own, so the runs share the cores
    with ProcessPoolExecutor(max_workers=max(1, min(spice.jobs(), len(runs)))) as pool:
        tables = list(pool.map(_table_misses, [(run, sets, kit, cell_list) for run in runs]))
    log(f"densify: {len(runs)} flavours and corners, {time.monotonic() - started:.1f} s")
    for run, found in zip(runs, tables):
        gate, done = gates(run, found, rows, build_folder, command, log)
        failed += not gate.passed
        if until == "liberty":
            written += write_views(run, gate, done, sets, kit, cell_list, build_folder, command, kit_sample if run.kit else sample,
                                   log)
    log(f"gates and views: {len(runs)} flavours and corners, {len(written)} libraries, {time.monotonic() - started:.1f} s")

    # every written library read back against the fit of the flavour and corner in its own name, outside the writer
    started = time.monotonic()
    for path in written:
        if not read_back(path, build_folder / "fit", log):
            failed += 1
    log(f"read-back: {len(written)} libraries, {time.monotonic() - started:.1f} s")

    if until == "liberty":
        for flavour in dict.fromkeys(run.flavour for run in runs):
            mine = [run for run in runs if run.flavour == flavour]
            figure = plots.residual_histogram(build_folder / "figures" / f"residuals__{flavour}.png", flavour,
                                              {run.corner: reports.residuals(run) for run in mine},
                                              [run.name for run in mine], command)
            log(f"figure: {figure}")
    return 1 if failed else 0


def gates(run, tables, rows, build_folder, command, log):
    """The unseen-point, training, cell-consistency and table gates of one run, with its reports and fit file."""
    # the kit cells have no flavour level of their own, so they have no consistency gate
    consistency = checks.ConsistencyResult() if run.kit else checks.consistency_gate(run.stack_level, checks.EFFORT_BOUNDS)
    run.consistency = consistency
    judged = {cell.name: run.unseen[cell.name] + run.training[cell.name] for cell in run.cells}
    found, done = tables
    misses = {cell: consistency.cells.get(cell, []) + [f"table miss {text}" for text in texts] for cell, texts in found.items()}
    gate = checks.cell_gate(judged, run.corner, rows, {**consistency.cells, **misses}, run.unmeasured)
    gate.failures += [f"cell consistency: {text}" for text in consistency.general]

    path = reports.unseen_report(run, gate, build_folder, command)
    reports.write_fit(run, build_folder)
    log(path.read_text(), end="")
    for line in consistency.lines[:3]:
        log(f"cell consistency in the stack form, {run.flavour} at {run.corner}: {line}")
    log(f"misses: {reports.write_misses(run, gate, build_folder)}")
    if not gate.passed:
        log(f"{run.flavour} at {run.corner}: FAIL, {len(gate.failures)} findings of the unseen-point, training and "
            f"cell-consistency gates")
    else:
        log(f"gates, {run.flavour} at {run.corner}: pass, {len(gate.kept)} cells kept, {len(gate.dropped)} left out as listed")
    return gate, done


def write_views(run, gate, done, sets, kit, cell_list, build_folder, command, sample, log):
    """The library of the cells that the gates keep, its sample and the datasheet; the paths of the libraries."""
    # a failed run still writes the cells that passed, so that the read-back judges them; the build fails all the same
    path = views.write_liberty(run, sets, kit, cell_list, gate.kept, build_folder / "lib" / f"ibdel_{run.flavour}__{run.corner}.lib",
                               command, done=done)
    written = [path]
    log(f"liberty: {path} ({path.stat().st_size // 1024} kB, {len(gate.kept)} cells)")
    if not gate.passed:
        return written
    if sample:
        names = [kitcells.full_name(kind) if run.kit else f"ibdel_{run.flavour}__{kind}" for kind in sample]
        missing = [name for name in names if name not in [cell.name for cell in run.cells]]
        if missing:
            raise CellError(f"sample cells {', '.join(missing)} are not built")
        kept = [name for name in gate.kept if name in names]
        path = views.write_liberty(run, sets, kit, cell_list, kept, build_folder / "lib" / "sample" / f"ibdel_{run.flavour}__{run.corner}.lib",
                                   command, f"sample of the library above: {', '.join(kept)}", done=done)
        written.append(path)
        log(f"liberty sample: {path} ({path.stat().st_size // 1024} kB, {len(kept)} cells)")
    if not run.kit:
        log(f"datasheet: {datasheet.write(run, build_folder / 'datasheet', command)}")
    return written


def read_back(path, fits, log=print):
    """Log every table of a written library that differs from its own flavour's model; False where one does."""
    differences, tables, name = readback.read_back(path, fits)
    for difference in differences:
        log(difference.line())
    verdict = f"{len(differences)} of {tables} tables differ" if differences else "pass"
    log(f"read-back: {path}: {tables} tables against the fit of run {name}, {verdict}")
    return not differences


