from pathlib import Path
from string import Template

import pytest

from ibdel import paths, replay, spice, sta
from ibdel.cells import ROOT, CellList
from ibdel.kit import Kit
from measures import built

CASES = Path(__file__).resolve().parent / "cases"
LIBRARY = ROOT / "build" / "lib" / "ibdel_svt__tt_025C_1v80.lib"
NAND4 = "ibdel_svt__nand4_1"
SLEW_NS = 0.05
LOAD_PF = 0.004
STOP_NS = 1.0
MARKS = {"rise": "^", "fall": "v"}
OPPOSITE = {"rise": "fall", "fall": "rise"}


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def cells():
    return CellList()


@pytest.fixture(scope="module")
def devices(cells):
    return {"sky130_fd_pr__" + cells.flavour("svt")[side]["device"] for side in ("nfet", "pfet")}


def netlist(cells, kit, *names):
    return "".join(cells.netlist(cells.cell(name, kit)) for name in names)


def levels_of(kit, corner):
    return spice._edge_levels(kit.header(), kit.corner(corner)["voltage"])


def written(wrapped, left_out=()):
    """A subcircuit file as write_path_spice copies it, without the named blocks."""
    return "\n\n".join("\n".join(lines) for name, lines in replay.blocks(wrapped, "wrapped") if name not in left_out)


def stage_batch(kit, corner, edge, subckt_text, models_text, levels=None):
    """The nand4_1 stage deck of tests/cases at a corner, as a replay batch of one input edge."""
    vdd = kit.corner(corner)["voltage"]
    levels = levels or levels_of(kit, corner)
    before, after = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    deck = Template((CASES / "replay_nand4.sp").read_text()).substitute(
        in_mark=MARKS[edge], out_mark=MARKS[OPPOSITE[edge]], stop=f"{STOP_NS * 1e-9:.3e}", before=f"{before:.3e}",
        after=f"{after:.3e}", ramp=f"{SLEW_NS * levels[f'ramp_{edge}'] * 1e-9:.3e}", vdd=f"{vdd:.3f}",
        load=f"{LOAD_PF * 1e-12:.3e}")
    return replay.replay_batch(f"nand4_stage/{corner} {edge}", deck, "replay.subckt", subckt_text, models_text, levels,
                               edge, OPPOSITE[edge])


# wrappers

def test_two_sizes_give_two_wrappers_before_the_cells(cells, kit, devices):
    wrapped = replay.wrap(netlist(cells, kit, NAND4), devices)
    names = [name for name, _ in replay.blocks(wrapped, "wrapped")]
    assert names == ["ibdel_nfet_01v8_1", "ibdel_pfet_01v8_1", NAND4]
    assert replay.wrapper_names(wrapped) == {"ibdel_nfet_01v8_1", "ibdel_pfet_01v8_1"}
    for name, lines in replay.blocks(wrapped, "wrapped"):
        assert lines[-1] == f".ends {name}"
    calls = [line.split() for line in replay.blocks(wrapped, "wrapped")[2][1][1:-1]]
    assert len(calls) == 8
    assert all(len(words) == 6 and words[-1].startswith("ibdel_") for words in calls)


def test_unknown_model_fails_with_its_name(cells, kit, devices):
    text = netlist(cells, kit, NAND4).replace("sky130_fd_pr__pfet_01v8 ", "sky130_fd_pr__pfet_01v8_hvt ", 1)
    with pytest.raises(replay.ReplayError, match=f"cell {NAND4}: device XP1 has model sky130_fd_pr__pfet_01v8_hvt"):
        replay.wrap(text, devices)


def test_garbled_line_fails(cells, kit, devices):
    text = netlist(cells, kit, NAND4).replace(".ends", "R1 Y A 10\n.ends")
    with pytest.raises(replay.ReplayError, match="R1 Y A 10.*not a device"):
        replay.wrap(text, devices)


def test_cell_without_ends_fails(cells, kit, devices):
    with pytest.raises(replay.ReplayError, match=f"{NAND4} has no .ends"):
        replay.wrap(netlist(cells, kit, NAND4).replace(".ends", ""), devices)


# completion of the written file

def test_missing_first_device_wrapper_is_appended(cells, kit, devices):
    wrapped = replay.wrap(netlist(cells, kit, "ibdel_svt__inv_2", "ibdel_svt__inv_1"), devices)
    text, appended = replay.complete(written(wrapped, {"ibdel_nfet_01v8_1"}), wrapped)
    assert appended == ["ibdel_nfet_01v8_1"]
    assert sorted(name for name, _ in replay.blocks(text, "completed")) == \
        sorted(name for name, _ in replay.blocks(wrapped, "wrapped"))
    assert replay.complete(text, wrapped) == (text, [])


def test_call_defined_nowhere_fails(cells, kit, devices):
    wrapped = replay.wrap(netlist(cells, kit, "ibdel_svt__inv_1"), devices)
    text = written(wrapped).replace("VPB ibdel_pfet_01v8_1\n", "VPB ibdel_pfet_01v8_9\n")
    with pytest.raises(replay.ReplayError, match="ibdel_svt__inv_1 calls ibdel_pfet_01v8_9"):
        replay.complete(text, wrapped)


def test_parameters_outside_a_wrapper_fail(cells, kit, devices):
    wrapped = replay.wrap(netlist(cells, kit, "ibdel_svt__inv_1"), devices)
    plain = netlist(cells, kit, "ibdel_svt__inv_2").replace(".ends", ".ends ibdel_svt__inv_2")
    text = written(wrapped) + "\n\n" + plain
    with pytest.raises(replay.ReplayError, match="ibdel_svt__inv_2 calls 'ps=3.12'"):
        replay.complete(text, wrapped)


