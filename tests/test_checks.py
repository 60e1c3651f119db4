from types import SimpleNamespace

import numpy as np
import pytest

from ibdel import checks, effort, plans
from ibdel.checks import CheckError, Row
from ibdel.effort import TableModel, Worst, judge

CORNER = "tt_025C_1v80"
INVERTER = "ibdel_svt__inv_1"
PRESENT = f"ibdel:liberty:{INVERTER}/{CORNER}/present"


# bound

@pytest.mark.parametrize("sign", [1, -1])
def test_relative_limit(sign):
    assert judge(sign * 0.045 * 0.1, 0.1) <= 1.0
    assert judge(sign * 0.0451 * 0.1, 0.1) > 1.0


@pytest.mark.parametrize("sign", [1, -1])
def test_absolute_limit(sign):
    assert judge(sign * 0.00180, 0.02) <= 1.0
    assert judge(sign * 0.00181, 0.02) > 1.0


# cell gate

def worst(share, table="cell_rise", part="interior", arc=f"{INVERTER}/A"):
    return Worst(arc, table, share, share * 0.0018, 0.02, 0.05, 0.002, part)


def present_row(line=3, reason="cell_rise misses by 6.1% at the fastest slew"):
    return Row(PRESENT, reason, line)


PASSING = [worst(0.4), worst(0.9, "cell_fall", "edge"), worst(0.6, "fall_transition", "train")]


def test_passing_cell_is_kept():
    result = checks.cell_gate({INVERTER: PASSING}, CORNER, [])
    assert result.passed
    assert result.kept == [INVERTER]
    assert (result.dropped, result.misses) == ({}, {})
    assert result.lines == [f"pass  {PASSING[1].line()}"]


@pytest.mark.parametrize("part, words", [("edge", "unseen-point miss"), ("interior", "unseen-point miss"),
                                         ("train", "training-point miss")])
def test_unlisted_miss_fails(part, words):
    assert checks.cell_gate({INVERTER: [*PASSING, worst(1.0, "fall_transition", part)]}, CORNER, []).passed

    miss = worst(1.01, "fall_transition", part)
    result = checks.cell_gate({INVERTER: [*PASSING, miss]}, CORNER, [])
    assert not result.passed
    assert result.kept == []
    assert result.failures == [f"{INVERTER}: {words} {miss.line()}"]
    assert result.misses == {INVERTER: [f"{words} {miss.line()}"]}
    assert result.failures[0].endswith(effort.PARTS[part])


@pytest.mark.parametrize("part, words", [("edge", "unseen-point miss"), ("train", "training-point miss")])
def test_listed_miss_is_left_out(part, words):
    miss = worst(1.3, part=part)
    result = checks.cell_gate({INVERTER: [*PASSING, miss]}, CORNER, [present_row()])
    assert result.passed
    assert result.kept == []
    assert result.dropped == {INVERTER: [f"{words} {miss.line()}"]}
    assert result.lines == [f"left out  {INVERTER}: {words} {miss.line()}"]


def test_listed_miss_at_another_corner_fails():
    result = checks.cell_gate({INVERTER: [*PASSING, worst(1.3)]}, "ss_100C_1v60", [present_row()])
    assert not result.passed


def test_listed_pass_asks_for_removal():
    result = checks.cell_gate({INVERTER: PASSING}, CORNER, [present_row(line=5)])
    assert not result.passed
    assert result.kept == []
    (failure,) = result.failures
    assert "line 5" in failure
    assert "remove the row" in failure


@pytest.mark.parametrize("reason", checks.FOUND_ELSEWHERE)
def test_listed_pass_found_elsewhere_is_left_out(reason):
    row = present_row(reason=f"{reason}, A-Y fall +9.8% at 10.87 ps, 137.7 fF")
    result = checks.cell_gate({INVERTER: PASSING}, CORNER, [row])
    assert result.passed
    assert result.kept == []
    assert result.dropped == {INVERTER: []}
    assert result.lines == [f"left out  {INVERTER}: {row.reason}"]


