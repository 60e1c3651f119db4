import copy
import functools
import math
import os
import re
from pathlib import Path

from liberty.types import EscapedString

from .libreader import LibertyError, parse

HD_LIBRARY = "sky130_fd_sc_hd"
HD_FOLDER = Path("libs.ref") / HD_LIBRARY / "lib"
IO_FOLDER = Path("libs.ref") / "sky130_fd_io" / "lib"
IO_CELL = "sky130_fd_io__top_gpiov2"
IO_SUPPLY = "VDDIO"
COMBINED_FOLDER = Path("libs.tech") / "combined"
MODEL_LIBRARY = "sky130.lib.spice"
FET_MODELS = Path("continuous") / "models_fet.spice"
TECH_LEF = Path("libs.ref") / HD_LIBRARY / "techlef" / f"{HD_LIBRARY}__nom.tlef"
TECH_LEF_PROCESSES = {"tt": "nom", "ss": "max", "ff": "min"}
METAL_KEYS = {"rpersq": "RESISTANCE RPERSQ", "cpersqdist": "CAPACITANCE CPERSQDIST",
              "edgecapacitance": "EDGECAPACITANCE", "width": "WIDTH"}
CELL_LEF = Path("libs.ref") / HD_LIBRARY / "lef" / f"{HD_LIBRARY}.lef"
DEVICE_PREFIX = "sky130_fd_pr__"
DEFAULT_CORNER = "tt_025C_1v80"

UNIT_STRINGS = ("time_unit", "voltage_unit", "current_unit",
                "leakage_power_unit", "pulling_resistance_unit")
THRESHOLDS = tuple(
    f"{kind}_pct_{edge}"
    for kind in ("input_threshold", "output_threshold",
                 "slew_lower_threshold", "slew_upper_threshold")
    for edge in ("rise", "fall"))
NUMBERS = ("slew_derate_from_library", "nom_voltage", "nom_temperature",
           "nom_process", "default_max_transition")
STRINGS = ("default_operating_conditions", "driver_model", "delay_model")
SI_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
               "": 1.0, "k": 1e3}
SIZE_TOLERANCE = 1e-6


class KitError(Exception):
    pass


