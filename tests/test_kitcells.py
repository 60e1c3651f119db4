import itertools
import json
import os
import re
import subprocess
from pathlib import Path
from string import Template

import pytest
from liberty.parser import parse_liberty

from ibdel import kitcells, plans, spice
from ibdel.cells import CellList
from ibdel.kit import Kit
from measures import built, fitted_model, measures, within

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CORNER = "tt_025C_1v80"
LIBRARY = ROOT / "build" / "lib" / f"ibdel_kit__{CORNER}.lib"
FIT = ROOT / "build" / "fit" / f"kit__{CORNER}.json"
KINDS = ["inv_2", "nand4_1", "nor3_1", "xor2_1", "mux2i_1", "buf_8"]
XOR = "sky130_fd_sc_hd__xor2_1"
MUX = "sky130_fd_sc_hd__mux2i_1"


def vectors(inputs):
    for vector in range(2 ** len(inputs)):
        yield vector, {pin: vector >> bit & 1 for bit, pin in enumerate(inputs)}


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def netlist(kit):
    return kit.root / kitcells.KIT_NETLIST


@pytest.fixture(scope="module")
def built_cells(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit")
    cells = kitcells.kit_cells(KINDS, kit, CellList(), folder / "netlists", "hvt")
    subckts = [kitcells.read_subckt(kit.root / kitcells.KIT_NETLIST, cell.name) for cell in cells]
    tables = kitcells.truth_tables(kit, subckts, folder / "truth")
    return {cell.name: cell for cell in cells}, tables


# netlist reader

def test_port_order_and_sizes(netlist):
    subckt = kitcells.read_subckt(netlist, MUX)
    assert subckt.ports == ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert len(subckt.devices) == 10
    sizes = {(device.bulk, device.width, device.length) for device in subckt.devices}
    assert sizes == {("VNB", 0.65, 0.15), ("VPB", 1.0, 0.15)}


def test_text_is_verbatim(netlist):
    text = netlist.read_text()
    found = re.search(rf"^\.subckt {MUX} .*?^\.ends[^\n]*\n", text, re.M | re.S)
    assert found, f"{netlist} has no subckt {MUX}"
    assert kitcells.read_subckt(netlist, MUX).text == found[0]


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__nocell_1", "sky130_fd_sc_hd__mux2i"])
def test_missing_cell(netlist, name):
    with pytest.raises(kitcells.KitCellError, match=re.escape(name)):
        kitcells.read_subckt(netlist, name)


@pytest.mark.parametrize("name, device", [("kit_missing_net", "Xnonet"), ("kit_no_width", "Xnowidth"),
                                          ("kit_bad_number", "Xnumber")])
def test_garbled_device_line(name, device):
    path = CASES / "kit_garbled.spice"
    number = next(position for position, line in enumerate(path.read_text().splitlines(), 1) if line.startswith(device))
    with pytest.raises(kitcells.KitCellError, match=re.escape(f"{path}:{number}:")):
        kitcells.read_subckt(path, name)


def test_continuation_lines():
    subckt = kitcells.read_subckt(CASES / "kit_continued.spice", "kit_continued_inv")
    assert subckt.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert [(device.name, device.model, device.width, device.length) for device in subckt.devices] == [
        ("X0", "sky130_fd_pr__nfet_01v8", 0.65, 0.15), ("X1", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)]


def test_continued_port_line_of_the_kit(netlist):
    subckt = kitcells.read_subckt(netlist, "sky130_fd_sc_hd__lpflow_isobufsrckapwr_16")
    assert subckt.ports == ["A", "SLEEP", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "X"]


# functions

def test_functions_match_the_verilog(built_cells):
    cells, tables = built_cells
    assert sorted(tables) == sorted(cells)
    for name, (inputs, output, table) in tables.items():
        cell = cells[name]
        assert (cell.inputs, cell.output) == (inputs, output)
        found = {vector: int(plans.evaluate_function(cell.function, levels)) for vector, levels in vectors(inputs)}
        assert found == table, f"{name}: function {cell.function}"


def test_xor_table_gives_two_terms():
    function = kitcells.sum_of_products(["A", "B"], {0: 0, 1: 1, 2: 1, 3: 0})
    assert function.count("|") == 1
    assert [plans.evaluate_function(function, levels) for _, levels in vectors(["A", "B"])] == [False, True, True, False]


def test_every_three_input_table():
    inputs = ["A", "B", "C"]
    for bits in range(1, 2 ** 8 - 1):
        table = {vector: bits >> vector & 1 for vector in range(8)}
        function = kitcells.sum_of_products(inputs, table)
        assert all(plans.evaluate_function(function, levels) == table[vector] for vector, levels in vectors(inputs)), function


@pytest.mark.parametrize("value", [0, 1])
def test_constant_table_fails(value):
    with pytest.raises(kitcells.KitCellError, match="constant"):
        kitcells.sum_of_products(["A", "B"], {vector: value for vector in range(4)})


# when conditions

@pytest.mark.parametrize("name", [XOR, MUX])
def test_when_holds_at_its_side_state_only(kit, built_cells, name):
    cell = built_cells[0][name]
    arcs = plans.plan_arcs(cell, *kit.grid(cell.kind, cell.drive))
    for arc in arcs:
        others = [pin for pin in cell.inputs if pin != arc.pin]
        assert arc.when is not None, f"{arc.name} has no when"
        for levels in itertools.product((0, 1), repeat=len(others)):
            sides = dict(zip(others, levels))
            assert plans.evaluate_function(arc.when, sides) == (sides == arc.sides), f"{arc.name} when {arc.when} at {sides}"
        low, high = (plans.evaluate_function(cell.function, {**arc.sides, arc.pin: level}) for level in (0, 1))
        assert low != high, f"{arc.name}: {arc.pin} does not switch {cell.output} at {arc.sides}"
        assert arc.sense == ("positive_unate" if high else "negative_unate"), arc.name


def test_written_when_groups_of_the_mux(kit, built_cells):
    cell = built_cells[0][MUX]
    planned = sorted((arc.pin, arc.sense, arc.when) for arc in plans.plan_arcs(cell, *kit.grid(cell.kind, cell.drive)))
    library = parse_liberty(built(LIBRARY).read_text())
    groups = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == MUX]
    if not groups:
        pytest.fail(f"{LIBRARY} has no cell {MUX}. Run make sample, and see signoff/pending for the cells it leaves out.")
    output, = [pin for pin in groups[0].get_groups("pin") if str(pin.args[0]).strip('"') == "Y"]
    written = sorted((str(timing["related_pin"]).strip('"'), str(timing["timing_sense"]), str(timing["when"]).strip('"'))
                     for timing in output.get_groups("timing"))
    assert written == planned


