import json

import numpy as np
import pytest

from ibdel import effort, plans, readback
from ibdel.liberty import Arc, Cell, InputPin, Library, OutputPin, Table, write_library
from ibdel.readback import ReadbackError
from test_liberty import inverter_grid, kit_corner, kit_header, TYPICAL

NAME = "ibdel_svt__tt_025C_1v80"
SHAPES = [effort.Spline(-4.0, 3.0, np.linspace(0.2, 1.4, effort.SPLINE_SIZE)),
          effort.Spline(-4.0, 3.0, np.linspace(0.3, 0.9, effort.SPLINE_SIZE))]


def model(scale, tied=False):
    slews, loads = inverter_grid()
    base = (0.012 * scale, 3.1 * scale)
    return effort.TableModel(base, (0.006 * scale, 1.7 * scale), (0.8, 0.1 * scale), (0.05, 0.0), (0.0, 0.0),
                             (loads[0], loads[-1]), tied, (0.0, 0.0), (slews[0], slews[-1]))


# each arc's own scale: every table of the library differs from every other
ARCS = {"ibdel_svt__inv_1/A": ("A", 1.0), "ibdel_svt__nand4_1/A": ("A", 1.3), "ibdel_svt__nand4_1/B": ("B", 1.6)}


def models_of(scale):
    return {"rise": (model(scale), model(0.9 * scale, True)), "fall": (model(1.1 * scale), model(0.7 * scale, True))}


def fit_data(order=1):
    arcs = {}
    for name, (pin, scale) in list(ARCS.items())[::order]:
        entry = {"pin": pin, "timing_type": "combinational", "when": None, "slope_class": "gate"}
        for edge, (delay, slew) in models_of(scale).items():
            entry[edge] = {"delay": delay.as_dict(), "slew": slew.as_dict(), "parameters": {}}
        arcs[name] = entry
    return {"flavour": "svt", "corner": "tt_025C_1v80", "run": "0123456789ab",
            "functions": {"gate": {edge: [shape.as_dict() for shape in SHAPES] for edge in plans.EDGES}}, "arcs": arcs}


def arc(pin, scale, exchanged=None):
    slews, loads = inverter_grid()
    tables = {}
    for edge, pair in models_of(scale).items():
        for table, table_model, shape in zip(plans.TABLES[edge], pair, SHAPES):
            tables[table] = Table(lambda s, c, table_model=table_model, shape=shape: table_model(shape, s, c), slews, loads)
    for table, other in (exchanged or {}).items():
        tables[table] = other
    return Arc(pin, "negative_unate", **tables)


def write(folder, arcs=None, order=1, name=NAME):
    arcs = arcs or {name: arc(*ARCS[name]) for name in ARCS}
    cells = [Cell("ibdel_svt__inv_1", 3.75, [InputPin("A", 0.0024, 0.0022)], OutputPin("Y", "!A"),
                  [arcs["ibdel_svt__inv_1/A"]]),
             Cell("ibdel_svt__nand4_1", 6.26, [InputPin(pin, 0.0024, 0.0023) for pin in "ABCD"], OutputPin("Y", "!(A&B&C&D)"),
                  [arcs["ibdel_svt__nand4_1/A"], arcs["ibdel_svt__nand4_1/B"]])]
    library = Library(name, kit_header(), kit_corner(TYPICAL), comments=["run 0123456789ab: written by test_readback.py"])
    path = folder / f"{name}.lib"
    write_library(path, library, cells)
    (folder / "fit").mkdir(exist_ok=True)
    (folder / "fit" / "svt__tt_025C_1v80.json").write_text(json.dumps(fit_data(order)))
    return path


def named(differences):
    return sorted(f"{difference.cell}/{difference.arc} {difference.table}" for difference in differences)


def test_written_tables_read_back(tmp_path):
    differences, tables, run = readback.read_back(write(tmp_path), tmp_path / "fit")
    assert differences == [] and tables == 12 and run == "0123456789ab"


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("first, second", [("ibdel_svt__nand4_1/A", "ibdel_svt__nand4_1/B"),
                                           ("ibdel_svt__nand4_1/B", "ibdel_svt__inv_1/A")])
