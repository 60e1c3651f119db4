import pytest

from ibdel import pipeline


def points(counts):
    return [dict(arc=f"cell/{name}", position=position) for name, count in counts for position in range(count)]


def test_split_keeps_arcs_whole():
    groups = pipeline.split(points([("A", 150), ("B", 150), ("C", 150)]), most=400)
    assert [len(group) for group in groups] == [300, 150]
    assert {point["arc"] for point in groups[1]} == {"cell/C"}


def test_split_at_the_limit():
    assert [len(group) for group in pipeline.split(points([("A", 200), ("B", 200)]), most=400)] == [400]
    assert [len(group) for group in pipeline.split(points([("A", 200), ("B", 201)]), most=400)] == [200, 201]


def test_split_cuts_an_arc_larger_than_a_batch():
    groups = pipeline.split(points([("A", 450), ("B", 10)]), most=400)
    assert [len(group) for group in groups] == [400, 60]
    assert sum(groups, []) == points([("A", 450), ("B", 10)])


def test_split_keeps_the_order():
    every = points([("A", 3), ("B", 5), ("C", 2)])
    assert sum(pipeline.split(every, most=4), []) == every


@pytest.mark.parametrize("miss, reason", [
    ("unseen-point miss ibdel_svt__inv_1/A cell_fall: +5.88% (+2.37 ps) at slew 1.5 ns, load 0.001335 pF, 1.31 of the bound, "
     "edge point",
     "left out: unseen-point miss, A cell_fall: +5.88% (+2.37 ps) at slew 1.5 ns, load 0.001335 pF, 1.31 of the bound, "
     "edge point (run 3df653734726)"),
    ("cell-consistency miss ibdel_svt__nand4_2/A fall g: 0.9 against 2.1 predicted, -57.1%, 1.14 of the 50% bound",
     "left out: cell-consistency miss, A fall g: 0.9 against 2.1 predicted, -57.1%, 1.14 of the 50% bound (run 3df653734726)"),
])
def test_miss_reason(miss, reason):
    cell = miss.split()[2].split("/")[0]
    assert pipeline.miss_reason(cell, miss, "3df653734726") == reason


# tables that the writer cannot follow

DENSIFY = ("arc A to X fall_transition: the load axis would need 65 points, more than most=64; worst centre midpoint of "
           "table 0 at slew 0.420473, load 0.0005014168: interpolated 0.03833046 against model 0.03902339 (3.46 times the "
           "allowed error)")


def test_table_miss_by_hand():
    text = pipeline._table_miss("ibdel_lvt__xor2_1", DENSIFY)
    # (0.03833046 - 0.03902339) / 0.03902339 = -1.776 percent, -0.693 ps
    assert text.startswith("ibdel_lvt__xor2_1/A fall_transition: interpolation -1.78% (-0.69 ps) off the model")
    assert text.endswith("3.46 times the allowed error")


def test_table_miss_keeps_a_message_it_cannot_read():
    assert pipeline._table_miss("ibdel_lvt__xor2_1", "the model is not finite on the grid") == \
        "ibdel_lvt__xor2_1: the model is not finite on the grid"


def test_table_miss_needs_a_row():
    from ibdel import checks
    from ibdel.checks import Row
    from ibdel.effort import Worst
    passing = [Worst("ibdel_lvt__xor2_1/A[B]", "cell_rise", 0.5, 0.001, 0.04, 0.1, 0.01, part)
               for part in ("edge", "interior", "train")]
    miss = {"ibdel_lvt__xor2_1": [f"table miss {pipeline._table_miss('ibdel_lvt__xor2_1', DENSIFY)}"]}
    result = checks.cell_gate({"ibdel_lvt__xor2_1": passing}, "ss_100C_1v60", [], miss)
    assert not result.passed and "table miss" in result.failures[0]
    row = Row("library_1v8:liberty:ibdel_lvt__xor2_1/ss_100C_1v60/present",
              pipeline.miss_reason("ibdel_lvt__xor2_1", result.misses["ibdel_lvt__xor2_1"][0], "b691679eb031"), 9)
    assert checks.cell_gate({"ibdel_lvt__xor2_1": passing}, "ss_100C_1v60", [row], miss).passed


# the gate report

def test_report_gives_each_part_apart(tmp_path):
    from types import SimpleNamespace

    from ibdel import checks
    from ibdel.effort import Worst

    def point(table, share, part):
        return Worst("ibdel_svt__inv_1/A", table, share, share * 0.0018, 0.04, 0.1, 0.01, part)

    tables = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    parts = {"edge": [point(table, 0.1 * number + 0.5, "edge") for number, table in enumerate(tables)],
             "interior": [point(table, 0.2, "interior") for table in tables],
             "train": [point(table, 0.3, "train") for table in tables]}
    fit = SimpleNamespace(tau=0.009, functions={}, capacitance={}, arcs={}, parameters={})
    run = SimpleNamespace(flavour="svt", corner="tt_025C_1v80", name="e71f9c2be83a", cells=[SimpleNamespace(name="ibdel_svt__inv_1")],
                          parts={"ibdel_svt__inv_1": parts}, fit=fit, devices={}, level=None, measured={})
    text = pipeline.report(run, checks.GateResult(), tmp_path, "ibdel build").read_text()
    row = next(line for line in text.splitlines() if line.startswith("ibdel_svt__inv_1/A") and "cell_fall" in line)
    assert row.split()[-9:] == ["+3.15", "+1.26", "0.70", "+0.90", "+0.36", "0.20", "+1.35", "+0.54", "0.30"]
    assert "worst edge point: ibdel_svt__inv_1/A fall_transition" in text
    assert "worst interior point:" in text and "worst training point:" in text