class Kit:
    def __init__(self, name=None):
        base = os.environ.get("PDK_ROOT")
        if not base:
            raise KitError("environment variable PDK_ROOT is not set")
        if name is None:
            name = os.environ.get("PDK")
            if not name:
                raise KitError("environment variable PDK is not set")
        self.name = name
        self.root = Path(base).absolute() / name
        if not self.root.is_dir():
            raise KitError(f"kit folder {self.root} does not exist")

    # standard cell liberty

    def hd_liberty(self, corner):
        path = self.root / HD_FOLDER / f"{HD_LIBRARY}__{corner}.lib"
        if not path.is_file():
            raise KitError(f"{path}: no {HD_LIBRARY} Liberty file for corner {corner}")
        return path

    def site(self, name="unithd"):
        path = self.root / TECH_LEF
        text = _read_text(str(path))
        found = re.search(rf"^SITE\s+{re.escape(name)}\b(.*?)^END\s+{re.escape(name)}\b", text, re.M | re.S)
        if not found:
            raise KitError(f"{path}: no SITE {name}")
        size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", found[1])
        if not size:
            raise KitError(f"{path}: SITE {name} has no SIZE")
        return float(size[1]), float(size[2])

    def cell_size(self, name):
        """Width and height of a cell's MACRO in the hd cell LEF (um)."""
        path = self.root / CELL_LEF
        text = _read_text(str(path))
        found = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$", text, re.M | re.S)
        if not found:
            raise KitError(f"{path}: no MACRO {name}")
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", found[1], re.M)
        if not size:
            raise KitError(f"{path}: MACRO {name} has no SIZE")
        return float(size[1]), float(size[2])

    def header(self, corner=DEFAULT_CORNER):
        return copy.deepcopy(_read_header(str(self.hd_liberty(corner))))

    def grid(self, kind, drive, corner=DEFAULT_CORNER):
        path = self.hd_liberty(corner)
        index_1, index_2 = _read_grid(str(path), f"{HD_LIBRARY}__{kind}_{drive}")
        return list(index_1), list(index_2)

    # routing metal

    def tech_lef(self, corner):
        match = re.fullmatch(r"([a-z]+)_n?\d+C_\d+v\d+", corner)
        if not match or match[1] not in TECH_LEF_PROCESSES:
            raise KitError(f"corner {corner!r} has no technology LEF (its process must be one of "
                           f"{', '.join(TECH_LEF_PROCESSES)})")
        path = self.root / TECH_LEF.parent / f"{HD_LIBRARY}__{TECH_LEF_PROCESSES[match[1]]}.tlef"
        if not path.is_file():
            raise KitError(f"{path}: no {HD_LIBRARY} technology LEF for corner {corner}")
        return path

    def metal(self, layer, corner):
        """RPERSQ (ohm/sq), CPERSQDIST (pF/um2), EDGECAPACITANCE (pF/um) and default WIDTH (um) of a routing layer."""
        return dict(_read_metal(str(self.tech_lef(corner)), layer))

    def wire(self, layer, corner, length_um):
        """Resistance (ohm) and capacitance (pF) of a straight wire of the layer's default width."""
        if not math.isfinite(length_um) or length_um <= 0:
            raise KitError(f"{layer} wire length {length_um!r} um is not a positive number")
        metal = self.metal(layer, corner)
        resistance = metal["rpersq"] * length_um / metal["width"]
        capacitance = length_um * (metal["width"] * metal["cpersqdist"] + 2 * metal["edgecapacitance"])
        return resistance, capacitance

    # corners

    def corner(self, name):
        """Process, supply and temperature of a corner, from the hd headers or, for the IO supplies, the gpiov2 headers."""
        if (self.root / HD_FOLDER / f"{HD_LIBRARY}__{name}.lib").is_file():
            header = self.header(name)
            path = self.hd_liberty(name)
            condition = header["operating_conditions"]["name"]
            match = re.match(r"([a-z]+)_", condition)
            if not match:
                raise KitError(f"{path}: operating_conditions name {condition!r} has no process prefix")
            return dict(name=name, process=match.group(1), voltage=header["nom_voltage"],
                        temperature=header["nom_temperature"], nom_process=header["nom_process"], source=str(path))
        return self.io_corner(name)

    def io_liberty(self, name):
        match = re.fullmatch(r"([a-z]+)_(n?\d+C)_(\d+v\d+)", name)
        if not match:
            raise KitError(f"corner {name!r} is not of the form PROCESS_TEMPERATURE_SUPPLY")
        process, temperature, supply = match.groups()
        folder = self.root / IO_FOLDER
        found = sorted(folder.glob(f"{IO_CELL}_{process}_{process}_{temperature}_*_{supply}.lib"))
        if len(found) != 1:
            state = "no" if not found else f"{len(found)}"
            raise KitError(f"{folder}: {state} {IO_CELL} Liberty files for corner {name} "
                           f"({IO_CELL}_{process}_{process}_{temperature}_*_{supply}.lib)")
        return found[0]

    def io_corner(self, name):
        path = self.io_liberty(name)
        header = _read_io_header(str(path))
        condition = header["condition"]
        match = re.match(r"([a-z]+)_", condition)
        if not match:
            raise KitError(f"{path}: operating_conditions name {condition!r} has no process prefix")
        return dict(name=name, process=match.group(1), voltage=header["supply"], temperature=header["nom_temperature"],
                    nom_process=header["nom_process"], source=str(path))

    def corners(self):
        folder = self.root / HD_FOLDER
        prefix = f"{HD_LIBRARY}__"
        names = [path.name[len(prefix):-len(".lib")]
                 for path in folder.glob(f"{prefix}*.lib")
                 if not path.name.endswith("_ccsnoise.lib")]
        if not names:
            raise KitError(f"{folder}: no {HD_LIBRARY} Liberty files")
        return sorted(names)

    def supply_span(self):
        voltages = [self.header(name)["nom_voltage"] for name in self.corners()]
        return min(voltages), max(voltages)

    def io_supply_span(self):
        folder = self.root / IO_FOLDER
        paths = sorted(folder.glob(f"{IO_CELL}_*.lib"))
        if not paths:
            raise KitError(f"{folder}: no {IO_CELL} Liberty files")
        voltages = [_read_io_header(str(path))["supply"] for path in paths]
        return min(voltages), max(voltages)

    # device models

    def model_cards(self, section):
        folder = self.root / COMBINED_FOLDER
        path = folder / MODEL_LIBRARY
        lines = _read_text(str(path)).splitlines()
        start = _find_line(lines, [".lib", section])
        if start is None:
            raise KitError(f"{path}: no section {section!r} (no line .lib {section})")
        end = _find_line(lines, [".endl", section], start + 1)
        if end is None:
            raise KitError(f"{path}: section {section!r} has no line .endl {section}")

        cards = []
        for line in lines[start + 1:end]:
            text = line.strip()
            if not text or text.startswith("*"):
                continue
            words = text.split()
            keyword = words[0].lower()
            if keyword == ".param" or keyword.startswith("+"):
                cards.append(text)
            elif keyword == ".include" and len(words) == 2:
                target = Path(os.path.normpath(folder / words[1].strip("\"'")))
                if not target.is_file():
                    raise KitError(f"{path}: section {section} includes missing file {target}")
                cards.append(f".include {target}")
            else:
                raise KitError(f"{path}: section {section} has an unexpected line {text!r}")
        return cards

    def device_bins(self, device):
        path = self.root / COMBINED_FOLDER / FET_MODELS
        return list(_read_bins(str(path), device))

    def check_size(self, device, length_um, width_um):
        bins = self.device_bins(device)
        for lmin, lmax, wmin, wmax in bins:
            if _within(length_um, lmin, lmax) and _within(width_um, wmin, wmax):
                return None
        lengths = f"{min(b[0] for b in bins):g} to {max(b[1] for b in bins):g} um"
        widths = f"{min(b[2] for b in bins):g} to {max(b[3] for b in bins):g} um"
        raise KitError(f"{device}: l = {length_um:g} um, w = {width_um:g} um falls in no "
                       f"model bin (lengths {lengths}, widths {widths})")


