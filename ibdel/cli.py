import argparse
import hashlib
import json
import math
import re
import sys
import tomllib
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import checks, datasheet, devices, effort, kitcells, kitreport, liberty, mapping, plots, spice
from . import flavour as flavour_level
from .cells import ROOT, CellError, CellList, write_netlists
from . import kit as kit_module
from .kit import Kit, KitError

STAGES = ("cells", "simulate", "fit", "gate", "liberty")
EXCHANGE_FAILS = "arcs:ibdel_hvt__nor3_1/tt_025C_1v80/delay/A-Y/rise"
# the kit cells are the hd pair, nfet_01v8 with pfet_01v8_hvt, so they take the hvt inverters' slope shapes and tau
KIT = kitcells.FLAVOUR
KIT_SHAPES = "hvt"
# the reference table gives six significant digits, so the median read back may differ from signoff's in the fourth decimal
KIT_MEDIAN_AGREEMENT = 0.01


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
    points: int
    devices: dict
    level: object
    consistency: object = None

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
    device_batches = {(flavour, corner): devices.device_batch(flavour, corner, kit, cell_list) for flavour, corner in runs}
    device_runs, device_hits = spice.run(list(device_batches.values()), build)
    device_values = {pair: devices.collect(batch, numbers, kit, pair[1])
                     for (pair, batch), numbers in zip(device_batches.items(), device_runs)}
    log(f"devices: {len(device_batches)} batches, {device_hits} from the cache, {time.monotonic() - started:.1f} s")
    for _, corner in kit_pairs:
        device_values[KIT, corner] = device_values[KIT_SHAPES, corner]

    arcs, plans, batches, owners = {}, [], [], []
    for flavour, corner in runs + kit_pairs:
        measured_devices = device_values[flavour, corner]
        for cell in cells[flavour]:
            slews, loads = kit.grid(cell.grid, cell.drive)
            pull = flavour_level.slowest(cell, effort.plan_arcs(cell, slews, loads), measured_devices)
            arcs[cell.name] = effort.plan_arcs(cell, slews, loads, flavour_level.near_step(pull))
            points = effort.spice_points(arcs[cell.name], cell, slews, loads)
            plans.append(points)
            netlist = cell.text if flavour == KIT else cell_list.netlist(cell)
            batches.append(spice.cell_batch(cell, netlist, corner, kit, points, pull))
            owners.append((flavour, corner))
    started = time.monotonic()
    values, hits = spice.run(batches, build)
    total = sum(len(points) for points in plans)
    log(f"simulate: {len(batches)} batches, {total} transients, {hits} from the cache, {time.monotonic() - started:.1f} s")
    if until == "simulate":
        return []

    # fits are independent for each flavour and corner, so they share the cores
    inputs = []
    for flavour, corner in runs + kit_pairs:
        mine = [number for number, owner in enumerate(owners) if owner == (flavour, corner)]
        vdd = kit.corner(corner)["voltage"]
        measured, capacitance = {}, {}
        for cell, number in zip(cells[flavour], mine):
            cell_measured, capacitance[cell.name] = effort.collect(plans[number], values[number], vdd)
            measured.update(cell_measured)
        every = [arc for cell in cells[flavour] for arc in arcs[cell.name]]
        arc_classes = {arc.name: slope_class(cell, arc) for cell in cells[flavour] for arc in arcs[cell.name]}
        classes = {}
        for cell in cells[flavour]:
            for arc in arcs[cell.name]:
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

    results = []
    shape_keys = {}
    for flavour, corner, mine, measured, capacitance, every, classes, arc_classes in inputs:
        fit = fits[flavour, corner]
        level = None
        if flavour != KIT:
            level = flavour_level.fit_level(cells[flavour], every, fit, measured, device_values[flavour, corner], cell_list.unit)
        log(f"fit: {flavour} at {corner}, {len(every)} arcs, tau {fit.tau * 1000:.2f} ps")

        unseen, training = {}, {}
        for cell in cells[flavour]:
            unseen[cell.name], training[cell.name] = [], []
            for arc in arcs[cell.name]:
                records = measured[arc.name]
                shapes = fit.shapes(arc.name)
                unseen[cell.name] += effort.worst_points(arc.name, records["unseen"], fit.arcs[arc.name], shapes)
                training[cell.name] += effort.worst_points(arc.name, records["train"], fit.arcs[arc.name], shapes)
        device_key = spice.batch_key(device_batches[KIT_SHAPES if flavour == KIT else flavour, corner])
        if flavour == KIT:
            # the kit run's name covers the hvt inverters whose shapes and tau it takes, and nothing else of that run
            keys = [spice.batch_key(batches[number]) for number in mine] + shape_keys[corner] + [device_key]
        else:
            keys = [spice.batch_key(batches[number]) for number in mine] + [device_key]
        if flavour == KIT_SHAPES:
            shape_keys[corner] = [spice.batch_key(batches[number]) for cell, number in zip(cells[flavour], mine)
                                  if fits_class(cell) and slope_class(cell, arcs[cell.name][0]) == "gate"]
        results.append(Run(flavour, corner, cells[flavour], {cell.name: arcs[cell.name] for cell in cells[flavour]}, measured, fit,
                           unseen, training, keys, hits, sum(len(plans[number]) for number in mine), device_values[flavour, corner],
                           level))
    return results


