import pytest

from ibdel import dcalc, paths, playback, specify, spice, sta
from ibdel.cells import ROOT, CellList
from ibdel.kit import Kit
from ibdel.libreader import read_library, timing_groups
from measures import built

SAMPLE = ROOT / "samples" / "ibdel_svt__tt_025C_1v80.lib"
INVERTER = paths.Step("inv", "A")
NAND = paths.Step("nand4", "A", (("B", 1), ("C", 1), ("D", 1)))


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def tables():
    return paths.Tables(SAMPLE)


@pytest.fixture(scope="module")
def fits():
    return dcalc.fit_models(built(ROOT / "build" / "fit" / "svt__tt_025C_1v80.json"))


def pair(tables, kit, cells=("ibdel_svt__inv_1", "ibdel_svt__nand4_1"), steps=(INVERTER, NAND), name="pair"):
    return paths.assemble(name, tables, list(cells), list(steps), kit, 0.003)


def views(path, tables, fits, folder):
    traces = paths.model_trace(tables, path, fits)
    folder.mkdir(parents=True, exist_ok=True)
    paths.write_timing_views(path, tables, traces, folder)
    return traces


# entries

def test_iopath_against_the_table(tables, kit, fits, tmp_path):
    path = pair(tables, kit)
    traces = views(path, tables, fits, tmp_path)
    _, cells = specify.read_sdf(tmp_path / "pair_path.sdf")
    groups = timing_groups(read_library(SAMPLE), "ibdel_svt__nand4_1", "Y")[("A", "combinational", None)]
    for trace in traces.values():
        stage = trace.stages[1]
        rise, fall = cells["u2", "A", "Y"]
        written = rise if stage.edge == "rise" else fall
        other = fall if stage.edge == "rise" else rise
        table = groups[f"cell_{stage.edge}"].between(stage.slew, stage.load)
        assert written == pytest.approx(table, rel=0.005)
        assert abs(other - table) > 0.1 * table


def test_interconnect_against_hand_elmore(tables, kit, fits, tmp_path):
    path = pair(tables, kit, ("ibdel_svt__inv_1", "ibdel_svt__inv_1"), (INVERTER, INVERTER), "wire")
    views(path, tables, fits, tmp_path)
    wires, _ = specify.read_sdf(tmp_path / "wire_path.sdf")
    wire = path.wires[1]
    assert (wire.layer, wire.sections) == ("met2", 10)
    pin = tables.capacitance("ibdel_svt__inv_1", "A")
    step_r, step_c = wire.resistance / 10, wire.capacitance / 10
    hand = sum(step_r * (step_c * (10 - index - 0.5) + pin) for index in range(10)) * 1e-3
    assert wires["u1/Y", "u2/A"] == (pytest.approx(hand, abs=1e-6), pytest.approx(hand, abs=1e-6))


def test_specify_of_two_stages_is_the_sum_of_their_arcs(tables, kit, fits, tmp_path):
    path = pair(tables, kit)
    views(path, tables, fits, tmp_path)
    text = (tmp_path / "pair_path_specify.v").read_text()
    first = dcalc.arc_model(fits, "ibdel_svt__inv_1", "A")
    second = dcalc.arc_model(fits, "ibdel_svt__nand4_1", "A")
    pin = tables.capacitance("ibdel_svt__nand4_1", "A")
    start, middle, last = path.wires
    wires = paths.wire_delay(start, tables.capacitance("ibdel_svt__inv_1", "A")) + paths.wire_delay(middle, pin) \
        + paths.wire_delay(last, path.load)
    sums = {}
    for inner, outer in (("fall", "rise"), ("rise", "fall")):
        load = middle.capacitance + pin
        slew = first(f"{inner}_transition", path.slew, load)
        sums[outer] = first(f"cell_{inner}", path.slew, load) + second(f"cell_{outer}", slew, last.capacitance + path.load) + wires
    assert f"(in => out) = ({sums['rise']:.6f}, {sums['fall']:.6f});" in text
    assert "  buf (out, in);" in text


