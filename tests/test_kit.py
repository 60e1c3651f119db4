import math
import os
import re
from pathlib import Path

import pytest

from ibdel.kit import Kit, KitError

SI_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


@pytest.fixture(scope="module")
def kit():
    return Kit()


def header_text(path):
    lines = []
    with open(path) as stream:
        for line in stream:
            if re.match(r"\s*cell\s*\(", line):
                break
            lines.append(line)
    return "".join(lines) + "}\n"


def file_number(text, key):
    return float(re.search(rf"^\s*{key}\s*:\s*([-+.\deE]+)\s*;", text, re.M).group(1))


def fake_kit(tmp_path, monkeypatch, relative, text):
    name = Kit().name
    path = tmp_path / name / relative
    path.parent.mkdir(parents=True)
    path.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return Kit(), path


def fake_liberty(kit, tmp_path, monkeypatch, text):
    real = kit.hd_liberty("tt_025C_1v80")
    return fake_kit(tmp_path, monkeypatch, real.relative_to(kit.root), text)


# liberty header

def test_header_matches_file(kit):
    header = kit.header()
    text = header_text(kit.hd_liberty("tt_025C_1v80"))

    for edge in ("rise", "fall"):
        for kind in ("input_threshold", "output_threshold",
                     "slew_lower_threshold", "slew_upper_threshold"):
            key = f"{kind}_pct_{edge}"
            assert header[key] == file_number(text, key)
    for key in ("nom_voltage", "nom_temperature", "slew_derate_from_library"):
        assert header[key] == file_number(text, key)

    time_unit = re.search(r'time_unit\s*:\s*"(\d+)(\w)s"', text)
    assert header["time_unit"] == time_unit.group(1) + time_unit.group(2) + "s"
    assert header["time_scale"] == pytest.approx(
        float(time_unit.group(1)) * SI_PREFIXES[time_unit.group(2)])

    load_unit = re.search(r'capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*"(\w)f"', text)
    assert header["capacitive_load_unit"] == (float(load_unit.group(1)), load_unit.group(2) + "f")
    assert header["capacitance_scale"] == pytest.approx(
        float(load_unit.group(1)) * SI_PREFIXES[load_unit.group(2)])

    waveform = header["driver_waveform"]
    assert len(waveform["values"]) == len(waveform["index_1"])
    assert all(len(row) == len(waveform["index_2"]) for row in waveform["values"])


def test_missing_key_is_named(kit, tmp_path, monkeypatch):
    text = header_text(kit.hd_liberty("tt_025C_1v80"))
    garbled = re.sub(r"^\s*nom_voltage\s*:.*$", "", text, flags=re.M)
    fake, path = fake_liberty(kit, tmp_path, monkeypatch, garbled)

    with pytest.raises(KitError) as error:
        fake.header()
    assert str(path) in str(error.value)
    assert "nom_voltage" in str(error.value)


def test_garbled_value_is_refused(kit, tmp_path, monkeypatch):
    text = header_text(kit.hd_liberty("tt_025C_1v80"))
    garbled = re.sub(r"slew_derate_from_library\s*:[^;]*;", "slew_derate_from_library : abc;", text)
    fake, path = fake_liberty(kit, tmp_path, monkeypatch, garbled)

    with pytest.raises(KitError, match="slew_derate_from_library"):
        fake.header()


# cell tables and corners

def test_inverter_grid(kit):
    slews, loads = kit.grid("inv", 1)
    assert len(slews) == 7 and len(loads) == 7
    assert all(a < b for a, b in zip(slews, slews[1:]))
    assert all(a < b for a, b in zip(loads, loads[1:]))

    text = kit.hd_liberty("tt_025C_1v80").read_text()
    start = text.index('cell ("sky130_fd_sc_hd__inv_1")')
    table = re.compile(r'cell_rise\s*\([^)]*\)\s*\{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\)')
    first = table.search(text, start)
    assert slews == [float(value) for value in first.group(1).split(",")]
    assert loads == [float(value) for value in first.group(2).split(",")]


def test_missing_cell_is_named(kit):
    with pytest.raises(KitError, match="inv_0"):
        kit.grid("inv", 0)


def test_supply_span_covers_corners(kit):
    voltages = []
    for name in kit.corners():
        with open(kit.hd_liberty(name)) as stream:
            voltages.append(file_number(stream.read(20000), "nom_voltage"))
        assert not name.endswith("ccsnoise")
    assert kit.supply_span() == (min(voltages), max(voltages))
    assert kit.corner("tt_025C_1v80")["process"] == "tt"


