import json
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import effort, plans
from .libreader import TABLES, LibertyError, output_pin, read_library, timing_groups

# the writer gives six significant digits to every value, a rounding of at most 5e-6 of it, and seven to every index
RELATIVE = 2e-5
ABSOLUTE = 1e-6


class ReadbackError(Exception):
    pass


@dataclass
class Difference:
    library: str
    cell: str
    arc: str
    table: str
    text: str

    def line(self):
        return f"FAIL read-back {self.cell}/{self.arc} {self.table} in {self.library}: {self.text}"


def library_name(text, path):
    found = re.search(r"^\s*library\s*\(\s*\"?([\w.]+)\"?\s*\)", text, re.M)
    if not found:
        raise ReadbackError(f"{path}: no library group")
    name = found[1]
    parts = re.fullmatch(r"ibdel_(\w+?)__(\w+)", name)
    if not parts:
        raise ReadbackError(f"{path}: library {name} names no flavour and corner")
    return name, parts[1], parts[2]


def models(fit, path):
    """Each arc of a fit file: its Liberty key and, for each table, the model and slope shape that give it."""
    try:
        functions = {name: {edge: [effort.Spline(shape["low"], shape["high"], shape["coefficients"]) for shape in shapes[edge]]
                            for edge in plans.EDGES} for name, shapes in fit["functions"].items()}
        found = {}
        for name, arc in fit["arcs"].items():
            key = (arc["pin"], arc["timing_type"], arc["when"])
            tables = {}
            for edge in plans.EDGES:
                shapes = functions[arc["slope_class"]][edge]
                for table, which, shape in zip(plans.TABLES[edge], ("delay", "slew"), shapes):
                    entry = arc[edge][which]
                    model = effort.TableModel(**{key: tuple(value) if isinstance(value, list) else value for key, value in entry.items()})
                    tables[table] = (model, shape)
            found.setdefault(name.split("/")[0], {})[key] = (name, tables)
        return found
    except (KeyError, TypeError, ValueError, plans.FitError) as error:
        raise ReadbackError(f"{path}: cannot be read ({type(error).__name__} {error})") from None


def compare(table, model, shape):
    """The worst entry of a written table against its model, or None where every entry agrees."""
    slews, loads = np.meshgrid(table.slews, table.loads, indexing="ij")
    with np.errstate(all="ignore"):
        expected = model(shape, slews, loads)
    error = table.values - expected
    allowed = np.maximum(RELATIVE * np.abs(expected), ABSOLUTE)
    off = ~np.isfinite(expected) | (np.abs(error) > allowed)
    if not off.any():
        return None
    share = np.where(np.isfinite(expected), np.abs(error) / allowed, np.inf)
    worst = np.unravel_index(np.argmax(share), share.shape)
    written, wanted = table.values[worst], expected[worst]
    return (f"{int(off.sum())} of {off.size} entries differ from the model; worst {written:.7g} written against "
            f"{wanted:.7g} ns at slew {table.slews[worst[0]]:.7g} ns, load {table.loads[worst[1]]:.7g} pF")


def read_back(path, fits):
    """Every table of a written library against the model of the flavour and corner in its own name."""
    path = Path(path)
    if not path.is_file():
        raise ReadbackError(f"{path}: no such library")
    name, flavour, corner = library_name(path.read_text(errors="replace"), path)
    fit_path = Path(fits) / f"{flavour}__{corner}.json"
    if not fit_path.is_file():
        raise ReadbackError(f"{path}: no fit {fit_path} for the library's own flavour and corner")
    try:
        fit = json.loads(fit_path.read_text())
    except ValueError as error:
        raise ReadbackError(f"{fit_path}: cannot be read ({error})") from None
    if (fit.get("flavour"), fit.get("corner")) != (flavour, corner):
        raise ReadbackError(f"{fit_path}: holds {fit.get('flavour')} at {fit.get('corner')}, not {flavour} at {corner}")
    arcs = models(fit, fit_path)
    try:
        library = read_library(path)
        differences, tables = [], 0
        for cell in library.cells:
            planned = arcs.get(cell)
            if planned is None:
                differences.append(Difference(name, cell, "*", "*", f"the fit {fit_path.name} holds no arc of the cell"))
                continue
            written = timing_groups(library, cell, output_pin(library, cell))
            for key in sorted(set(planned) | set(written), key=lambda key: tuple(part or "" for part in key)):
                if key in planned:
                    label = planned[key][0].split("/", 1)[1]
                else:
                    label = key[0] + (f" {key[1]}" if key[1] != "combinational" else "") + (f" when {key[2]}" if key[2] else "")
                if key not in planned:
                    differences.append(Difference(name, cell, label, "*", "a timing group that the fit holds no arc for"))
                    continue
                if key not in written:
                    differences.append(Difference(name, cell, label, "*", f"the fit's arc {planned[key][0]} is not written"))
                    continue
                for table in TABLES:
                    model, shape = planned[key][1][table]
                    tables += 1
                    text = compare(written[key][table], model, shape)
                    if text:
                        differences.append(Difference(name, cell, label, table, text))
    except LibertyError as error:
        raise ReadbackError(str(error)) from None
    return differences, tables, fit.get("run")
