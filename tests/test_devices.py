import math
import copy
import re
import subprocess
from pathlib import Path
from string import Template

import pytest
import yaml

from ibdel import devices
from ibdel.cells import CellList
from ibdel.kit import Kit, KitError
from ibdel.spice import SpiceError, parse_log

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FLAVOURS = yaml.safe_load((ROOT / "cells/flavours.yaml").read_text())
UNIT = yaml.safe_load((ROOT / "cells/cells.yaml").read_text())["unit"]
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
EPSILON_OXIDE = 3.9 * 8.854e-12
OVERLAPS = ("cgso", "cgdo", "cgsl", "cgdl")

DEVICES = sorted({(entry[side]["device"], entry[side]["length"], UNIT[f"{side}_width"])
                  for entry in FLAVOURS.values() for side in ("nfet", "pfet")})
TYPICAL = [("svt", "tt_025C_1v80"), ("g5v0d10v5", "tt_025C_3v30")]


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def measured(kit, tmp_path_factory):
    return devices.measure(TYPICAL, kit, CellList(), tmp_path_factory.mktemp("build"))


def agrees(value, reference, tolerance):
    return abs(value / reference - 1) <= tolerance


def simulate(kit, folder, case, corner, **fields):
    facts = kit.corner(corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = Template((CASES / case).read_text()).substitute(
        corner=corner, models="\n".join(kit.model_cards(facts["process"])), temperature=f"{facts['temperature']:g}", **fields)
    (folder / "deck.sp").write_text(deck)

    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(text)
    problems = [line.strip() for line in text.splitlines() if re.search(r"error|fail|no such", line, re.I)]
    assert result.returncode == 0 and not problems, f"ngspice says {problems}, log in {folder / 'ngspice.log'}"
    return text


# model bins

@pytest.mark.parametrize("device, length, width", DEVICES)
def test_flavour_sizes_fit(kit, device, length, width):
    kit.check_size(device, length, width)


@pytest.mark.parametrize("device, length, width", DEVICES)
def test_sizes_outside_bins_are_refused(kit, device, length, width):
    bins = kit.device_bins(device)
    shortest, longest = min(b[0] for b in bins), max(b[1] for b in bins)
    narrowest, widest = min(b[2] for b in bins), max(b[3] for b in bins)
    for size in ((shortest - 0.005, width), (longest + 0.005, width), (length, narrowest - 0.005), (length, widest + 0.005)):
        with pytest.raises(KitError, match=re.escape(device)):
            kit.check_size(device, *size)


def test_low_threshold_pfet_length(kit):
    kit.check_size("pfet_01v8_lvt", 0.35, UNIT["pfet_width"])
    with pytest.raises(KitError, match="pfet_01v8_lvt"):
        kit.check_size("pfet_01v8_lvt", 0.15, UNIT["pfet_width"])


def test_device_batch_checks_sizes(kit, tmp_path):
    flavours = copy.deepcopy(FLAVOURS)
    flavours["lvt"]["pfet"]["length"] = 0.15
    path = tmp_path / "flavours.yaml"
    path.write_text(yaml.safe_dump(flavours))
    with pytest.raises(KitError, match="pfet_01v8_lvt"):
        devices.device_batch("lvt", "tt_025C_1v80", kit, CellList(flavours_path=path))


# log parsing

LOG = {0: "ibdel point 0 -2.96e-04 -1.47e-15 -8.39e-16 -1.76e-15", 1: "ibdel point 1 -1.83e-04 -1.97e-15 -8.94e-16 -2.10e-15"}


def logged(batch, lines, log):
    text = "\n".join(f"ibdel begin {index}\n{lines.get(index, log[index])}" for index in range(2))
    return parse_log(batch, text, 0)


def collected(kit, lines):
    batch = devices.device_batch("svt", "tt_025C_1v80", kit, CellList())
    return devices.collect(batch, logged(batch, lines, LOG), kit, "tt_025C_1v80")


def test_clean_device_log(kit):
    figures = collected(kit, {})
    assert figures["nfet"]["device"] == "nfet_01v8" and figures["pfet"]["width_um"] == UNIT["pfet_width"]
    assert figures["nfet"]["isat_ua_per_um"] == pytest.approx(2.96e-4 / 0.65 * 1e6)
    assert figures["nfet"]["rd_ohm_um"] == pytest.approx(1.8 / 2.96e-4 * 0.65)
    assert figures["pfet"]["cg_ff_per_um"] == pytest.approx(1.97 / 1.8)
    assert figures["pfet"]["cd_ff_per_um"] == pytest.approx(0.894 / 1.8)
    assert figures["nfet"]["cg_switch_ff_per_um"] == pytest.approx(1.76 / 1.8 / 0.65)
    assert figures["pfet"]["cg_switch_ff_per_um"] == pytest.approx(2.10 / 1.8)


def test_deck_is_one_batch_with_four_figures(kit):
    batch = devices.device_batch("svt", "tt_025C_1v80", kit, CellList())
    assert len(re.findall(r"^tran ", batch.deck, re.M)) == 1 and batch.widths == [4, 4]
    assert "integ i(vn_switch)" in batch.deck and "integ i(vp_switch)" in batch.deck


def test_deck_names_no_project_path(kit):
    batch = devices.device_batch("g5v0d10v5", "tt_025C_3v30", kit, CellList())
    assert str(ROOT) not in batch.deck
    assert ".include ibdel_g5v0d10v5__devices.sp" in batch.deck and list(batch.files) == ["ibdel_g5v0d10v5__devices.sp"]
    area, perimeter = UNIT["nfet_width"] * UNIT["drain_extent"], 2 * (UNIT["nfet_width"] + UNIT["drain_extent"])
    assert f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}" in batch.files["ibdel_g5v0d10v5__devices.sp"]


