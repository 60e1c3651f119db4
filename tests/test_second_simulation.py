import json
import math
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

import pytest

from ibdel.kit import Kit
from measures import built, fitted_model, MeasureError, measures

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CORNER = "tt_025C_1v80"
CELL = "ibdel_svt__inv_1"
ARC = f"{CELL}/A"
FIT = ROOT / "build" / "fit" / f"svt__{CORNER}.json"
DATASHEET = ROOT / "build" / "datasheet" / f"datasheet__svt__{CORNER}.json"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

RESISTANCE = 20e3
STEP_SLEW = 0.0005
TIME_STEP = 1e-13
FO4_SLOPE_SHARE = (1.0, 1.6)


def agrees(value, reference, tolerance):
    return abs(value / reference - 1) <= tolerance


def seconds(value_ns):
    return f"{value_ns * 1e-9:.6e}"


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def fit():
    return json.loads(built(FIT).read_text())


@pytest.fixture(scope="module")
def levels(kit):
    header = kit.header(CORNER)
    vdd = kit.corner(CORNER)["voltage"]

    def level(key):
        return header[key] / 100 * vdd

    def ramp(edge):
        width = header[f"slew_upper_threshold_pct_{edge}"] - header[f"slew_lower_threshold_pct_{edge}"]
        return header["slew_derate_from_library"] / (width / 100)

    return dict(input_rise=level("input_threshold_pct_rise"), input_fall=level("input_threshold_pct_fall"),
                output_rise=level("output_threshold_pct_rise"), output_fall=level("output_threshold_pct_fall"),
                slew_lower_rise=level("slew_lower_threshold_pct_rise"), slew_upper_rise=level("slew_upper_threshold_pct_rise"),
                ramp_rise=ramp("rise"), ramp_fall=ramp("fall"))


def simulate(kit, folder, case, names, cell=CELL, **fields):
    facts = kit.corner(CORNER)
    netlist = built(ROOT / "build" / "netlists" / f"{cell}.sp")
    ports = re.search(rf"^\.subckt\s+{cell}\s+(.+)$", netlist.read_text(), re.M | re.I)
    assert ports, f"{netlist} has no .subckt {cell} line"

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    shutil.copy(netlist, folder / netlist.name)
    deck = Template((CASES / case).read_text()).substitute(
        cell=cell, corner=CORNER, models="\n".join(kit.model_cards(facts["process"])), netlist=netlist.name,
        temperature=f"{facts['temperature']:g}", vdd=f"{facts['voltage']:g}", ports=ports[1].strip(), **fields)
    (folder / "deck.sp").write_text(deck)

    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, log in {folder / 'ngspice.log'}")
    return measures(result.stdout + result.stderr, names)


def ramp_delays(kit, levels, folder, slew, load):
    rise = slew * levels["ramp_rise"]
    fall = slew * levels["ramp_fall"]
    hold = 1 + 200 * load
    rise_start = 0.1
    fall_start = rise_start + rise + hold
    stop = fall_start + fall + hold
    values = simulate(kit, folder, "ramp_delay.sp", ["fall_delay", "rise_delay"],
                      load=f"{load * 1e-12:.6e}", step=f"{TIME_STEP:.3e}", stop=seconds(stop),
                      rise_start=seconds(rise_start), rise_end=seconds(rise_start + rise),
                      fall_start=seconds(fall_start), fall_end=seconds(fall_start + fall),
                      **{key: f"{levels[key]:.6g}" for key in ("input_rise", "input_fall", "output_rise", "output_fall")})
    return {"rise": values["rise_delay"] * 1e9, "fall": values["fall_delay"] * 1e9}


# log parsing

LOG = """
fall_delay          =  1.925058e-11 targ=  1.299057e-10 trig=  1.106551e-10
rise_delay          =  2.787717e-11 targ=  1.138532e-09 trig=  1.110655e-09
"""


def test_measures_are_read():
    assert measures(LOG, ["fall_delay", "rise_delay"]) == {"fall_delay": 1.925058e-11, "rise_delay": 2.787717e-11}