@pytest.mark.parametrize("reason", [f"cell_rise passes, {checks.SIGNOFF_MISS}", f"cell_rise passes, {checks.GRID_MISS}",
                                    f"{checks.GRID_MISS[:-1]}, 4.6% at the slowest slew"])
def test_found_elsewhere_must_open_the_reason(reason):
    result = checks.cell_gate({INVERTER: PASSING}, CORNER, [present_row(reason=reason)])
    assert not result.passed
    assert "remove the row" in result.failures[0]


@pytest.mark.parametrize("points, words", [([], "no unseen points"), ([worst(0.4, part="train")], "no unseen points"),
                                           ([worst(0.4, part="edge"), worst(0.5)], "no training points")],
                         ids=["none", "training-only", "unseen-only"])
def test_cell_without_points_fails(points, words):
    result = checks.cell_gate({INVERTER: points}, CORNER, [])
    assert not result.passed
    assert result.kept == []
    assert result.failures == [f"{INVERTER}: {words} were judged"]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("shares", [(0.3, 0.8), (0.8, 0.3), (1.2, 2.5), (2.5, 1.2)])
@pytest.mark.parametrize("rows", [[], [present_row()]], ids=["unlisted", "listed"])
def test_worst_in_either_order(reverse, shares, rows):
    points = [worst(shares[0], "cell_rise", "edge"), worst(shares[1], "cell_fall", "train"), worst(0.1, "rise_transition")]
    result = checks.cell_gate({INVERTER: points[::-1] if reverse else points}, CORNER, rows)
    expected = checks.cell_gate({INVERTER: points}, CORNER, rows)
    assert (result.passed, result.kept, result.failures, result.lines) == (expected.passed, expected.kept, expected.failures, expected.lines)

    worse, better = ("cell_fall", "cell_rise") if shares[1] > shares[0] else ("cell_rise", "cell_fall")
    first = (result.failures or result.lines)[0]
    assert worse in first
    assert better not in first


# cell gate on fitted worst points

SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
LOADS = [0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284]
MODEL = TableModel(base=(0.012, 4.5), reference=(0.02, 6.0), scale=(0.35, 0.05), offset=(0.04, -0.01), loads=(LOADS[0], LOADS[-1]))
MODELS = {edge: (MODEL, MODEL) for edge in plans.EDGES}


def softplus(x):
    return np.logaddexp(0.0, x)


FUNCTIONS = {edge: (softplus, softplus) for edge in plans.EDGES}


def exact(pairs, parts):
    records = []
    for (slew, load), part in zip(pairs, parts):
        value = float(MODEL(softplus, slew, load))
        records.append({"slew": slew, "load": load, "rise": (value, value), "fall": (value, value)} | ({"part": part} if part else {}))
    return records


def missed(value, share):
    """A measurement that the model misses by share of the bound, the bound taken at the measurement."""
    relative = value / (1 - effort.BOUND_RELATIVE * share)
    if effort.BOUND_RELATIVE * relative >= effort.BOUND_ABSOLUTE:
        return relative
    return value + effort.BOUND_ABSOLUTE * share


def gate_on(role, position, share, rows=()):
    """The gate on an inverter that the model fits exactly but at one point, whose cell_fall is off by share of the bound."""
    (arc,) = plans.plan_arcs(SimpleNamespace(name=INVERTER, inputs=["A"], function="!A", three_state=None), SLEWS, LOADS)
    unseen = arc.points["unseen"]
    records = {"unseen": exact(unseen, ["edge"] * arc.edge_points + ["interior"] * (len(unseen) - arc.edge_points)),
               "train": exact(arc.points["train"], [None] * len(arc.points["train"]))}
    record = records[role][position]
    delay, slew = record["fall"]
    record["fall"] = (missed(delay, share), slew)
    points = [point for name in ("unseen", "train") for point in effort.worst_points(arc.name, records[name], MODELS, FUNCTIONS)]
    return record, checks.cell_gate({INVERTER: points}, CORNER, list(rows))


