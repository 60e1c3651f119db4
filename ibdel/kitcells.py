import itertools
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import flavour as flavour_level
from .cells import POWER_PORTS, RAIL_LEVELS, Cell, CellError, Device
from .kit import HD_LIBRARY, SI_PREFIXES

KIT_NETLIST = Path("libs.ref") / HD_LIBRARY / "spice" / f"{HD_LIBRARY}.spice"
KIT_VERILOG = Path("libs.ref") / HD_LIBRARY / "verilog"
VERILOG_FILES = ("primitives.v", f"{HD_LIBRARY}.v")
PREFIX = f"{HD_LIBRARY}__"
FLAVOUR = "kit"
# the kit cells are the hd pair, nfet_01v8 with pfet_01v8_hvt, so they take the hvt inverters' slope shapes and tau
SHAPES = "hvt"
SI = {**SI_PREFIXES, "meg": 1e6, "g": 1e9, "t": 1e12}


class KitCellError(CellError):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    text: str
    devices: list


@dataclass
class KitStage:
    """One channel-connected component of a kit netlist, in the order the signal reaches it."""

    outputs: list
    devices: list


@dataclass
class KitCell(Cell):
    port_order: list = field(default_factory=list)
    text: str = ""

    @property
    def ports(self):
        return list(self.port_order)

    def levels(self, inputs):
        """Switch-level value of every component output, each component pulled to one rail through conducting devices."""
        found = dict(RAIL_LEVELS)
        found.update(inputs)
        for stage in self.stages:
            for device in stage.devices:
                if found.get(device.gate) is None:
                    raise CellError(f"{self.name}: gate {device.gate} of {device.name} has no level at {inputs}")
            for net in stage.outputs:
                up = net in flavour_level._connected(stage, found, "VPWR")
                down = net in flavour_level._connected(stage, found, "VGND")
                if up == down:
                    raise CellError(f"{self.name}: {net} is {'driven both ways' if up else 'floating'} at {inputs}")
                found[net] = 1 if up else 0
        return found


def full_name(name):
    return name if name.startswith(PREFIX) else PREFIX + name


def _value(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise KitCellError(f"{where}: '{text}' is not a number")
    return float(match[1]) * SI[match[2] or ""]


def read_subckt(path, name):
    """The subckt's text as the kit gives it, its port order and its devices (sizes in um)."""
    path = Path(path)
    if not path.is_file():
        raise KitCellError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    start = next((number for number, line in enumerate(lines)
                  if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1:2] == [name]), None)
    if start is None:
        raise KitCellError(f"{path}: no subckt {name}")
    end = next((number for number in range(start + 1, len(lines)) if lines[number].split()[:1] and
                lines[number].split()[0].lower() == ".ends"), None)
    if end is None:
        raise KitCellError(f"{path}:{start + 1}: subckt {name} has no .ends")

    # continuation lines join their card, and each card keeps its first line number for messages
    cards = []
    for number in range(start, end):
        text = lines[number].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not cards:
                raise KitCellError(f"{path}:{number + 1}: continuation with no card before it")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + text[1:])
        else:
            cards.append((number + 1, text))
    ports = cards[0][1].split()[2:]
    if not ports or len(set(ports)) != len(ports):
        raise KitCellError(f"{path}:{start + 1}: subckt {name} has no ports or a port twice")

    devices = []
    for number, text in cards[1:]:
        where = f"{path}:{number}"
        words = re.sub(r"\s*=\s*", "=", text).split()
        nets = [word for word in words[1:] if "=" not in word]
        values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if not words[0][:1].lower() == "x" or len(nets) != 5 or not {"w", "l"} <= set(values):
            raise KitCellError(f"{where}: '{text}' is not a transistor line (Xname drain gate source bulk model w= l=)")
        drain, gate, source, bulk, model = nets
        if bulk not in ("VNB", "VPB"):
            raise KitCellError(f"{where}: {words[0]} has its bulk on {bulk}, not VNB or VPB")
        # the models set .option scale=1.0u, so w=650000u is 0.65 um
        width, length = _value(values["w"], where), _value(values["l"], where)
        devices.append(Device(words[0], model, drain, gate, source, bulk, float(f"{width:.9g}"), float(f"{length:.9g}")))
    if not devices:
        raise KitCellError(f"{path}:{start + 1}: subckt {name} has no devices")
    text = "\n".join(lines[start:end + 1]) + "\n"
    return Subckt(name, ports, text, devices)


