import copy
import re
from pathlib import Path

import pytest
import yaml

from ibdel.cells import CellError, CellList
from ibdel.kit import Kit, KitError

ROOT = Path(__file__).resolve().parent.parent
CELLS = yaml.safe_load((ROOT / "cells/cells.yaml").read_text())
FLAVOURS = yaml.safe_load((ROOT / "cells/flavours.yaml").read_text())
UNIT = CELLS["unit"]

# side, drain, gate, source and width in units at drive 1; ~ is a net inside a series stack
DEVICES = {
    "inv": ["N Y A VGND 1", "P Y A VPWR 1"],
    "buf": ["N n1 A VGND 1", "P n1 A VPWR 1", "N X n1 VGND 1", "P X n1 VPWR 1"],
    "nand2": ["N Y A ~ 2", "N ~ B VGND 2", "P Y A VPWR 1", "P Y B VPWR 1"],
    "nor2": ["N Y A VGND 1", "N Y B VGND 1", "P Y A ~ 2", "P ~ B VPWR 2"],
    "nand4": ["N Y A ~ 4", "N ~ B ~ 4", "N ~ C ~ 4", "N ~ D VGND 4",
              "P Y A VPWR 1", "P Y B VPWR 1", "P Y C VPWR 1", "P Y D VPWR 1"],
    "nor3": ["N Y A VGND 1", "N Y B VGND 1", "N Y C VGND 1", "P Y A ~ 3", "P ~ B ~ 3", "P ~ C VPWR 3"],
    "xor2": ["N n1 A VGND 1", "N n1 B VGND 1", "P n1 A ~ 2", "P ~ B VPWR 2",
             "N X A ~ 2", "N ~ B VGND 2", "N X n1 VGND 1", "P X n1 ~ 2", "P ~ A VPWR 2", "P ~ B VPWR 2"],
    "tgate": ["N n1 A VGND 1", "P n1 A VPWR 1", "N n2 n1 VGND 1", "P n2 n1 VPWR 1",
              "N enb EN VGND 1", "P enb EN VPWR 1", "N n2 EN Z 1", "P n2 enb Z 1"],
    "tgline2": ["N n1 A VGND 1", "P n1 A VPWR 1", "N n2 n1 VGND 1", "P n2 n1 VPWR 1",
                "N n2 VPWR x1 1", "P n2 VGND x1 1", "N x1 VPWR X 1", "P x1 VGND X 1"],
}


@pytest.fixture(scope="module")
def kit():
    return Kit()


def model(flavour, side):
    return "sky130_fd_pr__" + FLAVOURS[flavour][side]["device"]


def by_side(cell):
    return ([device for device in cell.devices if device.bulk == "VNB"],
            [device for device in cell.devices if device.bulk == "VPB"])


def named_nets(cell):
    return set(cell.ports) | {stage.output for stage in cell.stages}


def rows(cell):
    named = named_nets(cell)
    found = []
    for device in cell.devices:
        side = "N" if device.bulk == "VNB" else "P"
        width = device.width / UNIT["nfet_width" if side == "N" else "pfet_width"] / cell.drive
        nets = [net if net in named else "~" for net in (device.drain, device.gate, device.source)]
        found.append(" ".join([side, *nets, f"{width:g}"]))
    return sorted(found)


def write_yaml(path, data):
    path.write_text(yaml.safe_dump(data))
    return path


def edited_cells(tmp_path, edit):
    data = copy.deepcopy(CELLS)
    edit(data)
    return write_yaml(tmp_path / "cells.yaml", data)


def stage(data, kind, number):
    return data["kinds"][kind]["stages"][number - 1]


def assert_names(error, *words):
    for word in words:
        assert str(word) in str(error.value)


# devices

@pytest.mark.parametrize("name, drive", [("ibdel_svt__inv_1", 1), ("ibdel_svt__inv_4", 4)])
def test_inverter_devices(kit, name, drive):
    cell = CellList().cell(name, kit)
    assert len(cell.devices) == 2
    (nfet,), (pfet,) = by_side(cell)

    assert nfet.model == model("svt", "nfet")
    assert nfet.width == pytest.approx(UNIT["nfet_width"] * drive)
    assert nfet.length == FLAVOURS["svt"]["nfet"]["length"]
    assert (nfet.drain, nfet.gate, nfet.source) == ("Y", "A", "VGND")

    assert pfet.model == model("svt", "pfet")
    assert pfet.width == pytest.approx(UNIT["pfet_width"] * drive)
    assert pfet.length == FLAVOURS["svt"]["pfet"]["length"]
    assert (pfet.drain, pfet.gate, pfet.source) == ("Y", "A", "VPWR")


