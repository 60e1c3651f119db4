import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# the writer rounds every index entry to seven significant digits
INDEX_TOLERANCE = 1e-6


class LibertyError(Exception):
    pass


def parse(path, text):
    try:
        return parse_liberty(text)
    except Exception as error:
        # the parser raises its own lark errors, which name no common base
        first = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        raise LibertyError(f"{path}: cannot be parsed: {first}") from None


def plain(value):
    return str(getattr(value, "value", value)).strip().strip('"')


def header_run(text):
    """The run that a written library's header comment names, or None."""
    found = re.search(r"^\s*run (\w+):", text[:4000], re.M)
    return found[1] if found else None


# interpolation

def check_axis(label, values):
    axis = np.asarray(values, dtype=float)
    if axis.ndim != 1 or axis.size < 2:
        raise ValueError(f"{label} needs at least two points, got {values!r}")
    if not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
        raise ValueError(f"{label} must be finite and strictly increasing, got {values!r}")
    return axis


def bilinear(index_1, index_2, table, slew, load):
    slews = check_axis("index_1", index_1)
    loads = check_axis("index_2", index_2)
    table = np.asarray(table, dtype=float)
    if table.shape != (slews.size, loads.size):
        raise ValueError(f"table shape {table.shape} does not match the index sizes {slews.size} and {loads.size}")
    slew, load = np.broadcast_arrays(np.asarray(slew, dtype=float), np.asarray(load, dtype=float))

    outside = ~((slew >= slews[0]) & (slew <= slews[-1]))
    if np.any(outside):
        raise ValueError(f"slew {slew[outside].ravel()[0]:.7g} is outside index_1 [{slews[0]:.7g}, {slews[-1]:.7g}]")
    outside = ~((load >= loads[0]) & (load <= loads[-1]))
    if np.any(outside):
        raise ValueError(f"load {load[outside].ravel()[0]:.7g} is outside index_2 [{loads[0]:.7g}, {loads[-1]:.7g}]")

    i = np.clip(np.searchsorted(slews, slew, side="right") - 1, 0, slews.size - 2)
    j = np.clip(np.searchsorted(loads, load, side="right") - 1, 0, loads.size - 2)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    value = ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
             + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])
    return float(value) if value.ndim == 0 else value


# conditions

def when_holds(when, levels):
    """Whether a when of ANDed pins, each perhaps negated, holds under the given pin levels."""
    for term in when.strip("()").replace("*", "&").split("&"):
        found = re.fullmatch(r"\s*(!?)\s*([\w\[\]]+)\s*", term)
        if not found:
            raise LibertyError(f"when '{when}' is not a conjunction of pins")
        if found[2] not in levels:
            raise LibertyError(f"when '{when}' names {found[2]}, which has no level")
        if levels[found[2]] != (0 if found[1] else 1):
            return False
    return True


# tables

@dataclass
class Table:
    slews: np.ndarray
    loads: np.ndarray
    values: np.ndarray
    where: str

    def grid(self, slew, load):
        """The entry at an index point of both axes."""
        return float(self.values[self._position(self.slews, slew, "slew"), self._position(self.loads, load, "load")])

    def between(self, slew, load):
        try:
            return bilinear(self.slews, self.loads, self.values, slew, load)
        except ValueError as error:
            raise LibertyError(f"{self.where}: {error}") from None

    def _position(self, index, value, axis):
        found = np.flatnonzero(np.isclose(index, value, rtol=INDEX_TOLERANCE, atol=0))
        if found.size != 1:
            raise LibertyError(f"{self.where}: the index holds the grid {axis} {value:.7g} {found.size} times")
        return int(found[0])


def read_table(group, where):
    try:
        slews = group.get_array("index_1").ravel()
        loads = group.get_array("index_2").ravel()
        values = np.atleast_2d(group.get_array("values"))
    except (ValueError, TypeError, AttributeError, AssertionError, KeyError) as error:
        raise LibertyError(f"{where}: cannot be read ({error})") from None
    if values.shape != (slews.size, loads.size):
        raise LibertyError(f"{where}: {values.shape[0]} by {values.shape[1]} values for a {slews.size} by {loads.size} index")
    for axis, index in (("index_1", slews), ("index_2", loads)):
        if index.size < 2 or not np.all(np.isfinite(index)) or np.any(np.diff(index) <= 0):
            raise LibertyError(f"{where}: {axis} is not finite and increasing")
    if not np.all(np.isfinite(values)):
        raise LibertyError(f"{where}: values are not finite")
    return Table(slews, loads, values, where)


# libraries

@dataclass
class Library:
    path: Path
    run: str
    cells: dict


def read_library(path):
    """A written library of ibdel: its run, and each cell's group by name."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such library")
    text = path.read_text(errors="replace")
    run = header_run(text)
    if run is None:
        raise LibertyError(f"{path}: the header names no run")
    library = parse(path, text)

    # the decks work in ns and pF, as the kit header does
    try:
        time_unit = plain(library["time_unit"])
        load_unit = library["capacitive_load_unit"]
        load_unit = (float(load_unit[0]), plain(load_unit[1]).lower())
    except (TypeError, ValueError, IndexError, AssertionError) as error:
        raise LibertyError(f"{path}: the units cannot be read ({error})") from None
    if time_unit != "1ns" or load_unit != (1.0, "pf"):
        raise LibertyError(f"{path}: units {time_unit} and {load_unit}, the reader takes ns and pF only")
    cells = {}
    for group in library.get_groups("cell"):
        name = plain(group.args[0])
        if name in cells:
            raise LibertyError(f"{path}: cell {name} is written twice")
        cells[name] = group
    return Library(path, run, cells)


def output_pin(library, name):
    """The one output pin of a cell."""
    outputs = [plain(pin.args[0]) for pin in library.cells[name].get_groups("pin") if plain(pin.get("direction", "")) == "output"]
    if len(outputs) != 1:
        raise LibertyError(f"{library.path}: cell {name}: {len(outputs)} output pins")
    return outputs[0]


def timing_groups(library, name, output):
    """The tables of each timing group of the cell's output, keyed by related pin, timing type and when."""
    where = f"{library.path}: cell {name}"
    pins = [pin for pin in library.cells[name].get_groups("pin") if plain(pin.args[0]) == output]
    if len(pins) != 1:
        raise LibertyError(f"{where}: {len(pins)} groups of the output pin {output}")
    groups = {}
    for timing in pins[0].get_groups("timing"):
        try:
            key = (plain(timing["related_pin"]), plain(timing.get("timing_type", "combinational")),
                   plain(timing["when"]) if "when" in timing else None)
        except AssertionError as error:
            raise LibertyError(f"{where}: a timing group cannot be read ({error})") from None
        label = f"{where} timing {key[0]} {key[1]}" + (f" when {key[2]}" if key[2] else "")
        if key in groups:
            raise LibertyError(f"{label} is written twice")
        tables = {}
        for table in TABLES:
            found = timing.get_groups(table)
            if len(found) != 1:
                raise LibertyError(f"{label}: {len(found)} {table} tables")
            tables[table] = read_table(found[0], f"{label} {table}")
        groups[key] = tables
    return groups
