from dataclasses import dataclass, field
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
POWER_PORTS = ["VGND", "VNB", "VPB", "VPWR"]
RAIL_LEVELS = {"VPWR": 1, "VGND": 0}


class CellError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    stage: int = 0
    role: str = "gate"
    height: int = 1


@dataclass
class Stage:
    """A restoring gate (networks as nested series and parallel lists) or a pass stage between two nets."""

    output: str
    pulldown: object = None
    pullup: object = None
    source: str | None = None
    nfet_gate: str | None = None
    pfet_gate: str | None = None

    @property
    def passing(self):
        return self.source is not None

    def gates(self):
        if self.passing:
            return [self.source, self.nfet_gate, self.pfet_gate]
        return _leaves(self.pulldown) + _leaves(self.pullup)


@dataclass
class Cell:
    name: str
    flavour: str
    kind: str
    drive: int
    inputs: list
    output: str
    function: str
    devices: list = field(default_factory=list)
    stages: list = field(default_factory=list)
    three_state: str | None = None
    slope_class: str = "gate"
    grid: str = ""
    family: str = ""

    @property
    def ports(self):
        return self.inputs + POWER_PORTS + [self.output]

    def levels(self, inputs):
        """Level of every net for the given input levels; a disabled pass stage leaves its output at None."""
        found = dict(RAIL_LEVELS)
        found.update(inputs)
        for stage in self.stages:
            if stage.passing:
                on = found.get(stage.nfet_gate) == 1 or found.get(stage.pfet_gate) == 0
                found[stage.output] = found.get(stage.source) if on else None
                continue
            down = _conducts(stage.pulldown, found, 1)
            up = _conducts(stage.pullup, found, 0)
            if down == up:
                raise CellError(f"{self.name}: stage {stage.output} is {'driven both ways' if down else 'floating'} at {inputs}")
            found[stage.output] = 0 if down else 1
        return found


def _leaves(network):
    if isinstance(network, str):
        return [network]
    (_, children), = network.items()
    return [leaf for child in children for leaf in _leaves(child)]


def _conducts(network, levels, on):
    if isinstance(network, str):
        if levels.get(network) is None:
            raise CellError(f"net {network} has no level")
        return levels[network] == on
    (form, children), = network.items()
    found = [_conducts(child, levels, on) for child in children]
    return all(found) if form == "series" else any(found)


def _height(network):
    if isinstance(network, str):
        return 1
    (form, children), = network.items()
    heights = [_height(child) for child in children]
    return sum(heights) if form == "series" else max(heights)


def _load(path, what):
    path = Path(path)
    if not path.exists():
        raise CellError(f"{path}: no such file")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise CellError(f"{path}: not YAML ({error})") from None
    if not isinstance(data, dict):
        raise CellError(f"{path}: expected a mapping of {what}")
    return data