@pytest.mark.parametrize("text, words", [
    (LOG.replace("rise_delay", "other"), "rise_delay printed 0 times"),
    (LOG + "rise_delay = 3e-11\n", "rise_delay printed 2 times"),
    (LOG.replace("2.787717e-11", "nan"), "rise_delay printed 'nan'"),
    (LOG + "Error: measure  rise_delay  trig(TRIG) : out of interval\n", "out of interval"),
    (LOG + " .meas tran rise_delay trig v(a) val=0.9 fall=2 targ v(y) val=0.9 rise=1 failed!\n", "failed"),
])
def test_missing_measure_fails(text, words):
    with pytest.raises(MeasureError, match=re.escape(words)):
        measures(text, ["fall_delay", "rise_delay"])


# comparisons with the sample build

def test_pin_capacitance_by_resistor_charge(kit, fit, tmp_path):
    measured = fit["capacitance_pf"][CELL]["A"][0]
    load = kit.grid("inv", 1)[1][0]
    vdd = kit.corner(CORNER)["voltage"]

    # the source steps in 0.1 ps and the charge time is taken from the middle of the step
    start, end = 0.1, 0.1001
    values = simulate(kit, tmp_path, "step_charge.sp", ["charge_time"], resistance=f"{RESISTANCE:g}",
                      load=f"{load * 1e-12:.6e}", start=seconds(start), end=seconds(end), middle=seconds((start + end) / 2),
                      level=f"{(1 - math.exp(-1)) * vdd:.6g}", step=f"{TIME_STEP / 2:.3e}", stop=seconds(1.0))
    charged = values["charge_time"] / RESISTANCE * 1e12
    assert 20e-12 < values["charge_time"] < 50e-12

    assert agrees(charged, measured, 0.15), f"{charged * 1000:.4f} fF by the step, {measured * 1000:.4f} fF in {FIT.name}"
    assert not agrees(charged, 2 * measured, 0.15)
    assert not agrees(charged, 0.5 * measured, 0.15)


def test_unseen_point_delays(kit, fit, levels, tmp_path):
    record = fit["measured"][ARC]["unseen"][0]
    delays = ramp_delays(kit, levels, tmp_path, record["slew"], record["load"])

    for edge in ("rise", "fall"):
        assert agrees(delays[edge], record[edge][0], 0.01), \
            f"{edge} delay {delays[edge]:.6f} ns by the ramp deck, {record[edge][0]:.6f} ns in {FIT.name}"

    # a swapped edge must show
    assert not agrees(record["rise"][0], record["fall"][0], 0.10)
    assert not agrees(delays["rise"], record["fall"][0], 0.01)
    assert not agrees(delays["fall"], record["rise"][0], 0.01)


def test_step_terms(kit, fit, levels, tmp_path):
    loads = kit.grid("inv", 1)[1]
    load = math.sqrt(loads[0] * loads[-1])
    delays = ramp_delays(kit, levels, tmp_path, STEP_SLEW, load)

    model = {}
    for edge in ("rise", "fall"):
        base = fit["arcs"][ARC][edge]["delay"]["base"]
        model[edge] = base[0] + base[1] * load
        assert agrees(model[edge], delays[edge], 0.03), \
            f"{edge} step delay {model[edge]:.6f} ns in the model, {delays[edge]:.6f} ns by the near-step deck"

    assert not agrees(model["rise"], delays["fall"], 0.03)
    assert not agrees(model["fall"], delays["rise"], 0.03)


# datasheet figures against separate decks

@pytest.fixture(scope="module")
def sheet():
    return json.loads(built(DATASHEET).read_text())


def edges_of(levels, start, slew, hold):
    rise = slew * levels["ramp_rise"]
    fall = slew * levels["ramp_fall"]
    return dict(rise_start=seconds(start), rise_end=seconds(start + rise), fall_start=seconds(start + rise + hold),
                fall_end=seconds(start + rise + hold + fall), stop=seconds(start + rise + 2 * hold + fall),
                **{key: f"{levels[key]:.6g}" for key in ("input_rise", "input_fall", "output_rise", "output_fall")})


