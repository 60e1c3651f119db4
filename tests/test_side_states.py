import json
import shutil
import subprocess
from pathlib import Path
from string import Template

import numpy as np
import pytest
from liberty.parser import parse_liberty

from ibdel import plans, spice
from ibdel.cells import CellList
from ibdel.kit import Kit
from ibdel.libreader import bilinear
from measures import built, fitted_model, measures, within

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CORNER = "tt_025C_1v80"
LIBRARY = ROOT / "build" / "lib" / f"ibdel_svt__{CORNER}.lib"
FIT = ROOT / "build" / "fit" / f"svt__{CORNER}.json"
XOR = "ibdel_svt__xor2_1"
TGATE = "ibdel_svt__tgate_1"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


@pytest.fixture(scope="module")
def kit():
    return Kit()


def simulate(folder, text, names):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return measures(result.stdout, names)


def corner_fields(kit, corner=CORNER):
    facts = kit.corner(corner)
    return facts, dict(models="\n".join(kit.model_cards(facts["process"])), temperature=f"{facts['temperature']:g}",
                       vdd=f"{facts['voltage']:g}", corner=corner)


# xor2 side states against the written when groups

def when_tables(pin):
    library = parse_liberty(built(LIBRARY).read_text())
    cells = [cell for cell in library.get_groups("cell") if str(cell.args[0]).strip('"') == XOR]
    if not cells:
        pytest.fail(f"{LIBRARY} has no cell {XOR}. Run make sample, and see signoff/pending for the cells it leaves out.")
    output, = [group for group in cells[0].get_groups("pin") if str(group.args[0]).strip('"') == "X"]
    tables = {}
    for timing in output.get_groups("timing"):
        if str(timing["related_pin"]).strip('"') != pin:
            continue
        when = str(timing["when"]).strip('"')
        tables[when] = {}
        for name in ("cell_rise", "cell_fall"):
            group, = timing.get_groups(name)
            slews = np.array([float(value) for value in str(group["index_1"][0]).strip('"').split(",")])
            loads = np.array([float(value) for value in str(group["index_2"][0]).strip('"').split(",")])
            values = np.array([[float(value) for value in str(row).strip('"').split(",")] for row in group["values"]])
            tables[when][name] = (slews, loads, values)
    return tables


@pytest.fixture(scope="module")
def xor_sides(kit, tmp_path_factory):
    tables = when_tables("A")
    assert set(tables) == {"B", "!B"}, f"{XOR} A has when groups {sorted(tables)}"
    header = kit.header()
    facts, fields = corner_fields(kit)
    vdd = facts["voltage"]
    slews, loads, _ = tables["B"]["cell_rise"]
    row, column = len(slews) // 2, len(loads) // 2
    slew, load = slews[row], loads[column]
    ramp = slew * header["slew_derate_from_library"] / ((header["slew_upper_threshold_pct_rise"] - header["slew_lower_threshold_pct_rise"]) / 100)
    netlist = built(ROOT / "build" / "netlists" / f"{XOR}.sp")
    found = {}
    for when, level in (("B", 1), ("!B", 0)):
        # with B high the output falls as A rises
        up_edge, down_edge = ("fall", "rise") if level else ("rise", "fall")
        folder = tmp_path_factory.mktemp(f"side_{level}")
        shutil.copy(netlist, folder / netlist.name)
        stop = 2 * ramp + 20.0
        text = Template((CASES / "side_state.sp").read_text()).substitute(
            fields, cell=XOR, pin="A", side="B", level=f"{level * vdd:g}", netlist=netlist.name,
            ports="A B VGND VNB VPB VPWR X", output="X", load=f"{load * 1e-12:.6e}",
            rise_start="1n", rise_end=f"{1 + ramp:.6f}n", fall_start=f"{10 + ramp:.6f}n", fall_end=f"{10 + 2 * ramp:.6f}n",
            step="0.1p", stop=f"{stop:.3f}n",
            input_rise=f"{header['input_threshold_pct_rise'] / 100 * vdd:.6g}", input_fall=f"{header['input_threshold_pct_fall'] / 100 * vdd:.6g}",
            output_up=f"{header[f'output_threshold_pct_{up_edge}'] / 100 * vdd:.6g}",
            output_down=f"{header[f'output_threshold_pct_{down_edge}'] / 100 * vdd:.6g}", up_edge=up_edge, down_edge=down_edge)
        values = simulate(folder, text, ["up_delay", "down_delay"])
        found[when] = {f"cell_{up_edge}": values["up_delay"], f"cell_{down_edge}": values["down_delay"]}
    return tables, found, slew, load


@pytest.mark.parametrize("when", ["B", "!B"])
def test_when_group_holds_its_side_state(xor_sides, when):
    tables, found, slew, load = xor_sides
    for name, measured in found[when].items():
        written = bilinear(*tables[when][name], slew, load) * 1e-9
        assert within(written, measured), f"when {when} {name}: table {written * 1e12:.2f} ps, ngspice {measured * 1e12:.2f} ps"


