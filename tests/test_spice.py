import json
import math
import os
import re
import shutil
import string
import subprocess
import sys
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from ibdel import devices, plans, spice
from ibdel.cells import CellList
from ibdel.kit import Kit
from ibdel.spice import Batch, SpiceError, batch_key, cell_batch, jobs, parse_log, run, run_batch

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
# about the svt inv_1 pull-up: kohm and ns
PULL = (7.0, 0.01)


def arc_point(load, sides=None, role="train"):
    return dict(kind="arc", pin="A", slew=0.01, load=load, sides=sides or {}, sense="negative_unate",
                role=role, arc="ibdel_svt__inv_1/A")


INVERTER_POINTS = [arc_point(0.0005), arc_point(0.01),
                   dict(arc_point(0.0005), kind="cap", role="cap")]

MOVED_RUN = """
import json, sys
from ibdel import spice
from ibdel.cells import CellList
from ibdel.kit import Kit

kit = Kit()
cells = CellList()
cell = cells.cell("ibdel_svt__inv_1", kit)
batch = spice.cell_batch(cell, cells.netlist(cell), sys.argv[1], kit, json.loads(sys.argv[2]), (7.0, 0.01))
values, hit = spice.run_batch(batch, spice.ROOT / "build")
print(json.dumps(dict(root=str(spice.ROOT), key=spice.batch_key(batch), hit=hit, values=values)))
"""


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def first_run(kit, tmp_path_factory):
    cells = CellList()
    cell = cells.cell("ibdel_svt__inv_1", kit)
    batch = cell_batch(cell, cells.netlist(cell), CORNER, kit, INVERTER_POINTS, PULL)
    build = tmp_path_factory.mktemp("build")
    values, hit = run_batch(batch, build)
    return batch, build, values, hit


# log parsing

def hand_batch(count=4):
    points = [dict(arc_point(0.001), slew=0.01 * (index + 1)) for index in range(count)]
    return Batch("ibdel_svt__inv_1/tt_025C_1v80", "* hand\n", {}, points, [4] * count)


def point_line(index, values=None):
    values = values or [f"{index + 1}e-11", "2e-11", "3e-11", "4e-11"]
    return f"ibdel point {index} " + " ".join(values)


def hand_log(lines=None, count=4):
    lines = lines or {}
    text = []
    for index in range(count):
        text += [f"ibdel begin {index}", "No. of Data Rows : 1253"]
        text += lines.get(index, [point_line(index)])
    return "\n".join(text + ["ngspice-45 done", ""])


def test_clean_log():
    values = parse_log(hand_batch(), hand_log(), 0)
    assert values == [[float(f"{index + 1}e-11"), 2e-11, 3e-11, 4e-11] for index in range(4)]


@pytest.mark.parametrize("message", [
    "Error: measure  delay_1  trig(TARG) : out of interval",
    "Error: measure delay_1 failed",
    " meas tran delay_1 trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1 failed!",
])
def test_measure_failure_names_point(message):
    log = hand_log({3: [message, "ibdel point 3    "]})
    with pytest.raises(SpiceError, match=r"ibdel_svt__inv_1/tt_025C_1v80: point 3 \(kind arc, pin A, slew 0.04"):
        parse_log(hand_batch(), log, 0)


@pytest.mark.parametrize("lines, words", [
    ({2: ["ibdel point 2 1e-10 abc"]}, "point 2 .*unparsed values '1e-10 abc'"),
    ({1: []}, "point 1 .*printed no values"),
    ({2: [point_line(2), point_line(2)]}, "point 2 printed twice"),
    ({1: [point_line(1, ["1e-11", "2e-11", "3e-11"])]}, "point 1 .*printed 3 values"),
    ({3: [point_line(3), point_line(4)]}, r"unknown points \[4\]"),
])
def test_garbled_log(lines, words):
    with pytest.raises(SpiceError, match=words):
        parse_log(hand_batch(), hand_log(lines), 0)