def _within(value, low, high):
    return low * (1 - SIZE_TOLERANCE) <= value <= high * (1 + SIZE_TOLERANCE)


def _find_line(lines, words, start=0):
    wanted = [word.lower() for word in words]
    for number in range(start, len(lines)):
        if lines[number].lower().split() == wanted:
            return number
    return None


@functools.lru_cache(maxsize=8)
def _read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KitError(f"{path}: cannot be read ({error.strerror})") from None


# technology lef

@functools.lru_cache(maxsize=None)
def _read_metal(path, layer):
    text = _read_text(path)
    found = re.search(rf"^\s*LAYER\s+{re.escape(layer)}\s*$(.*?)^\s*END\s+{re.escape(layer)}\s*$", text, re.M | re.S)
    if not found:
        raise KitError(f"{path}: no LAYER {layer}")
    block = re.sub(r"#.*", "", found[1])

    # only single-value statements count, so the two-value WIDTH rows of a SPACINGTABLE are skipped
    metal = {}
    for key, words in METAL_KEYS.items():
        pattern = r"\s+".join(words.split())
        values = re.findall(rf"^\s*{pattern}\s+(\S+)\s*;", block, re.M)
        if len(values) != 1:
            state = "is missing" if not values else "appears more than once"
            raise KitError(f"{path}: LAYER {layer} key {words} {state}")
        metal[key] = _number(path, f"LAYER {layer} {key}", values[0])
    return metal


# liberty header

def _library_header(path):
    """The library group up to its first cell, closed."""
    lines = []
    try:
        with open(path) as stream:
            for line in stream:
                if re.match(r"\s*cell\s*\(", line):
                    lines.append("}\n")
                    break
                lines.append(line)
    except OSError as error:
        raise KitError(f"{path}: cannot be read ({error.strerror})") from None
    return _parse(path, "".join(lines))