def test_tau_against_fo4_chain(kit, sheet, levels, tmp_path):
    arc = sheet["arcs"][ARC]
    capacitance = arc["capacitance_pf"]["measured"]
    values = simulate(kit, tmp_path, "fo4_chain.sp", ["rise_delay", "fall_delay"], step=f"{TIME_STEP:.3e}",
                      fanout=f"{4 * capacitance * 1e-12:.6e}", **edges_of(levels, 0.1, 0.05, 1.0))
    chain = {edge: values[f"{edge}_delay"] * 1e9 for edge in ("rise", "fall")}

    # the chain's own ramps add the slope term to the step response tau.(p + 4g)
    tau = sheet["flavour_level"]["tau_arc_ns"]
    step = {edge: tau * (arc["edges"][edge]["p"] + 4 * arc["edges"][edge]["g"]) for edge in ("rise", "fall")}
    fo4 = (chain["rise"] + chain["fall"]) / 2
    model = (step["rise"] + step["fall"]) / 2
    assert FO4_SLOPE_SHARE[0] <= fo4 / model <= FO4_SLOPE_SHARE[1], f"FO4 {fo4 * 1000:.2f} ps, tau.(p + 4g) {model * 1000:.2f} ps"
    for wrong in (2 * model, 0.5 * model):
        assert not FO4_SLOPE_SHARE[0] <= fo4 / wrong <= FO4_SLOPE_SHARE[1]


SLOPE_LOADS = (0.005, 0.05)


def step_slopes(kit, levels, folder, cell, pin, sheet):
    """Near-step delay slope of each output edge between two loads, times the measured pin capacitance (ns)."""
    inputs = ["A", "B", "C", "D"][:1 if "inv" in cell else 4]
    sides = [other for other in inputs if other != pin]
    ports = {name: " ".join([f"in_{name}" if other == pin else other for other in inputs] + ["VGND VNB VPB VPWR", f"y_{name}"])
             for name in ("light", "heavy")}
    values = simulate(kit, folder, "load_slope.sp", ["light_rise", "light_fall", "heavy_rise", "heavy_fall"],
                      cell=cell, pin=pin, sides="\n".join(f"v{other} {other} 0 {kit.corner(CORNER)['voltage']:g}" for other in sides),
                      light_ports=ports["light"], heavy_ports=ports["heavy"], light=f"{SLOPE_LOADS[0] * 1e-12:.6e}",
                      heavy=f"{SLOPE_LOADS[1] * 1e-12:.6e}", step=f"{TIME_STEP:.3e}", **edges_of(levels, 0.1, STEP_SLEW, 2.0))
    capacitance = sheet["arcs"][f"{cell}/{pin}"]["capacitance_pf"]["measured"]
    return {edge: (values[f"heavy_{edge}"] - values[f"light_{edge}"]) * 1e9 / (SLOPE_LOADS[1] - SLOPE_LOADS[0]) * capacitance
            for edge in ("rise", "fall")}


def test_nand4_effort_against_delay_slopes(kit, sheet, levels, tmp_path):
    slopes = {cell: step_slopes(kit, levels, tmp_path / cell, cell, "A", sheet) for cell in ("ibdel_svt__inv_1", "ibdel_svt__nand4_1")}

    for edge in ("rise", "fall"):
        simulated = slopes["ibdel_svt__nand4_1"][edge] / slopes["ibdel_svt__inv_1"][edge]
        written = sheet["arcs"]["ibdel_svt__nand4_1/A"]["edges"][edge]["g"] / sheet["arcs"][ARC]["edges"][edge]["g"]
        assert agrees(written, simulated, 0.10), f"{edge}: g ratio {written:.3f} in the datasheet, {simulated:.3f} by the decks"
        assert not agrees(2 * written, simulated, 0.10)
        assert not agrees(0.5 * written, simulated, 0.10)
    swapped = sheet["arcs"]["ibdel_svt__nand4_1/A"]["edges"]["fall"]["g"] / sheet["arcs"][ARC]["edges"]["fall"]["g"]
    assert not agrees(swapped, slopes["ibdel_svt__nand4_1"]["rise"] / slopes["ibdel_svt__inv_1"]["rise"], 0.10)