@pytest.mark.parametrize("lines, words", [
    ({1: "ibdel point 1 -1.83e-04 -1.97e-15 -8.94e-16"}, "point 1 .*printed 3 values"),
    ({1: ""}, "point 1 .*printed no values"),
    ({0: "ibdel point 0 -2.96e-04 abc -8.39e-16 -1.76e-15"}, "point 0 .*unparsed values"),
    ({1: "Error: measure  drain_charge  integ : out of interval"}, "role pfet.*out of interval"),
    ({1: "Error: measure  switch_charge  integ : out of interval"}, "role pfet.*out of interval"),
    ({0: "ibdel point 0 2.96e-04 -1.47e-15 -8.39e-16 -1.76e-15"}, "nfet_01v8 isat_ua_per_um"),
    ({1: "ibdel point 1 -1.83e-04 -1.97e-15 0 -2.10e-15"}, "pfet_01v8 cd_ff_per_um"),
    ({0: "ibdel point 0 -2.96e-04 -1.47e-15 -8.39e-16 1.76e-15"}, "nfet_01v8 cg_switch_ff_per_um"),
])
def test_garbled_device_log(kit, lines, words):
    with pytest.raises(SpiceError, match=words):
        collected(kit, lines)


# second simulation of the saturation current

@pytest.mark.parametrize("flavour, corner, side", [("svt", "tt_025C_1v80", "nfet"), ("svt", "tt_025C_1v80", "pfet"),
                                                    ("g5v0d10v5", "tt_025C_3v30", "nfet")])
def test_drive_resistance_by_iv_point(kit, measured, tmp_path, flavour, corner, side):
    figures = measured[flavour, corner]
    vdd = kit.corner(corner)["voltage"]
    supply = f"{vdd:g}"
    rails = dict(source="0", gate=supply, drain=supply) if side == "nfet" else dict(source=supply, gate="0", drain="0")
    text = simulate(kit, tmp_path, "saturation_current.sp", corner, device=FLAVOURS[flavour][side]["device"],
                    width=f"{UNIT[f'{side}_width']:g}", length=f"{FLAVOURS[flavour][side]['length']:g}", **rails)
    found = re.findall(r"^i\(vd\)\s*=\s*(\S+)", text, re.M)
    assert len(found) == 1, f"i(vd) printed {len(found)} times"

    resistance = vdd / abs(float(found[0])) * UNIT[f"{side}_width"]
    measured_resistance = figures[side]["rd_ohm_um"]
    assert agrees(measured_resistance, resistance, 0.01), f"{measured_resistance:.1f} ohm um measured, {resistance:.1f} by the I-V point"
    assert not agrees(2 * measured_resistance, resistance, 0.01)
    assert not agrees(0.5 * measured_resistance, resistance, 0.01)

    other = "pfet" if side == "nfet" else "nfet"
    assert not agrees(figures[other]["rd_ohm_um"], resistance, 0.01)