def _fit(item):
    return effort.fit_flavour(*item)


def _fit_on_shapes(item):
    return effort.fit_on_shapes(*item)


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
            for edge in effort.EDGES:
                _, _, rows = effort.errors(records[role], run.fit.arcs[name][edge], run.fit.shapes(name), edge)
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


def write_liberty(run, sets, kit, cell_list, keep, path, command, note=None):
    header = kit.header()
    facts = kit.corner(run.corner)
    corner = dict(name=run.corner, process=facts["nom_process"],
                  voltage=facts["voltage"], temperature=facts["temperature"])
    site = kit.site()
    comments = [
        f"generated by: {command}",
        f"run {run.name}: {run.points} ngspice transients of {len(run.cells)} cells at {run.corner} with {spice.ngspice_name()}",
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
            for edge in effort.EDGES:
                psi, phi = shapes[edge]
                delay, slew = models[edge]
                for name, model, shape in zip(effort.TABLES[edge], (delay, slew), (psi, phi)):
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
    library = liberty.Library(f"ibdel_{run.flavour}__{run.corner}", header, corner, comments=comments)
    path.parent.mkdir(parents=True, exist_ok=True)
    liberty.write_library(path, library, cells)
    return path


def report(run, gate, build, command):
    folder = build / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"unseen-point gate, {run.flavour} at {run.corner}, run {run.name}", f"generated by: {command}",
             f"bound: the larger of {effort.BOUND_RELATIVE * 100:g}% and {effort.BOUND_ABSOLUTE * 1000:g} ps on the worst point",
             "", f"{'arc':34} {'table':16} {'unseen %':>9} {'ps':>8} {'share':>6} {'train %':>8} {'share':>6}"]
    for cell in run.cells:
        for unseen, training in zip(run.unseen[cell.name], run.training[cell.name]):
            lines.append(f"{unseen.arc:34} {unseen.table:16} {unseen.percent:+9.2f} {unseen.error * 1000:+8.2f} {unseen.share:6.2f} "
                         f"{training.percent:+8.2f} {training.share:6.2f}")
    lines += ["", *gate.lines, *(f"FAIL {failure}" for failure in gate.failures)]
    path = folder / f"unseen__{run.flavour}__{run.corner}.txt"
    path.write_text("\n".join(lines) + "\n")

    fit = run.fit
    data = {"flavour": run.flavour, "corner": run.corner, "run": run.name, "tau_ns": fit.tau,
            "functions": {name: {edge: [shape.as_dict() for shape in shapes[edge]] for edge in effort.EDGES}
                          for name, shapes in fit.functions.items()},
            "capacitance_pf": fit.capacitance, "devices": run.devices, "flavour_level": run.level.as_dict() if run.level else None,
            "arcs": {name: {edge: {"delay": fit.arcs[name][edge][0].as_dict(), "slew": fit.arcs[name][edge][1].as_dict(),
                                   "parameters": fit.parameters[name, edge]} for edge in effort.EDGES} for name in fit.arcs},
            "measured": run.measured}
    (build / "fit").mkdir(parents=True, exist_ok=True)
    (build / "fit" / f"{run.flavour}__{run.corner}.json").write_text(json.dumps(data, indent=1, default=float))
    return path