# the stack form's own error at nand4_1 A fall is 32 percent on the sample build (a is fitted on the inverters, whose
# devices are a quarter as wide and carry 9 percent less current per width), against 73 percent in the chapter's form;
# a factor of 1.4 either way lies between the two and holds off a factor of 2 each way
STACK_FACTOR_BOUND = 1.4


def within_factor(value, reference, factor):
    return 1 / factor <= value / reference <= factor


def test_nand4_stack_form_slope_against_the_cell(kit, sheet, levels, tmp_path):
    arc = sheet["arcs"]["ibdel_svt__nand4_1/A"]["edges"]
    tau = sheet["flavour_level"]["tau_arc_ns"]
    simulated = step_slopes(kit, levels, tmp_path, "ibdel_svt__nand4_1", "A", sheet)["fall"] / tau
    stack, chapter = arc["fall"]["predicted_stack"]["g"], arc["fall"]["predicted"]["g"]

    assert within_factor(stack, simulated, STACK_FACTOR_BOUND), f"G {stack:.3f} in the stack form, {simulated:.3f} by the deck"
    assert not within_factor(chapter, simulated, STACK_FACTOR_BOUND), f"G {chapter:.3f} in the chapter's form"
    assert abs(math.log(stack / simulated)) < abs(math.log(chapter / simulated))
    assert not within_factor(2 * stack, simulated, STACK_FACTOR_BOUND)
    assert not within_factor(0.5 * stack, simulated, STACK_FACTOR_BOUND)
    assert not within_factor(arc["rise"]["predicted_stack"]["g"], simulated, STACK_FACTOR_BOUND)


def test_flavour_factor_by_hand(kit, fit):
    from ibdel import flavour
    from ibdel.cells import CellList

    # a against the inverter's own step line over the equivalent inverter's Elmore time, at the middle grid load
    cell = CellList().cell(CELL)
    loads = kit.grid("inv", 1)[1]
    load = math.sqrt(loads[0] * loads[-1])
    factors = fit["flavour_level"]["a"]
    by_hand = {}
    for edge, after in (("fall", 1), ("rise", 0)):
        stage = flavour.elmore(cell, {"A": after}, fit["devices"], {"A": 1 - after})
        intercept, slope = fit["arcs"][ARC][edge]["delay"]["base"]
        by_hand[edge] = (intercept + slope * load) / (stage.resistance * load + stage.parasitic)
        assert agrees(factors[edge], by_hand[edge], 0.10), f"{edge}: a {factors[edge]:.4f}, by hand {by_hand[edge]:.4f}"
        assert not agrees(2 * factors[edge], by_hand[edge], 0.10)
        assert not agrees(0.5 * factors[edge], by_hand[edge], 0.10)

    # the other side's device would give another factor
    swapped = flavour.elmore(cell, {"A": 0}, fit["devices"], {"A": 1})
    intercept, slope = fit["arcs"][ARC]["fall"]["delay"]["base"]
    assert not agrees(factors["fall"], (intercept + slope * load) / (swapped.resistance * load + swapped.parasitic), 0.10)


# one edge a transient from the operating point, against the state that a toggle leaves in a series stack

LIBRARY = ROOT / "build" / "lib" / f"ibdel_svt__{CORNER}.lib"
NOR3 = "ibdel_svt__nor3_1"


def written_value(cell, pin, table, slew, load):
    from ibdel import libreader

    library = libreader.read_library(built(LIBRARY))
    if cell not in library.cells:
        pytest.fail(f"{cell} is not written in {LIBRARY}")
    groups = libreader.timing_groups(library, cell, "Y")
    return groups[pin, "combinational", None][table].between(slew, load)