# gate capacitance against the oxide

@pytest.mark.parametrize("flavour, corner, side", [("svt", "tt_025C_1v80", "nfet"), ("svt", "tt_025C_1v80", "pfet"),
                                                    ("g5v0d10v5", "tt_025C_3v30", "nfet")])
def test_gate_capacitance_by_oxide(kit, measured, tmp_path, flavour, corner, side):
    length, width = FLAVOURS[flavour][side]["length"], UNIT[f"{side}_width"]
    names = ("epsrox", "toxe", "cf", "cgbo") + OVERLAPS
    text = simulate(kit, tmp_path, "gate_oxide.sp", corner, device=FLAVOURS[flavour][side]["device"],
                    width=f"{width:g}", length=f"{length:g}", parameters=" ".join(names))
    model = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s+(\S+)\s*$", text, re.M)
        assert len(found) == 1, f"showmod printed {name} {len(found)} times"
        model[name] = float(found[0])
    assert model["epsrox"] == 3.9

    # overlap and fringe on both sides of the gate, and the gate-bulk overlap spread over the width
    oxide = EPSILON_OXIDE / model["toxe"] * length * 1e-6 * 1e9
    overlap = (sum(model[name] for name in OVERLAPS) + 2 * model["cf"]) * 1e9 + model["cgbo"] * length / width * 1e9

    # the intrinsic charge cannot pass the oxide's, and over a full swing is at least half of it,
    # the rest going to depletion below threshold and to the inversion charge centroid
    low, high = 0.5 * oxide + overlap, oxide + overlap
    gate = measured[flavour, corner][side]["cg_ff_per_um"]
    assert low <= gate <= high, f"Cg {gate:.4f} fF/um, Cox L {oxide:.4f}, overlap {overlap:.4f}"
    assert not low <= 2 * gate <= high
    assert not low <= 0.5 * gate <= high


# switching gate capacitance against an inverter's input charge

@pytest.mark.parametrize("flavour, corner", TYPICAL)
def test_switching_gate_exceeds_the_gate_figure(measured, flavour, corner):
    for side in ("nfet", "pfet"):
        figures = measured[flavour, corner][side]
        assert figures["cg_switch_ff_per_um"] > figures["cg_ff_per_um"], f"{flavour} {side}"


@pytest.mark.parametrize("flavour, corner", TYPICAL)
def test_switching_gate_by_inverter_charge(kit, measured, tmp_path, flavour, corner):
    cell_list = CellList()
    cell = cell_list.cell(f"ibdel_{flavour}__inv_1")
    (tmp_path / f"{cell.name}.sp").write_text(cell_list.netlist(cell))
    vdd = kit.corner(corner)["voltage"]
    text = simulate(kit, tmp_path, "input_charge.sp", corner, cell=cell.name, netlist=f"{cell.name}.sp", vdd=f"{vdd:g}",
                    start="10p", end="110p", load="1f", step="0.2p", stop="3n")
    found = re.findall(r"^charge\s*=\s*(\S+)", text, re.M)
    assert len(found) == 1, f"charge printed {len(found)} times"
    charge = -float(found[0]) / vdd * 1e15

    # the inverter's gates end where the device deck's do, and gate charge depends on the end points alone
    figures = measured[flavour, corner]
    switching = sum(figures[side]["cg_switch_ff_per_um"] * UNIT[f"{side}_width"] for side in ("nfet", "pfet"))
    held = sum(figures[side]["cg_ff_per_um"] * UNIT[f"{side}_width"] for side in ("nfet", "pfet"))
    assert agrees(switching, charge, 0.01), f"{switching:.4f} fF from the device figures, {charge:.4f} fF by the inverter"
    assert not agrees(held, charge, 0.01)
    assert not agrees(2 * switching, charge, 0.01)
    assert not agrees(0.5 * switching, charge, 0.01)


