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


@pytest.fixture(scope="module")
def kit():
    return Kit()


def model(flavour, side):
    return "sky130_fd_pr__" + FLAVOURS[flavour][side]["device"]


def by_side(cell):
    return ([device for device in cell.devices if device.bulk == "VNB"],
            [device for device in cell.devices if device.bulk == "VPB"])


def write_yaml(path, data):
    path.write_text(yaml.safe_dump(data))
    return path


def edited_cells(tmp_path, edit):
    data = copy.deepcopy(CELLS)
    edit(data)
    return write_yaml(tmp_path / "cells.yaml", data)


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


def test_nand4_devices(kit):
    cell = CellList().cell("ibdel_svt__nand4_1", kit)
    series = CELLS["kinds"]["nand4"]["pulldown"]["series"]
    nfets, pfets = by_side(cell)
    assert len(nfets) == 4 and len(pfets) == 4

    # walk the stack from the output down to ground
    below = {device.drain: device for device in nfets}
    node, gates, inside = "Y", [], []
    while node != "VGND":
        device = below.pop(node)
        assert device.width == pytest.approx(UNIT["nfet_width"] * len(series))
        gates.append(device.gate)
        node = device.source
        inside.append(node)
    assert gates == series == ["A", "B", "C", "D"]
    assert not below
    assert len(set(inside[:-1])) == 3 and not set(inside[:-1]) & set(cell.ports)

    assert sorted(device.gate for device in pfets) == ["A", "B", "C", "D"]
    for device in pfets:
        assert (device.drain, device.source) == ("Y", "VPWR")
        assert device.width == pytest.approx(UNIT["pfet_width"])


def test_nand4_port_order():
    cell = CellList().cell("ibdel_svt__nand4_1")
    assert cell.ports == ["A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "Y"]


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


def test_kind_without_pulldown(tmp_path):
    path = edited_cells(tmp_path, lambda data: data["kinds"]["nand4"].pop("pulldown"))
    with pytest.raises(CellError) as error:
        CellList(path).cell("ibdel_svt__nand4_1")
    assert_names(error, path, "nand4", "pulldown")


def test_network_names_unknown_pin(tmp_path):
    path = edited_cells(tmp_path, lambda data: data["kinds"]["nand4"]["pulldown"].update(series=["A", "B", "C", "E"]))
    with pytest.raises(CellError) as error:
        CellList(path).cell("ibdel_svt__nand4_1")
    assert_names(error, path, "nand4", "'E'")


@pytest.mark.parametrize("name, words", [
    ("ibdel_svt_inv_1", ["ibdel_svt_inv_1"]),
    ("ibdel_svt__inv_x", ["ibdel_svt__inv_x"]),
    ("ibdel_xvt__inv_1", ["flavours.yaml", "xvt"]),
    ("ibdel_svt__inv_3", ["cells.yaml", "drive 3"]),
    ("ibdel_svt__nor2_1", ["cells.yaml", "nor2"]),
])
def test_bad_names(name, words):
    with pytest.raises(CellError) as error:
        CellList().cell(name)
    assert_names(error, *words)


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


def test_netlist_widths_follow_yaml(kit):
    cells = CellList()
    text = cells.netlist(cells.cell("ibdel_svt__inv_4", kit))
    widths = sorted(float(width) for width in re.findall(r"\bw=(\S+)", text))
    assert widths == pytest.approx(sorted([UNIT["nfet_width"] * 4, UNIT["pfet_width"] * 4]))
