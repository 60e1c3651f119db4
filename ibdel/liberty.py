import math
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, NamedTuple, Sequence

import numpy as np

from .libreader import TABLES, bilinear, check_axis

TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable")
SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")
WAVEFORM_TEMPLATE = "driver_waveform_template"

UNIT_KEYS = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
)
THRESHOLD_KEYS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)


class DensifyError(ValueError):
    pass


# model and table data

@dataclass
class Table:
    """A model quantity in ns, evaluate(slews, loads) on broadcast numpy arrays, with its base grid."""

    evaluate: Callable[[np.ndarray, np.ndarray], np.ndarray]
    index_1: Sequence[float]
    index_2: Sequence[float]


@dataclass
class Arc:
    """One timing group of the output pin. Tables that are None are not written."""

    related_pin: str
    timing_sense: str
    cell_rise: Table | None = None
    cell_fall: Table | None = None
    rise_transition: Table | None = None
    fall_transition: Table | None = None
    timing_type: str = "combinational"
    when: str | None = None

    def tables(self):
        return {name: getattr(self, name) for name in TABLES if getattr(self, name) is not None}


class InputPin(NamedTuple):
    name: str
    rise_capacitance: float
    fall_capacitance: float


@dataclass
class OutputPin:
    """The capacitance is required for a three-state output, measured with the driver off."""

    name: str
    function: str
    three_state: str | None = None
    capacitance: float | None = None
    max_capacitance: float | None = None


@dataclass
class Cell:
    """Area in um2, capacitances in pF. inputs holds InputPin or plain (name, rise, fall) tuples."""

    name: str
    area: float
    inputs: list
    output: OutputPin
    arcs: list[Arc]
    max_transition: float | None = None


@dataclass
class Library:
    """The header comes from the kit reader and the corner is dict(name, process, voltage, temperature).

    The voltage map defaults to VGND and VNB at 0 and VPB and VPWR at the corner voltage.
    The comments are the lines of the comment block under the opening line.
    """

    name: str
    header: dict
    corner: dict
    voltage_map: dict | None = None
    comments: list[str] = field(default_factory=list)


# densification

def _evaluate(evaluate, slews, loads):
    values = np.asarray(evaluate(slews[:, None], loads[None, :]), dtype=float)
    values = np.broadcast_to(values, (slews.size, loads.size))
    if not np.all(np.isfinite(values)):
        raise DensifyError("the model is not finite on the grid")
    return values


def _round(value):
    return float(f"{value:.7g}")


class _Check(NamedTuple):
    slews: np.ndarray
    loads: np.ndarray
    model: np.ndarray
    interpolated: np.ndarray
    failing: np.ndarray
    ratio: np.ndarray


FRACTIONS = tuple(step / 8 for step in range(1, 8))


def _midpoint_checks(evaluate, slews, loads, relative, absolute):
    # eighths of each interval, because midpoints alone let an inv_4 table miss by 1.2 times the allowance
    table = _evaluate(evaluate, slews, loads)
    # the model at every eighth at once, one call for each kind, sliced below
    fine_slews = np.concatenate([slews[:-1] + u * np.diff(slews) for u in FRACTIONS])
    fine_loads = np.concatenate([loads[:-1] + v * np.diff(loads) for v in FRACTIONS])
    models = {"slew": _evaluate(evaluate, fine_slews, loads), "load": _evaluate(evaluate, slews, fine_loads),
              "centre": _evaluate(evaluate, fine_slews, fine_loads)}
    rows, columns = len(slews) - 1, len(loads) - 1
    checks = {}
    for kind, slew_fractions, load_fractions in (("slew", FRACTIONS, (None,)), ("load", (None,), FRACTIONS),
                                                 ("centre", FRACTIONS, FRACTIONS)):
        best = None
        for a, u in enumerate(slew_fractions):
            for b, v in enumerate(load_fractions):
                if u is None:
                    slew_points, left, right, weight_u = slews, table, table, 0.0
                    row_slice = slice(None)
                else:
                    slew_points, left, right, weight_u = slews[:-1] + u * np.diff(slews), table[:-1, :], table[1:, :], u
                    row_slice = slice(a * rows, (a + 1) * rows)
                along = (1 - weight_u) * left + weight_u * right
                if v is None:
                    load_points, interpolated = loads, along
                    column_slice = slice(None)
                else:
                    load_points = loads[:-1] + v * np.diff(loads)
                    interpolated = (1 - v) * along[:, :-1] + v * along[:, 1:]
                    column_slice = slice(b * columns, (b + 1) * columns)
                model = models[kind][row_slice, column_slice]
                allowed = np.maximum(relative * np.abs(model), absolute)
                ratio = np.abs(interpolated - model) / allowed
                grid_slews, grid_loads = np.broadcast_arrays(slew_points[:, None], load_points[None, :])
                found = [grid_slews, grid_loads, model, interpolated, ratio]
                if best is None:
                    best = found
                    continue
                better = ratio > best[4]
                best = [np.where(better, new, old) for new, old in zip(found, best)]
        checks[kind] = _Check(best[0], best[1], best[2], best[3], best[4] > 1, best[4])
    return checks


