from dataclasses import dataclass, field
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
POWER_PORTS = ["VGND", "VNB", "VPB", "VPWR"]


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

    @property
    def ports(self):
        return self.inputs + POWER_PORTS + [self.output]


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

    def kind(self, name):
        if name not in self.kinds:
            raise CellError(f"{self.cells_path}: no cell kind '{name}'")
        entry = self.kinds[name]
        where = f"{self.cells_path}: {name}"
        for key in ("inputs", "output", "function", "pulldown", "pullup"):
            _need(entry, key, where)
        return entry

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
        entry = self.kind(kind)
        pair = self.flavour(flavour)
        cell = Cell(name, flavour, kind, drive, list(entry["inputs"]), entry["output"], entry["function"])

        nodes = iter(f"n{index}" for index in range(1, 1000))
        for side, network, rail, bulk in (("nfet", entry["pulldown"], "VGND", "VNB"), ("pfet", entry["pullup"], "VPWR", "VPB")):
            device = pair[side]
            unit = _number(self.unit, f"{side}_width", self.cells_path) * drive
            for gates, height in _chains(network, f"{self.cells_path}: {kind}.{'pulldown' if side == 'nfet' else 'pullup'}"):
                top = cell.output
                for position, gate in enumerate(gates):
                    if gate not in cell.inputs:
                        raise CellError(f"{self.cells_path}: {kind} network names '{gate}', which is not an input")
                    bottom = rail if position == len(gates) - 1 else next(nodes)
                    width = round(unit * height, 6)
                    if kit is not None:
                        kit.check_size(device["device"], device["length"], width)
                    label = f"{side[0].upper()}{sum(d.bulk == bulk for d in cell.devices) + 1}"
                    cell.devices.append(Device(label, "sky130_fd_pr__" + device["device"], top, gate, bottom, bulk, width, device["length"]))
                    top = bottom
        return cell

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


def _chains(network, where):
    if not isinstance(network, dict) or len(network) != 1:
        raise CellError(f"{where}: a network is one of series: [...] or parallel: [...]")
    (form, gates), = network.items()
    if form not in ("series", "parallel") or not isinstance(gates, list) or not gates:
        raise CellError(f"{where}: a network is one of series: [...] or parallel: [...]")
    if form == "series":
        return [(list(gates), len(gates))]
    return [([gate], 1) for gate in gates]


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
