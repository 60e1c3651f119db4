import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from importlib.metadata import version
from pathlib import Path

from . import dcalc, flavour, playback, replay, specify, spice, sta
from .cells import ROOT, CellList
from .checks import read_pending
from .kit import Kit
from .libreader import LibertyError, output_pin, plain, read_library, timing_groups, when_holds

TARGET_NS = 0.2
FEWEST_STAGES = 2
MOST_STAGES = 40
SECTION_UM = 20.0
JOIN = ("met1", 10.0)
LONG_WIRE = ("met2", 200.0)
# an inv_1 driving a lone tgate_1 into 50 fF (second review, S1)
HEAVY_LOAD_PF = 0.05
# the kit grid's third slew drives every path
SLEW_INDEX = 2
LIMIT_PCT = 10.0
STEPS = 10000
PATH_ROW = "ibdel:path:"
INPUT, OUTPUT = "in", "out"
WRAPPED, MODELS = "wrapped.sp", "models.sp"
RESTORING = ("inv", "buf", "nand2", "nor2", "nand4", "nor3", "xor2")


class PathError(Exception):
    pass


@dataclass(frozen=True)
class Step:
    kind: str
    pin: str
    ties: tuple = ()


# each kind repeats its steps, at least twice, until the path reaches the target; the tgate load is one inverter and
# one tgate
RECIPES = {
    "adder": (Step("xor2", "A", (("B", 0),)), Step("nand2", "A", (("B", 1),)), Step("nor2", "A", (("B", 0),))),
    "wire": (Step("buf", "A"),),
    "pass_gate": (Step("tgline2", "A"),),
    "nand4": (Step("nand4", "A", (("B", 1), ("C", 1), ("D", 1))),),
    "nor3": (Step("nor3", "A", (("B", 0), ("C", 0))),),
    "tgate_load": (Step("inv", "A"), Step("tgate", "A", (("EN", 1),))),
}
FIXED = {"tgate_load"}


@dataclass
class Wire:
    net: str
    layer: str
    length: float
    resistance: float
    capacitance: float

    @property
    def sections(self):
        return max(1, math.ceil(self.length / SECTION_UM - 1e-9))


@dataclass
class DelayPath:
    name: str
    flavour: str
    corner: str
    cells: list
    steps: list
    wires: list
    load: float
    slew: float
    outputs: list
    edges: dict = field(default_factory=dict)

    @property
    def top(self):
        # wire is a verilog keyword
        return f"{self.name}_path"

    @property
    def key(self):
        return f"{self.flavour}__{self.corner}"


# library tables

class Tables:
    def __init__(self, path):
        self.library = read_library(path)
        self.name = Path(path).stem
        found = re.fullmatch(r"ibdel_(\w+?)__(\w+)", self.name)
        if not found or found[1] == "kit":
            raise PathError(f"{path}: not a library of a flavour, ibdel_FLAVOUR__CORNER")
        self.flavour, self.corner = found[1], found[2]

    def written(self, kind):
        """The smallest written drive of a kind, or None."""
        drives = [int(name.rsplit("_", 1)[1]) for name in self.library.cells
                  if name.startswith(f"ibdel_{self.flavour}__{kind}_") and name.rsplit("_", 1)[1].isdigit()]
        return f"ibdel_{self.flavour}__{kind}_{min(drives)}" if drives else None

    def capacitance(self, cell, pin):
        for group in self.library.cells[cell].get_groups("pin"):
            if plain(group.args[0]) == pin:
                return float(plain(group["capacitance"]))
        raise PathError(f"{self.library.path}: cell {cell} has no pin {pin}")

    def arc(self, cell, step):
        """The tables and sense of the step's arc, the group whose when holds under the ties."""
        output = output_pin(self.library, cell)
        ties = dict(step.ties)
        found = []
        for (related, kind, when), tables in timing_groups(self.library, cell, output).items():
            if related != step.pin or kind != "combinational":
                continue
            if when is not None and not when_holds(when, ties):
                continue
            found.append((when, tables))
        if len(found) != 1:
            raise PathError(f"{self.library.path}: cell {cell} has {len(found)} arcs from {step.pin} under {ties}")
        sense = None
        for group in self.library.cells[cell].get_groups("pin"):
            if plain(group.args[0]) == output:
                for timing in group.get_groups("timing"):
                    when = plain(timing["when"]) if "when" in timing else None
                    if plain(timing["related_pin"]) == step.pin and when == found[0][0] \
                            and plain(timing.get("timing_type", "combinational")) == "combinational":
                        sense = plain(timing["timing_sense"])
        if sense not in ("positive_unate", "negative_unate"):
            raise PathError(f"{self.library.path}: cell {cell} arc from {step.pin} has sense {sense}")
        return found[0][1], sense, output, found[0][0]