def test_written_bare_ends_fails(cells, kit, devices):
    wrapped = replay.wrap(netlist(cells, kit, "ibdel_svt__inv_1"), devices)
    with pytest.raises(replay.ReplayError, match="not .ends ibdel_svt__inv_1"):
        replay.complete(written(wrapped).replace(".ends ibdel_svt__inv_1", ".ends"), wrapped)


# the replay in ngspice

def test_replay_runs_at_the_corner_temperature(cells, kit, devices, tmp_path):
    models = replay.model_text(kit, "ss_100C_1v60")
    assert models.rstrip().splitlines()[-1] == ".temp 100"
    wrapped = replay.wrap(netlist(cells, kit, NAND4), devices)
    delays = {}
    for temperature in ("100", "27"):
        text = models.replace(".temp 100\n", f".temp {temperature}\n")
        values, _ = spice.run_batch(stage_batch(kit, "ss_100C_1v60", "rise", wrapped, text), tmp_path)
        delays[temperature] = values[0][0]
    print(f"nand4_1 at ss_100C_1v60: {delays['100'] * 1e12:.3f} ps at 100 C, {delays['27'] * 1e12:.3f} ps at 27 C")
    assert abs(delays["27"] / delays["100"] - 1) > 0.02


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_wrapped_cell_times_as_the_plain_one(cells, kit, devices, tmp_path, edge):
    plain = netlist(cells, kit, NAND4)
    models = replay.model_text(kit, "tt_025C_1v80")
    found = {}
    for label, text in (("plain", plain), ("wrapped", replay.wrap(plain, devices))):
        values, _ = spice.run_batch(stage_batch(kit, "tt_025C_1v80", edge, text, models), tmp_path)
        found[label] = values[0][0]
    print(f"nand4_1 {edge} input: plain {found['plain'] * 1e12:.4f} ps, wrapped {found['wrapped'] * 1e12:.4f} ps")
    assert found["wrapped"] == pytest.approx(found["plain"], rel=1e-3)


def test_inv_2_path_replays_near_the_arrival(cells, kit, devices, tmp_path):
    tables = paths.Tables(built(LIBRARY))
    steps = [paths.Step("inv", "A")] * 2
    path = paths.assemble("pair", tables, ["ibdel_svt__inv_2", "ibdel_svt__inv_1"], steps, kit,
                          paths.output_load("pair", tables))
    folder = tmp_path / path.key
    paths.write_views(path, folder, cells, kit)
    wrapped = replay.wrap(netlist(cells, kit, *dict.fromkeys(path.cells)), devices)
    models = replay.model_text(kit, path.corner)
    stages = [(f"u{number}", step.pin, output)
              for number, (step, output) in enumerate(zip(path.steps, path.outputs), 1)]
    arrivals, _ = sta.run_path(folder / "sta", LIBRARY, folder / f"{path.top}.v", folder / f"{path.top}.spef", path.top,
                               paths.INPUT, paths.OUTPUT, path.slew, paths.ties(path), stages,
                               {"wrapped.sp": wrapped, "models.sp": models}, ("wrapped.sp", "models.sp"))

    for edge in ("rise", "fall"):
        arrival = arrivals[edge]["arrival"]
        batch, appended = replay.edge_batch(f"{path.top}/{path.key} {edge}", folder / "sta", edge, arrivals[edge]["edge"],
                                            wrapped, models, levels_of(kit, path.corner))
        delay = spice.run_batch(batch, tmp_path / "build")[0][0][0] * 1e9
        print(f"{path.top} {edge} input: replay {delay:.5f} ns, arrival {arrival:.5f} ns, appended {appended}")
        assert set(appended) <= replay.wrapper_names(wrapped)
        assert abs(arrival / delay - 1) < 0.10


def test_missing_deck_fails_with_the_path(kit, tmp_path):
    with pytest.raises(replay.ReplayError, match="pair_path/svt__tt_025C_1v80 rise: write_path_spice wrote no"):
        replay.edge_batch("pair_path/svt__tt_025C_1v80 rise", tmp_path, "rise", "rise", "", "", levels_of(kit, "tt_025C_1v80"))


def test_failed_measure_fails_with_the_path(cells, kit, devices, tmp_path):
    levels = dict(levels_of(kit, "tt_025C_1v80"))
    _, start, end = levels["fall"]
    levels["fall"] = (-0.5, start, end)
    batch = stage_batch(kit, "tt_025C_1v80", "rise", replay.wrap(netlist(cells, kit, NAND4), devices),
                        replay.model_text(kit, "tt_025C_1v80"), levels)
    with pytest.raises(spice.SpiceError, match="nand4_stage/tt_025C_1v80 rise: point 0"):
        spice.run_batch(batch, tmp_path)


@pytest.mark.parametrize("log", ["ibdel begin 0\nibdel point 0 5.8e-11 slew\n",
                                 "ibdel begin 0\nibdel point 0 5.8e-11\n", "ibdel begin 0\n"])
def test_garbled_log_fails_with_the_path(kit, log):
    batch = stage_batch(kit, "tt_025C_1v80", "rise", "", "")
    with pytest.raises(spice.SpiceError, match="nand4_stage/tt_025C_1v80 rise: point 0"):
        spice.parse_log(batch, log, 0)


def test_deck_with_another_include_fails(kit):
    text = (CASES / "replay_nand4.sp").read_text().replace(".tran", '.include "extra.sp"\n.tran')
    with pytest.raises(replay.ReplayError, match="nand4_stage/tt_025C_1v80 rise: the deck includes"):
        replay.replay_batch("nand4_stage/tt_025C_1v80 rise", text, "replay.subckt", "", "",
                            levels_of(kit, "tt_025C_1v80"), "rise", "fall")