def _subdivided(base, counts):
    points = []
    for low, high, count in zip(base[:-1], base[1:], counts):
        points += [_round(low + (high - low) * step / count) for step in range(count)]
    points.append(float(base[-1]))
    axis = np.array(points)
    if np.any(np.diff(axis) <= 0):
        raise DensifyError(f"interval [{base[0]:.7g}, {base[-1]:.7g}] is too narrow to split at 7 digits")
    return axis


def densify_all(index_1, index_2, evaluators, relative=0.005, absolute=0.0002, most=64):
    base_slews = check_axis("index_1", index_1)
    base_loads = check_axis("index_2", index_2)
    if not (relative >= 0 and absolute > 0):
        raise ValueError(f"densify needs relative >= 0 and absolute > 0, got {relative} and {absolute}")
    if not evaluators:
        raise ValueError("densify_all needs at least one evaluator")

    # each interval of the given grid is cut into equal parts, one more wherever a midpoint inside it fails
    slew_counts = np.ones(base_slews.size - 1, dtype=int)
    load_counts = np.ones(base_loads.size - 1, dtype=int)
    while True:
        slews, loads = _subdivided(base_slews, slew_counts), _subdivided(base_loads, load_counts)
        slew_owner = np.searchsorted(base_slews, (slews[:-1] + slews[1:]) / 2) - 1
        load_owner = np.searchsorted(base_loads, (loads[:-1] + loads[1:]) / 2) - 1
        split_slews = np.zeros(slew_counts.size, dtype=bool)
        split_loads = np.zeros(load_counts.size, dtype=bool)
        worst = None
        for number, evaluate in enumerate(evaluators):
            checks = _midpoint_checks(evaluate, slews, loads, relative, absolute)
            for kind, check in checks.items():
                i, j = np.unravel_index(np.argmax(check.ratio), check.ratio.shape)
                if worst is None or check.ratio[i, j] > worst[0]:
                    worst = (check.ratio[i, j], number, kind, check.slews[i, j], check.loads[i, j],
                             check.model[i, j], check.interpolated[i, j])

            # a failing centre splits both axes only where no edge of its cell failed, because
            # the edge splits change that cell anyway and the next pass checks it again
            slew_edges = checks["slew"].failing
            load_edges = checks["load"].failing
            edges = slew_edges[:, :-1] | slew_edges[:, 1:] | load_edges[:-1, :] | load_edges[1:, :]
            centres = checks["centre"].failing & ~edges
            split_slews[slew_owner[slew_edges.any(axis=1) | centres.any(axis=1)]] = True
            split_loads[load_owner[load_edges.any(axis=0) | centres.any(axis=0)]] = True

        if not split_slews.any() and not split_loads.any():
            return slews.tolist(), loads.tolist()

        for label, axis, counts, split in (("slew", slews, slew_counts, split_slews), ("load", loads, load_counts, split_loads)):
            if counts.sum() + split.sum() + 1 > most:
                ratio, number, kind, slew, load, model, interpolated = worst
                raise DensifyError(
                    f"the {label} axis would need {counts.sum() + split.sum() + 1} points, more than most={most}; "
                    f"worst {kind} midpoint of table {number} at slew {slew:.7g}, load {load:.7g}: "
                    f"interpolated {interpolated:.7g} against model {model:.7g} "
                    f"({ratio:.3g} times the allowed error)")
        slew_counts += split_slews
        load_counts += split_loads