# sizing

@dataclass
class StageTiming:
    instance: str
    cell: str
    pin: str
    output: str
    edge: str
    slew: float
    load: float
    delay: float
    output_slew: float


@dataclass
class Trace:
    """One input edge walked along a path: each stage's timing and each net's Elmore delay (ns), in order."""

    stages: list
    nets: list

    @property
    def total(self):
        return sum(stage.delay for stage in self.stages) + sum(delay for _, delay in self.nets)

    @property
    def edge(self):
        return self.stages[-1].edge


def trace(tables, cells, steps, wires, load, slew, lookup=None, capacitance=None):
    """Each input edge walked stage by stage: a stage's delay and output slew at the slew that the stage before passes
    on and at its load, the next pin's capacitance and the wire's whole capacitance, and each wire's Elmore delay.
    lookup(cell, pin, when, edge, slew, load) gives (delay, slew), from the written tables where it is None, and
    capacitance(cell, pin) the pin capacitance, the written one where it is None."""
    capacitance = capacitance or tables.capacitance
    result = {}
    for edge in ("rise", "fall"):
        stages, nets, current, level = [], [], slew, edge
        nets.append((wires[0].net, wire_delay(wires[0], capacitance(cells[0], steps[0].pin))))
        for number, (cell, step) in enumerate(zip(cells, steps)):
            arc, sense, output, when = tables.arc(cell, step)
            level = level if sense == "positive_unate" else ("fall" if level == "rise" else "rise")
            after = wires[number + 1]
            pin = load if number == len(cells) - 1 else capacitance(cells[number + 1], steps[number + 1].pin)
            here = after.capacitance + pin
            if lookup is None:
                delay, output_slew = arc["cell_" + level].between(current, here), arc[level + "_transition"].between(current, here)
            else:
                delay, output_slew = lookup(cell, step.pin, when, level, current, here)
            stages.append(StageTiming(f"u{number + 1}", cell, step.pin, output, level, current, here, float(delay), float(output_slew)))
            nets.append((after.net, wire_delay(after, pin)))
            current = float(output_slew)
        result[edge] = Trace(stages, nets)
    return result


def walk(tables, cells, steps, wires, load, slew):
    """Delay (ns) and output edge of each input edge from the written tables, with the wires' Elmore delays."""
    return {edge: (found.total, found.edge) for edge, found in trace(tables, cells, steps, wires, load, slew).items()}


def walk_flavour(tables, fit, path, form):
    """The path sum of equation 7.7 with the flavour level: each stage's prediction into the next pin's predicted
    capacitance and the wire, and each wire's Elmore delay."""
    predicted = (fit.get(flavour.FIT_KEYS[form]) or {}).get("capacitance_pf", {})

    def capacitance(cell, pin):
        if f"{cell}/{pin}" not in predicted:
            raise PathError(f"{path.top} of {path.key}: the {form} flavour level predicts no capacitance of {cell}/{pin}")
        return predicted[f"{cell}/{pin}"][0]

    def lookup(cell, pin, when, edge, slew, load):
        return flavour.from_fit(fit, f"{cell}/{pin}" + (f"[{when}]" if when else ""), edge, form)(slew, load)

    found = trace(tables, path.cells, path.steps, path.wires, path.load, path.slew, lookup, capacitance)
    return {edge: value.total for edge, value in found.items()}


def elmore(resistances, caps, drive=0.0):
    """Elmore delay (ohm times pF, ps) at the far end of a ladder: each resistance times the capacitance beyond it."""
    if len(caps) != len(resistances) + 1:
        raise PathError(f"a ladder of {len(resistances)} resistances needs {len(resistances) + 1} node capacitances")
    delay = drive * sum(caps)
    for index, resistance in enumerate(resistances):
        delay += resistance * sum(caps[index + 1:])
    return delay