def test_exit_code():
    with pytest.raises(SpiceError, match="exited with 1 after point 3"):
        parse_log(hand_batch(), hand_log(), 1)


def test_non_finite_value_is_refused():
    log = hand_log({2: [point_line(2, ["nan", "2e-11", "3e-11", "4e-11"])]})
    with pytest.raises(SpiceError, match="point 2"):
        parse_log(hand_batch(), log, 0)


# worker count

@pytest.fixture
def clean_environment(monkeypatch):
    monkeypatch.delenv("IBDEL_JOBS", raising=False)
    monkeypatch.delenv("OMP_NUM_THREADS", raising=False)
    monkeypatch.setattr(spice, "cores", lambda: 7)
    return monkeypatch


def test_cores_follow_the_affinity():
    if hasattr(os, "sched_getaffinity"):
        assert spice.cores() == len(os.sched_getaffinity(0))


def test_jobs_order(clean_environment):
    assert jobs() == 7
    clean_environment.setenv("OMP_NUM_THREADS", "5")
    assert jobs() == 5
    clean_environment.setenv("IBDEL_JOBS", "3")
    assert jobs() == 3


@pytest.mark.parametrize("key", ["IBDEL_JOBS", "OMP_NUM_THREADS"])
@pytest.mark.parametrize("value", ["0", "-1", "two"])
def test_jobs_refused(clean_environment, key, value):
    clean_environment.setenv(key, value)
    with pytest.raises(SpiceError, match=key):
        jobs()


# simulation and cache

def test_inverter_run(first_run):
    _, _, values, hit = first_run
    small, large, charge = values
    assert not hit

    # fall delay, fall slew, rise delay, rise slew
    assert len(small) == len(large) == 4
    assert all(0 < value < 1e-9 for value in small + large)
    assert all(low < high for low, high in zip(small, large))

    assert len(charge) == 2 and charge[0] < 0 < charge[1]


def test_second_run_hits_cache(first_run):
    batch, build, values, _ = first_run
    folders = sorted((build / "runs").iterdir())

    again, hit = run_batch(batch, build)
    assert hit and again == values
    assert sorted((build / "runs").iterdir()) == folders
    assert (build / "cache" / f"{batch_key(batch)}.json").is_file()


