import math

from . import spice
from .cells import Cell, Device
from .spice import Batch, SpiceError, fill

SIDES = {"nfet": ("n", "VGND", "VNB"), "pfet": ("p", "VPWR", "VPB")}

# ramp timing in ps
START = 5
RAMP = 20
SETTLE = 35
STEP = 0.1


def device_cells(flavour, kit, cell_list):
    pair = cell_list.flavour(flavour)
    cells = {}
    for side, (letter, rail, bulk) in SIDES.items():
        device, length = pair[side]["device"], pair[side]["length"]
        width = cell_list.unit[f"{side}_width"]
        kit.check_size(device, length, width)
        transistor = Device(f"{letter.upper()}1", "sky130_fd_pr__" + device, "D", "G", rail, bulk, width, length)
        cells[side] = Cell(f"ibdel_{flavour}__{side}", flavour, side, 1, ["G"], "D", "", [transistor])
    return cells


def device_batch(flavour, corner, kit, cell_list):
    facts = kit.corner(corner)
    cells = device_cells(flavour, kit, cell_list)
    stop = _seconds(START + RAMP + SETTLE)

    points, blocks = [], []
    for index, (side, cell) in enumerate(cells.items()):
        transistor = cell.devices[0]
        points.append(dict(kind="device", role=side, device=transistor.model.removeprefix("sky130_fd_pr__"),
                           length=transistor.length, width=transistor.width))
        blocks.append(fill("device_point.sp", index=index, side=SIDES[side][0], stop=stop))

    # one-device cells, so that ad, as, pd and ps are those of the cell netlists
    name = f"ibdel_{flavour}__devices"
    netlist = "".join(cell_list.netlist(cell) for cell in cells.values())
    deck = fill("device.sp", flavour=flavour, corner=corner, models="\n".join(kit.model_cards(facts["process"])),
                netlist=f"{name}.sp", temperature=f"{facts['temperature']:g}", options=spice.OPTIONS,
                vdd=f"{facts['voltage']:g}", nfet=cells["nfet"].name, pfet=cells["pfet"].name, start=_seconds(START),
                end=_seconds(START + RAMP), step=_seconds(STEP), stop=stop, points="\n".join(blocks))
    return Batch(f"{name}/{corner}", deck, {f"{name}.sp": netlist}, points, [4] * len(points))


def collect(batch, values, kit, corner):
    vdd = kit.corner(corner)["voltage"]
    result = {}
    for point, printed in zip(batch.points, values):
        width = point["width"]

        # the deck's sources read negative while they deliver
        current, gate_charge, drain_charge, switch_charge = (-value for value in printed)
        figures = dict(isat_ua_per_um=current / width * 1e6, cg_ff_per_um=gate_charge / vdd / width * 1e15,
                       cd_ff_per_um=drain_charge / vdd / width * 1e15, cg_switch_ff_per_um=switch_charge / vdd / width * 1e15)
        for figure, value in figures.items():
            _check(batch, point, figure, value)
        figures["rd_ohm_um"] = vdd / current * width
        _check(batch, point, "rd_ohm_um", figures["rd_ohm_um"])

        result[point["role"]] = dict(device=point["device"], length_um=point["length"], width_um=width, vdd=vdd, **figures)
    return result


def measure(flavours_and_corners, kit, cell_list, build=spice.ROOT / "build"):
    pairs = list(flavours_and_corners)
    batches = [device_batch(flavour, corner, kit, cell_list) for flavour, corner in pairs]
    values, _ = spice.run(batches, build)
    return {pair: collect(batch, printed, kit, pair[1]) for pair, batch, printed in zip(pairs, batches, values)}


def _check(batch, point, figure, value):
    if not (math.isfinite(value) and value > 0):
        raise SpiceError(f"{batch.name}: {point['device']} {figure} is {value:g}, not a positive number")


def _seconds(value_ps):
    return f"{value_ps * 1e-12:.6e}"