# functions from the kit's Verilog models

def verilog_ports(path, name):
    """Direction of each signal port of the module, from its first definition in the kit's Verilog."""
    text = Path(path).read_text(errors="replace")
    match = re.search(rf"^\s*module\s+{re.escape(name)}\s*\((.*?)\);(.*?)^\s*endmodule", text, re.M | re.S)
    if not match:
        raise KitCellError(f"{path}: no module {name}")
    directions = dict((port, direction) for direction, port in re.findall(r"^\s*(input|output)\s+(\w+)\s*;", match[2], re.M))
    return {port: direction for port, direction in directions.items() if port not in POWER_PORTS}


def truth_tables(kit, subckts, folder):
    """Each cell's output for every input vector, from Icarus Verilog on the kit's functional models."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise KitCellError(f"{tool} is not on PATH; the kit cells' functions come from the kit's Verilog through it")
    sources = [kit.root / KIT_VERILOG / name for name in VERILOG_FILES]
    for source in sources:
        if not source.is_file():
            raise KitCellError(f"{source}: no such file")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    lines = ["`timescale 1ns / 1ps", "module ibdel_truth;"]
    plans = {}
    for number, subckt in enumerate(subckts):
        directions = verilog_ports(sources[1], subckt.name)
        signals = [port for port in subckt.ports if port not in POWER_PORTS]
        if sorted(directions) != sorted(signals):
            raise KitCellError(f"{subckt.name}: the netlist's signal ports {signals} are not the Verilog module's {sorted(directions)}")
        inputs = [port for port in signals if directions[port] == "input"]
        outputs = [port for port in signals if directions[port] == "output"]
        if len(outputs) != 1 or not inputs:
            raise KitCellError(f"{subckt.name}: {len(outputs)} outputs and {len(inputs)} inputs; a kit cell has one output")
        plans[subckt.name] = (inputs, outputs[0])
        lines.append(f"  reg [{len(inputs) - 1}:0] in{number}; wire out{number};")
        connections = [f".{pin}(in{number}[{position}])" for position, pin in enumerate(inputs)] + [f".{outputs[0]}(out{number})"]
        lines.append(f"  {subckt.name} cell{number} ({', '.join(connections)});")
    lines += ["  integer vector;", "  initial begin"]
    for number, subckt in enumerate(subckts):
        count = 2 ** len(plans[subckt.name][0])
        lines += [f"    for (vector = 0; vector < {count}; vector = vector + 1) begin",
                  f"      in{number} = vector; #1 $display(\"ibdel {subckt.name} %0d %b\", vector, out{number});", "    end"]
    lines += ["    $finish;", "  end", "endmodule", ""]
    (folder / "truth.v").write_text("\n".join(lines))

    compiled = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-s", "ibdel_truth", "-o", "truth.vvp",
                               "truth.v", *map(str, sources)], cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise KitCellError(f"iverilog on the kit's Verilog failed (exit {compiled.returncode}), log {folder / 'iverilog.log'}")
    ran = subprocess.run(["vvp", "-n", "truth.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise KitCellError(f"vvp failed (exit {ran.returncode}), log {folder / 'vvp.log'}")

    tables = {name: {} for name in plans}
    for number, line in enumerate(ran.stdout.splitlines(), 1):
        if not line.startswith("ibdel "):
            continue
        words = line.split()
        if len(words) != 4 or words[1] not in tables or not words[2].isdigit():
            raise KitCellError(f"{folder / 'vvp.log'}:{number}: unparsed line '{line}'")
        if words[3] not in ("0", "1"):
            raise KitCellError(f"{words[1]}: output is {words[3]} at input vector {words[2]} in the kit's Verilog")
        tables[words[1]][int(words[2])] = int(words[3])
    for name, (inputs, _) in plans.items():
        if sorted(tables[name]) != list(range(2 ** len(inputs))):
            raise KitCellError(f"{name}: the Verilog run printed {len(tables[name])} of {2 ** len(inputs)} vectors")
    return {name: (inputs, output, tables[name]) for name, (inputs, output) in plans.items()}


def sum_of_products(inputs, table):
    """A Liberty function from a truth table (bit k of the vector is input k), prime implicants covered greedily."""
    count = len(inputs)
    ones = [vector for vector in range(2 ** count) if table[vector]]
    if not ones or len(ones) == 2 ** count:
        raise KitCellError(f"the function of {', '.join(inputs)} is constant")
    # an implicant is (value, mask), mask bits being the inputs it leaves out
    current = {(vector, 0) for vector in ones}
    primes = set()
    while current:
        merged, used = set(), set()
        for (value, mask), (other, other_mask) in itertools.combinations(sorted(current), 2):
            differ = value ^ other
            if mask == other_mask and bin(differ).count("1") == 1:
                merged.add((value & ~differ, mask | differ))
                used |= {(value, mask), (other, other_mask)}
        primes |= current - used
        current = merged

    def covers(implicant, vector):
        value, mask = implicant
        return vector & ~mask == value & ~mask

    chosen, left = [], set(ones)
    while left:
        best = max(sorted(primes), key=lambda implicant: (sum(covers(implicant, vector) for vector in left),
                                                          bin(implicant[1]).count("1")))
        chosen.append(best)
        left = {vector for vector in left if not covers(best, vector)}

    terms = []
    for value, mask in sorted(chosen, key=lambda implicant: [((implicant[1] >> bit) & 1, -((implicant[0] >> bit) & 1))
                                                               for bit in range(count)]):
        literals = [inputs[bit] if value >> bit & 1 else f"!{inputs[bit]}" for bit in range(count) if not mask >> bit & 1]
        terms.append("&".join(literals))
    if len(terms) == 1:
        return terms[0]
    return " | ".join(term if "&" not in term else f"({term})" for term in terms)


# cells

def _stages(cell):
    """Channel-connected components in the order the inputs reach them; each device takes its component's number."""
    for device in cell.devices:
        device.stage = 0
    groups = flavour_level.components(cell)
    known = set(cell.inputs) | set(RAIL_LEVELS)
    ordered = []
    while groups:
        ready = [group for group in groups if set(group.gates) <= known]
        if not ready:
            waiting = sorted({gate for group in groups for gate in group.gates} - known)
            raise KitCellError(f"{cell.name}: gates {', '.join(waiting)} are driven by no earlier component")
        for group in ready:
            groups.remove(group)
            ordered.append(group)
            known |= set(group.outputs)
    stages = []
    for number, group in enumerate(ordered):
        for device in group.devices:
            device.stage = number
        stages.append(KitStage(list(group.outputs), list(group.devices)))
    if cell.output not in known:
        raise KitCellError(f"{cell.name}: no component drives the output {cell.output}")
    return stages


