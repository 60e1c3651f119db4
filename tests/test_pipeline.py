import pytest

from ibdel import pipeline, reports, views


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
    assert reports.miss_reason(cell, miss, "3df653734726") == reason


# tables that the writer cannot follow

DENSIFY = ("arc A to X fall_transition: the load axis would need 65 points, more than most=64; worst centre midpoint of "
           "table 0 at slew 0.420473, load 0.0005014168: interpolated 0.03833046 against model 0.03902339 (3.46 times the "
           "allowed error)")


def test_table_miss_by_hand():
    text = views._table_miss("ibdel_lvt__xor2_1", DENSIFY)
    # (0.03833046 - 0.03902339) / 0.03902339 = -1.776 percent, -0.693 ps
    assert text.startswith("ibdel_lvt__xor2_1/A fall_transition: interpolation -1.78% (-0.69 ps) off the model")
    assert text.endswith("3.46 times the allowed error")


def test_table_miss_keeps_a_message_it_cannot_read():
    assert views._table_miss("ibdel_lvt__xor2_1", "the model is not finite on the grid") == \
        "ibdel_lvt__xor2_1: the model is not finite on the grid"


def test_table_miss_needs_a_row():
    from ibdel import checks
    from ibdel.checks import Row
    from ibdel.effort import Worst
    passing = [Worst("ibdel_lvt__xor2_1/A[B]", "cell_rise", 0.5, 0.001, 0.04, 0.1, 0.01, part)
               for part in ("edge", "interior", "train")]
    miss = {"ibdel_lvt__xor2_1": [f"table miss {views._table_miss('ibdel_lvt__xor2_1', DENSIFY)}"]}
    result = checks.cell_gate({"ibdel_lvt__xor2_1": passing}, "ss_100C_1v60", [], miss)
    assert not result.passed and "table miss" in result.failures[0]
    row = Row("library_1v8:liberty:ibdel_lvt__xor2_1/ss_100C_1v60/present",
              reports.miss_reason("ibdel_lvt__xor2_1", result.misses["ibdel_lvt__xor2_1"][0], "b691679eb031"), 9)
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
    arc = SimpleNamespace(name="ibdel_svt__inv_1/A", estimate=0.82, transients=79, refined=True)
    run = SimpleNamespace(flavour="svt", corner="tt_025C_1v80", name="e71f9c2be83a", cells=[SimpleNamespace(name="ibdel_svt__inv_1")],
                          parts={"ibdel_svt__inv_1": parts}, fit=fit, devices={}, level=None, stack_level=None, measured={},
                          arcs={"ibdel_svt__inv_1": [arc]})
    text = reports.unseen_report(run, checks.GateResult(), tmp_path, "ibdel build").read_text()
    row = next(line for line in text.splitlines() if line.startswith("ibdel_svt__inv_1/A") and "cell_fall" in line)
    assert row.split()[-11:] == ["+3.15", "+1.26", "0.70", "+0.90", "+0.36", "0.20", "+1.35", "+0.54", "0.30", "0.82", "79"]
    assert "worst edge point: ibdel_svt__inv_1/A fall_transition" in text
    assert "worst interior point:" in text and "worst training point:" in text


def test_training_counts_per_kind(tmp_path):
    from types import SimpleNamespace

    def arc(count, refined):
        return SimpleNamespace(transients=count, refined=refined, estimate=0.6 if refined else 0.3)

    cells = [SimpleNamespace(name=name) for name in ("ibdel_svt__inv_1", "ibdel_svt__inv_2", "ibdel_svt__tgate_1", "ibdel_svt__tgline2_1")]
    arcs = {"ibdel_svt__inv_1": [arc(26, False)], "ibdel_svt__inv_2": [arc(79, True)],
            "ibdel_svt__tgate_1": [arc(79, True), arc(158, True), arc(52, False)], "ibdel_svt__tgline2_1": [arc(26, False)]}
    run = SimpleNamespace(flavour="svt", corner="tt_025C_1v80", name="e71f9c2be83a", cells=cells, arcs=arcs)
    counts = reports.training_counts(run)
    assert counts == {"inv": (2, 1, 52.5, 79), "tgate": (3, 2, 289 / 3, 158), "tgline2": (1, 0, 26.0, 26)}
    text = reports.training_report(run, tmp_path, "ibdel build").read_text()
    assert "tgate          3        2    96.3      158" in text
    assert text.rstrip().splitlines()[-1].split() == ["all", "6", "3", f"{(26 + 79 + 79 + 158 + 52 + 26) / 6:.1f}", "158"]