# the edge point misses on the 1.8 ps floor, the corner on the 4.5 %
@pytest.mark.parametrize("role, position, words, floor", [("unseen", 0, "unseen-point miss", True),
                                                          ("train", -1, "training-point miss", False)],
                         ids=["edge", "corner"])
def test_gate_at_the_bound(role, position, words, floor):
    record, result = gate_on(role, position, 1.001)
    assert (effort.BOUND_RELATIVE * record["fall"][0] < effort.BOUND_ABSOLUTE) == floor
    if role == "train":
        assert (record["slew"], record["load"]) == pytest.approx((SLEWS[-1], LOADS[-1]))
    else:
        assert record["part"] == "edge"
    assert not result.passed
    (failure,) = result.failures
    assert failure.startswith(f"{INVERTER}: {words} {INVERTER}/A cell_fall")
    assert f"at slew {record['slew']:.4g} ns, load {record['load']:.4g} pF, 1.00 of the bound" in failure
    assert failure.endswith("edge point" if role == "unseen" else "training point")

    _, result = gate_on(role, position, 0.999)
    assert result.passed
    assert result.kept == [INVERTER]


def test_listed_training_miss_is_left_out():
    _, result = gate_on("train", -1, 1.001, [present_row()])
    assert result.passed
    assert result.kept == []
    ((miss,),) = result.dropped.values()
    assert miss.startswith(f"training-point miss {INVERTER}/A cell_fall")


# pending list

def write_pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_pending_reads(tmp_path):
    path = write_pending(tmp_path, f"ibdel:flavour:lvt  not built yet\n\n{PRESENT}  cell_rise 4.9% at the slowest slew\n")
    rows = checks.read_pending(path)
    assert [(row.key, row.reason, row.line) for row in rows] == [
        ("ibdel:flavour:lvt", "not built yet", 1),
        (PRESENT, "cell_rise 4.9% at the slowest slew", 3)]