def describe(arguments):
    text = "ibdel build --flavour {} --corner {} --cells {}".format(
        " ".join(arguments.flavour), " ".join(arguments.corner), " ".join(arguments.cells))
    return text + (f" --kit {' '.join(arguments.kit)}" if arguments.kit else "")


def command_build(arguments, until):
    build = Path(arguments.build).resolve()
    kit, cell_list = Kit(), CellList()
    runs = characterise(pairs(cell_list, arguments.flavour, arguments.corner), arguments.cells, build, kit, cell_list, until,
                        kit_kinds=arguments.kit)
    if not runs:
        return 0
    rows = checks.read_pending(ROOT / "signoff" / "pending")
    command = describe(arguments)
    sets = parameter_sets(runs)
    failed = 0
    for run in runs:
        gate = checks.unseen_gate(run.unseen, run.corner, rows)
        # the kit cells have no flavour level of their own, so they have no consistency gate
        consistency = checks.ConsistencyResult() if run.kit else checks.consistency_gate(run.level, checks.EFFORT_BOUNDS)
        run.consistency = consistency
        path = report(run, gate, build, command)
        print(path.read_text(), end="")
        for line in consistency.lines[:3]:
            print(f"cell consistency, {run.flavour} at {run.corner}: {line}")
        for failure in consistency.failures:
            print(f"cell consistency, {run.flavour} at {run.corner}: FAIL {failure}")
        if not gate.passed or not consistency.passed:
            print(f"{run.flavour} at {run.corner}: FAIL, {len(gate.failures)} unseen-point and {len(consistency.failures)} "
                  f"cell-consistency findings")
            failed += 1
            continue
        print(f"unseen-point gate, {run.flavour} at {run.corner}: pass, {len(gate.kept)} cells kept, "
              f"{len(gate.dropped)} left out as listed")
        if until != "liberty":
            continue
        path = write_liberty(run, sets, kit, cell_list, gate.kept, build / "lib" / f"ibdel_{run.flavour}__{run.corner}.lib", command)
        print(f"liberty: {path} ({path.stat().st_size // 1024} kB, {len(gate.kept)} cells)")
        sample = arguments.kit_sample if run.kit else arguments.sample
        if sample:
            chosen = [kitcells.full_name(kind) if run.kit else f"ibdel_{run.flavour}__{kind}" for kind in sample]
            missing = [name for name in chosen if name not in [cell.name for cell in run.cells]]
            if missing:
                raise CellError(f"sample cells {', '.join(missing)} are not built")
            kept = [name for name in gate.kept if name in chosen]
            path = write_liberty(run, sets, kit, cell_list, kept, build / "lib" / "sample" / f"ibdel_{run.flavour}__{run.corner}.lib",
                                 command, f"sample of the library above: {', '.join(kept)}")
            print(f"liberty sample: {path} ({path.stat().st_size // 1024} kB, {len(kept)} cells)")
        if not run.kit:
            sheet = datasheet.write(run, build / "datasheet", command)
            print(f"datasheet: {sheet}")

    if until == "liberty":
        for flavour in dict.fromkeys(run.flavour for run in runs):
            mine = [run for run in runs if run.flavour == flavour]
            figure = plots.residual_histogram(build / "figures" / f"residuals__{flavour}.png", flavour,
                                              {run.corner: residuals(run) for run in mine},
                                              [run.name for run in mine], command)
            print(f"figure: {figure}")
    return 1 if failed else 0


def command_pending(arguments):
    rows = checks.read_pending(arguments.path)
    for row in rows:
        print(f"{row.key:56} {row.reason}")
    print(f"{len(rows)} rows in {arguments.path}")
    wrong = checks.accuracy_rows(rows)
    for row, why in wrong:
        print(f"FAIL line {row.line}: {row.key}: {why}")
    return 1 if wrong else 0