def stand_in_level(form, shares, g_arc):
    import numpy as np
    from types import SimpleNamespace

    names = ["ibdel_svt__inv_1/A", "ibdel_svt__nand4_1/A"]
    tables = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    percents = {name: {table: (np.array([1.0, 2.0, 30.0]) * (number + 1), np.array([0.1, share, 0.2]))
                       for table in tables} for number, (name, share) in enumerate(zip(names, shares))}
    errors = {name: {table: {"worst_share": float(values[1].max())} for table, values in tables_.items()}
              for name, tables_ in percents.items()}
    parameters = {name: {edge: {"g": {"arc": value, "predicted": 1.0}, "p": {"arc": 1.0, "predicted": 2.0}} for edge in ("rise", "fall")}
                  for name, value in zip(names, g_arc)}
    return SimpleNamespace(form=form, arcs={name: (name.split("/")[0], "A") for name in names}, percents=percents, errors=errors,
                           parameters=parameters)


def test_flavour_kinds_take_the_median_and_the_worst():
    from types import SimpleNamespace

    from ibdel import flavour

    cells = [SimpleNamespace(name="ibdel_svt__inv_1", kind="inv"), SimpleNamespace(name="ibdel_svt__nand4_1", kind="nand4")]
    for shares in ((3.0, 0.5), (0.5, 3.0)):
        found = flavour.kinds(stand_in_level("chapter", shares, (1.2, 0.6)), cells)
        assert found["inv"] == {"arcs": 1, "median_abs_pct": 2.0, "worst_share": shares[0]}
        assert found["nand4"] == {"arcs": 1, "median_abs_pct": 4.0, "worst_share": shares[1]}


def test_worst_deviation_in_both_orders():
    for g_arc, name in (((1.2, 0.6), "ibdel_svt__nand4_1/A"), ((0.6, 1.2), "ibdel_svt__inv_1/A")):
        worst = reports.deviations(stand_in_level("stack", (1.0, 1.0), g_arc))
        assert worst["g"][0] == pytest.approx(0.4) and worst["g"][1].startswith(name)
        assert worst["p"][0] == pytest.approx(0.5)


def test_flavour_report_gives_both_forms(tmp_path):
    from types import SimpleNamespace

    from ibdel import checks

    cells = [SimpleNamespace(name="ibdel_svt__inv_1", kind="inv"), SimpleNamespace(name="ibdel_svt__nand4_1", kind="nand4")]
    run = SimpleNamespace(flavour="svt", corner="tt_025C_1v80", name="e71f9c2be83a", cells=cells,
                          level=stand_in_level("chapter", (3.0, 0.5), (1.2, 0.6)), stack_level=stand_in_level("stack", (0.7, 0.9), (1.05, 0.88)),
                          consistency=checks.ConsistencyResult(cells={"ibdel_svt__nand4_1": ["ibdel_svt__nand4_1/A pin capacitance"]}))
    lines = reports.flavour_report(run, tmp_path, "ibdel build").read_text().splitlines()
    assert next(line for line in lines if line.startswith("inv ")).split() == ["inv", "1", "2.0", "3.00", "2.0", "0.70"]
    assert "worst point, chapter form: ibdel_svt__inv_1/A cell_rise, 3.00 of the bound" in lines
    assert "worst point, stack form: ibdel_svt__nand4_1/A cell_rise, 0.90 of the bound" in lines
    assert "worst g, stack form: ibdel_svt__nand4_1/A rise, 12.0 percent from the prediction" in lines
    assert "leaves out ibdel_svt__nand4_1: ibdel_svt__nand4_1/A pin capacitance" in lines