def test_unknown_kit_is_named():
    with pytest.raises(KitError, match=re.escape(str(Path(os.environ["PDK_ROOT"]) / "nokit"))):
        Kit("nokit")


# model cards

def test_model_cards_load_existing_files(kit):
    cards = kit.model_cards("tt")
    includes = [card.split(None, 1)[1] for card in cards if card.startswith(".include ")]
    assert includes
    assert all(card.startswith((".param ", ".include ")) for card in cards)
    assert all(Path(include).is_absolute() and Path(include).is_file() for include in includes)


def test_missing_section_is_named(kit):
    with pytest.raises(KitError, match="nosection"):
        kit.model_cards("nosection")


def test_missing_include_is_named(kit, tmp_path, monkeypatch):
    text = ".lib tt\n.param corner_factor=1\n.include continuous/absent.spice\n.endl tt\n"
    fake, path = fake_kit(tmp_path, monkeypatch, "libs.tech/combined/sky130.lib.spice", text)

    with pytest.raises(KitError, match="absent.spice"):
        fake.model_cards("tt")


# device bins

def test_sizes_inside_bins(kit):
    kit.check_size("pfet_01v8_lvt", 0.35, 1.0)
    kit.check_size("nfet_01v8", 0.15, 0.65)
    kit.check_size("pfet_01v8", 0.15, 1.0)


def test_short_lvt_is_refused(kit):
    with pytest.raises(KitError, match="pfet_01v8_lvt"):
        kit.check_size("pfet_01v8_lvt", 0.15, 1.0)


def test_bin_edge(kit):
    lmin, _, wmin, _ = min(kit.device_bins("nfet_01v8"))
    kit.check_size("nfet_01v8", lmin, wmin)
    with pytest.raises(KitError, match="nfet_01v8"):
        kit.check_size("nfet_01v8", lmin * (1 - 1e-4), wmin)


def test_unknown_device(kit):
    with pytest.raises(KitError, match="nodevice"):
        kit.device_bins("nodevice")


# corners of the IO supply

@pytest.mark.parametrize("name, process, voltage, temperature", [
    ("tt_025C_3v30", "tt", 3.3, 25.0), ("ss_100C_3v00", "ss", 3.0, 100.0), ("ff_n40C_5v50", "ff", 5.5, -40.0)])
def test_io_corner_matches_its_file(kit, name, process, voltage, temperature):
    facts = kit.corner(name)
    text = header_text(facts["source"])
    assert "sky130_fd_io__top_gpiov2" in facts["source"]
    assert (facts["process"], facts["voltage"], facts["temperature"]) == (process, voltage, temperature)
    assert float(re.search(r'voltage_map\s*\(\s*"VDDIO"\s*,\s*([\d.]+)\s*\)', text)[1]) == voltage
    assert file_number(text, "nom_temperature") == temperature


def test_hd_corner_comes_from_the_hd_file(kit):
    facts = kit.corner("ss_100C_1v60")
    assert facts["source"] == str(kit.hd_liberty("ss_100C_1v60"))
    assert (facts["process"], facts["voltage"], facts["temperature"]) == ("ss", 1.6, 100.0)


@pytest.mark.parametrize("name, words", [("tt_025C_9v99", "no sky130_fd_io__top_gpiov2 Liberty files"),
                                         ("typical", "not of the form")])
def test_unknown_io_corner_is_refused(kit, name, words):
    with pytest.raises(KitError, match=words):
        kit.corner(name)


def test_io_supply_must_be_in_the_voltage_map(kit, tmp_path, monkeypatch):
    real = kit.io_liberty("tt_025C_3v30")
    text = re.sub(r'^\s*voltage_map\s*\(\s*"VDDIO".*$', "", header_text(real), flags=re.M)
    fake, path = fake_kit(tmp_path, monkeypatch, real.relative_to(kit.root), text)

    with pytest.raises(KitError) as error:
        fake.corner("tt_025C_3v30")
    assert str(path) in str(error.value) and "VDDIO" in str(error.value)


def test_io_supply_span(kit):
    low, high = kit.io_supply_span()
    assert low < 3.0 and high == 5.5


# routing metal of the technology lef

TECH_FOLDER = "libs.ref/sky130_fd_sc_hd/techlef"
CORNER_FILES = {"tt_025C_1v80": "nom", "ss_100C_1v60": "max", "ff_n40C_1v95": "min"}


