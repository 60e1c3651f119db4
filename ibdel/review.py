import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import devices, kitcells, plans, spice
from . import flavour as flavour_level
from .cells import CellList, write_netlists
from .kit import Kit
from .libreader import TABLES, Library, LibertyError, read_library, timing_groups
from .pipeline import KIT, KIT_SHAPES, pairs, split

# direct-SPICE bound, in ns
DIRECT_RELATIVE = 0.05
DIRECT_ABSOLUTE = 0.002
ROLE = "review"
GRID = "grid point"
MIDPOINT = "midpoint"


class ReviewError(Exception):
    pass


def bound(measured):
    return max(DIRECT_RELATIVE * abs(measured), DIRECT_ABSOLUTE)


def outside(table, measured):
    return abs(table - measured) > bound(measured)


def review_points(slews, loads):
    """Every point of the kit grid, then the log centre of each of its cells."""
    grid = [(float(slew), float(load), GRID) for slew in slews for load in loads]
    centres = [(math.sqrt(left * right), math.sqrt(low * high), MIDPOINT)
               for left, right in zip(slews[:-1], slews[1:]) for low, high in zip(loads[:-1], loads[1:])]
    return grid + centres


@dataclass
class Value:
    arc: str
    table: str
    slew: float
    load: float
    place: str
    written: float
    measured: float

    @property
    def error(self):
        return self.written - self.measured

    @property
    def share(self):
        return abs(self.error) / bound(self.measured)

    @property
    def percent(self):
        return 100 * self.error / abs(self.measured) if self.measured else math.inf

    @property
    def outside(self):
        return outside(self.written, self.measured)

    def figures(self):
        return (f"{self.percent:+8.2f} {self.error * 1000:+8.2f} {self.share:5.2f} {self.slew:9.4g} {self.load:9.4g}  "
                f"{self.place:10}")

    def line(self):
        return (f"{self.arc:34} {self.table:16} {self.figures()} {self.written * 1000:9.2f} {self.measured * 1000:9.2f}")


def worst(values):
    """The value with the largest share of its bound; a tie goes to the first in arc, table, slew and load order."""
    ordered = sorted(values, key=lambda value: (value.arc, value.table, value.slew, value.load))
    return max(ordered, key=lambda value: value.share, default=None)


# written tables

def match_groups(library, cell, arcs):
    """Each planned arc's written tables; a group without an arc, or an arc without a group, stops the review."""
    groups = timing_groups(library, cell.name, cell.output)
    keys = {arc.name: (arc.pin, arc.timing_type, arc.when) for arc in arcs}
    missing = [f"{name} ({' '.join(key[:2])}{' when ' + key[2] if key[2] else ''})"
               for name, key in keys.items() if key not in groups]
    if missing:
        raise ReviewError(f"{library.path}: no timing group for the arcs {', '.join(missing)}")
    strays = [key for key in groups if key not in keys.values()]
    if strays:
        raise ReviewError(f"{library.path}: cell {cell.name} has timing groups that no arc plans: "
                          + ", ".join(" ".join(part for part in key if part) for key in strays))
    return {name: groups[key] for name, key in keys.items()}


# simulation

@dataclass
class Review:
    flavour: str
    corner: str
    library: Library
    cells: list
    absent: list
    unlisted: list
    arcs: dict = field(default_factory=dict)
    tables: dict = field(default_factory=dict)
    places: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)
    batches: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)

    @property
    def judged(self):
        return [value for cell in self.cells for value in self.values[cell.name]]

    @property
    def outside(self):
        return [value for value in self.judged if value.outside]