def test_moved_project_hits_cache(first_run, tmp_path):
    batch, build, values, _ = first_run
    assert str(ROOT) not in batch.deck

    moved = tmp_path / "moved"
    for folder in ("decks", "cells", "ibdel"):
        shutil.copytree(ROOT / folder, moved / folder, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(build / "cache", moved / "build" / "cache")

    environment = dict(os.environ, PYTHONPATH=str(moved))
    result = subprocess.run([sys.executable, "-c", MOVED_RUN, CORNER, json.dumps(INVERTER_POINTS)],
                            cwd=moved, env=environment, capture_output=True, text=True, check=True)
    report = json.loads(result.stdout)
    assert report["root"] == str(moved)
    assert report["key"] == batch_key(batch)
    assert report["hit"] and report["values"] == values
    assert not (moved / "build" / "runs").exists()


def test_relative_include_is_refused():
    batch = Batch("fake", "* fake\n.include models/extra.spice\n", {}, [])
    with pytest.raises(SpiceError, match="models/extra.spice"):
        batch_key(batch)


def test_netlist_text_changes_key(first_run):
    batch = first_run[0]
    (name, text), = batch.files.items()
    changed = replace(batch, files={name: text.replace("w=0.65", "w=0.7")})
    assert changed.files != batch.files
    assert batch_key(changed) != batch_key(batch)


def test_model_content_changes_key(tmp_path):
    model = tmp_path / "model.spice"
    model.write_text(".param corner_factor=1\n")
    batch = Batch("fake", f"* fake\n.include {model}\n.include cell.sp\n", {"cell.sp": "* cell\n"}, [])
    first = batch_key(batch)

    model.write_text(".param corner_factor=1.05\n")
    assert batch_key(batch) != first


def test_same_size_and_time_stamp_changes_key(tmp_path):
    model = tmp_path / "model.spice"
    model.write_text(".param corner_factor=1.00\n")
    stamp = model.stat().st_mtime_ns
    batch = Batch("fake", f"* fake\n.include {model}\n", {}, [])
    first = batch_key(batch)

    # rewritten within the same run, same size, time stamp set back
    model.write_text(".param corner_factor=1.05\n")
    os.utime(model, ns=(stamp, stamp))
    assert model.stat().st_mtime_ns == stamp
    assert batch_key(batch) != first


def test_oversized_batch_is_refused(tmp_path):
    batch = Batch("fake", "* fake\n", {}, [arc_point(0.001)] * 401)
    with pytest.raises(SpiceError, match="401 points"):
        run_batch(batch, tmp_path)
    assert not any(tmp_path.iterdir())


def test_failed_measure_names_point(kit, tmp_path):
    cells = CellList()
    cell = cells.cell("ibdel_svt__nand4_1", kit)

    # a huge load only stretches the transient, so the arc is blocked by holding B low
    points = [arc_point(0.0005, dict(B=1, C=1, D=1)), arc_point(0.0005, dict(B=0, C=1, D=1))]
    batch = cell_batch(cell, cells.netlist(cell), CORNER, kit, points, PULL)
    with pytest.raises(SpiceError, match=r"point 1 \(kind arc, pin A.*measure +delay_1"):
        run_batch(batch, tmp_path)


def test_repeated_batch_in_one_run(first_run, tmp_path):
    batch, _, values, _ = first_run
    with ThreadPoolExecutor(max_workers=4) as pool:
        results, _ = run([batch] * 4, tmp_path, pool)
    assert results == [values] * 4


def test_settling_follows_the_pull_path():
    levels = {"ramp_rise": 1 / 0.6, "ramp_fall": 1 / 0.6}
    point = dict(slew=0.05, load=0.1)
    ramp, first, stop, step = spice._edge_timing(point, levels, (7.0, 0.01), "rise")
    _, _, slow_stop, slow_step = spice._edge_timing(point, levels, (14.0, 0.02), "rise")

    # 10 time constants after the edge
    assert stop - first - ramp == pytest.approx(0.5 + 10 * 0.71)
    assert slow_stop - stop == pytest.approx(10 * 0.71)
    assert slow_step > step
    _, _, _, second, stop, _ = spice._timing(point, levels, (7.0, 0.01))
    assert second - 0.05 - 0.05 / 0.6 == pytest.approx(0.5 + 10 * 0.71)
    assert stop - second - 0.05 / 0.6 == pytest.approx(0.5 + 10 * 0.71)


# three-state decks

TGATE_SLEWS = [0.01, 0.02, 0.05, 0.3, 1.5]
TGATE_LOADS = [0.0005, 0.002, 0.01, 0.05, 0.18]


@pytest.fixture(scope="module")
def tgate(kit):
    cells = CellList()
    cell = cells.cell("ibdel_svt__tgate_1", kit)
    arcs = plans.plan_arcs(cell, TGATE_SLEWS, TGATE_LOADS)
    for arc in arcs:
        arc.points = {"train": [(0.05, 0.002)]}
    return cell, cells.netlist(cell), plans.spice_points(arcs, cell, TGATE_SLEWS, TGATE_LOADS)


def tgate_batch(kit, tgate, kinds):
    cell, netlist, points = tgate
    return cell_batch(cell, netlist, CORNER, kit, [point for point in points if point["kind"] in kinds], PULL)


def blocks(batch):
    return batch.deck.split('echo "ibdel begin ')[1:]


def shape(block, source):
    (text,) = re.findall(rf"^alter @v{source}\[pwl\] = \[ (.*) \]$", block, re.M)
    numbers = [float(word) for word in text.split()]
    return list(zip(numbers[::2], numbers[1::2]))


def test_tgate_deck_pulls_the_output(kit, tgate):
    deck = tgate_batch(kit, tgate, ("arc",)).deck
    assert "xdut A EN VGND VNB VPB VPWR Z ibdel_svt__tgate_1" in deck
    assert "bpull Z 0 i=v(pull)*(v(Z)-v(rail))" in deck


def transients_of(block):
    """The text before each tran line of a point: the alters that set up that transient."""
    return re.split(r"^tran .*$", block, flags=re.M)[:-1]


def test_arc_point_has_no_pull(kit, tgate):
    (block,) = blocks(tgate_batch(kit, tgate, ("arc",)))
    vdd = kit.corner(CORNER)["voltage"]
    for part in transients_of(block):
        assert {value for _, value in shape(part, "pull")} == {0}
        assert {value for _, value in shape(part, "EN")} == {vdd}


@pytest.mark.parametrize("name, pin", [("ibdel_svt__inv_1", "A"), ("ibdel_svt__nor3_1", "C"), ("ibdel_svt__xor2_1", "B")])
def test_combinational_point_is_one_edge_a_transient(kit, name, pin):
    cells = CellList()
    cell = cells.cell(name, kit)
    slews, loads = kit.grid(cell.grid, cell.drive)
    arcs = [arc for arc in plans.plan_arcs(cell, slews, loads) if arc.pin == pin]
    for arc in arcs:
        arc.points = {"train": [(0.05, 0.002)]}
    points = [point for point in plans.spice_points(arcs, cell, slews, loads) if point["kind"] == "arc"]
    batch = cell_batch(cell, cells.netlist(cell), CORNER, kit, points, PULL)
    vdd = kit.corner(CORNER)["voltage"]
    assert len(points) == len(arcs) and spice.transients(batch) == 2 * len(points)

    for block, point in zip(blocks(batch), points):
        parts = transients_of(block)
        assert len(parts) == 2
        measured = re.findall(r"^meas tran delay_\d trig v\((\w+)\) val=\S+ (rise|fall)=1 ", block, re.M)
        assert measured == [(pin, "rise"), (pin, "fall")]
        for part, edge in zip(parts, ("rise", "fall")):
            ramp = shape(part, pin)
            levels = [value for _, value in ramp]
            before, after = (0, vdd) if edge == "rise" else (vdd, 0)
            # the level at time zero is the operating point's, and it holds until the one edge
            assert levels == [before, before, after, after]
            assert ramp[0][0] == 0 < ramp[1][0] < ramp[2][0] < ramp[3][0]
            for side, level in point["sides"].items():
                assert {value for _, value in shape(part, side)} == {vdd * level}


def test_enable_point_presets_the_output(kit, tgate):
    batch = tgate_batch(kit, tgate, ("enable",))
    vdd = kit.corner(CORNER)["voltage"]
    assert [point["edge"] for point in batch.points] == ["rise", "fall"]

    for block, point in zip(blocks(batch), batch.points):
        enable = shape(block, "EN")
        first = enable[1][0]
        assert [value for _, value in enable] == [0, 0, vdd, vdd]

        pull = shape(block, "pull")
        assert pull[0] == (0, spice.PRESET_SIEMENS)
        released = min(time for time, value in pull if value == 0)
        assert 0 < released < first
        assert all(value == 0 for time, value in pull if time >= released)

        opposite = 0 if point["edge"] == "rise" else vdd
        assert {value for _, value in shape(block, "rail")} == {opposite}
        assert re.search(rf"trig v\(EN\) val=\S+ rise=1 targ v\(Z\) val=\S+ {point['edge']}=1", block)


def test_disable_point_pulls_through_a_resistor(kit, tgate):
    batch = tgate_batch(kit, tgate, ("disable",))
    vdd = kit.corner(CORNER)["voltage"]
    assert [point["edge"] for point in batch.points] == ["rise", "fall"]

    for block, point in zip(blocks(batch), batch.points):
        assert [value for _, value in shape(block, "EN")] == [vdd, vdd, 0, 0]
        assert [value for _, value in shape(block, "pull")] == pytest.approx([1e-3 / spice.DISABLE_PULL_KOHM] * 2)

        opposite = vdd if point["edge"] == "rise" else 0
        assert {value for _, value in shape(block, "rail")} == {opposite}
        sign = "+" if point["edge"] == "rise" else "-"
        assert f"let target = held {sign} {spice.DISABLE_CHANGE * vdd:g}" in block
        # the last crossing: the step that EN couples onto Z can cross the level before the release
        assert re.search(rf"trig v\(EN\) val=\S+ fall=1 targ v\(Z\) val=\$&target {point['edge']}=LAST", block)


def test_deck_saves_every_vector_its_measures_read(kit, tgate):
    deck = tgate_batch(kit, tgate, ("arc", "enable", "disable", "cap", "off")).deck
    (line,) = re.findall(r"^save (.*)$", deck, re.M)
    saved = set(line.split())
    read = set()
    for text in re.findall(r"^(?:meas tran|let) .*$", deck, re.M):
        read |= {f"v({node})" for node in re.findall(r"\bv\((\w+)\)", text)}
        read |= {f"{source}#branch" for source in re.findall(r"\bi\((\w+)\)", text)}
    assert {"v(A)", "v(EN)", "v(Z)", "v(pull)", "v(rail)", "vA#branch"} <= read
    assert read <= saved, f"read but not saved: {sorted(read - saved)}"


def test_off_point_forces_the_output_onto_a_ramp(kit, tgate):
    (block,) = blocks(tgate_batch(kit, tgate, ("off",)))
    vdd = kit.corner(CORNER)["voltage"]
    assert {value for _, value in shape(block, "pull")} == {spice.FORCE_SIEMENS}
    assert {value for _, value in shape(block, "A") + shape(block, "EN")} == {0}

    rail = shape(block, "rail")
    assert [value for _, value in rail] == [0, 0, vdd, vdd, 0, 0]
    start, end = (float(time) for time in re.findall(r"integ pulled from=(\S+) to=(\S+)", block)[0])
    assert (start, end) == pytest.approx((rail[1][0], rail[3][0]))


@pytest.fixture(scope="module")
def tgate_run(kit, tgate, tmp_path_factory):
    cell = tgate[0]
    batch = tgate_batch(kit, tgate, ("enable", "disable", "off"))
    build = tmp_path_factory.mktemp("tgate")
    values, _ = run_batch(batch, build)
    measured, capacitance = plans.collect(batch.points, values, kit.corner(CORNER)["voltage"])
    figures = devices.measure([("svt", CORNER)], kit, CellList(), build)[("svt", CORNER)]
    return cell, measured, capacitance, figures


def test_tgate_run(tgate_run):
    cell, measured, capacitance, figures = tgate_run
    (enable,) = measured[f"{cell.name}/EN[enable]"]["train"]
    (disable,) = measured[f"{cell.name}/EN[disable]"]["train"]
    for edge in ("rise", "fall"):
        assert enable[edge][0] > 0
        assert math.isfinite(disable[edge][0])

    # the off output carries the drains of the two pass devices
    hand = sum(device.width * figures["nfet" if device.bulk == "VNB" else "pfet"]["cd_ff_per_um"]
               for device in cell.devices if device.role == "pass") * 1e-3
    assert capacitance["output"] == pytest.approx((hand, hand), rel=0.2)


# step count

def tran_lines(batch):
    return [(float(step), float(stop)) for step, stop in re.findall(r"^tran (\S+) (\S+)$", batch.deck, re.M)]


def test_step_count_limit(kit, monkeypatch):
    cells = CellList()
    cell = cells.cell("ibdel_svt__inv_1", kit)
    point = arc_point(0.0005)
    levels = spice._edge_levels(kit.header(), kit.corner(CORNER)["voltage"])
    counts = []
    for edge in ("rise", "fall"):
        *_, stop, step = spice._edge_timing(point, levels, PULL, edge)
        counts.append(stop / step)
    count = max(counts)

    monkeypatch.setattr(spice, "MOST_STEPS", math.ceil(count))
    written = tran_lines(cell_batch(cell, cells.netlist(cell), CORNER, kit, [point], PULL))
    assert [stop / step for step, stop in written] == pytest.approx(counts, rel=1e-5)

    monkeypatch.setattr(spice, "MOST_STEPS", math.floor(count))
    with pytest.raises(SpiceError) as error:
        cell_batch(cell, cells.netlist(cell), CORNER, kit, [point], PULL)
    message = str(error.value)
    assert message.startswith("ibdel_svt__inv_1/tt_025C_1v80: point 0 (kind arc, pin A, slew 0.01, load 0.0005, role train)")
    assert f"more than {math.floor(count)}" in message


@pytest.mark.parametrize("name, corner, pull", [
    ("ibdel_svt__nand4_1", CORNER, PULL),
    ("ibdel_g5v0d10v5__nand4_4", "ff_n40C_5v50", (2.93, 0.142)),
    ("ibdel_g5v0d10v5__tgate_4", "ss_100C_3v00", (4.24, 0.072)),
])
def test_every_point_stays_within_the_count(kit, name, corner, pull):
    cells = CellList()
    cell = cells.cell(name, kit)
    slews, loads = kit.grid(cell.grid, cell.drive)
    arcs = plans.plan_arcs(cell, slews, loads)
    points = plans.spice_points(arcs, cell, slews, loads)
    batch = cell_batch(cell, cells.netlist(cell), corner, kit, points, pull)
    counts = [stop / step for step, stop in tran_lines(batch)]
    assert len(counts) == sum(2 if point["kind"] == "arc" else 1 for point in points)
    assert max(counts) <= spice.MOST_STEPS


def test_zero_time_scale_stays_within_the_count():
    levels = {"ramp_rise": 1 / 0.6, "ramp_fall": 1 / 0.6}
    *_, stop, step = spice._timing(dict(slew=0.0, load=0.0), levels, (0.0, 0.0))
    assert stop / step == pytest.approx(spice.MOST_STEPS - 1)
    *_, stop, step = spice._edge_timing(dict(slew=0.0, load=0.0), levels, (0.0, 0.0), "rise")
    assert stop / step == pytest.approx(spice.MOST_STEPS - 1)


# largest step after a fast edge

LEVELS = {"ramp_rise": 1 / 0.6, "ramp_fall": 1 / 0.6}


def test_fast_edge_into_slow_node_takes_steps_of_its_ramp():
    # a 1.24 ps ramp into 0.3 pF through 6 kohm: the rule alone gives 27 ps steps
    fall, _, stop, step = spice._edge_timing(dict(slew=0.000745, load=0.3), LEVELS, (6.0, 0.05), "fall")
    assert step == pytest.approx(spice.EDGE_STEPS * fall)
    assert stop / step < spice.MOST_STEPS


def test_edge_step_gives_way_to_the_count():
    fall, _, stop, step = spice._edge_timing(dict(slew=0.000745, load=1.0), LEVELS, (100.0, 0.05), "fall")
    assert step > spice.EDGE_STEPS * fall
    assert stop / step == pytest.approx(spice.MOST_STEPS - 1)


def test_slow_edge_keeps_the_rule():
    fall, _, stop, step = spice._edge_timing(dict(slew=0.1, load=0.3), LEVELS, (6.0, 0.05), "fall")
    assert step == pytest.approx((0.1 * fall + 1.5 * (6.0 * 0.3 + 0.05) + 0.01) / 100)


# order of a pool's batches

def test_costliest_batch_runs_first(monkeypatch, tmp_path):
    def batch(name, steps, devices):
        deck = "\n".join(f"tran 1e-12 {steps * 1e-12:.3e}" for _ in range(2))
        return spice.Batch(name, deck, {"cell.sp": "\n".join("X1 a b c d nfet" for _ in range(devices))}, [{}])

    small, large, middle = batch("small", 100, 4), batch("large", 1000, 12), batch("middle", 1000, 4)
    assert spice.cost(large) > spice.cost(middle) > spice.cost(small)

    started = []

    class Recorder:
        def submit(self, function, item, build):
            started.append(item.name)
            future = Future()
            future.set_result(([item.name], False))
            return future

    for batches in ([small, large, middle], [middle, small, large]):
        started.clear()
        values, _ = spice.run(batches, tmp_path, Recorder())
        assert started == ["large", "middle", "small"]
        assert values == [[batch.name] for batch in batches]


# progress of a pool

def test_progress_every_few_batches_and_at_the_last(tmp_path):
    batches = [Batch(f"ibdel_svt__inv_{number}/tt_025C_1v80", f"* deck {number}\ntran 1e-12 1e-09\ntran 1e-12 2e-09\n", {},
                     [arc_point(0.001)], [4]) for number in range(5)]
    (tmp_path / "cache").mkdir()
    for batch in batches:
        (tmp_path / "cache" / f"{batch_key(batch)}.json").write_text(json.dumps({"name": batch.name, "values": [[1, 2, 3, 4]]}))
    lines = []
    values, hits = run(batches, tmp_path, log=lines.append, every=2)
    assert hits == 5 and values == [[[1, 2, 3, 4]]] * 5
    assert [line.split(",")[:3] for line in lines] == [
        ["  batches 2 of 5", " transients 4 of 10", " 2 batches from the cache"],
        ["  batches 4 of 5", " transients 8 of 10", " 4 batches from the cache"],
        ["  batches 5 of 5", " transients 10 of 10", " 5 batches from the cache"]]
    assert all(line.endswith(" s") for line in lines)


# the disable measure on a drawn output: a coupled dip past the level before the release

DIP = "0 1.67 1.02n 1.67 1.05n 1.40 1.08n 1.86 1.2n 1.67"


def drawn_disable(tmp_path, release, template=None):
    fields = dict(index=0, alters="", load="1e-15", step="1e-12", stop="6e-09", first="5e-10", pin="EN", output="Z",
                  in_level="0.9", in_edge="fall", out_edge="fall", sign="-", change="0.18", out_from="1.44", out_to="0.36")
    block = (template or spice.template("disable_point.sp")).substitute(**fields)
    deck = "\n".join(["* disable measure on a drawn output", "vEN EN 0 pwl(0 1.8 1n 1.8 1.01n 0)", f"vZ Z 0 pwl({DIP} {release})",
                      "cload Z 0 1f", ".control", "set noaskquit", block, "quit", ".endc", ".end", ""])
    batch = Batch("drawn disable", deck, {}, [dict(kind="disable", pin="EN", slew=0.006, load=0.001, role="train")], [2])
    (delay, slew), = run_batch(batch, tmp_path)[0]
    return delay, slew


def test_disable_measure_takes_the_release_not_the_dip(tmp_path):
    # EN crosses 0.9 V at 1.005 ns; Z, held at 1.67 V, dips through 1.49 V at 1.04 ns and is released at 1.5 ns
    # down a straight line to 0 at 2.5 ns, crossing 1.49, 1.44 and 0.36 V at 1.60778, 1.63772 and 2.28443 ns
    delay, slew = drawn_disable(tmp_path / "last", "1.5n 1.67 2.5n 0 6n 0")
    assert delay == pytest.approx(0.602784e-9, abs=0.5e-12)
    assert slew == pytest.approx(0.646707e-9, abs=0.5e-12)

    # the first crossing, which the measure took before, lands in the dip
    first = string.Template(spice.template("disable_point.sp").template.replace("=LAST", "=1"))
    delay, _ = drawn_disable(tmp_path / "first", "1.5n 1.67 2.5n 0 6n 0", first)
    assert delay == pytest.approx(0.035e-9, abs=0.5e-12)


def test_disable_measure_without_a_release_fails(tmp_path):
    # the dip alone: the last crossing is the dip's, which the level below it never follows, so the slew has no target
    with pytest.raises(SpiceError, match="drawn disable: point 0"):
        drawn_disable(tmp_path, "6n 1.67")
