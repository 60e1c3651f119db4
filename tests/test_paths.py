import json
import math
import re

import pytest
from measures import built

from ibdel import flavour, paths, spice
from ibdel.cells import ROOT, CellList
from ibdel.kit import Kit
from ibdel.libreader import read_library, timing_groups

SAMPLE = ROOT / "samples" / "ibdel_svt__tt_025C_1v80.lib"


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def tables():
    return paths.Tables(SAMPLE)


@pytest.fixture(scope="module")
def planned(tables, kit):
    built, missing = paths.plan(tables, tables, kit)
    return {path.name: path for path in built}, missing


@pytest.fixture(scope="module")
def pair(tables, kit):
    steps = (paths.Step("inv", "A"), paths.Step("nand4", "A", (("B", 1), ("C", 1), ("D", 1))))
    return paths.assemble("pair", tables, ["ibdel_svt__inv_1", "ibdel_svt__nand4_1"], steps, kit, 0.003)


# wires

def test_one_wire_stage_against_hand_elmore(kit):
    wire = paths.wires_of("wire", 2, kit, "tt_025C_1v80")[1]
    assert (wire.layer, wire.length, wire.sections) == ("met2", 200.0, 10)
    drive, load = 4000.0, 0.002
    resistances, caps = paths.pi_sections(wire, load)
    hand = drive * (wire.capacitance + load) + wire.resistance * (wire.capacitance / 2 + load)
    assert paths.elmore(resistances, caps, drive) == pytest.approx(hand, rel=1e-12)
    assert sum(caps) == pytest.approx(wire.capacitance + load, rel=1e-12)
    assert paths.wire_delay(wire, load) == pytest.approx(wire.resistance * (wire.capacitance / 2 + load) * 1e-3, rel=1e-12)


def test_ladder_with_wrong_node_count_fails():
    with pytest.raises(paths.PathError, match="needs 3 node"):
        paths.elmore([1.0, 2.0], [1.0, 2.0])


def test_sections_at_most_twenty_um(kit):
    for length, count in ((10.0, 1), (20.0, 1), (20.5, 2), (200.0, 10)):
        resistance, capacitance = kit.wire("met2", "tt_025C_1v80", length)
        assert paths.Wire("n1", "met2", length, resistance, capacitance).sections == count


# plan

def test_missing_kinds_are_named(planned):
    built, missing = planned
    assert set(built) == {"nand4"}
    assert missing["adder"] == ["nand2", "xor2"]
    assert missing["pass_gate"] == ["tgline2"]
    assert missing["tgate_load"] == ["tgate"]
    assert paths.unlisted(missing, "svt__tt_025C_1v80", {"ibdel:path:adder:svt__tt_025C_1v80": "x"}) == \
        [f"ibdel:path:{kind}:svt__tt_025C_1v80" for kind in ("wire", "pass_gate", "nor3", "tgate_load")]


def test_stage_count_nearest_target_first_of_equals(monkeypatch, tables, kit):
    def fake(delays):
        def walk(sizing, cells, steps, wires, load, slew):
            value = delays[len(cells)]
            return {"rise": (value, "rise"), "fall": (value, "fall")}
        return walk

    monkeypatch.setattr(paths, "TARGET_NS", 0.25)
    monkeypatch.setattr(paths, "walk", fake({2: 0.125, 3: 0.1875, 4: 0.325, 5: 0.5}))
    assert paths.stage_count("nand4", tables, kit) == 3
    monkeypatch.setattr(paths, "walk", fake({2: 0.125, 3: 0.1875, 4: 0.28125, 5: 0.5}))
    assert paths.stage_count("nand4", tables, kit) == 4
    monkeypatch.setattr(paths, "walk", fake({2: 0.125, 3: 0.1875, 4: 0.3125, 5: 0.5}))
    assert paths.stage_count("nand4", tables, kit) == 3
    monkeypatch.setattr(paths, "walk", fake({2: 0.3, 3: 0.35}))
    assert paths.stage_count("nand4", tables, kit) == 2
    monkeypatch.setattr(paths, "walk", fake({count: 0.001 for count in range(2, paths.MOST_STAGES + 1)}))
    with pytest.raises(paths.PathError, match="stay under"):
        paths.stage_count("nand4", tables, kit)