def test_swapped_conditions_would_show(xor_sides):
    tables, found, slew, load = xor_sides
    swapped = [within(bilinear(*tables[other][name], slew, load) * 1e-9, found[when][name])
               for when, other in (("B", "!B"), ("!B", "B")) for name in found[when]]
    assert not all(swapped)


# disable arc of the tgate against a resistor of its own

def three_state_model(fit, edge, label="disable"):
    return fitted_model(fit, f"{TGATE}/EN[{label}]", edge, 0, label)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("end", ["smallest", "largest"])
def test_disable_delay_against_a_resistor(kit, tmp_path, edge, end):
    fit = json.loads(built(FIT).read_text())
    slews, loads = kit.grid("inv", 1)
    slew, load = slews[len(slews) // 2], loads[0] if end == "smallest" else loads[-1]
    measured = three_state_delay(kit, tmp_path, "three_state_disable", edge, (slew, load)) * 1e-9
    model = three_state_model(fit, edge)(slew, load) * 1e-9
    assert within(model, measured), f"{edge} at {load} pF: model {model * 1e12:.2f} ps, ngspice {measured * 1e12:.2f} ps"



# listed miss (signoff/pending, ibdel:form:disable): the disable rise at the arc's worst training point, where Z leaves 0
@pytest.mark.xfail(strict=True, reason="ibdel_svt__tgate_1 EN[disable] cell_rise: the sample fit gives 55.81 ps where ngspice gives 52.59 ps")
def test_disable_rise_at_its_worst_training_point(kit, tmp_path):
    fit = json.loads(built(FIT).read_text())
    point = (0.1225, 0.003565)
    measured = three_state_delay(kit, tmp_path, "three_state_disable", "rise", point) * 1e-9
    model = three_state_model(fit, "rise")(*point) * 1e-9
    assert within(model, measured), f"rise at {point}: model {model * 1e12:.2f} ps, ngspice {measured * 1e12:.2f} ps"


# the disable rise of hvt tgate_1 at ss_100C_1v60 between its lattice nodes, against the whole build's fit (tests/cases)

SLOW = "ss_100C_1v60"
SLOW_TGATE = "ibdel_hvt__tgate_1"
SLOW_CASE = CASES / f"fit_hvt__{SLOW}__tgate_1.json"


# listed miss (signoff/pending): the gate judges the grid points of a disable arc and leaves the cell out
@pytest.mark.xfail(strict=True, reason="ibdel_hvt__tgate_1 EN[disable] cell_rise at ss_100C_1v60: the model is 2.3 ps short "
                                       "at 45 ps and 0.9 fF and 2.1 ps at 53.13 ps and 1.335 fF")
@pytest.mark.parametrize("point", [(0.045, 0.0009), (0.0531329, 0.00133517)], ids=["between-nodes", "grid-point"])
def test_slow_disable_rise_between_its_nodes(kit, tmp_path, point):
    fit = json.loads(SLOW_CASE.read_text())
    model = fitted_model(fit, f"{SLOW_TGATE}/EN[disable]", "rise", 0)(*point) * 1e-9
    measured = three_state_delay(kit, tmp_path, "three_state_disable", "rise", point, SLOW_TGATE, SLOW) * 1e-9
    assert within(model, measured), f"rise at {point}: model {model * 1e12:.2f} ps, ngspice {measured * 1e12:.2f} ps"


# enable and disable arcs of the tgate against the written table, at a point of neither set

THREE_STATE_POINT = (0.17, 0.011)


def written_three_state(timing_type, table):
    library = parse_liberty(built(LIBRARY).read_text())
    cells = [cell for cell in library.get_groups("cell") if str(cell.args[0]).strip('"') == TGATE]
    if not cells:
        pytest.fail(f"{LIBRARY} has no cell {TGATE}. Run make sample, and see signoff/pending for the cells it leaves out.")
    output, = [group for group in cells[0].get_groups("pin") if str(group.args[0]).strip('"') == "Z"]
    found = [timing for timing in output.get_groups("timing") if str(timing["timing_type"]).strip('"') == timing_type]
    assert len(found) == 1, f"{TGATE}: {len(found)} {timing_type} groups"
    group, = found[0].get_groups(table)
    slews, loads = group.get_array("index_1").ravel(), group.get_array("index_2").ravel()
    values = np.atleast_2d(group.get_array("values"))
    return lambda slew, load: bilinear(slews, loads, values, slew, load)


def test_three_state_point_is_of_neither_set(kit):
    slews, loads = kit.grid("inv", 1)
    arcs = [arc for arc in plans.plan_arcs(CellList().cell(TGATE), slews, loads) if arc.timing_type != "combinational"]
    for arc in arcs:
        plans.refine(arc)
        nodes = arc.points["train"] + arc.points["nested"]
        assert not any(plans.meets(THREE_STATE_POINT, point, slews, loads) for point in arc.points["unseen"])
        assert not any(plans.meets(THREE_STATE_POINT, node, slews, loads) for node in nodes)


def three_state_delay(kit, tmp_path, timing_type, edge, point=THREE_STATE_POINT, cell=TGATE, corner=CORNER):
    slew, load = point
    header = kit.header()
    facts, fields = corner_fields(kit, corner)
    vdd = facts["voltage"]
    in_edge = "rise" if timing_type == "three_state_enable" else "fall"
    ramp = slew * header["slew_derate_from_library"] / (
        (header[f"slew_upper_threshold_pct_{in_edge}"] - header[f"slew_lower_threshold_pct_{in_edge}"]) / 100)
    netlist = built(ROOT / "build" / "netlists" / f"{cell}.sp")
    tmp_path.mkdir(parents=True, exist_ok=True)
    shutil.copy(netlist, tmp_path / netlist.name)
    if timing_type == "three_state_enable":
        # Z starts at the rail opposite the edge that the data drives
        data, rail = (vdd, 0.0) if edge == "rise" else (0.0, vdd)
        text = Template((CASES / "enable_preset.sp").read_text()).substitute(
            fields, cell=cell, netlist=netlist.name, data=f"{data:g}", rail=f"{rail:g}", release="0.6n", released="0.8n",
            start="1n", end=f"{1 + ramp:.6f}n", load=f"{load * 1e-12:.6e}", step="0.1p", stop=f"{2 + ramp:.4f}n",
            input_rise=f"{header['input_threshold_pct_rise'] / 100 * vdd:.6g}",
            output=f"{header[f'output_threshold_pct_{edge}'] / 100 * vdd:.6g}", edge=edge)
        return simulate(tmp_path, text, ["enable_delay"])["enable_delay"] * 1e9
    resistance = spice.DISABLE_PULL_KOHM * 1e3
    data, rail, sign = (0.0, vdd, "+") if edge == "rise" else (vdd, 0.0, "-")
    stop = 1 + ramp + 1.5 * resistance * (load * 1e-12 + 5e-15) * 1e9
    text = Template((CASES / "disable_pull.sp").read_text()).substitute(
        fields, cell=cell, netlist=netlist.name, resistance=f"{resistance:g}", rail=f"{rail:g}", data=f"{data:g}",
        start="1n", end=f"{1 + ramp:.6f}n", load=f"{load * 1e-12:.6e}", step="0.1p", stop=f"{stop:.4f}n", sign=sign,
        change=f"{spice.DISABLE_CHANGE * vdd:.6g}", input_fall=f"{header['input_threshold_pct_fall'] / 100 * vdd:.6g}", edge=edge)
    return simulate(tmp_path, text, ["disable_delay"])["disable_delay"] * 1e9


# listed miss: every tgate cell is left out (signoff/pending), so the sample writes no three-state table
@pytest.mark.xfail(strict=True, reason="ibdel_svt__tgate_1 is left out at tt_025C_1v80 on its EN[enable] cell_fall")
@pytest.mark.parametrize("timing_type", ["three_state_enable", "three_state_disable"])
def test_three_state_delay_against_the_written_table(kit, tmp_path, timing_type):
    slew, load = THREE_STATE_POINT
    measured = {edge: three_state_delay(kit, tmp_path / edge, timing_type, edge) for edge in ("rise", "fall")}
    written = {edge: written_three_state(timing_type, f"cell_{edge}")(slew, load) for edge in ("rise", "fall")}
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        assert within(written[edge] * 1e-9, measured[edge] * 1e-9), \
            f"{timing_type} {edge}: table {written[edge] * 1000:.2f} ps, ngspice {measured[edge] * 1000:.2f} ps"
        # rise and fall swapped must show
        assert not within(written[other] * 1e-9, measured[edge] * 1e-9)


def fitted_three_state(fit, timing_type, edge):
    label = "enable" if timing_type == "three_state_enable" else "disable"
    return three_state_model(fit, edge, label)(*THREE_STATE_POINT)


@pytest.mark.parametrize("timing_type", ["three_state_enable", "three_state_disable"])
def test_three_state_delay_against_the_fitted_model(kit, tmp_path, timing_type):
    # the model that the table would be written from, which exists for a left-out cell too
    fit = json.loads(built(FIT).read_text())
    measured = {edge: three_state_delay(kit, tmp_path / edge, timing_type, edge) for edge in ("rise", "fall")}
    model = {edge: fitted_three_state(fit, timing_type, edge) for edge in ("rise", "fall")}
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        assert within(model[edge] * 1e-9, measured[edge] * 1e-9), \
            f"{timing_type} {edge}: model {model[edge] * 1000:.2f} ps, ngspice {measured[edge] * 1000:.2f} ps"
        assert not within(model[other] * 1e-9, measured[edge] * 1e-9)