def test_exchanged_tables_are_both_named(tmp_path, order, first, second):
    slews, loads = inverter_grid()

    def table(name):
        delay, _ = models_of(ARCS[name][1])["rise"]
        return Table(lambda s, c: delay(SHAPES[0], s, c), slews, loads)

    arcs = {name: arc(*ARCS[name]) for name in ARCS}
    arcs[first] = arc(*ARCS[first], exchanged={"cell_rise": table(second)})
    arcs[second] = arc(*ARCS[second], exchanged={"cell_rise": table(first)})
    differences, tables, _ = readback.read_back(write(tmp_path, arcs, order), tmp_path / "fit")
    assert named(differences) == sorted([f"{first} cell_rise", f"{second} cell_rise"])
    assert all(difference.line().startswith(f"FAIL read-back {difference.cell}/") for difference in differences)


# the written value's own rounding is at most a quarter of the limit
@pytest.mark.parametrize("share, caught", [(0.7, False), (1.3, True)])
def test_just_inside_and_past_the_rounding_limit(tmp_path, share, caught):
    slews, loads = inverter_grid()
    delay, _ = models_of(1.0)["fall"]
    moved = Table(lambda s, c: delay(SHAPES[0], s, c) * (1 + share * readback.RELATIVE), slews, loads)
    arcs = {name: arc(*ARCS[name]) for name in ARCS}
    arcs["ibdel_svt__inv_1/A"] = arc("A", 1.0, exchanged={"cell_fall": moved})
    differences, _, _ = readback.read_back(write(tmp_path, arcs), tmp_path / "fit")
    assert named(differences) == (["ibdel_svt__inv_1/A cell_fall"] if caught else [])


def test_arc_without_group_and_group_without_arc_are_named(tmp_path):
    path = write(tmp_path)
    data = fit_data()
    data["arcs"]["ibdel_svt__nand4_1/C"] = dict(data["arcs"]["ibdel_svt__nand4_1/B"], pin="C")
    del data["arcs"]["ibdel_svt__nand4_1/B"]
    (tmp_path / "fit" / "svt__tt_025C_1v80.json").write_text(json.dumps(data))
    differences, _, _ = readback.read_back(path, tmp_path / "fit")
    assert named(differences) == ["ibdel_svt__nand4_1/B *", "ibdel_svt__nand4_1/C *"]


def cut_group(text, cell, group):
    """The text without the first group of this name inside the named cell."""
    start = text.index(f"{group} (", text.index(f'cell ("{cell}")'))
    depth, position = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[:start] + text[position + 1:]
        position += 1


def test_missing_table_fails(tmp_path):
    path = write(tmp_path)
    path.write_text(cut_group(path.read_text(), "ibdel_svt__nand4_1", "cell_fall"))
    with pytest.raises(ReadbackError, match="0 cell_fall tables"):
        readback.read_back(path, tmp_path / "fit")


def test_garbled_table_fails(tmp_path):
    path = write(tmp_path)
    text = path.read_text()
    start = text.index("values (", text.index('cell ("ibdel_svt__inv_1")'))
    path.write_text(text[:start] + 'values ("0.1, x, 0.3");' + text[text.index(");", start) + 2:])
    with pytest.raises(ReadbackError, match="ibdel_svt__inv_1"):
        readback.read_back(path, tmp_path / "fit")


def test_missing_or_wrong_fit_fails(tmp_path):
    path = write(tmp_path)
    data = fit_data()
    (tmp_path / "fit" / "svt__tt_025C_1v80.json").write_text(json.dumps(dict(data, flavour="hvt")))
    with pytest.raises(ReadbackError, match="holds hvt at tt_025C_1v80, not svt"):
        readback.read_back(path, tmp_path / "fit")
    del data["arcs"]["ibdel_svt__inv_1/A"]["rise"]
    (tmp_path / "fit" / "svt__tt_025C_1v80.json").write_text(json.dumps(data))
    with pytest.raises(ReadbackError, match="cannot be read"):
        readback.read_back(path, tmp_path / "fit")
    (tmp_path / "fit" / "svt__tt_025C_1v80.json").unlink()
    with pytest.raises(ReadbackError, match="no fit"):
        readback.read_back(path, tmp_path / "fit")


def test_missing_library_or_name_fails(tmp_path):
    with pytest.raises(ReadbackError, match="no such library"):
        readback.read_back(tmp_path / "absent.lib", tmp_path / "fit")
    path = write(tmp_path, name="nokit_library")
    with pytest.raises(ReadbackError, match="names no flavour and corner"):
        readback.read_back(path, tmp_path / "fit")