# stack factor against a separate operating point

@pytest.mark.parametrize("flavour, corner", TYPICAL)
def test_stack_factor_of_two_by_operating_point(kit, measured, tmp_path, flavour, corner):
    figures = measured[flavour, corner]
    supply = f"{kit.corner(corner)['voltage']:g}"
    found = {}
    for side in ("nfet", "pfet"):
        rails = dict(source="0", gate=supply, drain=supply, bulk="0") if side == "nfet" else \
            dict(source=supply, gate="0", drain="0", bulk=supply)
        text = simulate(kit, tmp_path / side, "stack_op.sp", corner, device=FLAVOURS[flavour][side]["device"],
                        width=f"{UNIT[f'{side}_width']:g}", length=f"{FLAVOURS[flavour][side]['length']:g}", **rails)
        currents = {name: re.findall(rf"^i\({name}\)\s*=\s*(\S+)", text, re.M) for name in ("v1", "v2")}
        assert all(len(value) == 1 for value in currents.values()), f"currents printed {currents}"
        found[side] = float(currents["v1"][0]) / float(currents["v2"][0])

    for side in ("nfet", "pfet"):
        factor = figures[side]["stack_factor"][2]
        assert agrees(factor, found[side], 0.01), f"{side}: stack factor {factor:.4f}, {found[side]:.4f} by the operating point"
        assert not agrees(2 * factor, found[side], 0.01)
        assert not agrees(0.5 * factor, found[side], 0.01)
    assert not agrees(figures["pfet"]["stack_factor"][2], found["nfet"], 0.01)
    assert not agrees(figures["nfet"]["stack_factor"][2], found["pfet"], 0.01)


def test_stack_factors_rise_with_the_height(measured):
    for pair, figures in measured.items():
        for side in ("nfet", "pfet"):
            factors = [figures[side]["stack_factor"][height] for height in devices.STACK_HEIGHTS]
            assert factors[0] == 1.0 and all(upper > lower for lower, upper in zip(factors, factors[1:])), f"{pair} {side} {factors}"


# overlap against the model's cgdo

# the operating point's overlap is BSIM4's bias-dependent gate-drain overlap, (cgdo + cf) plus the cgdl part at the
# deck's gate-drain voltage of -VDD, all times the capacitance width, which is the drawn width where dwc is zero; the
# hand calculation follows the same formula, so 1 percent covers rounding alone (cgdo by itself is 22 percent short on the
# svt pfet, whose cf and cgdl are 23 and 18 percent of cgdo)
OVERLAP_BOUND = 0.01
DELTA = 0.02


def bsim4_overlap(model, vgd):
    """Gate-drain overlap per width (fF/um) at vgd in the device's own sense."""
    t0 = vgd + DELTA
    t1 = math.sqrt(t0 * t0 + 4 * DELTA)
    t2 = 0.5 * (t0 - t1)
    t4 = math.sqrt(1 - 4 * t2 / model["ckappad"])
    return (model["cgdo"] + model["cf"] + model["cgdl"] - model["cgdl"] * (1 - 1 / t4) * (0.5 - 0.5 * t0 / t1)) * 1e9


@pytest.mark.parametrize("flavour, corner, side", [("svt", "tt_025C_1v80", "nfet"), ("svt", "tt_025C_1v80", "pfet"),
                                                    ("g5v0d10v5", "tt_025C_3v30", "nfet"), ("g5v0d10v5", "tt_025C_3v30", "pfet")])
def test_overlap_by_the_model_cgdo(kit, measured, tmp_path, flavour, corner, side):
    length, width = FLAVOURS[flavour][side]["length"], UNIT[f"{side}_width"]
    names = ("cgdo", "cf", "cgdl", "ckappad", "dwc")
    text = simulate(kit, tmp_path, "gate_oxide.sp", corner, device=FLAVOURS[flavour][side]["device"],
                    width=f"{width:g}", length=f"{length:g}", parameters=" ".join(names))
    model = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s+(\S+)\s*$", text, re.M)
        assert len(found) == 1, f"showmod printed {name} {len(found)} times"
        model[name] = float(found[0])
    assert model["dwc"] == 0

    hand = bsim4_overlap(model, -kit.corner(corner)["voltage"])
    overlap = measured[flavour, corner][side]["overlap_ff_per_um"]
    assert agrees(overlap, hand, OVERLAP_BOUND), f"overlap {overlap:.5f} fF/um, {hand:.5f} fF/um from cgdo, cf and cgdl"
    assert not agrees(2 * overlap, hand, OVERLAP_BOUND)
    assert not agrees(0.5 * overlap, hand, OVERLAP_BOUND)
    assert overlap > model["cgdo"] * 1e9