def test_tables_sum_of_two_stage_path_by_hand(pair):
    library = read_library(SAMPLE)
    inverter = timing_groups(library, "ibdel_svt__inv_1", "Y")[("A", "combinational", None)]
    nand = timing_groups(library, "ibdel_svt__nand4_1", "Y")[("A", "combinational", None)]
    sample = paths.Tables(SAMPLE)
    first_pin, pin = sample.capacitance("ibdel_svt__inv_1", "A"), sample.capacitance("ibdel_svt__nand4_1", "A")
    first, middle, last = pair.wires
    for edge, inner in (("rise", "fall"), ("fall", "rise")):
        load = middle.capacitance + pin
        delay = inverter[f"cell_{inner}"].between(pair.slew, load)
        slew = inverter[f"{inner}_transition"].between(pair.slew, load)
        delay += nand[f"cell_{edge}"].between(slew, last.capacitance + pair.load)
        delay += paths.wire_delay(first, first_pin) + paths.wire_delay(middle, pin) + paths.wire_delay(last, pair.load)
        assert pair.edges[edge] == (pytest.approx(delay, rel=1e-12), edge)
    assert pair.edges["rise"][0] != pytest.approx(pair.edges["fall"][0], rel=0.01)


def test_flavour_sum_of_two_stage_path_by_hand(pair):
    fit = json.loads(built(ROOT / "build" / "fit" / "svt__tt_025C_1v80.json").read_text())
    sample = paths.Tables(SAMPLE)
    first, middle, last = pair.wires
    for form, key in flavour.FIT_KEYS.items():
        predicted = {name: values[0] for name, values in fit[key]["capacitance_pf"].items()}
        sums = paths.walk_flavour(sample, fit, pair, form)
        for edge, inner in (("rise", "fall"), ("fall", "rise")):
            pin = predicted["ibdel_svt__nand4_1/A"]
            delay, slew = flavour.from_fit(fit, "ibdel_svt__inv_1/A", inner, form)(pair.slew, middle.capacitance + pin)
            second, _ = flavour.from_fit(fit, "ibdel_svt__nand4_1/A", edge, form)(float(slew), last.capacitance + pair.load)
            hand = float(delay) + float(second) + paths.wire_delay(first, predicted["ibdel_svt__inv_1/A"]) \
                + paths.wire_delay(middle, pin) + paths.wire_delay(last, pair.load)
            swapped = flavour.from_fit(fit, "ibdel_svt__inv_1/A", edge, form)(pair.slew, middle.capacitance + pin)[0]
            assert sums[edge] == pytest.approx(hand, rel=1e-12)
            assert abs(float(swapped) - float(delay)) > 1e-4


# views

def instance_pins(verilog):
    found = {}
    for name, body in re.findall(r"^\s*\w+ (u\d+) \((.*)\);$", verilog, re.M):
        found[name] = dict(re.findall(r"\.(\w+)\(([^)]*)\)", body))
    return found


def test_spef_connections_name_verilog_pins(pair):
    path = pair
    verilog = paths.write_verilog(path)
    spef = paths.write_spef(path)
    pins = instance_pins(verilog)
    assert set(pins) == {"u1", "u2"}
    for net in re.findall(r"^\*D_NET (\S+)", spef, re.M):
        block = spef.split(f"*D_NET {net} ")[1].split("*END")[0]
        for instance, pin in re.findall(r"^\*I (u\d+):(\w+) ", block, re.M):
            assert pins[instance][pin] == net
        ports = re.findall(r"^\*P (\w+) ", block, re.M)
        assert all(port == net for port in ports)
    assert pins["u2"]["B"] == "1'b1"


def test_output_load_same_in_spef_and_spice(planned, kit):
    path = planned[0]["nand4"]
    spef = paths.write_spef(path)
    netlist = paths.write_spice(path, CellList(), kit)
    block = spef.split("*D_NET out ")[1].split("*END")[0]
    spef_cap = float(re.search(r"^\d+ out (\S+)$", block, re.M)[1])
    spice_cap = float(re.search(r"^cout_\d+ out 0 (\S+)$", netlist, re.M)[1]) * 1e12
    assert spef_cap == pytest.approx(spice_cap, rel=1e-5)
    assert spef_cap == pytest.approx(path.load + path.wires[-1].capacitance / 2, rel=1e-5)


def test_spice_ties_side_inputs_to_rails(planned, kit):
    netlist = paths.write_spice(planned[0]["nand4"], CellList(), kit)
    assert re.search(r"^xu1 u1_A VPWR VPWR VPWR VGND VNB VPB VPWR u1_Y ibdel_svt__nand4_1$", netlist, re.M)
    assert netlist.count(".subckt ibdel_svt__nand4_1 ") == 1