def test_odd_inverting_path_swapped_fails_the_gate(tables, kit, fits, tmp_path):
    path = paths.assemble("nand4", tables, ["ibdel_svt__nand4_1"] * 3, [NAND] * 3, kit, 0.003)
    traces = views(path, tables, fits, tmp_path)
    delays = specify.by_output(traces)
    assert abs(delays["rise"] - delays["fall"]) > 0.1 * min(delays.values())
    netlist = paths.write_views(path, tmp_path, CellList(), kit)
    transients, _ = spice.run_batch(paths.batch(path, netlist, kit), tmp_path / "build")
    settle = playback.settle_for(delays.values())

    played = playback.play(tmp_path / "right", tmp_path / "nand4_path_specify.v", "nand4_path_specify", settle)
    rows = [(edge, played[edge]["arrival"], transients[index][0] * 1e9) for index, edge in enumerate(("rise", "fall"))]
    assert paths.judge(rows)[0] == []

    text = (tmp_path / "nand4_path_specify.v").read_text()
    swapped = tmp_path / "swapped.v"
    swapped.write_text(text.replace(f"({delays['rise']:.6f}, {delays['fall']:.6f})", f"({delays['fall']:.6f}, {delays['rise']:.6f})"))
    played = playback.play(tmp_path / "swapped", swapped, "nand4_path_specify", settle)
    rows = [(edge, played[edge]["arrival"], transients[index][0] * 1e9) for index, edge in enumerate(("rise", "fall"))]
    assert [edge for edge, _ in paths.judge(rows)[0]] == ["rise", "fall"]


# readers

def test_sdf_reader_refuses_missing_and_garbled_files(tables, kit, fits, tmp_path):
    with pytest.raises(specify.ViewError, match="no such SDF file"):
        specify.read_sdf(tmp_path / "none.sdf")
    views(pair(tables, kit), tables, fits, tmp_path)
    text = (tmp_path / "pair_path.sdf").read_text()
    for garbled, message in ((text.replace("(IOPATH A Y (", "(IOPATH A Y ((", 1), "unbalanced|garbled"),
                             (text.replace('(SDFVERSION "3.0")', '(SDFVERSION "2.1")'), "not an SDF 3.0"),
                             (text.replace(":0.", ":x.", 1), "garbled"),
                             ("", "not an SDF 3.0")):
        (tmp_path / "bad.sdf").write_text(garbled)
        with pytest.raises(specify.ViewError, match=message):
            specify.read_sdf(tmp_path / "bad.sdf")


def test_sdf_sums_need_every_entry(tables, kit, fits, tmp_path):
    path = pair(tables, kit)
    traces = views(path, tables, fits, tmp_path)
    wires, cells = specify.read_sdf(tmp_path / "pair_path.sdf")
    sums = specify.sdf_sums(wires, cells, traces, paths.sdf_ends(path))
    assert sums == pytest.approx(specify.by_output(traces), abs=1e-5)
    del cells["u2", "A", "Y"]
    with pytest.raises(specify.ViewError, match="no IOPATH u2 A Y"):
        specify.sdf_sums(wires, cells, traces, paths.sdf_ends(path))


def test_opensta_refuses_an_sdf_naming_a_missing_instance(tables, kit, fits, tmp_path):
    path = pair(tables, kit)
    views(path, tables, fits, tmp_path)
    paths.write_views(path, tmp_path, CellList(), kit)
    sdf = tmp_path / "pair_path.sdf"
    sdf.write_text(sdf.read_text().replace("(INSTANCE u2)", "(INSTANCE u9)"))
    with pytest.raises(sta.StaError, match="u9"):
        sta.run_path(tmp_path / "sta", SAMPLE, tmp_path / "pair_path.v", tmp_path / "pair_path.spef", path.top, "in", "out",
                     path.slew, paths.ties(path), sdf=sdf)