# switch levels

def test_levels_match_the_verilog(built_cells):
    cells, tables = built_cells
    for name, (inputs, output, table) in tables.items():
        for vector, levels in vectors(inputs):
            assert cells[name].levels(levels)[output] == table[vector], f"{name} at {levels}"


def test_netlist_against_the_verilog_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(kitcells, "KIT_NETLIST", CASES / "kit_wrong.spice")
    wrong = r"sky130_fd_sc_hd__nand2_1: the netlist gives Y = \d where the Verilog gives \d"
    with pytest.raises(kitcells.KitCellError, match=wrong):
        kitcells.kit_cells(["nand2_1"], kit, CellList(), tmp_path / "netlists", "hvt")


# xor2 side states in a deck of their own

def fitted_delay(fit, arc, edge):
    return fitted_model(fit, arc, edge, 0, "gate")


@pytest.fixture(scope="module")
def xor_delays(kit, netlist, tmp_path_factory):
    fit = json.loads(built(FIT).read_text())
    subckt = kitcells.read_subckt(netlist, XOR)
    slews, loads = kit.grid("xor2", 1, CORNER)
    slew, load = slews[len(slews) // 2], loads[len(loads) // 2]
    header = kit.header(CORNER)
    facts = kit.corner(CORNER)
    vdd = facts["voltage"]
    ramp = slew * header["slew_derate_from_library"] / ((header["slew_upper_threshold_pct_rise"] - header["slew_lower_threshold_pct_rise"]) / 100)
    found = {}
    for when, level in (("B", 1), ("!B", 0)):
        # with B high the output falls as A rises
        up_edge, down_edge = ("fall", "rise") if level else ("rise", "fall")
        folder = tmp_path_factory.mktemp(f"xor_{level}")
        (folder / ".spiceinit").write_text(spice.SPICEINIT)
        (folder / f"{XOR}.sp").write_text(subckt.text)
        start, second = 0.1, 2.1 + ramp
        text = Template((CASES / "kit_xor2_side_state.sp").read_text()).substitute(
            cell=XOR, corner=CORNER, models="\n".join(kit.model_cards(facts["process"])), netlist=f"{XOR}.sp",
            temperature=f"{facts['temperature']:g}", options=spice.OPTIONS, vdd=f"{vdd:g}", level=f"{level * vdd:g}",
            ports=" ".join(subckt.ports), load=f"{load * 1e-12:.6e}",
            rise_start=f"{start}n", rise_end=f"{start + ramp:.6f}n", fall_start=f"{second:.6f}n", fall_end=f"{second + ramp:.6f}n",
            step="0.1p", stop=f"{second + ramp + 2:.6f}n",
            input_rise=f"{header['input_threshold_pct_rise'] / 100 * vdd:.6g}", input_fall=f"{header['input_threshold_pct_fall'] / 100 * vdd:.6g}",
            output_up=f"{header[f'output_threshold_pct_{up_edge}'] / 100 * vdd:.6g}",
            output_down=f"{header[f'output_threshold_pct_{down_edge}'] / 100 * vdd:.6g}", up_edge=up_edge, down_edge=down_edge)
        (folder / "deck.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
        values = measures(result.stdout, ["up_delay", "down_delay"])
        measured = {up_edge: values["up_delay"], down_edge: values["down_delay"]}
        found[when] = {edge: (measured[edge], fitted_delay(fit, f"{XOR}/A[{when}]", edge)(slew, load) * 1e-9)
                       for edge in plans.EDGES}
    return found


@pytest.mark.parametrize("when", ["B", "!B"])
def test_xor_side_state_against_the_model(xor_delays, when):
    for edge, (measured, model) in xor_delays[when].items():
        assert within(model, measured), f"A[{when}] {edge}: model {model * 1e12:.2f} ps, ngspice {measured * 1e12:.2f} ps"


def test_xor_side_states_differ(xor_delays):
    for edge in plans.EDGES:
        first, second = xor_delays["B"][edge][0], xor_delays["!B"][edge][0]
        assert not within(first, second) and not within(second, first), \
            f"{edge}: B {first * 1e12:.2f} ps, !B {second * 1e12:.2f} ps"