def densify(index_1, index_2, evaluate, relative=0.005, absolute=0.0002, most=64):
    return densify_all(index_1, index_2, [evaluate], relative=relative, absolute=absolute, most=most)


# formatting

def _text(value):
    # liberty-parser strings keep their text in .value
    return str(getattr(value, "value", value))


def _number(value, digits=7):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"cannot write {value} to Liberty")
    text = f"{value:.{digits}g}"
    return "0" if text == "-0" else text


def _floats(value):
    if isinstance(value, str) or not np.iterable(value):
        value = [value]
    numbers = []
    for item in value:
        item = getattr(item, "value", item)
        if isinstance(item, str):
            numbers += [float(part) for part in item.replace("\\", " ").split(",") if part.strip()]
        elif np.iterable(item):
            numbers += _floats(item)
        else:
            numbers.append(float(item))
    return numbers


def _row(values, digits=7):
    return '"' + ", ".join(_number(value, digits) for value in values) + '"'


def _quoted(value):
    text = _text(value)
    if '"' in text or "\n" in text:
        raise ValueError(f"cannot quote {text!r} in Liberty")
    return f'"{text}"'


class _Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text=""):
        self.lines.append("  " * self.depth + text if text else "")

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def open(self, group, argument=""):
        self.line(f"{group} ({argument}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, group, template, index_1, index_2, values):
        self.open(group, _quoted(template))
        self.line(f"index_1 ({_row(index_1)});")
        self.line(f"index_2 ({_row(index_2)});")
        self.values(values)
        self.close()

    def values(self, values):
        # six digits in table values keep the rounding far below the 0.5 percent allowance
        rows = [_row(row, 6) for row in np.atleast_2d(values)]
        if len(rows) == 1:
            self.line(f"values ({rows[0]});")
            return
        self.line(f"values ({rows[0]}, \\")
        for row in rows[1:-1]:
            self.line(f"  {row}, \\")
        self.line(f"  {rows[-1]});")


# writer

def _require(mapping, key, where):
    if key not in mapping or mapping[key] is None:
        raise ValueError(f"{where} has no {key}")
    return mapping[key]


def _require_number(mapping, key, where):
    value = _require(mapping, key, where)
    try:
        return _number(value)
    except (TypeError, ValueError):
        raise ValueError(f"{where} has {key} {value!r}, which is not a number") from None


@dataclass
class _Group:
    arc: Arc
    tables: dict

    def templates(self):
        return {(len(index_1), len(index_2)) for index_1, index_2, _ in self.tables.values()}


def _template(index_1, index_2):
    return f"del_1_{len(index_1)}_{len(index_2)}"


def _densified(cell, arc, relative, absolute, most):
    where = f"cell {cell.name} arc {arc.related_pin} to {cell.output.name}"
    if arc.timing_sense not in TIMING_SENSES:
        raise ValueError(f"{where} has timing_sense {arc.timing_sense!r}")
    if arc.timing_type not in TIMING_TYPES:
        raise ValueError(f"{where} has timing_type {arc.timing_type!r}")
    if arc.related_pin not in [pin[0] for pin in cell.inputs]:
        raise ValueError(f"{where} names a related pin that the cell does not have")
    tables = arc.tables()
    if not tables:
        raise ValueError(f"{where} has no table")

    # each table carries its own index, so each is densified alone
    written = {}
    for name, table in tables.items():
        try:
            slews, loads = densify(table.index_1, table.index_2, table.evaluate, relative=relative, absolute=absolute, most=most)
        except DensifyError as error:
            raise DensifyError(f"{where} {name}: {error}") from None

        # evaluate at the printed index so that every written entry is the model at its written point
        slews = np.array([_round(value) for value in slews])
        loads = np.array([_round(value) for value in loads])
        if np.any(np.diff(slews) <= 0) or np.any(np.diff(loads) <= 0):
            raise ValueError(f"{where} {name} has index points that coincide at 7 digits")
        written[name] = (slews.tolist(), loads.tolist(), _evaluate(table.evaluate, slews, loads))
    return written


def densified(cell, arc, relative=0.005, absolute=0.0002, most=64):
    """The written index and values of every table of one arc, by table name; DensifyError where a table would need more
    than most points."""
    return _densified(cell, arc, relative, absolute, most)


def _write_header(out, library, templates):
    header = library.header
    corner = library.corner
    where = f"header of library {library.name}"

    if _text(_require(header, "delay_model", where)) != "table_lookup":
        raise ValueError(f"{where} has delay_model {header['delay_model']!r}, only table_lookup is written")
    for comment in library.comments:
        if "*/" in comment:
            raise ValueError(f"comment line {comment!r} would close the comment block")

    if library.comments:
        out.line("/*")
        for comment in library.comments:
            out.line(f"  {comment}".rstrip())
        out.line("*/")
    out.line("define (driver_model, library, string);")
    out.line('technology ("cmos");')
    out.attribute("delay_model", "table_lookup")
    out.attribute("driver_model", _quoted(_require(header, "driver_model", where)))

    # units
    for key in UNIT_KEYS:
        out.attribute(key, _quoted(_require(header, key, where)))
    scale, unit = _require(header, "capacitive_load_unit", where)
    out.line(f"capacitive_load_unit ({_number(scale)}, {_quoted(unit)});")

    # thresholds
    for key in THRESHOLD_KEYS:
        out.attribute(key, _require_number(header, key, where))
    out.attribute("slew_derate_from_library", _require_number(header, "slew_derate_from_library", where))
    out.attribute("default_max_transition", _require_number(header, "default_max_transition", where))

    # corner, whose process is the Liberty process factor and not the name of a model section
    name = _text(_require(corner, "name", "corner"))
    process = _require_number(corner, "process", f"corner {name}")
    temperature = _require_number(corner, "temperature", f"corner {name}")
    voltage = _require_number(corner, "voltage", f"corner {name}")
    out.attribute("nom_process", process)
    out.attribute("nom_temperature", temperature)
    out.attribute("nom_voltage", voltage)
    out.attribute("default_operating_conditions", _quoted(name))
    out.open("operating_conditions", _quoted(name))
    out.attribute("process", process)
    out.attribute("temperature", temperature)
    out.attribute("voltage", voltage)
    out.attribute("tree_type", '"balanced_tree"')
    out.close()

    voltage_map = library.voltage_map
    if voltage_map is None:
        voltage_map = {"VGND": 0.0, "VNB": 0.0, "VPB": voltage, "VPWR": voltage}
    for pin in SUPPLY_PINS:
        _require(voltage_map, pin, "voltage_map")
    for pin, volts in voltage_map.items():
        out.line(f"voltage_map ({_quoted(pin)}, {_number(volts)});")

    # templates
    for slews, loads in templates:
        out.open("lu_table_template", _quoted(f"del_1_{slews}_{loads}"))
        out.attribute("variable_1", "input_net_transition")
        out.attribute("variable_2", "total_output_net_capacitance")
        out.line(f"index_1 ({_row(range(1, slews + 1))});")
        out.line(f"index_2 ({_row(range(1, loads + 1))});")
        out.close()

    # driver waveform
    waveform = _require(header, "driver_waveform", where)
    waveform_slews = _floats(_require(waveform, "index_1", "driver_waveform"))
    waveform_voltages = _floats(_require(waveform, "index_2", "driver_waveform"))
    waveform_values = _floats(_require(waveform, "values", "driver_waveform"))
    if len(waveform_values) != len(waveform_slews) * len(waveform_voltages):
        raise ValueError(f"driver_waveform has {len(waveform_values)} values for a "
                         f"{len(waveform_slews)} by {len(waveform_voltages)} grid")
    out.open("lu_table_template", _quoted(WAVEFORM_TEMPLATE))
    out.attribute("variable_1", "input_net_transition")
    out.attribute("variable_2", "normalized_voltage")
    out.line(f"index_1 ({_row(range(1, len(waveform_slews) + 1))});")
    out.line(f"index_2 ({_row(range(1, len(waveform_voltages) + 1))});")
    out.close()
    out.open("normalized_driver_waveform", _quoted(WAVEFORM_TEMPLATE))
    out.attribute("driver_waveform_name", _quoted(_require(waveform, "name", "driver_waveform")))
    out.line(f"index_1 ({_row(waveform_slews)});")
    out.line(f"index_2 ({_row(waveform_voltages)});")
    out.values(np.reshape(waveform_values, (len(waveform_slews), len(waveform_voltages))))
    out.close()


def _write_cell(out, cell, groups, waveform_name):
    out.open("cell", _quoted(cell.name))
    out.attribute("area", _number(cell.area))
    out.attribute("driver_waveform_fall", _quoted(waveform_name))
    out.attribute("driver_waveform_rise", _quoted(waveform_name))

    # supply pins
    for pin, kind, bias in (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None),
                            ("VPB", "nwell", None), ("VPWR", "primary_power", "VPB")):
        out.open("pg_pin", _quoted(pin))
        out.attribute("pg_type", _quoted(kind))
        if bias is None:
            out.attribute("physical_connection", '"device_layer"')
        else:
            out.attribute("related_bias_pin", _quoted(bias))
        out.attribute("voltage_name", _quoted(pin))
        out.close()

    # inputs
    for name, rise, fall in cell.inputs:
        if not (rise > 0 and fall > 0):
            raise ValueError(f"cell {cell.name} pin {name} has capacitances {rise!r} and {fall!r}")
        out.open("pin", _quoted(name))
        out.attribute("direction", "input")
        out.attribute("capacitance", _number((rise + fall) / 2))
        out.attribute("rise_capacitance", _number(rise))
        out.attribute("fall_capacitance", _number(fall))
        if cell.max_transition is not None:
            out.attribute("max_transition", _number(cell.max_transition))
        out.attribute("related_ground_pin", '"VGND"')
        out.attribute("related_power_pin", '"VPWR"')
        out.close()

    # output and its timing groups
    output = cell.output
    out.open("pin", _quoted(output.name))
    out.attribute("direction", "output")
    out.attribute("function", _quoted(output.function))
    if output.three_state is not None:
        if output.capacitance is None:
            raise ValueError(f"cell {cell.name} pin {output.name} is three-state and has no capacitance")
        out.attribute("three_state", _quoted(output.three_state))
    if output.capacitance is not None:
        out.attribute("capacitance", _number(output.capacitance))
    if output.max_capacitance is not None:
        out.attribute("max_capacitance", _number(output.max_capacitance))
    out.attribute("related_ground_pin", '"VGND"')
    out.attribute("related_power_pin", '"VPWR"')
    for group in groups:
        arc = group.arc
        out.open("timing")
        out.attribute("related_pin", _quoted(arc.related_pin))
        out.attribute("timing_sense", arc.timing_sense)
        out.attribute("timing_type", arc.timing_type)
        if arc.when is not None:
            out.attribute("when", _quoted(arc.when))
        for name, (index_1, index_2, values) in group.tables.items():
            out.table(name, _template(index_1, index_2), index_1, index_2, values)
        out.close()
    out.close()
    out.close()


def write_library(path, library, cells, relative=0.005, absolute=0.0002, most=64, done=None):
    """done maps a cell's name to the densified tables of each of its arcs, where an earlier check made them with these
    limits."""
    names = [cell.name for cell in cells]
    if len(set(names)) != len(names):
        raise ValueError(f"library {library.name} lists a cell twice")

    done = done or {}
    groups = {cell.name: [_Group(arc, tables) for arc, tables in zip(cell.arcs, done.get(cell.name)
                          or [_densified(cell, arc, relative, absolute, most) for arc in cell.arcs])] for cell in cells}
    templates = sorted(set().union(*(group.templates() for cell_groups in groups.values() for group in cell_groups)))

    out = _Writer()
    out.open("library", _quoted(library.name))
    _write_header(out, library, templates)
    waveform_name = library.header["driver_waveform"]["name"]
    for cell in cells:
        out.line()
        _write_cell(out, cell, groups[cell.name], waveform_name)
    out.close()

    Path(path).write_text("\n".join(out.lines) + "\n", encoding="ascii")