def command_config(arguments):
    kit, cell_list = Kit(), CellList()
    if arguments.kit:
        if arguments.flavour or arguments.cells:
            raise CellError("a configuration of kit cells names no flavour and no own cells")
        runs = [(KIT, corner) for corner in arguments.corner if corner in cell_list.corners(KIT_SHAPES)]
        if len(runs) != len(arguments.corner):
            raise CellError(f"the kit cells are built at the {KIT_SHAPES} flavour's corners only: {', '.join(cell_list.corners(KIT_SHAPES))}")
        cells = [kitcells.full_name(kind) for kind in arguments.kit]
        chosen = f"--kit {' '.join(arguments.kit)} --corner {' '.join(arguments.corner)}"
    else:
        if not arguments.flavour or not arguments.cells:
            raise CellError("a configuration names --flavour and --cells, or --kit")
        runs = pairs(cell_list, arguments.flavour, arguments.corner)
        cells = [f"ibdel_{flavour}__{kind}" for flavour in arguments.flavour for kind in arguments.cells]
        chosen = f"--flavour {' '.join(arguments.flavour)} --corner {' '.join(arguments.corner)} --cells {' '.join(arguments.cells)}"
    lines = [f"# generated by: ibdel config {arguments.name} {chosen}"
             + (" --rebuilt" if arguments.rebuilt else "") + f" --remake '{arguments.remake}'",
             'include = "signoff/common.toml"', ""]
    for corner in arguments.corner:
        facts = kit.corner(corner)
        libraries = [f"build/lib/ibdel_{flavour}__{corner}.lib" for flavour, other in runs if other == corner]
        lines += ["[[corner]]", f'name = "{corner}"', f'process = "{facts["process"]}"',
                  f"vdd = {facts['voltage']:g}", f"temp = {facts['temperature']:g}",
                  "lib = [" + ", ".join(f'"{path}"' for path in libraries) + "]", ""]
    lines += ["[library]", "cells = [" + ", ".join(f'"{cell}"' for cell in cells) + "]"]
    # signoff simulates a kit cell's own netlist from the kit when no netlist is named
    lines += [""] if arguments.kit else ['netlist = "build/netlists/{cell}.sp"', ""]
    # the exchange fault needs both flavours in one configuration, and its build remakes this configuration's libraries
    if {"lvt", "hvt"} <= set(arguments.flavour or []):
        lines += ["[[fault]]", 'name = "lvt_hvt_exchange"', 'patch = "tests/faults/lvt_hvt_exchange.patch"',
                  f'build = "{arguments.remake}"', f'fails = "{EXCHANGE_FAILS}"', ""]
    if arguments.rebuilt:
        for flavour, corner in runs:
            lines += ["[[rebuilt]]", f'committed = "samples/ibdel_{flavour}__{corner}.lib"',
                      f'built = "build/lib/sample/ibdel_{flavour}__{corner}.lib"', ""]
    path = ROOT / "signoff" / f"{arguments.name}.toml"
    path.write_text("\n".join(lines))
    print(f"config: {path}")
    return 0


def library_run(path):
    """The run named in a written library's header comment."""
    if not path.is_file():
        raise CellError(f"{path}: no such library")
    found = re.search(r"^\s*run (\w+):", path.read_text(errors="replace")[:4000], re.M)
    if not found:
        raise CellError(f"{path}: the header names no run")
    return found[1]


def command_kit_report(arguments):
    build = Path(arguments.build).resolve()
    config = ROOT / "signoff" / f"{arguments.name}.toml"
    if not config.is_file():
        raise CellError(f"{config}: no such configuration")
    corners = [entry.get("name") for entry in tomllib.loads(config.read_text()).get("corner", [])]
    if not corners:
        raise CellError(f"{config}: no corners")
    command = f"ibdel kit-report {arguments.name}"
    folder = build / "signoff" / arguments.name
    verdict = folder / "report.json"
    if not verdict.is_file():
        raise CellError(f"{verdict}: no such file; run signoff on {config.name} first")
    figures = json.loads(verdict.read_text()).get("figures", {})
    for corner in corners:
        table = folder / "models" / f"reference.{corner}.csv"
        run = library_run(build / "lib" / f"ibdel_{KIT}__{corner}.lib")
        summary = kitreport.report_corner(table, corner, run, command, build / "reports" / f"kit__{corner}.txt",
                                          build / "figures" / f"kit_errors__{corner}.png")
        print((build / "reports" / f"kit__{corner}.txt").read_text(), end="")
        print(f"figure: {build / 'figures' / f'kit_errors__{corner}.png'}")

        # the table read back must give signoff's own median, else a row was misread
        figure = f"kit_median_error_{corner}_plain_pct"
        if figure not in figures:
            raise CellError(f"{verdict}: no figure {figure}")
        if not abs(summary.median - figures[figure]) <= KIT_MEDIAN_AGREEMENT:
            raise CellError(f"{table}: median |error| {summary.median:.4f} % read back against signoff's {figures[figure]:.4f} %")
    return 0