def _need(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise CellError(f"{where}: missing key '{key}'")
    return mapping[key]


def _number(mapping, key, where):
    value = _need(mapping, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise CellError(f"{where}: '{key}' is {value!r}, not a positive number")
    return value


def _network(value, where):
    if isinstance(value, str) and value:
        return value
    if not isinstance(value, dict) or len(value) != 1:
        raise CellError(f"{where}: a network is a net name, series: [...] or parallel: [...]")
    (form, children), = value.items()
    if form not in ("series", "parallel") or not isinstance(children, list) or not children:
        raise CellError(f"{where}: a network is a net name, series: [...] or parallel: [...]")
    return {form: [_network(child, where) for child in children]}


class CellList:
    def __init__(self, cells_path=ROOT / "cells/cells.yaml", flavours_path=ROOT / "cells/flavours.yaml"):
        self.cells_path = Path(cells_path)
        self.flavours_path = Path(flavours_path)
        self.cells = _load(cells_path, "cell kinds")
        self.flavours = _load(flavours_path, "flavours")
        self.unit = _need(self.cells, "unit", self.cells_path)
        self.kinds = _need(self.cells, "kinds", self.cells_path)
        self.drives = _need(self.cells, "drives", self.cells_path)

    def flavour(self, name):
        if name not in self.flavours:
            raise CellError(f"{self.flavours_path}: no flavour '{name}'")
        entry = self.flavours[name]
        where = f"{self.flavours_path}: {name}"
        for side in ("nfet", "pfet"):
            device = _need(entry, side, where)
            _need(device, "device", f"{where}.{side}")
            length = _need(device, "length", f"{where}.{side}")
            if not isinstance(length, (int, float)) or length <= 0:
                raise CellError(f"{where}.{side}: bad length '{length}'")
        _need(entry, "corners", where)
        return entry

    def corners(self, flavour):
        return list(self.flavour(flavour)["corners"])

    def near_step_slew(self, flavour):
        """The flavour's smallest near-step slew (ns), where it has one."""
        value = self.flavour(flavour).get("near_step_slew")
        if value is not None and not (isinstance(value, (int, float)) and 0 < value < 0.1):
            raise CellError(f"{self.flavours_path}: {flavour}.near_step_slew is {value!r}, not a slew in ns below 0.1")
        return value

    def unmeasured(self, flavour, corner):
        """Kinds that ngspice cannot simulate at a corner, each with the reason."""
        where = f"{self.flavours_path}: {flavour}.unmeasured"
        table = self.flavour(flavour).get("unmeasured", {})
        if not isinstance(table, dict):
            raise CellError(f"{where}: a table of corners is expected")
        for other, kinds in table.items():
            if other not in self.corners(flavour):
                raise CellError(f"{where}: {other} is not a corner of the flavour")
            if not isinstance(kinds, dict) or not all(isinstance(reason, str) and reason.strip() for reason in kinds.values()):
                raise CellError(f"{where}.{other}: each kind needs its reason")
        return dict(table.get(corner, {}))

    def kind(self, name):
        """The kind's entry and the chain length of a kind named with one (tgline3)."""
        length = None
        if name not in self.kinds:
            found = [(base, name[len(base):]) for base, entry in self.kinds.items()
                     if isinstance(entry, dict) and "lengths" in entry and name.startswith(base) and name[len(base):].isdigit()]
            if not found:
                raise CellError(f"{self.cells_path}: no cell kind '{name}'")
            name, length = found[0][0], int(found[0][1])
            if str(length) != found[0][1]:
                raise CellError(f"{self.cells_path}: kind name '{found[0][0]}{found[0][1]}' has a leading zero in its length")
            if length not in self.kinds[name]["lengths"]:
                raise CellError(f"{self.cells_path}: {name} lists no length {length}")
        elif "lengths" in self.kinds[name]:
            raise CellError(f"{self.cells_path}: kind '{name}' is named with its length, as {name}{self.kinds[name]['lengths'][0]}")
        entry = self.kinds[name]
        where = f"{self.cells_path}: {name}"
        for key in ("inputs", "output", "function", "stages"):
            _need(entry, key, where)
        return name, entry, length

    def parse_name(self, name):
        try:
            prefix, rest = name.split("__", 1)
            if not prefix.startswith("ibdel_"):
                raise ValueError
            flavour = prefix.removeprefix("ibdel_")
            kind, drive = rest.rsplit("_", 1)
            drive = int(drive)
        except ValueError:
            raise CellError(f"'{name}' is not a cell name of the form ibdel_FLAVOUR__KIND_DRIVE") from None
        return flavour, kind, drive

    def cell(self, name, kit=None):
        flavour, kind, drive = self.parse_name(name)
        if drive not in self.drives:
            raise CellError(f"{self.cells_path}: drive {drive} of '{name}' is not listed")
        family, entry, length = self.kind(kind)
        pair = self.flavour(flavour)
        cell = Cell(name, flavour, kind, drive, list(entry["inputs"]), entry["output"], entry["function"],
                    three_state=entry.get("three_state"), slope_class=entry.get("class", "gate"), grid=entry.get("grid", family),
                    family=family)
        stages = self._stages(cell, entry, length)
        known = set(cell.inputs) | set(RAIL_LEVELS)
        for number, stage in enumerate(stages):
            for gate in stage.gates():
                if gate not in known:
                    raise CellError(f"{self.cells_path}: {kind} stage {number + 1} reads '{gate}', which is neither an input, a rail "
                                    f"nor the output of an earlier stage")
            if stage.output in known:
                raise CellError(f"{self.cells_path}: {kind} stage {number + 1} drives '{stage.output}', which is already driven")
            known.add(stage.output)
        if cell.output not in known:
            raise CellError(f"{self.cells_path}: no stage of {kind} drives its output {cell.output}")
        cell.stages = stages

        nodes = iter(f"m{index}" for index in range(1, 1000))
        for number, stage in enumerate(stages):
            for side, rail, bulk in (("nfet", "VGND", "VNB"), ("pfet", "VPWR", "VPB")):
                device = pair[side]
                unit = _number(self.unit, f"{side}_width", self.cells_path) * drive
                if stage.passing:
                    gate = stage.nfet_gate if side == "nfet" else stage.pfet_gate
                    branches = [(gate, stage.source, stage.output, 1)]
                else:
                    network = stage.pulldown if side == "nfet" else stage.pullup
                    branches = _branches(network, stage.output, rail, 0, nodes)
                for gate, top, bottom, height in branches:
                    width = round(unit * height, 6)
                    if kit is not None:
                        kit.check_size(device["device"], device["length"], width)
                    label = f"{side[0].upper()}{sum(d.bulk == bulk for d in cell.devices) + 1}"
                    cell.devices.append(Device(label, "sky130_fd_pr__" + device["device"], top, gate, bottom, bulk, width,
                                               device["length"], number, "pass" if stage.passing else "gate", height))
        return cell

    def _stages(self, cell, entry, length):
        where = f"{self.cells_path}: {cell.kind}"
        if not isinstance(entry["stages"], list) or not entry["stages"]:
            raise CellError(f"{where}: stages is a list of stages")
        stages = []
        for number, item in enumerate(entry["stages"], 1):
            here = f"{where} stage {number}"
            if isinstance(item, dict) and "pass" in item:
                values = item["pass"]
                for key in ("from", "to", "nfet", "pfet"):
                    _need(values, key, here)
                # a kind with lengths repeats its pass stage that many times in series
                count = length or 1
                source = values["from"]
                for step in range(count):
                    output = values["to"] if step == count - 1 else f"{values['to'].lower()}{step + 1}"
                    stages.append(Stage(output, source=source, nfet_gate=values["nfet"], pfet_gate=values["pfet"]))
                    source = output
                continue
            for key in ("output", "pulldown", "pullup"):
                _need(item, key, here)
            stages.append(Stage(item["output"], _network(item["pulldown"], here), _network(item["pullup"], here)))
        return stages

    def netlist(self, cell):
        extent = _number(self.unit, "drain_extent", self.cells_path)
        lines = [f"* {cell.name}", f".subckt {cell.name} {' '.join(cell.ports)}"]
        for device in cell.devices:
            area = device.width * extent
            perimeter = 2 * (device.width + extent)
            lines.append(
                f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
                f"w={device.width:.6g} l={device.length:.6g} ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")
        lines += [".ends", ""]
        return "\n".join(lines)


def _branches(network, top, bottom, outer, nodes):
    """(gate, drain, source, stack height) of each device, from the top net down to the bottom one."""
    if isinstance(network, str):
        return [(network, top, bottom, outer + 1)]
    (form, children), = network.items()
    if form == "parallel":
        return [branch for child in children for branch in _branches(child, top, bottom, outer, nodes)]
    heights = [_height(child) for child in children]
    found, upper = [], top
    for number, child in enumerate(children):
        lower = bottom if number == len(children) - 1 else next(nodes)
        others = sum(heights) - heights[number]
        found += _branches(child, upper, lower, outer + others, nodes)
        upper = lower
    return found


def write_netlists(names, folder, kit, cell_list=None):
    cell_list = cell_list or CellList()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = []
    for name in names:
        cell = cell_list.cell(name, kit)
        text = cell_list.netlist(cell)
        path = folder / f"{name}.sp"
        if not path.exists() or path.read_text() != text:
            path.write_text(text)
        cells.append(cell)
    return cells
