import math

from . import spice
from .cells import Cell, Device
from .spice import Batch, SpiceError, fill

SIDES = {"nfet": ("n", "VGND", "VNB"), "pfet": ("p", "VPWR", "VPB")}
STACK_HEIGHTS = (1, 2, 3, 4)

# ramp timing in ps
START = 5
RAMP = 20
SETTLE = 35
STEP = 0.1


def series_cell(flavour, side, height, name, kit, cell_list):
    """height devices of the flavour's unit width in series, from the drain D down to the rail, gates on G."""
    letter, rail, bulk = SIDES[side]
    entry = cell_list.flavour(flavour)[side]
    device, length, width = entry["device"], entry["length"], cell_list.unit[f"{side}_width"]
    kit.check_size(device, length, width)
    nets = ["D"] + [f"s{number}" for number in range(1, height)] + [rail]
    transistors = [Device(f"{letter.upper()}{number + 1}", "sky130_fd_pr__" + device, nets[number], "G", nets[number + 1], bulk,
                          width, length, height=height) for number in range(height)]
    return Cell(name, flavour, side, 1, ["G"], "D", "", transistors)


def device_cells(flavour, kit, cell_list):
    return {side: series_cell(flavour, side, 1, f"ibdel_{flavour}__{side}", kit, cell_list) for side in SIDES}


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


def stack_cells(flavour, kit, cell_list):
    return {(side, height): series_cell(flavour, side, height, f"ibdel_{flavour}__{side}{height}", kit, cell_list)
            for side in SIDES for height in STACK_HEIGHTS}


def stack_batch(flavour, corner, kit, cell_list):
    """Operating point of each stack with its gates on and of one device with its channel off."""
    facts = kit.corner(corner)
    cells = stack_cells(flavour, kit, cell_list)
    vdd = f"{facts['voltage']:g}"

    stacks, points, blocks = [], [], []
    for index, (side, (letter, rail, _)) in enumerate(SIDES.items()):
        on = "VPWR" if side == "nfet" else "VGND"
        currents, values = [], []
        for height in STACK_HEIGHTS:
            name = cells[side, height].name
            source = f"v{letter}_s{height} {letter}_s{height} 0 {vdd}" if side == "nfet" else f"v{letter}_s{height} VPWR {letter}_s{height} {vdd}"
            stacks += [source, f"x{letter}_s{height} {on} VGND VGND VPWR VPWR {letter}_s{height} {name}"]
            currents.append(f"let i{height} = -i(v{letter}_s{height})")
            values.append(f"$&i{height}")
        first = cells[side, 1].devices[0]
        points.append(dict(kind="stack", role=side, device=first.model.removeprefix("sky130_fd_pr__"), length=first.length,
                           width=first.width))
        blocks.append(fill("stack_point.sp", index=index, currents="\n".join(currents), side=letter, device=first.name.lower(),
                           model=first.model.lower(), values=" ".join(values)))

    name = f"ibdel_{flavour}__stacks"
    netlist = "".join(cell_list.netlist(cell) for cell in cells.values())
    deck = fill("stack.sp", flavour=flavour, corner=corner, models="\n".join(kit.model_cards(facts["process"])),
                netlist=f"{name}.sp", temperature=f"{facts['temperature']:g}", options=spice.OPTIONS, vdd=vdd,
                stacks="\n".join(stacks), nfet=cells["nfet", 1].name, pfet=cells["pfet", 1].name, points="\n".join(blocks))
    return Batch(f"{name}/{corner}", deck, {f"{name}.sp": netlist}, points, [len(STACK_HEIGHTS) + 1] * len(points))


def collect_stacks(batch, values):
    """Stack factor I_1/I_n of each height and the gate-drain overlap per width of each side."""
    result = {}
    for point, printed in zip(batch.points, values):
        *currents, overlap = printed
        for height, current in zip(STACK_HEIGHTS, currents):
            _check(batch, point, f"current of {height} in series", current)
        factors = [currents[0] / current for current in currents]
        overlap_ff_per_um = overlap / point["width"] * 1e15
        _check(batch, point, "overlap", overlap_ff_per_um)
        result[point["role"]] = {"stack_factor": dict(zip(STACK_HEIGHTS, factors)), "overlap_ff_per_um": overlap_ff_per_um}
    return result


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
    return run(flavours_and_corners, kit, cell_list, build)[0]


def run(flavours_and_corners, kit, cell_list, build=spice.ROOT / "build"):
    """Device figures of each flavour and corner with the stack factors and overlaps, the cache hits, and the batch keys
    of each flavour and corner."""
    pairs = list(flavours_and_corners)
    batches = [device_batch(flavour, corner, kit, cell_list) for flavour, corner in pairs]
    stacks = [stack_batch(flavour, corner, kit, cell_list) for flavour, corner in pairs]
    values, hits = spice.run(batches + stacks, build)
    result, keys = {}, {}
    for number, pair in enumerate(pairs):
        figures = collect(batches[number], values[number], kit, pair[1])
        extra = collect_stacks(stacks[number], values[len(pairs) + number])
        result[pair] = {side: {**figures[side], **extra[side]} for side in figures}
        keys[pair] = [spice.batch_key(batches[number]), spice.batch_key(stacks[number])]
    return result, hits, keys


def _check(batch, point, figure, value):
    if not (math.isfinite(value) and value > 0):
        raise SpiceError(f"{batch.name}: {point['device']} {figure} is {value:g}, not a positive number")


def _seconds(value_ps):
    return f"{value_ps * 1e-12:.6e}"