def pi_sections(wire, load=0.0):
    """Resistance of each section (ohm) and capacitance at each node (pF), the load at the far end."""
    count = wire.sections
    caps = [0.0] * (count + 1)
    for index in range(count):
        caps[index] += wire.capacitance / count / 2
        caps[index + 1] += wire.capacitance / count / 2
    caps[-1] += load
    return [wire.resistance / count] * count, caps


def wire_delay(wire, load):
    """The wire's own Elmore delay into its load (ns), from an ideal driver."""
    resistances, caps = pi_sections(wire, load)
    return elmore(resistances, caps) * 1e-3


def wires_of(kind, count, kit, corner):
    joins = []
    for number in range(count + 1):
        net = INPUT if number == 0 else OUTPUT if number == count else f"n{number}"
        layer, length = LONG_WIRE if kind == "wire" and 0 < number < count else JOIN
        resistance, capacitance = kit.wire(layer, corner, length)
        joins.append(Wire(net, layer, length, resistance, capacitance))
    return joins


def output_load(kind, tables):
    if kind == "tgate_load":
        return HEAVY_LOAD_PF
    inverter = tables.written("inv")
    if inverter:
        return tables.capacitance(inverter, "A")
    found = [tables.capacitance(cell, "A") for cell in (tables.written(other) for other in RESTORING) if cell]
    if not found:
        raise PathError(f"{tables.library.path}: no restoring cell is written, so no path has an output load")
    return min(found)


def stage_count(kind, sizing, kit):
    """Stages that bring the mean of both edges nearest the target, the first of equals."""
    recipe = RECIPES[kind]
    if kind in FIXED:
        return len(recipe)
    cells = [sizing.written(step.kind) for step in recipe]
    load = output_load(kind, sizing)
    slew = kit.grid("inv", 1)[0][SLEW_INDEX]
    best = None
    for count in range(FEWEST_STAGES, MOST_STAGES + 1):
        steps = [recipe[number % len(recipe)] for number in range(count)]
        chosen = [cells[number % len(recipe)] for number in range(count)]
        timing = walk(sizing, chosen, steps, wires_of(kind, count, kit, sizing.corner), load, slew)
        delay = (timing["rise"][0] + timing["fall"][0]) / 2
        if best is None or abs(delay - TARGET_NS) < best[1]:
            best = (count, abs(delay - TARGET_NS))
        if delay > TARGET_NS:
            return best[0]
    raise PathError(f"{kind}: {MOST_STAGES} stages of {cells} stay under {TARGET_NS} ns")


def plan(tables, sizing, kit):
    """Every path of a library that can be built, and the kinds it lacks for the others."""
    paths, missing = [], {}
    for kind, recipe in RECIPES.items():
        cells = [tables.written(step.kind) for step in recipe]
        if not all(cells):
            missing[kind] = sorted({step.kind for step, cell in zip(recipe, cells) if not cell})
            continue
        usable = sizing if sizing is not None and all(sizing.written(step.kind) for step in recipe) else tables
        count = stage_count(kind, usable, kit)
        steps = [recipe[number % len(recipe)] for number in range(count)]
        chosen = [cells[number % len(recipe)] for number in range(count)]
        paths.append(assemble(kind, tables, chosen, steps, kit, output_load(kind, tables)))
    return paths, missing


def assemble(name, tables, cells, steps, kit, load):
    wires = wires_of(name, len(cells), kit, tables.corner)
    path = DelayPath(name, tables.flavour, tables.corner, list(cells), list(steps), wires, load,
                     kit.grid("inv", 1)[0][SLEW_INDEX], [output_pin(tables.library, cell) for cell in cells])
    path.edges = walk(tables, path.cells, path.steps, wires, load, path.slew)
    return path


# views

def nodes(wire, driver, load):
    """Driver end, inner nodes and load end of a wire's pi sections."""
    inner = [f"{wire.net}:{number}" for number in range(1, wire.sections)]
    return [driver, *inner, load]