@pytest.mark.parametrize("kind", DEVICES)
@pytest.mark.parametrize("drive", [1, 2])
def test_devices_of_each_kind(kit, kind, drive):
    cell = CellList().cell(f"ibdel_svt__{kind}_{drive}", kit)
    assert rows(cell) == sorted(DEVICES[kind])

    for device in cell.devices:
        side = "nfet" if device.bulk == "VNB" else "pfet"
        assert device.model == model("svt", side)
        assert device.length == FLAVOURS["svt"][side]["length"]
        assert device.role == ("pass" if cell.stages[device.stage].passing else "gate")

    # each net inside a stack joins devices of one side, from a source above to a drain below
    named = named_nets(cell)
    for net in {net for device in cell.devices for net in (device.drain, device.source)} - named:
        touching = [device for device in cell.devices if net in (device.drain, device.source)]
        assert len({device.bulk for device in touching}) == 1
        assert any(device.source == net for device in touching) and any(device.drain == net for device in touching)
        assert net not in {device.gate for device in cell.devices}


def test_nand4_stack_order(kit):
    cell = CellList().cell("ibdel_svt__nand4_1", kit)
    series = CELLS["kinds"]["nand4"]["stages"][0]["pulldown"]["series"]
    nfets, _ = by_side(cell)

    # walk the stack from the output down to ground
    below = {device.drain: device for device in nfets}
    node, gates = "Y", []
    while node != "VGND":
        device = below.pop(node)
        gates.append(device.gate)
        node = device.source
    assert gates == series == ["A", "B", "C", "D"]
    assert not below


def test_xor2_aoi21(kit):
    cell = CellList().cell("ibdel_svt__xor2_1", kit)
    nfets, pfets = by_side(cell)
    aoi = {device.gate: device for device in nfets if device.stage == 1}
    assert aoi["A"].width == aoi["B"].width == pytest.approx(2 * UNIT["nfet_width"])
    assert aoi["n1"].width == pytest.approx(UNIT["nfet_width"])
    assert (aoi["A"].drain, aoi["A"].source, aoi["B"].drain, aoi["B"].source) == ("X", aoi["B"].drain, aoi["A"].source, "VGND")
    assert (aoi["n1"].drain, aoi["n1"].source) == ("X", "VGND")

    aoi = {device.gate: device for device in pfets if device.stage == 1}
    assert [device.width for device in aoi.values()] == pytest.approx([2 * UNIT["pfet_width"]] * 3)
    assert aoi["n1"].drain == "X"
    assert aoi["n1"].source == aoi["A"].drain == aoi["B"].drain
    assert aoi["A"].source == aoi["B"].source == "VPWR"


def test_tgate_pass_devices(kit):
    cell = CellList().cell("ibdel_svt__tgate_1", kit)
    passing = [device for device in cell.devices if device.role == "pass"]
    assert sorted((device.bulk, device.gate, device.drain, device.source) for device in passing) == [
        ("VNB", "EN", "n2", "Z"), ("VPB", "enb", "n2", "Z")]
    assert (cell.three_state, cell.slope_class, cell.grid, cell.family) == ("!EN", "pass", "inv", "tgate")


def test_tgline3_chain(kit):
    cell = CellList().cell("ibdel_svt__tgline3_1", kit)
    assert (cell.kind, cell.family, cell.output) == ("tgline3", "tgline", "X")
    passing = [device for device in cell.devices if device.role == "pass"]
    assert len(passing) == 6

    chain = []
    for nfet, pfet in zip(passing[::2], passing[1::2]):
        assert (nfet.bulk, nfet.gate, pfet.bulk, pfet.gate) == ("VNB", "VPWR", "VPB", "VGND")
        assert (nfet.drain, nfet.source) == (pfet.drain, pfet.source)
        chain.append(nfet.drain)
    chain.append(passing[-1].source)
    assert chain == ["n2", "x1", "x2", "X"]


