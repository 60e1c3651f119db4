import functools
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from ibdel.libreader import bilinear
from ibdel.liberty import (Arc, Cell, DensifyError, InputPin, Library, OutputPin, Table, THRESHOLD_KEYS, densify,
                           densify_all, write_library)

KIT_LIBS = Path(os.environ.get("PDK_ROOT", "/nonexistent"), os.environ.get("PDK", "sky130A"),
                "libs.ref", "sky130_fd_sc_hd", "lib")
TYPICAL = KIT_LIBS / "sky130_fd_sc_hd__tt_025C_1v80.lib"
SLOW = KIT_LIBS / "sky130_fd_sc_hd__ss_100C_1v60.lib"
HEADER_KEYS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
               "slew_derate_from_library", "nom_voltage", "nom_temperature", "nom_process",
               "default_max_transition", "delay_model", "driver_model") + THRESHOLD_KEYS


def plain(value):
    return value.value if isinstance(value, EscapedString) else value


# kit facts

@functools.cache
def kit_text(path):
    return Path(path).read_text()


@functools.cache
def kit_head(path):
    text = kit_text(path)
    return parse_liberty(text[:text.index("cell (")] + "}\n")


def kit_header():
    head = kit_head(TYPICAL)
    header = {key: plain(head[key]) for key in HEADER_KEYS}
    header["capacitive_load_unit"] = tuple(plain(value) for value in head["capacitive_load_unit"])
    waveform = head.get_group("normalized_driver_waveform")
    header["driver_waveform"] = dict(name=plain(waveform["driver_waveform_name"]),
                                     index_1=waveform.get_array("index_1").ravel().tolist(),
                                     index_2=waveform.get_array("index_2").ravel().tolist(),
                                     values=waveform.get_array("values").tolist())
    return header


def kit_corner(path):
    head = kit_head(path)
    conditions = head.get_group("operating_conditions")
    return dict(name=plain(conditions.args[0]), process=conditions["process"],
                voltage=conditions["voltage"], temperature=conditions["temperature"])


@functools.cache
def inverter_grid():
    text = kit_text(TYPICAL)
    start = text.index('cell ("sky130_fd_sc_hd__inv_1")')
    end = text.index("cell (", start + 1)
    cell = parse_liberty("library (grid) {\n" + text[start:end] + "}\n").get_group("cell")
    table = cell.get_group("pin", "Y").get_group("timing").get_group("cell_rise")
    return table.get_array("index_1").ravel().tolist(), table.get_array("index_2").ravel().tolist()


# models

def curved(scale=1.0, offset=0.0):
    def evaluate(slew, load):
        return offset + scale * (0.01 + 0.3 * slew * load + 0.05 * np.sqrt(slew) + 2 * load ** 1.5
                                 + 0.02 * np.log(1 + 50 * slew))
    return evaluate


def allowed(model):
    return np.maximum(0.005 * np.abs(model), 0.0002)


def table_of(evaluate, slews, loads):
    return evaluate(np.asarray(slews)[:, None], np.asarray(loads)[None, :])


# densification

def test_densified_table_meets_the_bound_off_grid():
    base_slews, base_loads = inverter_grid()
    model = curved()
    slews, loads = densify(base_slews, base_loads, model)
    assert set(base_slews) <= set(slews) and set(base_loads) <= set(loads)
    assert np.all(np.diff(slews) > 0) and np.all(np.diff(loads) > 0)
    table = table_of(model, slews, loads)

    # off the grid in both axes, every cell, last intervals included
    fractions = np.array([0.13, 0.37, 0.5, 0.71, 0.94])
    slew_points = np.concatenate([a + fractions * (b - a) for a, b in zip(slews[:-1], slews[1:])])
    load_points = np.concatenate([a + fractions * (b - a) for a, b in zip(loads[:-1], loads[1:])])
    slew, load = np.meshgrid(slew_points, load_points, indexing="ij")
    assert np.all(np.abs(bilinear(slews, loads, table, slew, load) - model(slew, load)) <= allowed(model(slew, load)))

    # the last interval of each axis, by itself
    slew = base_slews[-2] + 0.61 * (base_slews[-1] - base_slews[-2])
    load = base_loads[-2] + 0.43 * (base_loads[-1] - base_loads[-2])
    assert abs(bilinear(slews, loads, table, slew, load) - model(slew, load)) <= allowed(model(slew, load))

    # the kit grid alone misses, so the check above has something to catch
    base_table = table_of(model, base_slews, base_loads)
    error = abs(bilinear(base_slews, base_loads, base_table, slew, load) - model(slew, load))
    assert error > allowed(model(slew, load))