def kit_cells(names, kit, cell_list, folder, pair_of):
    """Kit cells from the kit's plain netlist and Verilog models, each netlist written to folder as the kit gives it.

    pair_of names the flavour whose device pair the kit cells must use, the one whose slope shapes they take.
    """
    path = kit.root / KIT_NETLIST
    subckts = [read_subckt(path, full_name(name)) for name in names]
    tables = truth_tables(kit, subckts, Path(folder).parent / "verilog")
    pair = cell_list.flavour(pair_of)
    allowed = {side: "sky130_fd_pr__" + pair[side]["device"] for side in ("nfet", "pfet")}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = []
    for subckt in subckts:
        inputs, output, table = tables[subckt.name]
        for device in subckt.devices:
            side = "nfet" if device.bulk == "VNB" else "pfet"
            if device.model != allowed[side]:
                raise KitCellError(f"{subckt.name}: {device.name} is {device.model}, not the hd pair's {allowed[side]}, "
                                   f"so the {pair_of} slope shapes do not apply")
            kit.check_size(pair[side]["device"], device.length, device.width)
        kind, drive = subckt.name.removeprefix(PREFIX).rsplit("_", 1)
        cell = KitCell(subckt.name, FLAVOUR, kind, int(drive), inputs, output, sum_of_products(inputs, table),
                       devices=subckt.devices, grid=kind, family=kind, port_order=subckt.ports, text=subckt.text)
        cell.stages = _stages(cell)
        for vector, value in table.items():
            levels = cell.levels({pin: vector >> bit & 1 for bit, pin in enumerate(inputs)})
            if levels[output] != value:
                raise KitCellError(f"{subckt.name}: the netlist gives {output} = {levels[output]} where the Verilog gives {value} "
                                   f"at {dict((pin, vector >> bit & 1) for bit, pin in enumerate(inputs))}")
        target = folder / f"{subckt.name}.sp"
        if not target.exists() or target.read_text() != subckt.text:
            target.write_text(subckt.text)
        cells.append(cell)
    return cells