def prepare(flavour, corner, cells, names, build, kit):
    library = read_library(build / "lib" / f"ibdel_{flavour}__{corner}.lib")
    present = [cell for cell in cells if cell.name in library.cells]
    review = Review(flavour, corner, library, present, [name for name in names if name not in library.cells],
                    [name for name in library.cells if name not in names])
    if not present:
        raise ReviewError(f"{library.path}: none of the listed cells is in the library")
    for cell in present:
        slews, loads = kit.grid(cell.grid, cell.drive)
        places = review_points(slews, loads)
        arcs = plans.plan_arcs(cell, slews, loads)
        review.tables[cell.name] = match_groups(library, cell, arcs)
        for arc in arcs:
            arc.points = {ROLE: [(slew, load) for slew, load, _ in places]}
            arc.edge_points = 0
        review.arcs[cell.name], review.places[cell.name] = arcs, places
    return review


def simulate(reviews, build, kit, cell_list, log=print):
    device_batches = {}
    for review in reviews:
        pair = (KIT_SHAPES if review.flavour == KIT else review.flavour), review.corner
        device_batches.setdefault(pair, devices.device_batch(*pair, kit, cell_list))
    started = time.monotonic()
    device_runs, hits = spice.run(list(device_batches.values()), build)
    device_values = {pair: devices.collect(batch, numbers, kit, pair[1])
                     for (pair, batch), numbers in zip(device_batches.items(), device_runs)}
    log(f"devices: {len(device_batches)} batches, {hits} from the cache, {time.monotonic() - started:.1f} s")

    # every cell of every library in one pool
    order = []
    for review in reviews:
        measured_devices = device_values[KIT_SHAPES if review.flavour == KIT else review.flavour, review.corner]
        for cell in review.cells:
            slews, loads = kit.grid(cell.grid, cell.drive)
            arcs = review.arcs[cell.name]
            pull = flavour_level.slowest(cell, arcs, measured_devices)
            points = [point for point in plans.spice_points(arcs, cell, slews, loads) if point["role"] == ROLE]
            netlist = cell.text if review.flavour == KIT else cell_list.netlist(cell)
            review.points[cell.name] = points
            review.batches[cell.name] = [spice.cell_batch(cell, netlist, review.corner, kit, part, pull) for part in split(points)]
            order.append((review, cell))
    started = time.monotonic()
    flat_batches = [batch for review, cell in order for batch in review.batches[cell.name]]
    flat, hits = spice.run(flat_batches, build, log=log)
    position = 0
    for review, cell in order:
        count = len(review.batches[cell.name])
        numbers = [row for batch in flat[position:position + count] for row in batch]
        position += count
        review.values[cell.name] = compare(review, cell, numbers, kit.corner(review.corner)["voltage"])
    transients = sum(spice.transients(batch) for batch in flat_batches)
    log(f"simulate: {len(flat)} batches, {transients} transients, {hits} from the cache, {time.monotonic() - started:.1f} s")


def compare(review, cell, numbers, vdd):
    measured, _ = plans.collect(review.points[cell.name], numbers, vdd)
    places = review.places[cell.name]
    values = []
    for arc in review.arcs[cell.name]:
        records = measured[arc.name][ROLE]
        if len(records) != len(places):
            raise ReviewError(f"{arc.name}: {len(records)} measured points for {len(places)} review points")
        for record, (slew, load, place) in zip(records, places):
            if not (math.isclose(record["slew"], slew) and math.isclose(record["load"], load)):
                raise ReviewError(f"{arc.name}: measured point at slew {record['slew']}, load {record['load']} is out of order")
            for edge in plans.EDGES:
                for table, number in zip(plans.TABLES[edge], record[edge]):
                    written = review.tables[cell.name][arc.name][table]
                    written = written.grid(slew, load) if place == GRID else written.between(slew, load)
                    values.append(Value(arc.name, table, slew, load, place, written, number))
    return values


# report

FIGURES = f"{'%':>8} {'ps':>8} {'share':>5} {'slew ns':>9} {'load pF':>9}  {'place':10}"
HEADING = f"{'arc':34} {'table':16} {FIGURES} {'table ps':>9} {'spice ps':>9}"