def bilinear_part(slew, load):
    return 0.1 + 0.05 * slew + 0.2 * load + 0.3 * slew * load


@pytest.mark.parametrize("ratio, split", [(0.0051, True), (0.0049, False)])
def test_relative_limit_on_slew_axis(ratio, split):
    slews, loads = [0.1, 0.5], [0.01, 0.1]
    smallest = bilinear_part(0.3, 0.01)
    height = ratio * smallest / (1 - ratio)

    def model(slew, load):
        bump = 4 * (slew - 0.1) * (0.5 - slew) / 0.16
        return bilinear_part(slew, load) + height * bump

    assert height / model(0.3, 0.01) == pytest.approx(ratio)
    assert height > 0.0002
    new_slews, new_loads = densify(slews, loads, model)
    assert new_slews == ([0.1, 0.3, 0.5] if split else slews)
    assert new_loads == loads


@pytest.mark.parametrize("height, split", [(0.000204, True), (0.000196, False)])
def test_absolute_limit_on_load_axis(height, split):
    slews, loads = [0.01, 0.05], [0.002, 0.012]

    def model(slew, load):
        bump = 4 * (load - 0.002) * (0.012 - load) / 0.0001
        return 0.1 * bilinear_part(slew, load) + height * bump

    assert 0.005 * model(0.05, 0.007) < 0.0002
    new_slews, new_loads = densify(slews, loads, model)
    assert new_slews == slews
    assert new_loads == ([0.002, 0.007, 0.012] if split else loads)


def test_most_bound_raises():
    base_slews, base_loads = inverter_grid()
    with pytest.raises(DensifyError, match=r"more than most=12.*worst"):
        densify(base_slews, base_loads, curved(), most=12)


@pytest.mark.parametrize("first, second, named", [(0.01, 0.02, "slew 1.5"), (0.02, 0.01, "slew 0.5")])
def test_most_bound_names_the_worst_midpoint(first, second, named):
    def model(slew, load):
        bump = np.where(slew < 1, first * slew * (1 - slew), second * (slew - 1) * (2 - slew))
        return 0.5 + 0.1 * slew + 2 * load + 4 * bump

    with pytest.raises(DensifyError, match=named + ","):
        densify([0.0, 1.0, 2.0], [0.001, 0.01], model, most=3)


def test_densify_all_takes_the_union():
    slews, loads = [0.1, 0.5], [0.01, 0.1]

    def slew_bump(slew, load):
        return bilinear_part(slew, load) + 0.01 * 4 * (slew - 0.1) * (0.5 - slew) / 0.16

    def load_bump(slew, load):
        return bilinear_part(slew, load) + 0.01 * 4 * (load - 0.01) * (0.1 - load) / 0.0081

    union = densify_all(slews, loads, [slew_bump, load_bump])
    assert union == (densify(slews, loads, slew_bump)[0], densify(slews, loads, load_bump)[1])
    assert len(union[0]) > 2 and len(union[1]) > 2


def test_densify_refuses_garbled_input():
    with pytest.raises(ValueError, match="increasing"):
        densify([0.1, 0.05, 0.2], [0.01, 0.02], curved())
    with pytest.raises(ValueError, match="two points"):
        densify([0.1], [0.01, 0.02], curved())
    with pytest.raises(DensifyError, match="not finite"):
        densify([0.1, 0.2], [0.01, 0.02], lambda slew, load: np.where(load > 0.015, np.nan, slew + load))


# writer