def command_map(arguments):
    build = Path(arguments.build).resolve()
    path = build / "reports" / "mapping.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    try:
        _, text = mapping.map_all(arguments.lib, arguments.design, arguments.top, build)
    except mapping.MappingError as error:
        if error.report is None:
            raise
        path.write_text(error.report)
        print(error.report, end="")
        print(f"mapping: FAIL, {error}, report {path}")
        return 1
    path.write_text(text)
    print(text, end="")
    print(f"mapping: pass, report {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ibdel")
    verbs = parser.add_subparsers(dest="verb", required=True)
    for verb in (*STAGES, "build"):
        sub = verbs.add_parser(verb)
        sub.add_argument("--flavour", nargs="+", required=True)
        sub.add_argument("--corner", nargs="+", required=True)
        sub.add_argument("--cells", nargs="+", required=True, metavar="KIND_DRIVE")
        sub.add_argument("--build", default=str(ROOT / "build"))
        sub.add_argument("--sample", nargs="+", default=[], metavar="KIND_DRIVE",
                         help="also write a library of these cells under lib/sample, for a committed sample")
        sub.add_argument("--kit", nargs="+", default=[], metavar="KIND_DRIVE",
                         help="hd cells from the kit's netlists, characterised beside the hvt flavour")
        sub.add_argument("--kit-sample", nargs="+", default=[], metavar="KIND_DRIVE",
                         help="also write a library of these kit cells under lib/sample")
    sub = verbs.add_parser("pending")
    sub.add_argument("--path", default=str(ROOT / "signoff" / "pending"))
    sub = verbs.add_parser("config")
    sub.add_argument("name")
    sub.add_argument("--flavour", nargs="+", default=[])
    sub.add_argument("--corner", nargs="+", required=True)
    sub.add_argument("--cells", nargs="+", default=[], metavar="KIND_DRIVE")
    sub.add_argument("--kit", nargs="+", default=[], metavar="KIND_DRIVE", help="hd cells from the kit's netlists")
    sub.add_argument("--rebuilt", action="store_true", help="name the committed samples of these libraries")
    sub.add_argument("--remake", required=True, help="the command that builds these libraries, for a fault's build")
    sub = verbs.add_parser("kit-report", help="error histograms and reports from signoff's reference tables of the kit cells")
    sub.add_argument("name", help="the signoff configuration of the kit cells")
    sub.add_argument("--build", default=str(ROOT / "build"))
    sub = verbs.add_parser("map")
    sub.add_argument("--lib", nargs="+", required=True, metavar="FILE")
    sub.add_argument("--design", default=str(ROOT / "tests" / "cases" / "adder4.v"))
    sub.add_argument("--top", default="adder4")
    sub.add_argument("--build", default=str(ROOT / "build"))
    arguments = parser.parse_args(argv)

    try:
        if arguments.verb == "pending":
            return command_pending(arguments)
        if arguments.verb == "config":
            return command_config(arguments)
        if arguments.verb == "map":
            return command_map(arguments)
        if arguments.verb == "kit-report":
            return command_kit_report(arguments)
        return command_build(arguments, "liberty" if arguments.verb == "build" else arguments.verb)
    except (KitError, CellError, spice.SpiceError, effort.FitError, checks.CheckError, liberty.DensifyError,
            datasheet.DatasheetError, plots.PlotError, mapping.MappingError, kitreport.ReportError) as error:
        print(f"ibdel {arguments.verb}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