def test_arrival_follows_the_output_load_as_the_transient_does(tables, kit, tmp_path):
    steps = (paths.Step("inv", "A"), paths.Step("nand4", "A", (("B", 1), ("C", 1), ("D", 1))))
    found = {}
    for load in (0.002, 0.02):
        path = paths.assemble("pair", tables, ["ibdel_svt__inv_1", "ibdel_svt__nand4_1"], steps, kit, load)
        netlist = paths.write_views(path, tmp_path / str(load), CellList(), kit)
        values, _ = spice.run_batch(paths.batch(path, netlist, kit), tmp_path / "build")
        arrivals, _ = paths.arrive(path, SAMPLE, tmp_path / str(load), CellList(), kit)
        found[load] = {edge: (arrivals[edge]["arrival"], values[index][0] * 1e9) for index, edge in enumerate(("rise", "fall"))}
    for edge in ("rise", "fall"):
        (light_arrival, light_transient), (heavy_arrival, heavy_transient) = found[0.002][edge], found[0.02][edge]
        assert heavy_transient - light_transient > 0.02
        assert heavy_arrival - light_arrival == pytest.approx(heavy_transient - light_transient, rel=0.1)
        assert abs(paths.error_pct(light_arrival, light_transient)) < paths.LIMIT_PCT


def test_output_edges_against_opensta(pair):
    agreeing = {"rise": {"edge": "rise"}, "fall": {"edge": "fall"}}
    paths.check_edges(pair, agreeing)
    with pytest.raises(paths.PathError, match="output edge fall for the rise of the input"):
        paths.check_edges(pair, {"rise": {"edge": "fall"}, "fall": {"edge": "fall"}})


def test_time_paths_of_a_library(tmp_path, capsys):
    (tmp_path / "build" / "fit").mkdir(parents=True)
    fit = built(ROOT / "build" / "fit" / "svt__tt_025C_1v80.json")
    (tmp_path / "build" / "fit" / fit.name).write_text(fit.read_text())
    rows = [f"ibdel:path:{kind}:svt__tt_025C_1v80  not built: test" for kind in ("adder", "wire", "pass_gate", "nor3")]
    pending = tmp_path / "pending"
    pending.write_text("\n".join(rows) + "\n")
    assert not paths.time_paths([SAMPLE], tmp_path / "build", pending)
    assert "FAIL paths: ibdel:path:tgate_load:svt__tt_025C_1v80 is not built and has no row" in capsys.readouterr().out
    pending.write_text("\n".join(rows + ["ibdel:path:tgate_load:svt__tt_025C_1v80  not built: test"]) + "\n")
    assert paths.time_paths([SAMPLE], tmp_path / "build", pending)
    report = (tmp_path / "build" / "reports" / "paths__svt__tt_025C_1v80.txt").read_text()
    assert re.search(r"^nand4_path: 3 stages of ibdel_svt__nand4_1, ", report, re.M)
    assert re.search(r"^  rise   fall ", report, re.M) and re.search(r"^  fall   rise ", report, re.M)
    assert report.count("worst report_dcalc arc: nand4_path stage u") == 1
    assert "tgate_load: not built: test" in report


def test_time_paths_refuses_a_kit_library(tmp_path):
    with pytest.raises(paths.PathError, match="not a library of a flavour"):
        paths.Tables(ROOT / "samples" / "ibdel_kit__tt_025C_1v80.lib")


# gate

def test_gate_just_inside_and_past_the_limit():
    inside = [("slow", 1.0999, 1.0), ("fast", 0.9001, 1.0)]
    assert paths.judge(inside)[0] == []
    failing, worst = paths.judge([("slow", 1.1001, 1.0), ("fast", 0.9, 1.0)])
    assert [label for label, _ in failing] == ["slow"]
    failing, worst = paths.judge([("fast", 0.8999, 1.0)])
    assert [label for label, _ in failing] == ["fast"] and worst[1] == pytest.approx(-10.01)


def test_gate_worst_in_both_orders():
    rows = [("a", 1.03, 1.0), ("b", 0.94, 1.0)]
    assert paths.judge(rows)[1][0] == "b"
    assert paths.judge(rows[::-1])[1][0] == "b"
    assert paths.judge([("a", 1.05, 1.0), ("b", 0.95, 1.0)])[1][0] == "a"


def test_gate_refuses_garbled_figures():
    with pytest.raises(paths.PathError, match="no timed path"):
        paths.judge([])
    with pytest.raises(paths.PathError, match="cannot be compared"):
        paths.judge([("a", math.nan, 1.0)])
    with pytest.raises(paths.PathError, match="cannot be compared"):
        paths.judge([("a", 1.0, 0.0)])