def arc(pin, sense, scale, when=None, timing_type="combinational"):
    slews, loads = inverter_grid()
    return Arc(pin, sense,
               cell_rise=Table(curved(scale), slews, loads),
               cell_fall=Table(curved(0.8 * scale, 0.002), slews, loads),
               rise_transition=Table(curved(1.3 * scale), slews, loads),
               fall_transition=Table(curved(0.9 * scale, 0.001), slews, loads),
               timing_type=timing_type, when=when)


def sample_cells():
    return [
        Cell("ibdel_svt__inv_1", 3.75, [InputPin("A", 0.00239, 0.00221)], OutputPin("Y", "!A", max_capacitance=0.05),
             [arc("A", "negative_unate", 1.0)], max_transition=0.7),
        Cell("ibdel_svt__nand4_1", 6.26, [InputPin(name, 0.0024 + 0.0001 * k, 0.0023 + 0.00012 * k)
                                          for k, name in enumerate("ABCD")],
             OutputPin("Y", "!(A&B&C&D)"),
             [arc(name, "negative_unate", 1.0 + 0.1 * k) for k, name in enumerate("ABCD")]),
        Cell("ibdel_svt__xor2_1", 8.76, [InputPin("A", 0.0045, 0.0043), InputPin("B", 0.0051, 0.0047)],
             OutputPin("X", "(A&!B) | (!A&B)"),
             [arc("A", "positive_unate", 1.2, when="!B"), arc("A", "negative_unate", 1.3, when="B"),
              arc("B", "positive_unate", 1.4, when="!A"), arc("B", "negative_unate", 1.5, when="A")]),
        Cell("ibdel_svt__tgate_1", 7.5, [InputPin("A", 0.0019, 0.0018), InputPin("EN", 0.0031, 0.0029)],
             OutputPin("Z", "A", three_state="!EN", capacitance=0.0021),
             [arc("A", "positive_unate", 0.7),
              arc("EN", "positive_unate", 1.1, timing_type="three_state_enable"),
              arc("EN", "negative_unate", 0.9, timing_type="three_state_disable")]),
    ]


def sample_library(corner_path=TYPICAL):
    corner = kit_corner(corner_path)
    return Library(f"ibdel_svt__{corner['name']}", kit_header(), corner,
                   comments=["written by test_liberty.py", "area is an estimate from the device widths"])


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    path = tmp_path_factory.mktemp("liberty") / "ibdel_svt__tt_025C_1v80.lib"
    write_library(path, sample_library(), sample_cells())
    return path


def test_written_library_reads_back(written):
    library = parse_liberty(written.read_text())
    head = kit_head(TYPICAL)
    for key in THRESHOLD_KEYS + ("slew_derate_from_library",):
        assert library[key] == pytest.approx(head[key]), key
    assert plain(library["time_unit"]) == plain(head["time_unit"])
    assert plain(library["delay_model"]) == "table_lookup"
    assert [plain(value) for value in library["capacitive_load_unit"]] == \
        [plain(value) for value in head["capacitive_load_unit"]]

    for cell in sample_cells():
        group = library.get_group("cell", cell.name)
        assert group["area"] == pytest.approx(cell.area)
        for name, rise, fall in cell.inputs:
            pin = group.get_group("pin", name)
            assert pin["rise_capacitance"] == pytest.approx(rise)
            assert pin["fall_capacitance"] == pytest.approx(fall)
            assert pin["capacitance"] == pytest.approx((rise + fall) / 2)
            assert pin.get("max_transition") == cell.max_transition
        output = group.get_group("pin", cell.output.name)
        assert plain(output["function"]) == cell.output.function
        assert output.get("max_capacitance") == cell.output.max_capacitance

        timings = output.get_groups("timing")
        assert len(timings) == len(cell.arcs)
        for timing, expected in zip(timings, cell.arcs):
            assert plain(timing["related_pin"]) == expected.related_pin
            assert plain(timing["timing_sense"]) == expected.timing_sense
            assert plain(timing["timing_type"]) == expected.timing_type
            assert plain(timing.get("when")) == expected.when
            for name, table in expected.tables().items():
                written_table = timing.get_group(name)
                slews = written_table.get_array("index_1").ravel()
                loads = written_table.get_array("index_2").ravel()
                values = written_table.get_array("values")
                assert plain(written_table.args[0]) == f"del_1_{slews.size}_{loads.size}"
                assert values.shape == (slews.size, loads.size)
                assert set(table.index_1) <= set(slews) and set(table.index_2) <= set(loads)
                assert values == pytest.approx(table_of(table.evaluate, slews, loads), rel=1e-5)

                # off-grid centres of the written table
                slew = (slews[:-1] + slews[1:]) / 2
                load = (loads[:-1] + loads[1:]) / 2
                model = table_of(table.evaluate, slew, load)
                interpolated = bilinear(slews, loads, values, slew[:, None], load[None, :])
                assert np.all(np.abs(interpolated - model) <= allowed(model))