def ends(path):
    """Driver and load node of each net, in SPEF names."""
    found = []
    for number, wire in enumerate(path.wires):
        driver = INPUT if number == 0 else f"u{number}:{path.outputs[number - 1]}"
        load = OUTPUT if number == len(path.cells) else f"u{number + 1}:{path.steps[number].pin}"
        found.append((driver, load))
    return found


def write_verilog(path):
    lines = [f"// {path.top} of ibdel_{path.key}, written by {specify.GENERATOR}", f"module {path.top} ({INPUT}, {OUTPUT});", f"  input {INPUT};", f"  output {OUTPUT};"]
    inner = [wire.net for wire in path.wires[1:-1]]
    if inner:
        lines.append(f"  wire {', '.join(inner)};")
    for number, (cell, step) in enumerate(zip(path.cells, path.steps)):
        pins = [f".{step.pin}({path.wires[number].net})"]
        pins += [f".{pin}(1'b{level})" for pin, level in step.ties]
        pins.append(f".{path.outputs[number]}({path.wires[number + 1].net})")
        lines.append(f"  {cell} u{number + 1} ({', '.join(pins)});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def sections(path):
    """Per net: its nodes, the resistance between neighbours (ohm) and the capacitance at each node (pF)."""
    found = []
    for number, (wire, (driver, load)) in enumerate(zip(path.wires, ends(path))):
        resistances, caps = pi_sections(wire, path.load if number == len(path.wires) - 1 else 0.0)
        found.append((wire, nodes(wire, driver, load), resistances, caps))
    return found


def write_spef(path):
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{path.top}"', '*DATE "0"', '*VENDOR "ibdel"', f'*PROGRAM "{specify.GENERATOR}"',
             f'*VERSION "{version("ibdel")}"', '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
             "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "", "*PORTS", f"{INPUT} I", f"{OUTPUT} O", ""]
    for number, (wire, names, resistances, caps) in enumerate(sections(path)):
        lines.append(f"*D_NET {wire.net} {sum(caps):.6g}")
        lines.append("*CONN")
        lines.append(f"*P {INPUT} I" if number == 0 else f"*I {names[0]} O *D {path.cells[number - 1]}")
        lines.append(f"*P {OUTPUT} O" if number == len(path.cells) else f"*I {names[-1]} I *D {path.cells[number]}")
        lines.append("*CAP")
        lines += [f"{index} {name} {cap:.6g}" for index, (name, cap) in enumerate(zip(names, caps), 1)]
        lines.append("*RES")
        lines += [f"{index} {names[index - 1]} {names[index]} {value:.6g}" for index, value in enumerate(resistances, 1)]
        lines += ["*END", ""]
    return "\n".join(lines)


def spice_node(name):
    return name.replace(":", "_")


def write_spice(path, cell_list, kit):
    lines = [f"* {path.top}: ibdel_{path.key}, written by {specify.GENERATOR}"]
    for cell in dict.fromkeys(path.cells):
        lines.append(cell_list.netlist(cell_list.cell(cell, kit)).rstrip())
    lines += ["", f".subckt {path.top} {INPUT} {OUTPUT} VGND VNB VPB VPWR"]
    joins = ends(path)
    for number, (cell, step) in enumerate(zip(path.cells, path.steps)):
        ports = {step.pin: spice_node(joins[number][1]), path.outputs[number]: spice_node(joins[number + 1][0])}
        ports.update({pin: "VPWR" if level else "VGND" for pin, level in step.ties})
        ports.update({rail: rail for rail in ("VGND", "VNB", "VPB", "VPWR")})
        order = cell_list.cell(cell, kit).ports
        if set(order) != set(ports):
            raise PathError(f"{path.top}: {cell} has ports {order}, the path connects {sorted(ports)}")
        lines.append(f"xu{number + 1} {' '.join(ports[port] for port in order)} {cell}")
    for wire, names, resistances, caps in sections(path):
        for index, value in enumerate(resistances, 1):
            lines.append(f"r{spice_node(wire.net)}_{index} {spice_node(names[index - 1])} {spice_node(names[index])} {value:.6g}")
        for index, (name, cap) in enumerate(zip(names, caps), 1):
            lines.append(f"c{spice_node(wire.net)}_{index} {spice_node(name)} 0 {cap * 1e-12:.6e}")
    lines += [f".ends {path.top}", ""]
    return "\n".join(lines)


def write_views(path, folder, cell_list, kit):
    """PATH.v, PATH.spef and PATH.sp in the folder; the netlist's text is returned for the transient."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{path.top}.v").write_text(write_verilog(path))
    (folder / f"{path.top}.spef").write_text(write_spef(path))
    netlist = write_spice(path, cell_list, kit)
    (folder / f"{path.top}.sp").write_text(netlist)
    return netlist


def arrive(path, liberty, folder, cell_list, kit, sdf=None):
    """OpenSTA's arrival of both input edges, its report_dcalc of every stage, the decks of write_path_spice and, where
    an SDF is given, the arrivals with it annotated, in a run folder of the path's own."""
    files = {WRAPPED: wrapped_cells(path, cell_list, kit), MODELS: replay.model_text(kit, path.corner)}
    return sta.run_path(folder / "sta" / path.top, Path(liberty).resolve(), folder / f"{path.top}.v",
                        folder / f"{path.top}.spef", path.top, INPUT, OUTPUT, path.slew, ties(path), stages(path), files,
                        (WRAPPED, MODELS), sdf)


def wrapped_cells(path, cell_list, kit):
    pair = cell_list.flavour(path.flavour)
    models = {replay.PREFIX + pair[side]["device"] for side in ("nfet", "pfet")}
    return replay.wrap("".join(cell_list.netlist(cell_list.cell(cell, kit)) for cell in dict.fromkeys(path.cells)), models)


def replay_batches(path, folder, kit):
    """The written deck of each input edge with its missing wrappers appended, as a batch, and the names appended."""
    run = folder / "sta" / path.top
    levels = spice._edge_levels(kit.header(), kit.corner(path.corner)["voltage"])
    wrapped, models = (run / WRAPPED).read_text(), (run / MODELS).read_text()
    return [replay.edge_batch(f"{path.top} of {path.key}", run, edge, path.edges[edge][1], wrapped, models, levels)
            for edge in ("rise", "fall")]


def ties(path):
    return {f"u{number + 1}/{pin}": level for number, step in enumerate(path.steps) for pin, level in step.ties}


# reference transient

def batch(path, netlist, kit):
    header = kit.header()
    facts = kit.corner(path.corner)
    vdd = facts["voltage"]
    levels = spice._edge_levels(header, vdd)
    estimate = max(delay for delay, _ in path.edges.values())
    blocks = []
    for index, edge in enumerate(("rise", "fall")):
        ramp = path.slew * levels[f"ramp_{edge}"]
        first = 0.05
        stop = first + ramp + 4 * estimate + 0.5
        step = stop / STEPS
        out_edge = path.edges[edge][1]
        middle, start, end = levels[out_edge]
        blocks.append(spice.fill("path_point.sp", index=index, alter=spice._ramp_alter("in", edge, first, ramp, stop, vdd),
                                 step=spice._seconds(step), stop=spice._seconds(stop), input=INPUT, output=OUTPUT,
                                 in_edge=edge, in_level=f"{levels['in_' + edge]:.6g}", out_edge=out_edge,
                                 out_mid=f"{middle:.6g}", out_from=f"{start:.6g}", out_to=f"{end:.6g}"))
    deck = spice.fill("path.sp", path=path.top, corner=path.corner, models="\n".join(kit.model_cards(facts["process"])),
                      netlist=f"{path.top}.sp", temperature=f"{facts['temperature']:g}", options=spice.OPTIONS,
                      vdd=f"{vdd:g}", input=INPUT, output=OUTPUT, points="\n".join(blocks))
    points = [{"kind": "path", "role": edge} for edge in ("rise", "fall")]
    return spice.Batch(f"{path.top}/{path.key}", deck, {f"{path.top}.sp": netlist}, points, [2, 2])


# gate

def error_pct(arrival, transient):
    if not (math.isfinite(arrival) and math.isfinite(transient)) or transient <= 0:
        raise PathError(f"arrival {arrival} against transient {transient} cannot be compared")
    return 100 * (arrival - transient) / transient


def judge(rows, limit=LIMIT_PCT):
    """The failing rows and the worst, the first of equals; rows are (label, arrival, transient)."""
    if not rows:
        raise PathError("no timed path to judge")
    worst, failing = None, []
    for label, arrival, transient in rows:
        error = error_pct(arrival, transient)
        if worst is None or abs(error) > abs(worst[1]):
            worst = (label, error)
        if abs(error) > limit:
            failing.append((label, error))
    return failing, worst


def check_edges(path, arrivals):
    """OpenSTA's output edge of each input edge must be the one that the tables' senses give."""
    for edge in ("rise", "fall"):
        if arrivals[edge]["edge"] != path.edges[edge][1]:
            raise PathError(f"{path.top} of {path.key}: OpenSTA's output edge {arrivals[edge]['edge']} for the {edge} "
                            f"of the input, the tables give {path.edges[edge][1]}")


def pending_rows(path):
    return {row.key: row.reason for row in read_pending(path) if row.key.startswith(PATH_ROW)}


def row_key(kind, key):
    return f"{PATH_ROW}{kind}:{key}"


def unlisted(missing, key, listed):
    """The rows of paths not built that signoff/pending lacks, in the order of the kinds."""
    return [row_key(kind, key) for kind in missing if row_key(kind, key) not in listed]


# the step

def time_paths(libraries, build, pending, log=print, kit=None, cell_list=None):
    kit = kit or Kit()
    cell_list = cell_list or CellList()
    build = Path(build)
    listed = pending_rows(pending)
    loaded = {Path(path).stem: Tables(path) for path in libraries}
    absent, built = [], []
    for name, tables in sorted(loaded.items()):
        typical = cell_list.corners(tables.flavour)[0]
        sizing = loaded.get(f"ibdel_{tables.flavour}__{typical}")
        if sizing is None:
            typical_path = Path(libraries[0]).parent / f"ibdel_{tables.flavour}__{typical}.lib"
            sizing = Tables(typical_path) if typical_path.is_file() else None
        paths, missing = plan(tables, sizing, kit)
        for kind, kinds in missing.items():
            log(f"paths: {kind} of {name} is not built, no {' or '.join(kinds)} is written")
        absent += unlisted(missing, f"{tables.flavour}__{tables.corner}", listed)
        built += [(tables, path) for path in paths]

    # views and transients
    fits = {}
    for key in sorted({path.key for _, path in built}):
        fit_path = build / "fit" / f"{key}.json"
        fits[key] = (dcalc.fit_models(fit_path), read_fit(fit_path))
    batches, traces = [], []
    for tables, path in built:
        netlist = write_views(path, build / "paths" / path.key, cell_list, kit)
        traces.append(model_trace(tables, path, fits[path.key][0]))
        write_timing_views(path, tables, traces[-1], build / "paths" / path.key)
        batches.append(batch(path, netlist, kit))
    results, hits = spice.run(batches, build, log=log)
    log(f"paths: {len(batches)} transients of paths, {hits} from the cache")

    # arrivals, report_dcalc, the written decks and the arrivals with the sdf
    with ThreadPoolExecutor(max_workers=spice.jobs()) as pool:
        timings = list(pool.map(lambda item: arrive(item[1], item[0].library.path, build / "paths" / item[1].key, cell_list, kit,
                                                    build / "paths" / item[1].key / f"{item[1].top}.sdf"), built))
        played = list(pool.map(lambda pair: play(pair[0][1], pair[1], build / "paths" / pair[0][1].key), zip(built, traces)))

    # replays
    replays = []
    for tables, path in built:
        replays += replay_batches(path, build / "paths" / path.key, kit)
    replayed, hits = spice.run([item for item, _ in replays], build, log=log)
    for number, (tables, path) in enumerate(built):
        appended = sorted({name for _, names in replays[2 * number:2 * number + 2] for name in names})
        if appended:
            log(f"paths: {path.top} of {path.key}: wrappers appended to the written decks: {', '.join(appended)}")
    log(f"paths: {len(replays)} replays of written decks, {hits} from the cache")

    # gates and reports
    failed, by_library = [], {}
    for index, ((tables, path), values, (arrival, sections), item) in enumerate(zip(built, results, timings, batches)):
        check_edges(path, arrival)
        annotated = sta.section_arrivals(path.top, sections.get(("sdf",), []), "arrival with the SDF")
        check_edges(path, annotated)
        check_edges(path, played[index])
        worst = dcalc_worst(path, tables, sections, fits[path.key][0])
        sums = {form: walk_flavour(tables, fits[path.key][1], path, form) for form in flavour.FORMS}
        rows = []
        for number, edge in enumerate(("rise", "fall")):
            rows.append(Edge(edge, arrival[edge]["arrival"], values[number][0] * 1e9, replayed[2 * index + number][0][0] * 1e9,
                             path.edges[edge][0], {form: sums[form][edge] for form in flavour.FORMS},
                             played[index][edge]["arrival"], annotated[edge]["arrival"]))
        gates = (("OpenSTA's arrival", "transient", [(row.edge, row.arrival, row.transient) for row in rows]),
                 ("OpenSTA's arrival", "replay", [(row.edge, row.arrival, row.replay) for row in rows]),
                 ("Icarus's arrival of the specify block", "transient", [(row.edge, row.specify, row.transient) for row in rows]),
                 ("OpenSTA's arrival with the SDF", "transient", [(row.edge, row.sdf, row.transient) for row in rows]))
        for figure, reference, gate_rows in gates:
            failing, _ = judge(gate_rows)
            failed += [f"{figure} of {path.top} of {path.key}, {edge} input, against the {reference}: {error:+.2f}%"
                       for edge, error in failing]
        by_library.setdefault(tables.name, []).append((path, rows, worst, spice.batch_key(item)[:12]))
    for name, tables in sorted(loaded.items()):
        report = build / "reports" / f"paths__{tables.flavour}__{tables.corner}.txt"
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(write_report(tables, by_library.get(name, []), listed))
        log(f"paths: report {report}")

    for key in absent:
        log(f"FAIL paths: {key} is not built and has no row in {pending}")
    for line in failed:
        log(f"FAIL paths: outside {LIMIT_PCT:g}%: {line}")
    log(f"paths: {len(built)} built, timed, replayed and played back, {len(failed)} edges outside the gates, "
        f"{len(absent)} unlisted")
    return not failed and not absent


def model_trace(tables, path, fits):
    """Both input edges walked with the arc-level model of the fit file."""
    def lookup(cell, pin, when, edge, slew, load):
        model = dcalc.arc_model(fits, cell, pin, when)
        return model(f"cell_{edge}", slew, load), model(f"{edge}_transition", slew, load)

    return trace(tables, path.cells, path.steps, path.wires, path.load, path.slew, lookup)


def sdf_ends(path):
    return {wire.net: (driver.replace(":", "/"), load.replace(":", "/")) for wire, (driver, load) in zip(path.wires, ends(path))}


def write_timing_views(path, tables, traces, folder):
    """KIND_path_specify.v and KIND_path.sdf from the arc-level model; the SDF read back must sum to the specify block."""
    (folder / f"{path.top}_specify.v").write_text(specify.write_specify(path.top, path.key, tables.library.run, traces))
    sdf = folder / f"{path.top}.sdf"
    sdf.write_text(specify.write_sdf(path.top, tables.library.run, version("ibdel"), traces, sdf_ends(path)))
    wires, cells = specify.read_sdf(sdf)
    summed, wanted = specify.sdf_sums(wires, cells, traces, sdf_ends(path)), specify.by_output(traces)
    for edge in ("rise", "fall"):
        if abs(summed[edge] - wanted[edge]) > specify.ROUNDING_NS * (len(path.cells) + len(path.wires)):
            raise PathError(f"{path.top} of {path.key}: the SDF sums to {summed[edge]:.6f} ns on the output's {edge}, the "
                            f"specify block holds {wanted[edge]:.6f} ns")


def play(path, traces, folder):
    """Icarus's arrival of both input edges through the specify block."""
    return playback.play(folder / "icarus" / path.top, folder / f"{path.top}_specify.v", f"{path.top}_specify",
                         playback.settle_for(specify.by_output(traces).values()))


@dataclass
class Edge:
    edge: str
    arrival: float
    transient: float
    replay: float
    tables: float
    flavour: dict
    specify: float
    sdf: float


def read_fit(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise PathError(f"{path}: the fit file cannot be read ({error})") from None


def stages(path):
    return [(f"u{number + 1}", step.pin, output) for number, (step, output) in enumerate(zip(path.steps, path.outputs))]


def dcalc_worst(path, tables, sections, fits):
    """Every stage's report_dcalc edges in use against the arc-level model; the worst row of the path."""
    disabled = dcalc.parse_disabled(path.top, sections.get(("disabled",), []))
    worst = None
    for stage, cell, step in zip(stages(path), path.cells, path.steps):
        lines = sections.get(("dcalc", *stage))
        if lines is None:
            raise PathError(f"{path.top} of {path.key}: OpenSTA printed no report_dcalc of {'/'.join(stage[:2])}")
        _, sense, _, when = tables.arc(cell, step)
        edges = dcalc.edges_in_use(path.top, stage, dcalc.parse_dcalc(path.top, stage, lines), disabled, when, sense)
        _, row = dcalc.check(path.top, stage, edges, dcalc.arc_model(fits, cell, step.pin, when))
        if worst is None or row.share > worst.share:
            worst = row
    return worst

def describe_wires(path):
    counts = {}
    for wire in path.wires:
        counts[(wire.layer, wire.length)] = counts.get((wire.layer, wire.length), 0) + 1
    return ", ".join(f"{count} x {layer} {length:g} um" for (layer, length), count in counts.items())


def write_report(tables, entries, listed):
    lines = [f"timed paths of {tables.name}, library run {tables.library.run}",
             f"gated at {LIMIT_PCT:g} percent: OpenSTA's arrival with the SPEF against the transient of the path's transistor "
             f"netlist and against ngspice's run of the deck that write_path_spice wrote, Icarus's arrival through the specify "
             f"block and OpenSTA's arrival with the SDF against the transient",
             "reported: the sum of the written tables, and the path sums of equation 7.7 with the flavour level in the "
             "chapter's and the stack form, against the transient", ""]
    for path, rows, worst, run in entries:
        lines.append(f"{path.top}: {len(path.cells)} stages of {' '.join(dict.fromkeys(path.cells))}, wires {describe_wires(path)}, "
                     f"input slew {path.slew:.6g} ns, output load {path.load:.6g} pF, run {run}")
        lines.append(f"  {'input':6} {'output':6} {'transient ns':>12} {'arrival ns':>10} {'error %':>8} {'replay ns':>10} "
                     f"{'error %':>8} {'specify ns':>10} {'error %':>8} {'sdf ns':>10} {'error %':>8}")
        for row in rows:
            gated = "".join(f" {shown:10.5f} {error_pct(value, reference):+8.2f}"
                            for shown, value, reference in ((row.arrival, row.arrival, row.transient),
                                                            (row.replay, row.arrival, row.replay),
                                                            (row.specify, row.specify, row.transient),
                                                            (row.sdf, row.sdf, row.transient)))
            lines.append(f"  {row.edge:6} {path.edges[row.edge][1]:6} {row.transient:12.5f}" + gated)
        lines.append(f"  {'input':6} {'output':6} {'transient ns':>12} {'tables ns':>10} {'error %':>8} {'chapter ns':>10} "
                     f"{'error %':>8} {'stack ns':>10} {'error %':>8}")
        for row in rows:
            reported = "".join(f" {value:10.5f} {error_pct(value, row.transient):+8.2f}"
                               for value in (row.tables, row.flavour["chapter"], row.flavour["stack"]))
            lines.append(f"  {row.edge:6} {path.edges[row.edge][1]:6} {row.transient:12.5f}" + reported)
        lines.append(f"  worst report_dcalc arc: {worst.line()}")
        lines.append("")
    key = f"{tables.flavour}__{tables.corner}"
    missing = {row: reason for row, reason in listed.items() if row.endswith(":" + key)}
    for row, reason in sorted(missing.items()):
        lines.append(f"{row.removeprefix(PATH_ROW).split(':')[0]}: {reason}")
    return "\n".join(lines).rstrip() + "\n"
