from types import SimpleNamespace

import pytest

from ibdel import flavour
from ibdel.cells import CellList
from ibdel.effort import FitError

# ohm·um and fF/um, unequal on the two sides so that a swapped side shows
DEVICES = {"nfet": {"rd_ohm_um": 3000.0, "cg_ff_per_um": 1.5, "cd_ff_per_um": 0.8},
           "pfet": {"rd_ohm_um": 7000.0, "cg_ff_per_um": 1.7, "cd_ff_per_um": 1.1}}


@pytest.fixture(scope="module")
def cells():
    cell_list = CellList()
    return {name: cell_list.cell(f"ibdel_svt__{name}") for name in ("inv_1", "inv_2", "nand4_1")}


def arc(pin, sides=None, sense="negative_unate"):
    return SimpleNamespace(pin=pin, sides=sides or {}, sense=sense, name=f"cell/{pin}", loads=[0.0005, 0.18])


# equivalent inverter by hand

def test_inverter(cells):
    inverter = cells["inv_1"]
    output = (0.65 * 0.8 + 1.0 * 1.1) * 1e-3
    fall = flavour.elmore(inverter, {"A": 1}, DEVICES)
    rise = flavour.elmore(inverter, {"A": 0}, DEVICES)

    assert fall.resistance == pytest.approx(3000.0 / 0.65 / 1e3)
    assert rise.resistance == pytest.approx(7.0)
    assert fall.parasitic == pytest.approx(fall.resistance * output)
    assert rise.parasitic == pytest.approx(7.0 * output)


def test_drive_halves_the_resistance(cells):
    one = flavour.elmore(cells["inv_1"], {"A": 1}, DEVICES)
    two = flavour.elmore(cells["inv_2"], {"A": 1}, DEVICES)
    assert two.resistance == pytest.approx(one.resistance / 2)
    assert two.parasitic == pytest.approx(one.parasitic)


def test_nand4_fall_weighs_the_stack(cells):
    nand = cells["nand4_1"]
    single = 3000.0 / 2.6 / 1e3
    output = (2.6 * 0.8 + 4 * 1.0 * 1.1) * 1e-3
    inner = 2 * 2.6 * 0.8 * 1e-3
    high = {"A": 1, "B": 1, "C": 1, "D": 1}
    stage = flavour.elmore(nand, high, DEVICES)
    bottom = flavour.elmore(nand, high, DEVICES, dict(high, D=0))
    top = flavour.elmore(nand, high, DEVICES, dict(high, A=0))

    assert stage.resistance == bottom.resistance == top.resistance == pytest.approx(4 * single)
    assert stage.parasitic == pytest.approx(4 * single * output + (3 + 2 + 1) * single * inner)
    assert bottom.parasitic == pytest.approx(stage.parasitic)

    # below a switching top input the stack is already at ground
    assert top.parasitic == pytest.approx(4 * single * output)


def test_nand4_rise_charges_the_stack_above_the_switching_input(cells):
    nand = cells["nand4_1"]
    output = (2.6 * 0.8 + 4 * 1.0 * 1.1) * 1e-3
    inner = 2 * 2.6 * 0.8 * 1e-3
    high = {"A": 1, "B": 1, "C": 1, "D": 1}
    top = flavour.elmore(nand, dict(high, A=0), DEVICES, high)
    bottom = flavour.elmore(nand, dict(high, D=0), DEVICES, high)

    assert top.resistance == pytest.approx(7.0)
    assert bottom.resistance == pytest.approx(7.0)
    assert top.parasitic == pytest.approx(7.0 * output)
    assert bottom.parasitic == pytest.approx(7.0 * (output + 3 * inner))


def test_stages_take_the_level_before_each_edge(cells):
    nand = cells["nand4_1"]
    case = arc("A", {"B": 1, "C": 1, "D": 1})
    found = flavour.stages(nand, case, DEVICES)
    high = {"A": 1, "B": 1, "C": 1, "D": 1}
    assert found["fall"].parasitic == pytest.approx(flavour.elmore(nand, high, DEVICES, dict(high, A=0)).parasitic)
    assert found["rise"].parasitic == pytest.approx(flavour.elmore(nand, dict(high, A=0), DEVICES, high).parasitic)
    assert found["fall"].parasitic < flavour.elmore(nand, high, DEVICES).parasitic


def test_output_that_reaches_no_rail_fails(cells):
    nand = cells["nand4_1"]
    blocked = {"A": 1, "B": 1, "C": 1, "D": 1}
    with pytest.raises(FitError, match="reaches no rail"):
        flavour.elmore(_without_nfets(nand), blocked, DEVICES)


def _without_nfets(cell):
    return SimpleNamespace(name=cell.name, output=cell.output, devices=[device for device in cell.devices if device.bulk == "VPB"])


def test_pin_capacitance(cells):
    assert flavour.pin_capacitance(cells["nand4_1"], "C", DEVICES) == pytest.approx((2.6 * 1.5 + 1.0 * 1.7) * 1e-3)
    with pytest.raises(FitError, match="drives no gate"):
        flavour.pin_capacitance(cells["inv_1"], "B", DEVICES)


# levels and choices

@pytest.mark.parametrize("sense, rise, fall", [("negative_unate", 0, 1), ("positive_unate", 1, 0)])
def test_final_levels(sense, rise, fall):
    case = arc("A", {"B": 1}, sense)
    assert flavour.final_levels(case, "rise") == {"A": rise, "B": 1}
    assert flavour.final_levels(case, "fall") == {"A": fall, "B": 1}


@pytest.mark.parametrize("weak, edge", [("pfet", "rise"), ("nfet", "fall")])
def test_slowest_path_in_both_orders(cells, weak, edge):
    devices = {side: dict(DEVICES[side], rd_ohm_um=2000.0) for side in DEVICES}
    devices[weak]["rd_ohm_um"] = 50000.0
    inverter = cells["inv_1"]
    expected = flavour.elmore(inverter, flavour.final_levels(arc("A"), edge), devices)
    assert flavour.slowest(inverter, [arc("A")], devices) == (expected.resistance, expected.parasitic)


def test_coefficient_by_hand():
    assert flavour._coefficient([(1.0, 2.0), (2.0, 4.0)]) == pytest.approx(2.0)
    assert flavour._coefficient([(1.0, 1.0), (1.0, 3.0)]) == pytest.approx((1 + 1 / 3) / (1 + 1 / 9))
    with pytest.raises(FitError):
        flavour._coefficient([(1.0, 1.0), (-1.0, 1.0)])


def test_near_step_follows_the_parasitic_time():
    assert flavour.near_step((7.0, 0.0095)) == flavour.effort.STEP_SLEW
    assert flavour.near_step((20.8, 0.28)) == pytest.approx(0.02 * 0.28)
    assert flavour.near_step((20.8, 0.0251)) == pytest.approx(0.02 * 0.0251)
