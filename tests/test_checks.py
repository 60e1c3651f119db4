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