@functools.lru_cache(maxsize=None)
def _read_header(path):
    library = _library_header(path)

    header = {}
    for key in UNIT_STRINGS + STRINGS:
        header[key] = _string(_attribute(path, library, key))
    for key in THRESHOLDS + NUMBERS:
        header[key] = _number(path, key, _attribute(path, library, key))

    load_unit = _attribute(path, library, "capacitive_load_unit")
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise KitError(f"{path}: capacitive_load_unit {load_unit!r} is not (scale, unit)")
    header["capacitive_load_unit"] = (_number(path, "capacitive_load_unit", load_unit[0]),
                                      _string(load_unit[1]))

    header["time_scale"] = _unit_scale(path, "time_unit", header["time_unit"], "s")
    header["capacitance_scale"] = header["capacitive_load_unit"][0] * _unit_scale(
        path, "capacitive_load_unit", header["capacitive_load_unit"][1], "f")

    conditions = _group(path, library, "operating_conditions")
    header["operating_conditions"] = dict(
        name=_group_name(path, conditions),
        voltage=_number(path, "operating_conditions.voltage",
                        _attribute(path, conditions, "voltage", "operating_conditions.")),
        process=_number(path, "operating_conditions.process",
                        _attribute(path, conditions, "process", "operating_conditions.")),
        temperature=_number(path, "operating_conditions.temperature",
                            _attribute(path, conditions, "temperature", "operating_conditions.")),
        tree_type=_string(_attribute(path, conditions, "tree_type", "operating_conditions.")))

    voltages = library.get_attributes("voltage_map")
    if not voltages:
        raise KitError(f"{path}: key voltage_map is missing")
    header["voltage_map"] = {}
    for entry in voltages:
        if not isinstance(entry, list) or len(entry) != 2:
            raise KitError(f"{path}: voltage_map entry {entry!r} is not (name, volts)")
        header["voltage_map"][_string(entry[0])] = _number(path, "voltage_map", entry[1])

    waveform = _group(path, library, "normalized_driver_waveform")
    where = "normalized_driver_waveform."
    header["driver_waveform"] = dict(
        name=_string(_attribute(path, waveform, "driver_waveform_name", where)),
        index_1=_row(path, where + "index_1", _attribute(path, waveform, "index_1", where)),
        index_2=_row(path, where + "index_2", _attribute(path, waveform, "index_2", where)),
        values=[_row(path, where + "values", [row])
                for row in _attribute(path, waveform, "values", where)])
    return header


@functools.lru_cache(maxsize=None)
def _read_io_header(path):
    library = _library_header(path)

    header = {key: _number(path, key, _attribute(path, library, key)) for key in ("nom_process", "nom_temperature")}
    conditions = _group(path, library, "operating_conditions")
    header["condition"] = _group_name(path, conditions)
    supplies = {}
    for entry in library.get_attributes("voltage_map"):
        if not isinstance(entry, list) or len(entry) != 2:
            raise KitError(f"{path}: voltage_map entry {entry!r} is not (name, volts)")
        supplies[_string(entry[0])] = _number(path, "voltage_map", entry[1])
    if IO_SUPPLY not in supplies:
        raise KitError(f"{path}: key voltage_map {IO_SUPPLY} is missing")
    header["supply"] = supplies[IO_SUPPLY]
    return header


def _parse(path, text):
    try:
        return parse(path, text)
    except LibertyError as error:
        raise KitError(str(error)) from None


def _attribute(path, group, key, where=""):
    values = group.get_attributes(key)
    if len(values) != 1:
        state = "is missing" if not values else "appears more than once"
        raise KitError(f"{path}: key {where}{key} {state}")
    return values[0]


def _group(path, group, kind):
    groups = group.get_groups(kind)
    if len(groups) != 1:
        state = "is missing" if not groups else "appears more than once"
        raise KitError(f"{path}: group {kind} {state}")
    return groups[0]


def _group_name(path, group):
    if len(group.args) != 1:
        raise KitError(f"{path}: group {group.group_name} has no single name")
    return _string(group.args[0])