def report(review, command, path):
    lines = [f"generated by: {command}",
             f"library: {review.library.path}, run {review.library.run}",
             f"ngspice: {spice.ngspice_version().lstrip('* ')}",
             f"review of {review.flavour} at {review.corner}: every table at each point of the kit grid and at the log centre "
             f"of each grid cell",
             f"bound: the larger of {DIRECT_RELATIVE * 100:g}% of the ngspice value and {DIRECT_ABSOLUTE * 1000:g} ps; "
             f"error = table - ngspice",
             "absent: " + (", ".join(review.absent) if review.absent else "none") + " of the listed cells"]
    if review.unlisted:
        lines.append(f"not listed, not reviewed: {', '.join(review.unlisted)}")
    lines += ["", "worst: the value of each table with the largest share of its bound",
              f"{'cell':30} {'table':16} {'judged':>6} {'outside':>7} {FIGURES} arc"]
    for cell in review.cells:
        values = review.values[cell.name]
        for table in TABLES:
            mine = [value for value in values if value.table == table]
            found = worst(mine)
            lines.append(f"{cell.name:30} {table:16} {len(mine):6d} {sum(value.outside for value in mine):7d} "
                         f"{found.figures()} {found.arc}")
    found = review.outside
    lines += ["", f"outside: {len(found)}", HEADING if found else "none", *(value.line() for value in found)]
    lines += ["", total_line(len(found), len(review.judged))]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def total_line(count, judged):
    return f"{count} of {judged} values outside"


def describe(flavours, corners, kinds, kit_kinds):
    text = f"ibdel review --flavour {' '.join(flavours)} --corner {' '.join(corners)} --cells {' '.join(kinds)}"
    return text + (f" --kit {' '.join(kit_kinds)}" if kit_kinds else "")


def review_all(flavours, corners, kinds, build_folder, kit_kinds=(), log=print):
    """Review every listed library against fresh ngspice runs; 1 where a value is outside."""
    build = Path(build_folder).resolve()
    kit, cell_list = Kit(), CellList()
    command = describe(flavours, corners, kinds, kit_kinds)
    if bool(flavours) != bool(kinds) or not (flavours or kit_kinds):
        raise ReviewError("name --flavour with --cells, or --kit, or both")
    runs = pairs(cell_list, flavours, corners) if flavours else []
    if kit_kinds:
        kit_corners = [corner for corner in corners if corner in cell_list.corners(KIT_SHAPES)]
        if not kit_corners:
            raise ReviewError(f"the kit cells are built at the {KIT_SHAPES} flavour's corners only: "
                              f"{', '.join(cell_list.corners(KIT_SHAPES))}")
        runs += [(KIT, corner) for corner in kit_corners]

    cells, names = {}, {}
    for flavour in dict.fromkeys(flavour for flavour, _ in runs):
        if flavour == KIT:
            names[flavour] = [kitcells.full_name(kind) for kind in kit_kinds]
            cells[flavour] = kitcells.kit_cells(kit_kinds, kit, cell_list, build / "netlists", KIT_SHAPES)
        else:
            names[flavour] = [f"ibdel_{flavour}__{kind}" for kind in kinds]
            cells[flavour] = write_netlists(names[flavour], build / "netlists", kit, cell_list)
    reviews = [prepare(flavour, corner, cells[flavour], names[flavour], build, kit) for flavour, corner in runs]
    simulate(reviews, build, kit, cell_list, log)

    outside_count = judged = 0
    for review in reviews:
        path = report(review, command, build / "reports" / f"review__{review.flavour}__{review.corner}.txt")
        log(path.read_text(), end="")
        log(f"report: {path}")
        outside_count += len(review.outside)
        judged += len(review.judged)
    log(f"review: {total_line(outside_count, judged)}")
    return 1 if outside_count else 0


def command(arguments):
    try:
        return review_all(arguments.flavour, arguments.corner, arguments.cells, arguments.build, arguments.kit)
    except (ReviewError, LibertyError) as error:
        print(f"ibdel review: {error}", file=sys.stderr)
        return 2