def test_corner_comes_from_the_corner_not_the_header(tmp_path):
    path = tmp_path / "slow.lib"
    write_library(path, sample_library(SLOW), sample_cells()[:1])
    library = parse_liberty(path.read_text())
    slow = kit_head(SLOW)
    assert slow["nom_voltage"] != kit_header()["nom_voltage"]
    for key in ("nom_voltage", "nom_temperature", "nom_process"):
        assert library[key] == pytest.approx(slow[key])
    assert plain(library["default_operating_conditions"]) == plain(slow["default_operating_conditions"])
    volts = {plain(name): value for name, value in library.get_attributes("voltage_map")}
    assert volts == {"VGND": 0, "VNB": 0, "VPB": slow["nom_voltage"], "VPWR": slow["nom_voltage"]}


def test_output_is_deterministic(written, tmp_path):
    again = tmp_path / "again.lib"
    write_library(again, sample_library(), sample_cells())
    assert again.read_bytes() == written.read_bytes()


def test_opensta_reads_the_library(written, tmp_path):
    sta = shutil.which("sta")
    assert sta is not None, "OpenSTA (sta) is not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {{{written}}}\n"
                      "foreach cell [get_lib_cells */*] { puts \"cell [get_name $cell]\" }\n")
    run = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=300)
    lines = (run.stdout + run.stderr).splitlines()
    assert run.returncode == 0, run.stdout + run.stderr
    assert not [line for line in lines if "Warning" in line or "Error" in line]
    assert sorted(line.split()[1] for line in lines if line.startswith("cell ")) == \
        sorted(cell.name for cell in sample_cells())


def test_missing_header_key_fails(tmp_path):
    library = sample_library()
    del library.header["slew_derate_from_library"]
    with pytest.raises(ValueError, match="slew_derate_from_library"):
        write_library(tmp_path / "broken.lib", library, sample_cells()[:1])


def test_corner_process_name_fails(tmp_path):
    library = sample_library()
    library.corner["process"] = "tt"
    with pytest.raises(ValueError, match="process 'tt'"):
        write_library(tmp_path / "broken.lib", library, sample_cells()[:1])


def test_arc_from_an_unknown_pin_fails(tmp_path):
    cell = sample_cells()[0]
    cell.arcs = [arc("B", "negative_unate", 1.0)]
    with pytest.raises(ValueError, match="related pin"):
        write_library(tmp_path / "broken.lib", sample_library(), [cell])


def test_three_state_output_needs_its_capacitance(tmp_path):
    cell = sample_cells()[3]
    cell.output.capacitance = None
    with pytest.raises(ValueError, match="three-state"):
        write_library(tmp_path / "broken.lib", sample_library(), [cell])


def test_writer_takes_the_checked_tables_as_they_are(written, tmp_path):
    from ibdel.liberty import densified

    cells = sample_cells()
    done = {cell.name: [densified(cell, arc) for arc in cell.arcs] for cell in cells}
    again = tmp_path / written.name
    write_library(again, sample_library(), cells, done=done)
    assert again.read_text() == written.read_text()

    # the writer densifies nothing that it was given
    broken = sample_cells()
    for cell in broken:
        for arc in cell.arcs:
            for table in arc.tables().values():
                table.evaluate = None
    write_library(tmp_path / "given.lib", sample_library(), broken, done=done)
    assert (tmp_path / "given.lib").read_text() == written.read_text()
