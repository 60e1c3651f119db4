import math
import re

import pytest

from ibdel.kit import Kit, KitError

TECH_FOLDER = "libs.ref/sky130_fd_sc_hd/techlef"
CORNER_FILES = {"tt_025C_1v80": "nom", "ss_100C_1v60": "max", "ff_n40C_1v95": "min"}


@pytest.fixture(scope="module")
def kit():
    return Kit()


def fake_kit(tmp_path, monkeypatch, relative, text):
    name = Kit().name
    path = tmp_path / name / relative
    path.parent.mkdir(parents=True)
    path.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return Kit(), path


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
