from types import SimpleNamespace

import pytest

from ibdel import checks
from ibdel.checks import CheckError, Row
from ibdel.effort import Worst, judge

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


# unseen-point gate

def worst(share, table="cell_rise", arc=f"{INVERTER}/A"):
    return Worst(arc, table, share, share * 0.0018, 0.02, 0.05, 0.002)


def present_row(line=3):
    return Row(PRESENT, "cell_rise misses by 6.1% at the fastest slew", line)


def test_passing_cell_is_kept():
    result = checks.unseen_gate({INVERTER: [worst(0.4), worst(0.9, "cell_fall")]}, CORNER, [])
    assert result.passed
    assert result.kept == [INVERTER]
    assert result.dropped == {}


def test_unlisted_miss_fails():
    result = checks.unseen_gate({INVERTER: [worst(0.4), worst(1.3, "fall_transition")]}, CORNER, [])
    assert not result.passed
    assert result.kept == []
    (failure,) = result.failures
    assert f"{INVERTER}/A" in failure
    assert "fall_transition" in failure


def test_listed_miss_is_left_out():
    miss = worst(1.3)
    result = checks.unseen_gate({INVERTER: [miss, worst(0.5, "cell_fall")]}, CORNER, [present_row()])
    assert result.passed
    assert result.kept == []
    assert result.dropped == {INVERTER: [miss]}


def test_listed_miss_at_another_corner_fails():
    result = checks.unseen_gate({INVERTER: [worst(1.3)]}, "ss_100C_1v60", [present_row()])
    assert not result.passed


def test_listed_pass_asks_for_removal():
    result = checks.unseen_gate({INVERTER: [worst(0.7)]}, CORNER, [present_row(line=5)])
    assert not result.passed
    assert result.kept == []
    (failure,) = result.failures
    assert "line 5" in failure
    assert "remove the row" in failure


def test_listed_signoff_miss_is_left_out():
    row = Row(PRESENT, f"{checks.SIGNOFF_MISS}, A-Y fall +9.8% at 10.87 ps, 137.7 fF", 4)
    result = checks.unseen_gate({INVERTER: [worst(0.7)]}, CORNER, [row])
    assert result.passed
    assert result.kept == []
    assert INVERTER in result.dropped


def test_signoff_miss_must_open_the_reason():
    row = Row(PRESENT, f"cell_rise passes, {checks.SIGNOFF_MISS}", 4)
    assert not checks.unseen_gate({INVERTER: [worst(0.7)]}, CORNER, [row]).passed


def test_cell_without_points_fails():
    result = checks.unseen_gate({INVERTER: []}, CORNER, [])
    assert not result.passed
    assert INVERTER in result.failures[0]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("shares, rows", [((0.3, 0.8), []), ((1.2, 2.5), []), ((0.3, 0.8), [present_row()])],
                         ids=["pass", "miss", "listed-pass"])
def test_worst_in_either_order(reverse, shares, rows):
    points = [worst(shares[0], "cell_rise"), worst(shares[1], "cell_fall")]
    result = checks.unseen_gate({INVERTER: points[::-1] if reverse else points}, CORNER, rows)
    expected = checks.unseen_gate({INVERTER: points}, CORNER, rows)
    assert (result.passed, result.kept, result.failures, result.lines) == (expected.passed, expected.kept, expected.failures, expected.lines)

    first = (result.failures or result.lines)[0]
    assert "cell_fall" in first
    assert "cell_rise" not in first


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


def test_present_row_needs_percent():
    row = Row(PRESENT, "cell_rise misses at the fastest slew", 4)
    ((flagged, why),) = checks.accuracy_rows([row])
    assert flagged is row
    assert "percent" in why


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