def test_overlap_formula_by_hand():
    # with cgdl zero the overlap is cgdo + cf at any voltage, and cgdl adds in full where the drain sits far below the gate
    plain = {"cgdo": 2e-10, "cf": 1e-11, "cgdl": 0.0, "ckappad": 0.6}
    assert bsim4_overlap(plain, -1.8) == pytest.approx(0.21) and bsim4_overlap(plain, 1.0) == pytest.approx(0.21)
    assert bsim4_overlap(dict(plain, cgdl=1e-10), 3.0) == pytest.approx(0.31, rel=2e-3)


# stack log parsing

STACK_LOG = {0: "ibdel point 0 2.96e-04 1.76e-04 1.23e-04 9.43e-05 1.60e-16",
             1: "ibdel point 1 1.83e-04 8.41e-05 5.40e-05 3.95e-05 6.72e-17"}


def stacked(kit, lines):
    batch = devices.stack_batch("svt", "tt_025C_1v80", kit, CellList())
    return devices.collect_stacks(batch, logged(batch, lines, STACK_LOG))


def test_clean_stack_log(kit):
    figures = stacked(kit, {})
    assert figures["nfet"]["stack_factor"][1] == 1.0
    assert figures["nfet"]["stack_factor"][2] == pytest.approx(2.96 / 1.76)
    assert figures["pfet"]["stack_factor"][4] == pytest.approx(1.83 / 0.395)
    assert figures["nfet"]["overlap_ff_per_um"] == pytest.approx(0.16 / 0.65)
    assert figures["pfet"]["overlap_ff_per_um"] == pytest.approx(0.0672 / 1.0)


def test_stack_deck_holds_each_height_and_reads_the_overlap(kit):
    batch = devices.stack_batch("svt", "tt_025C_1v80", kit, CellList())
    assert batch.widths == [5, 5] and len(re.findall(r"^op$", batch.deck, re.M)) == 1
    netlist = batch.files["ibdel_svt__stacks.sp"]
    for side in ("nfet", "pfet"):
        for height in devices.STACK_HEIGHTS:
            body = re.search(rf"^\.subckt ibdel_svt__{side}{height} .*?^\.ends", netlist, re.M | re.S)[0]
            widths = re.findall(r" w=(\S+) ", body)
            assert len(widths) == height and set(widths) == {f"{UNIT[f'{side}_width']:g}"}
    assert "@m.xn_off.xn1.msky130_fd_pr__nfet_01v8[cgdo]" in batch.deck
    assert "@m.xp_off.xp1.msky130_fd_pr__pfet_01v8[cgdo]" in batch.deck


@pytest.mark.parametrize("lines, words", [
    ({1: "ibdel point 1 1.83e-04 8.41e-05 5.40e-05 3.95e-05"}, "point 1 .*printed 4 values"),
    ({0: "ibdel point 0 2.96e-04 -1.76e-04 1.23e-04 9.43e-05 1.60e-16"}, "nfet_01v8 current of 2 in series"),
    ({1: "ibdel point 1 1.83e-04 8.41e-05 5.40e-05 3.95e-05 0"}, "pfet_01v8 overlap"),
    ({0: "ibdel point 0 2.96e-04 1.76e-04 nan 9.43e-05 1.60e-16"}, "point 0 .*unparsed values"),
    ({1: "Error: no such vector @m.xp_off.xp1.msky130_fd_pr__pfet_01v8[cgdo]"}, "role pfet.*no such vector"),
])
def test_garbled_stack_log(kit, lines, words):
    with pytest.raises(SpiceError, match=words):
        stacked(kit, lines)