def lef_text(kit, suffix):
    return (kit.root / TECH_FOLDER / f"sky130_fd_sc_hd__{suffix}.tlef").read_text()


def hand_wire(text, layer, length):
    block = re.search(rf"^LAYER {layer}\n(.*?)^END {layer}\n", text, re.M | re.S).group(1)

    def number(key):
        return float(re.search(rf"^\s*{key}\s+([-+.\deE]+)\s*;", block, re.M).group(1))

    width = number("WIDTH")
    resistance = number("RESISTANCE RPERSQ") * length / width
    capacitance = length * (width * number("CAPACITANCE CPERSQDIST") + 2 * number("EDGECAPACITANCE"))
    return resistance, capacitance


# corners

def test_met2_segment_at_each_corner(kit):
    hand = {corner: hand_wire(lef_text(kit, suffix), "met2", 100.0) for corner, suffix in CORNER_FILES.items()}
    for corner in CORNER_FILES:
        assert kit.wire("met2", corner, 100.0) == pytest.approx(hand[corner], rel=1e-9)

    resistances = [kit.wire("met2", corner, 100.0)[0] for corner in CORNER_FILES]
    assert len(set(resistances)) == 3

    slow_resistance, slow_capacitance = kit.wire("met2", "ss_100C_1v60", 100.0)
    assert slow_resistance == pytest.approx(hand_wire(lef_text(kit, "max"), "met2", 100.0)[0], rel=1e-9)
    assert slow_resistance != pytest.approx(hand_wire(lef_text(kit, "min"), "met2", 100.0)[0], rel=1e-9)
    assert slow_capacitance == pytest.approx(hand_wire(lef_text(kit, "max"), "met2", 100.0)[1], rel=1e-9)


def test_supply_does_not_change_the_file(kit):
    assert kit.tech_lef("tt_025C_3v30") == kit.tech_lef("tt_025C_1v80")
    assert kit.tech_lef("ss_100C_3v00").name.endswith("__max.tlef")
    assert kit.tech_lef("ff_n40C_5v50").name.endswith("__min.tlef")


# refusals

@pytest.mark.parametrize("corner", ["sf_025C_1v80", "fs_100C_1v60", "garbage"])
def test_unknown_process_is_refused(kit, corner):
    with pytest.raises(KitError, match=corner):
        kit.metal("met2", corner)


def test_missing_layer_is_named(kit):
    with pytest.raises(KitError, match="met9"):
        kit.metal("met9", "tt_025C_1v80")


def test_missing_key_is_named(kit, tmp_path, monkeypatch):
    text = lef_text(kit, "nom")
    block = re.search(r"^LAYER met2\n.*?^END met2\n", text, re.M | re.S).group(0)
    garbled = text.replace(block, re.sub(r"^\s*EDGECAPACITANCE.*\n", "", block, flags=re.M))
    fake, path = fake_kit(tmp_path, monkeypatch, f"{TECH_FOLDER}/sky130_fd_sc_hd__nom.tlef", garbled)

    assert fake.metal("met1", "tt_025C_1v80") == kit.metal("met1", "tt_025C_1v80")
    with pytest.raises(KitError) as error:
        fake.metal("met2", "tt_025C_1v80")
    assert str(path) in str(error.value)
    assert "met2" in str(error.value)
    assert "EDGECAPACITANCE" in str(error.value)


def test_missing_file_is_named(kit, tmp_path, monkeypatch):
    fake, path = fake_kit(tmp_path, monkeypatch, f"{TECH_FOLDER}/sky130_fd_sc_hd__nom.tlef", lef_text(kit, "nom"))

    with pytest.raises(KitError, match="sky130_fd_sc_hd__max.tlef"):
        fake.metal("met2", "ss_100C_1v60")


@pytest.mark.parametrize("length", [0.0, -10.0, math.nan, math.inf])
def test_bad_length_is_refused(kit, length):
    with pytest.raises(KitError):
        kit.wire("met2", "tt_025C_1v80", length)


# plausibility

@pytest.mark.parametrize("layer", ["met1", "met2"])
def test_nominal_values_are_plausible(kit, layer):
    resistance, capacitance = kit.wire(layer, "tt_025C_1v80", 1.0)
    assert 0.1 < resistance < 10.0
    assert 0.02 < capacitance * 1e3 < 0.5