def _string(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def _number(path, key, value):
    if isinstance(value, bool):
        raise KitError(f"{path}: key {key} has a non-numeric value {value!r}")
    try:
        return float(_string(value))
    except ValueError:
        raise KitError(f"{path}: key {key} has a non-numeric value {str(value)!r}") from None


def _row(path, key, value):
    if not isinstance(value, list) or len(value) != 1:
        raise KitError(f"{path}: key {key} is not a single quoted list")
    return [_number(path, key, item) for item in _string(value[0]).split(",")]


def _unit_scale(path, key, text, base):
    match = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([a-zA-Z]*)\s*", text)
    unit = match.group(2).lower() if match else ""
    if not match or not unit.endswith(base) or unit[:-1] not in SI_PREFIXES:
        raise KitError(f"{path}: key {key} has an unknown unit {text!r}")
    scale = _number(path, key, match.group(1)) if match.group(1) else 1.0
    return scale * SI_PREFIXES[unit[:-1]]


# liberty cell tables

@functools.lru_cache(maxsize=None)
def _read_grid(path, cell):
    block = _cell_block(path, cell)
    library = _parse(path, f"library(x) {{\n{block}\n}}\n")
    table = _first_group(_group(path, library, "cell"), "cell_rise")
    if table is None:
        raise KitError(f"{path}: cell {cell} has no cell_rise table")
    where = f"cell {cell} cell_rise "
    index_1 = _row(path, where + "index_1", _attribute(path, table, "index_1", where))
    index_2 = _row(path, where + "index_2", _attribute(path, table, "index_2", where))
    return tuple(index_1), tuple(index_2)


def _cell_block(path, cell):
    text = _read_text(path)
    match = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text, re.M)
    if not match:
        raise KitError(f"{path}: cell {cell} is not in the library")

    # skip strings and comments so braces inside them are not counted
    depth = 0
    tokens = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|[{}]', re.S)
    for token in tokens.finditer(text, match.end() - 1):
        if token.group() == "{":
            depth += 1
        elif token.group() == "}":
            depth -= 1
            if depth == 0:
                return text[match.start():token.end()]
    raise KitError(f"{path}: cell {cell} group is not closed")


def _first_group(group, kind):
    for child in group.groups:
        if child.group_name == kind:
            return child
        found = _first_group(child, kind)
        if found is not None:
            return found
    return None


# spice model bins

@functools.lru_cache(maxsize=None)
def _read_bins(path, device):
    text = _read_text(path)
    start = re.search(r"^\.subckt\s+" + re.escape(DEVICE_PREFIX + device) + r"\s", text,
                      re.M | re.I)
    if not start:
        raise KitError(f"{path}: no subckt {DEVICE_PREFIX}{device}")
    end = re.compile(r"^\.ends\b", re.M | re.I).search(text, start.end())
    if not end:
        raise KitError(f"{path}: subckt {DEVICE_PREFIX}{device} has no .ends")
    cards = _join_cards(text[start.start():end.start()])

    # the model is the last word before the first parameter of the M line
    element = next((card for card in cards if card[:1] in "mM"), "")
    words = []
    for word in re.sub(r"\s*=\s*", "=", element).split()[1:]:
        if "=" in word:
            break
        words.append(word)
    if not words:
        raise KitError(f"{path}: subckt {DEVICE_PREFIX}{device} has no M line naming a model")
    base = words[-1]

    bins = []
    pattern = re.compile(r"\.model\s+" + re.escape(base) + r"\.\d+\s", re.I)
    for card in cards:
        if not pattern.match(card):
            continue
        model = card.split()[1]
        limits = []
        for key in ("lmin", "lmax", "wmin", "wmax"):
            match = re.search(r"\b" + key + r"\s*=\s*(\S+)", card, re.I)
            if not match:
                raise KitError(f"{path}: model {model} key {key} is missing")
            metres = _number(path, f"{model} {key}", match.group(1))
            limits.append(float(f"{metres * 1e6:.12g}"))
        bins.append(tuple(limits))
    if not bins:
        raise KitError(f"{path}: subckt {DEVICE_PREFIX}{device} has no {base}.N model cards")
    return tuple(bins)


def _join_cards(text):
    cards = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and cards:
            cards[-1] += " " + stripped[1:]
        else:
            cards.append(stripped)
    return cards