def falling_edge(kit, levels, folder, cell, pin, slew, load, toggled, measure="rise_delay"):
    """The output's rise delay or transition when pin falls once, from its high operating point or 1 ns after a rising
    edge, the other inputs low."""
    from ibdel.cells import CellList

    vdd = kit.corner(CORNER)["voltage"]
    start, fall, hold = 0.1, slew * levels["ramp_fall"], 1.0
    if toggled:
        rise = slew * levels["ramp_rise"]
        shape = [(0, 0), (start, 0), (start + rise, vdd)]
        start += rise + hold
    else:
        shape = [(0, vdd)]
    shape += [(start, vdd), (start + fall, 0)]
    sides = "\n".join(f"v{side} {side} 0 0" for side in CellList().cell(cell).inputs if side != pin)
    values = simulate(kit, folder, "edge_from_rest.sp", ["rise_delay", "rise_transition"], cell=cell, pin=pin, sides=sides,
                      output="Y", shape=" ".join(f"{seconds(time)} {level:g}" for time, level in shape),
                      load=f"{load * 1e-12:.6e}", step=f"{TIME_STEP:.3e}", stop=seconds(start + fall + hold),
                      **{key: f"{levels[key]:.6g}" for key in ("input_fall", "output_rise", "slew_lower_rise", "slew_upper_rise")})
    return values[measure] * 1e9


def bound(measured):
    return max(0.05 * abs(measured), 0.002)


def test_nor3_rise_from_the_operating_point(kit, levels, tmp_path):
    # the case of the fourth review (U6): 117.1 ps in the table written from one transient of both edges
    slew, load = 0.059, 0.00749
    rest = falling_edge(kit, levels, tmp_path / "rest", NOR3, "C", slew, load, toggled=False)
    toggled = falling_edge(kit, levels, tmp_path / "toggled", NOR3, "C", slew, load, toggled=True)
    written = written_value(NOR3, "C", "cell_rise", slew, load)
    assert abs(written - rest) <= bound(rest), f"{written * 1000:.2f} ps written, {rest * 1000:.2f} ps from the operating point"
    assert abs(toggled - rest) > bound(rest), f"{toggled * 1000:.2f} ps after a toggle, {rest * 1000:.2f} ps from rest"


def test_nor3_review_draw_point(kit, levels, tmp_path):
    # the one value outside 5 percent or 2 ps of a review draw of the svt tables at tt (seed 20261222, two log-uniform
    # points an arc, one edge a transient from the operating point): -5.15 percent in the table before the repair
    slew, load = 0.0256, 0.00233
    rest = falling_edge(kit, levels, tmp_path, NOR3, "B", slew, load, toggled=False)
    written = written_value(NOR3, "B", "cell_rise", slew, load)
    assert abs(written - rest) <= bound(rest), f"{written * 1000:.2f} ps written, {rest * 1000:.2f} ps from the operating point"


# the light-load transition: lvt inv_1 rise_transition at the grid's lightest load, where the stage form misses

LIGHT = "ibdel_lvt__inv_1"
LIGHT_FIT = ROOT / "build" / "fit" / f"lvt__{CORNER}.json"


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending, ibdel:form:light-load-slew): the stage form is 7.7 "
                                       "percent short of the light-load rise transition of lvt inv_1 here (25.03 against 27.13 ps)")
def test_light_load_rise_transition(kit, levels, tmp_path):
    slew, load = 0.0531, 0.0005
    measured = falling_edge(kit, levels, tmp_path, LIGHT, "A", slew, load, toggled=False, measure="rise_transition")
    model = fitted_model(json.loads(built(LIGHT_FIT).read_text()), f"{LIGHT}/A", "rise", 1)(slew, load)
    assert abs(model - measured) <= bound(measured), f"model {model * 1000:.2f} ps, ngspice {measured * 1000:.2f} ps"