def test_pending_missing(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        checks.read_pending(tmp_path / "pending")


@pytest.mark.parametrize("text, words", [
    ("ibdel:flavour:lvt\n", "no reason"),
    ("ibdel:flavour:lvt   \n", "no reason"),
    ("lvt not built yet\n", "not a key"),
    ("ibdel:flavour:lvt not built\nibdel:flavour:lvt still not built\n", "listed twice"),
], ids=["no-reason", "blank-reason", "no-colon", "twice"])
def test_pending_refused(tmp_path, text, words):
    with pytest.raises(CheckError, match=words):
        checks.read_pending(write_pending(tmp_path, text))


# accuracy rows

@pytest.mark.parametrize("key", ["ibdel:arcs:nand4", "ibdel:reference", "ibdel:unseen:inv"])
def test_accuracy_row_flagged(key):
    assert len(checks.accuracy_rows([Row(key, "waived", 1)])) == 1


def test_other_rows_pass():
    rows = [Row("ibdel:part:kit-sanity-pass", "needs the kit", 1), Row(PRESENT, "4.9% cell_rise", 2)]
    assert checks.accuracy_rows(rows) == []


def test_unmeasured_row_needs_no_percent():
    assert checks.accuracy_rows([Row(PRESENT, f"{checks.NOT_MEASURED}, ngspice stops with a time step too small", 4)]) == []


def test_present_row_needs_percent():
    row = Row(PRESENT, "cell_rise misses at the fastest slew", 4)
    ((flagged, why),) = checks.accuracy_rows([row])
    assert flagged is row
    assert "percent" in why


# cells that ngspice cannot simulate

UNMEASURED = {INVERTER: "ngspice stops with a time step too small on the near-step fall"}


def test_unlisted_unmeasured_cell_fails():
    result = checks.cell_gate({}, CORNER, [], unmeasured=UNMEASURED)
    assert not result.passed
    assert "not measured: ngspice stops" in result.failures[0]


def test_listed_unmeasured_cell_is_left_out():
    result = checks.cell_gate({}, CORNER, [present_row(reason=f"{checks.NOT_MEASURED}, time step too small")],
                              unmeasured=UNMEASURED)
    assert result.passed
    assert list(result.dropped) == [INVERTER]


def test_unmeasured_cell_listed_for_another_reason_fails():
    result = checks.cell_gate({}, CORNER, [present_row()], unmeasured=UNMEASURED)
    assert not result.passed
    assert "another reason" in result.failures[0]


def test_measured_cell_listed_as_unmeasured_fails():
    result = checks.cell_gate({INVERTER: PASSING}, CORNER, [present_row(reason=f"{checks.NOT_MEASURED}, time step too small")])
    assert not result.passed
    assert "remove the row" in result.failures[0]


# cell consistency gate

BUFFER = "ibdel_svt__buf_1"
BOUNDS = {"g": 0.3, "p": 0.5}


def consistency(cin=(1.0, 1.0), g=(1.0, 1.0), p=(1.0, 1.0), others=None):
    """A level with inv_1/A and buf_1/A; each pair is (arc or measured, predicted), the same on both edges."""
    figures = {"g": {"arc": g[0], "predicted": g[1]}, "p": {"arc": p[0], "predicted": p[1]}}
    arcs = {f"{INVERTER}/A": (INVERTER, "A"), f"{BUFFER}/A": (BUFFER, "A")}
    capacitance = {(INVERTER, "A"): (cin[1], cin[0]), (BUFFER, "A"): (1.0, 1.0)}
    parameters = {f"{INVERTER}/A": {"rise": figures, "fall": figures},
                  f"{BUFFER}/A": {edge: {"g": {"arc": 1.0, "predicted": 1.0}, "p": {"arc": 1.0, "predicted": 1.0}} for edge in ("rise", "fall")}}
    level = SimpleNamespace(arcs=arcs, capacitance=capacitance, parameters=parameters)
    for change in others or []:
        change(level)
    return level


def test_consistent_level_passes():
    result = checks.consistency_gate(consistency(), BOUNDS)
    assert result.passed
    assert set(result.worst) == {"pin capacitance", "g", "p"}
    assert sum(line.startswith("pass") for line in result.lines) == 2 + 2 * 2 * 2


@pytest.mark.parametrize("figure, bound", [("cin", checks.CAPACITANCE_BOUND), ("g", BOUNDS["g"]), ("p", BOUNDS["p"])])
@pytest.mark.parametrize("sign", [1, -1])
def test_consistency_limits(figure, bound, sign):
    inside = checks.consistency_gate(consistency(**{figure: (1 + sign * bound * 0.999, 1.0)}), BOUNDS)
    outside = checks.consistency_gate(consistency(**{figure: (1 + sign * bound * 1.001, 1.0)}), BOUNDS)
    assert inside.passed
    assert not outside.passed
    words = "pin capacitance" if figure == "cin" else f"{figure}:"
    assert all(f"{INVERTER}/A" in failure and words in failure for failure in outside.failures)
    if figure != "cin":
        assert {failure.split(":")[0] for failure in outside.failures} == {f"{INVERTER}/A rise {figure}", f"{INVERTER}/A fall {figure}"}


def test_capacitance_bound_is_fixed():
    assert checks.CAPACITANCE_BOUND == 0.10
    wide = {"g": 10.0, "p": 10.0}
    assert not checks.consistency_gate(consistency(cin=(1.11, 1.0)), wide).passed


def set_buffer(figure, value):
    def change(level):
        for edge in ("rise", "fall"):
            level.parameters[f"{BUFFER}/A"][edge][figure]["arc"] = value
    return change


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("values, misses", [((1.5, 2.0), 4), ((1.1, 1.2), 0)], ids=["miss", "pass"])
def test_consistency_worst_in_either_order(reverse, values, misses):
    inverter, buffer = values[::-1] if reverse else values
    result = checks.consistency_gate(consistency(g=(inverter, 1.0), others=[set_buffer("g", buffer)]), BOUNDS)
    worse, better = (f"{BUFFER}/A", f"{INVERTER}/A") if buffer > inverter else (f"{INVERTER}/A", f"{BUFFER}/A")
    assert worse in result.worst["g"][1] and better not in result.worst["g"][1]
    assert len(result.failures) == misses
    if misses:
        assert [worse in failure for failure in result.failures] == [True, True, False, False]


def drop_edge(level):
    del level.parameters[f"{BUFFER}/A"]["fall"]


def drop_arc(level):
    del level.parameters[f"{BUFFER}/A"]


def drop_capacitance(level):
    del level.capacitance[BUFFER, "A"]


@pytest.mark.parametrize("level, words", [
    (consistency(g=(None, 1.0)), f"{INVERTER}/A rise g: the measured value is None"),
    (consistency(p=(1.0, float("nan"))), f"{INVERTER}/A rise p: the predicted value is nan"),
    (consistency(g=("1.0", 1.0)), "the measured value is '1.0'"),
    (consistency(p=(1.0, 0.0)), f"{INVERTER}/A rise p: the predicted value is 0, not positive"),
    (consistency(cin=(float("inf"), 1.0)), f"{INVERTER}/A pin capacitance: the measured value is inf"),
    (consistency(cin=(1.0, -1.0)), f"{INVERTER}/A pin capacitance: the predicted value is -1"),
    (consistency(others=[drop_edge]), f"{BUFFER}/A fall: no flavour-level prediction"),
    (consistency(others=[drop_arc]), f"{BUFFER}/A rise: no flavour-level prediction"),
    (consistency(others=[drop_capacitance]), f"{BUFFER}/A pin capacitance: no prediction"),
    (SimpleNamespace(arcs={}, capacitance={}, parameters={}), "no arcs were judged"),
], ids=["none", "nan", "text", "zero", "infinite", "negative", "no-edge", "no-arc", "no-capacitance", "no-arcs"])
def test_consistency_missing_figure_fails(level, words):
    result = checks.consistency_gate(level, BOUNDS)
    assert not result.passed
    assert any(words in failure for failure in result.failures), result.failures


@pytest.mark.parametrize("bounds", [{"g": 0.3}, {"g": 0.3, "p": 0.0}, {"g": "0.3", "p": 0.5}, {"g": float("nan"), "p": 0.5}, None])
def test_consistency_bounds_garbled(bounds):
    with pytest.raises(CheckError, match="consistency bound"):
        checks.consistency_gate(consistency(), bounds)


def test_consistency_level_garbled():
    with pytest.raises(CheckError, match="no arcs"):
        checks.consistency_gate(SimpleNamespace(arcs={}), BOUNDS)


def test_provisional_bounds_are_numbers():
    assert set(checks.EFFORT_BOUNDS) == {"g", "p"}
    assert checks.consistency_gate(consistency(), checks.EFFORT_BOUNDS).passed


# cell gate with cell consistency

def level_misses(inverter_g=1.0, buffer_p=1.0):
    return checks.consistency_gate(consistency(g=(inverter_g, 1.0), others=[set_buffer("p", buffer_p)]), BOUNDS)


def buffer_points():
    return [worst(share, table, part, f"{BUFFER}/A") for share, table, part in ((0.2, "cell_rise", "edge"), (0.3, "cell_fall", "train"))]


def test_consistency_miss_fails_unless_listed():
    found = level_misses(inverter_g=1.301)
    assert set(found.cells) == {INVERTER}
    result = checks.cell_gate({INVERTER: PASSING}, CORNER, [], found.cells)
    assert not result.passed
    assert [failure.split(" miss ")[0] for failure in result.failures] == [f"{INVERTER}: cell-consistency"] * 2

    result = checks.cell_gate({INVERTER: PASSING}, CORNER, [present_row()], found.cells)
    assert result.passed
    assert result.dropped == {INVERTER: [f"cell-consistency miss {text}" for text in found.cells[INVERTER]]}

    # just inside the bound there is nothing to leave out
    found = level_misses(inverter_g=1.299)
    assert found.cells == {}
    assert checks.cell_gate({INVERTER: PASSING}, CORNER, [], found.cells).kept == [INVERTER]


@pytest.mark.parametrize("inverter_g, buffer_p", [(1.5, 2.0), (1.0, 2.0), (1.5, 1.0)], ids=["both", "buffer", "inverter"])
def test_consistency_misses_go_to_their_cells(inverter_g, buffer_p):
    found = level_misses(inverter_g, buffer_p)
    assert found.general == []
    result = checks.cell_gate({INVERTER: PASSING, BUFFER: buffer_points()}, CORNER, [], found.cells)
    expected = {cell: figure for cell, figure, value in ((INVERTER, "g", inverter_g), (BUFFER, "p", buffer_p)) if value != 1.0}
    assert set(result.misses) == set(expected)
    for cell, figure in expected.items():
        assert [miss.split(":")[0] for miss in result.misses[cell]] == [
            f"cell-consistency miss {cell}/A rise {figure}", f"cell-consistency miss {cell}/A fall {figure}"]
    assert sorted(result.kept) == sorted({INVERTER, BUFFER} - set(expected))


def test_listed_consistency_miss_leaves_the_other_cell_failing():
    found = level_misses(1.5, 2.0)
    result = checks.cell_gate({INVERTER: PASSING, BUFFER: buffer_points()}, CORNER, [present_row()], found.cells)
    assert list(result.dropped) == [INVERTER]
    assert [failure.split(" miss ")[0] for failure in result.failures] == [f"{BUFFER}: cell-consistency"] * 2


def test_consistency_of_a_cell_without_points_fails():
    found = level_misses(buffer_p=2.0)
    result = checks.cell_gate({INVERTER: PASSING}, CORNER, [], found.cells)
    assert not result.passed
    assert any(BUFFER in failure for failure in result.failures)


def test_consistency_miss_of_no_cell_is_general():
    found = checks.consistency_gate(SimpleNamespace(arcs={}, capacitance={}, parameters={}), BOUNDS)
    assert (found.cells, found.general) == ({}, ["no arcs were judged"])


# a listed miss may not grow

@pytest.mark.parametrize("share, passed", [(1.31, True), (1.3199, True), (1.3201, False), (2.6, False)])
def test_listed_miss_may_not_grow(share, passed):
    row = present_row(reason="left out: unseen-point miss, A cell_fall: +5.88% (+2.37 ps) at slew 1.5 ns, load 0.001335 pF, "
                             "1.31 of the bound, edge point (run 3df653734726)")
    result = checks.cell_gate({INVERTER: [worst(share, part="edge"), *PASSING]}, CORNER, [row])
    assert result.passed == passed
    if not passed:
        assert "lists 1.31" in result.failures[0]


def test_listed_consistency_miss_may_not_grow():
    row = present_row(reason="left out: cell-consistency miss, A fall g: 0.9 against 2.1 predicted, -57.1%, 1.14 of the 50% bound")
    grown = {INVERTER: ["ibdel_svt__inv_1/A fall g: 0.8 against 2.1 predicted, -61.9%, 1.24 of the 50% bound"]}
    assert not checks.cell_gate({INVERTER: PASSING}, CORNER, [row], grown).passed
    same = {INVERTER: ["ibdel_svt__inv_1/A fall g: 0.9 against 2.1 predicted, -57.1%, 1.14 of the 50% bound"]}
    assert checks.cell_gate({INVERTER: PASSING}, CORNER, [row], same).passed