def test_nand4_port_order():
    cell = CellList().cell("ibdel_svt__nand4_1")
    assert cell.ports == ["A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "Y"]


# levels

@pytest.mark.parametrize("a, b", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_xor2_levels(a, b):
    levels = CellList().cell("ibdel_svt__xor2_1").levels({"A": a, "B": b})
    assert (levels["n1"], levels["X"]) == (int(not (a or b)), a ^ b)


@pytest.mark.parametrize("a, enable, z", [(0, 1, 0), (1, 1, 1), (0, 0, None), (1, 0, None)])
def test_tgate_levels(a, enable, z):
    levels = CellList().cell("ibdel_svt__tgate_1").levels({"A": a, "EN": enable})
    assert (levels["n2"], levels["enb"], levels["Z"]) == (a, 1 - enable, z)


@pytest.mark.parametrize("a, b, words", [(0, 1, "floating"), (1, 0, "driven both ways")])
def test_levels_of_a_broken_stage(tmp_path, a, b, words):
    path = edited_cells(tmp_path, lambda data: stage(data, "nand2", 1).update(pulldown="A", pullup="B"))
    cell = CellList(path).cell("ibdel_svt__nand2_1")
    with pytest.raises(CellError) as error:
        cell.levels({"A": a, "B": b})
    assert_names(error, "ibdel_svt__nand2_1", "stage Y", words)
    assert cell.levels({"A": a, "B": a})["Y"] == 1 - a


# flavours

def test_lvt_inverter(kit):
    cell = CellList().cell("ibdel_lvt__inv_1", kit)
    _, (pfet,) = by_side(cell)
    assert pfet.model == model("lvt", "pfet") == "sky130_fd_pr__pfet_01v8_lvt"
    assert pfet.length == FLAVOURS["lvt"]["pfet"]["length"]


def test_short_lvt_pfet_is_refused(kit, tmp_path):
    flavours = copy.deepcopy(FLAVOURS)
    flavours["lvt"]["pfet"]["length"] = 0.15
    cells = CellList(flavours_path=write_yaml(tmp_path / "flavours.yaml", flavours))

    with pytest.raises(KitError, match="pfet_01v8_lvt"):
        cells.cell("ibdel_lvt__inv_1", kit)


# widths against the model bins, whose narrowest is 0.42 um

@pytest.mark.parametrize("width, name, refused", [
    (0.41, "ibdel_svt__inv_1", True), (0.42, "ibdel_svt__inv_1", False),
    (0.21, "ibdel_svt__nor2_1", True), (0.21, "ibdel_svt__nand2_1", False),
])
def test_width_outside_the_bins(kit, tmp_path, width, name, refused):
    path = edited_cells(tmp_path, lambda data: data["unit"].update(nfet_width=width))
    if not refused:
        CellList(path).cell(name, kit)
        return
    with pytest.raises(KitError) as error:
        CellList(path).cell(name, kit)
    assert_names(error, "nfet_01v8", f"w = {width:g} um")


# garbled input

def test_text_that_is_not_yaml(tmp_path):
    path = tmp_path / "cells.yaml"
    path.write_text("kinds: [inv, nand4\nunit: {nfet_width: 0.65\n")
    with pytest.raises(CellError) as error:
        CellList(path)
    assert_names(error, path, "not YAML")


def test_missing_file(tmp_path):
    path = tmp_path / "absent.yaml"
    with pytest.raises(CellError) as error:
        CellList(path)
    assert_names(error, path)


@pytest.mark.parametrize("key", ["output", "pulldown", "pullup"])
def test_stage_without_key(tmp_path, key):
    path = edited_cells(tmp_path, lambda data: stage(data, "nand4", 1).pop(key))
    with pytest.raises(CellError) as error:
        CellList(path).cell("ibdel_svt__nand4_1")
    assert_names(error, path, "nand4 stage 1", key)


@pytest.mark.parametrize("key", ["from", "to", "nfet", "pfet"])
def test_pass_stage_without_key(tmp_path, key):
    path = edited_cells(tmp_path, lambda data: stage(data, "tgate", 4)["pass"].pop(key))
    with pytest.raises(CellError) as error:
        CellList(path).cell("ibdel_svt__tgate_1")
    assert_names(error, path, "tgate stage 4", key)


@pytest.mark.parametrize("network", [{"series": []}, {"both": ["A", "B"]}, {"series": ["A"], "parallel": ["B"]},
                                     {"series": "AB"}, {"series": ["A", {"parallel": [3]}]}, "", 3])
def test_malformed_network(tmp_path, network):
    path = edited_cells(tmp_path, lambda data: stage(data, "nand2", 1).update(pulldown=network))
    with pytest.raises(CellError) as error:
        CellList(path).cell("ibdel_svt__nand2_1")
    assert_names(error, path, "nand2 stage 1", "network")


@pytest.mark.parametrize("stages", [[], "Y", None])
def test_stages_not_a_list(tmp_path, stages):
    path = edited_cells(tmp_path, lambda data: data["kinds"]["inv"].update(stages=stages))
    with pytest.raises(CellError) as error:
        CellList(path).cell("ibdel_svt__inv_1")
    assert_names(error, path, "inv", "stages")


@pytest.mark.parametrize("kind, number, edit, net", [
    ("nand4", 1, lambda entry: entry["pulldown"].update(series=["A", "B", "C", "E"]), "E"),
    ("xor2", 2, lambda entry: entry["pullup"].update(series=["n3", {"parallel": ["A", "B"]}]), "n3"),
    ("tgate", 4, lambda entry: entry["pass"].update(pfet="en"), "en"),
    ("tgate", 4, lambda entry: entry["pass"].update({"from": "n3"}), "n3"),
])
def test_stage_reads_unknown_net(tmp_path, kind, number, edit, net):
    path = edited_cells(tmp_path, lambda data: edit(stage(data, kind, number)))
    with pytest.raises(CellError) as error:
        CellList(path).cell(f"ibdel_svt__{kind}_1")
    assert_names(error, path, f"{kind} stage {number} reads '{net}'")


def test_stage_reads_a_later_output(tmp_path):
    path = edited_cells(tmp_path, lambda data: data["kinds"]["buf"]["stages"].reverse())
    with pytest.raises(CellError) as error:
        CellList(path).cell("ibdel_svt__buf_1")
    assert_names(error, path, "buf stage 1 reads 'n1'", "earlier stage")


@pytest.mark.parametrize("kind, number, net", [("buf", 2, "n1"), ("inv", 1, "A"), ("xor2", 2, "VPWR")])
def test_stage_drives_a_driven_net(tmp_path, kind, number, net):
    path = edited_cells(tmp_path, lambda data: stage(data, kind, number).update(output=net))
    with pytest.raises(CellError) as error:
        CellList(path).cell(f"ibdel_svt__{kind}_1")
    assert_names(error, path, f"{kind} stage {number} drives '{net}'", "already driven")


@pytest.mark.parametrize("kind, edit, output", [
    ("inv", lambda entry: entry.update(output="W"), "Y"),
    ("tgate", lambda entry: entry["pass"].update(to="W"), "Z"),
])
def test_no_stage_drives_the_output(tmp_path, kind, edit, output):
    path = edited_cells(tmp_path, lambda data: edit(data["kinds"][kind]["stages"][-1]))
    with pytest.raises(CellError) as error:
        CellList(path).cell(f"ibdel_svt__{kind}_1")
    assert_names(error, path, f"no stage of {kind} drives its output {output}")


@pytest.mark.parametrize("name, words", [
    ("ibdel_svt_inv_1", ["ibdel_svt_inv_1"]),
    ("ibdel_svt__inv_x", ["ibdel_svt__inv_x"]),
    ("ibdel_xvt__inv_1", ["flavours.yaml", "xvt"]),
    ("ibdel_svt__inv_3", ["cells.yaml", "drive 3"]),
    ("ibdel_svt__nand5_1", ["cells.yaml", "no cell kind 'nand5'"]),
    ("ibdel_svt__tgline_1", ["cells.yaml", "'tgline'", "named with its length"]),
    ("ibdel_svt__tgline5_1", ["cells.yaml", "tgline lists no length 5"]),
    ("ibdel_svt__tgline0_1", ["cells.yaml", "tgline lists no length 0"]),
    ("ibdel_svt__inv2_1", ["cells.yaml", "no cell kind 'inv2'"]),
])
def test_bad_names(name, words):
    with pytest.raises(CellError) as error:
        CellList().cell(name)
    assert_names(error, *words)


@pytest.mark.parametrize("length", [1, 4])
def test_listed_tgline_lengths(length):
    cell = CellList().cell(f"ibdel_svt__tgline{length}_1")
    assert len([device for device in cell.devices if device.role == "pass"]) == 2 * length


def test_length_with_a_leading_zero_is_refused():
    with pytest.raises(CellError) as error:
        CellList().cell("ibdel_svt__tgline03_1")
    assert_names(error, "cells.yaml", "tgline03")


def test_name_without_prefix_is_refused():
    with pytest.raises(CellError):
        CellList().cell("svt__inv_1")


def test_text_width_is_refused(tmp_path):
    path = edited_cells(tmp_path, lambda data: data["unit"].update(nfet_width="wide"))
    with pytest.raises(CellError) as error:
        CellList(path).cell("ibdel_svt__inv_1")
    assert_names(error, path, "nfet_width")


# netlist text

def test_netlist_text(kit):
    cells = CellList()
    cell = cells.cell("ibdel_svt__nand4_1", kit)
    lines = cells.netlist(cell).splitlines()

    assert [line for line in lines if line.lower().startswith(".subckt")] == [
        ".subckt ibdel_svt__nand4_1 A B C D VGND VNB VPB VPWR Y"]
    assert lines[-1] == ".ends"

    elements = [line.split() for line in lines if line.startswith("X")]
    assert len(elements) == len(cell.devices) == 8
    for words, device in zip(elements, cell.devices):
        parameters = dict(word.split("=") for word in words[6:])
        assert words[:6] == ["X" + device.name, device.drain, device.gate, device.source, device.bulk, device.model]
        assert float(parameters["w"]) == pytest.approx(device.width)
        assert float(parameters["l"]) == pytest.approx(device.length)
    assert len({words[0] for words in elements}) == 8


def test_tgate_netlist_text(kit):
    cells = CellList()
    lines = cells.netlist(cells.cell("ibdel_svt__tgate_1", kit)).splitlines()
    assert ".subckt ibdel_svt__tgate_1 A EN VGND VNB VPB VPWR Z" in lines
    passing = [line.split()[1:6] for line in lines if line.startswith("X") and " Z " in line]
    assert sorted(passing) == [["n2", "EN", "Z", "VNB", model("svt", "nfet")], ["n2", "enb", "Z", "VPB", model("svt", "pfet")]]


def test_netlist_widths_follow_yaml(kit):
    cells = CellList()
    text = cells.netlist(cells.cell("ibdel_svt__inv_4", kit))
    widths = sorted(float(width) for width in re.findall(r"\bw=(\S+)", text))
    assert widths == pytest.approx(sorted([UNIT["nfet_width"] * 4, UNIT["pfet_width"] * 4]))


# kinds that ngspice cannot simulate at a corner

def flavours_with(tmp_path, table):
    flavours = copy.deepcopy(FLAVOURS)
    flavours["g5v0d10v5"]["unmeasured"] = table
    return CellList(flavours_path=write_yaml(tmp_path / "flavours.yaml", flavours))


def test_unmeasured_kinds_of_one_corner(tmp_path):
    cells = flavours_with(tmp_path, {"ff_n40C_5v50": {"nor2_4": "time step too small"}})
    assert cells.unmeasured("g5v0d10v5", "ff_n40C_5v50") == {"nor2_4": "time step too small"}
    assert cells.unmeasured("g5v0d10v5", "tt_025C_3v30") == {}


@pytest.mark.parametrize("table, words", [
    ({"ff_n40C_1v95": {"nor2_4": "stall"}}, "not a corner"),
    ({"ff_n40C_5v50": {"nor2_4": ""}}, "its reason"),
    ({"ff_n40C_5v50": ["nor2_4"]}, "its reason"),
    (["ff_n40C_5v50"], "table of corners"),
])
def test_unmeasured_table_garbled(tmp_path, table, words):
    with pytest.raises(CellError, match=words):
        flavours_with(tmp_path, table).unmeasured("g5v0d10v5", "ff_n40C_5v50")


def test_near_step_slew_of_a_flavour(tmp_path):
    assert CellList().near_step_slew("g5v0d10v5") == pytest.approx(0.006)
    assert CellList().near_step_slew("svt") is None


@pytest.mark.parametrize("value", [0, -0.001, 0.1, "6 ps"])
def test_near_step_slew_garbled(tmp_path, value):
    flavours = copy.deepcopy(FLAVOURS)
    flavours["svt"]["near_step_slew"] = value
    with pytest.raises(CellError, match="near_step_slew"):
        CellList(flavours_path=write_yaml(tmp_path / "flavours.yaml", flavours)).near_step_slew("svt")
