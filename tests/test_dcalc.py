import math
from dataclasses import replace
from pathlib import Path

import pytest

from ibdel import dcalc, paths, sta
from ibdel.cells import ROOT
from ibdel.dcalc import ArcEdge, DcalcError
from ibdel.kit import Kit
from ibdel.libreader import timing_groups
from measures import built

CASES = Path(__file__).resolve().parent / "cases"
LIBRARY = ROOT / "build" / "lib" / "ibdel_svt__tt_025C_1v80.lib"
FIT = ROOT / "build" / "fit" / "svt__tt_025C_1v80.json"
XOR = ("u1", "A", "X")
NAND = ("u2", "A", "Y")
TIED_XOR = ("u2", "A", "X")


@pytest.fixture(scope="module")
def adder():
    return sta.parse_log("adder_path", (CASES / "dcalc_adder.txt").read_text())[1]


def edited(lines, number, text):
    """The section with one log line replaced, or dropped where text is None."""
    return [(line, text) if line == number else (line, old) for line, old in lines if line != number or text is not None]


def line_of(lines, text):
    return next(number for number, line in lines if line == text)


# report_dcalc and report_disabled_edges

def test_real_sections(adder):
    xor = dcalc.parse_dcalc("adder_path", XOR, adder[("dcalc", *XOR)])
    assert [(edge.group, edge.sense, edge.label) for edge in xor] == [
        (0, "positive_unate", "A ^ -> X ^"), (0, "positive_unate", "A v -> X v"),
        (1, "negative_unate", "A ^ -> X v"), (1, "negative_unate", "A v -> X ^")]
    first = xor[0]
    assert (first.cell, first.arc_type, first.from_edge, first.to_edge) == \
        ("ibdel_svt__xor2_1", "combinational", "rise", "rise")
    assert (first.transition, first.ceff, first.delay, first.slew, first.driver_slew) == \
        (0.053214, 0.003971, 0.100819, 0.070074, 0.068951)

    nand = dcalc.parse_dcalc("adder_path", NAND, adder[("dcalc", *NAND)])
    assert [(edge.cell, edge.label, edge.delay, edge.slew) for edge in nand] == [
        ("ibdel_svt__nand2_1", "A ^ -> Y v", 0.03925, 0.028779), ("ibdel_svt__nand2_1", "A v -> Y ^", 0.053865, 0.048838)]

    disabled = dcalc.parse_disabled("adder_path", adder[("disabled",)])
    assert [(entry.instance, entry.from_pin, entry.to_pin, entry.when, entry.reasons, entry.sense, entry.constants)
            for entry in disabled] == [
        ("u1", "A", "X", "B", ("constant",), "positive_unate", {"B": 0}),
        ("u1", "B", "X", "!A", ("constant",), None, {"B": 0}),
        ("u1", "B", "X", "A", ("constant",), None, {"B": 0}),
        ("u2", "B", "Y", None, ("constant",), None, {"B": 1})]

    used = dcalc.edges_in_use("adder_path", XOR, xor, disabled, "!B", "positive_unate")
    assert [edge.label for edge in used] == ["A ^ -> X ^", "A v -> X v"]
    used = dcalc.edges_in_use("adder_path", NAND, nand, disabled, None, "negative_unate")
    assert [edge.label for edge in used] == ["A ^ -> Y v", "A v -> Y ^"]


# a dropped line is reported at the line after it
@pytest.mark.parametrize("old, new, shift, message", [
    ("Table value = 0.039250", "Table value: 0.039250", 0, "unexpected line"),
    ("Delay = 0.039250", None, 1, "Delay expected"),
    ("Slew = 0.048838", "Slew = nan", 0, "not finite"),
    ("Pi model C2=0.000424 Rpi=0.008929 C1=0.003681, Ceff=0.004101",
     "Pi model C2=0.000424 Rpi=0.008929 C1=0.003681, Ceff=0.004102", 0, "Ceff 0.004102 pF"),
])
def test_broken_section_fails(adder, old, new, shift, message):
    lines = adder[("dcalc", *NAND)]
    number = line_of(lines, old)
    with pytest.raises(DcalcError, match=f"adder_path stage u2 A->Y: line {number + shift}: .*{message}"):
        dcalc.parse_dcalc("adder_path", NAND, edited(lines, number, new))


def test_section_cut_short_or_empty_fails(adder):
    lines = adder[("dcalc", *NAND)]
    cut = [(number, line) for number, line in lines if number < line_of(lines, "Slew = 0.048838")]
    with pytest.raises(DcalcError, match="ends before its Slew line"):
        dcalc.parse_dcalc("adder_path", NAND, cut)
    with pytest.raises(DcalcError, match="adder_path stage u2 A->Y: report_dcalc printed nothing"):
        dcalc.parse_dcalc("adder_path", NAND, [])


@pytest.mark.parametrize("line", [
    "u1 A X when: B constant sideways B=0",
    "u1 A X when: B constant positive_unate B=2",
    "u1 A X when: B constant B=0 B=0",
    "u1 A X",
    "u1/X u2/A loop",
    "u1 A X constant, constant B=0",
])
def test_garbled_disabled_edge_fails(line):
    with pytest.raises(DcalcError, match="adder_path: line 7: "):
        dcalc.parse_disabled("adder_path", [(6, "u2 B Y constant B=1"), (7, line)])


def test_group_in_use_refused(adder):
    xor = dcalc.parse_dcalc("adder_path", XOR, adder[("dcalc", *XOR)])
    nand = dcalc.parse_dcalc("adder_path", NAND, adder[("dcalc", *NAND)])
    disabled = dcalc.parse_disabled("adder_path", adder[("disabled",)])
    others = [entry for entry in disabled if entry.to_pin != "X"]
    with pytest.raises(DcalcError, match="none is disabled"):
        dcalc.edges_in_use("adder_path", XOR, xor, others, "!B", "positive_unate")
    with pytest.raises(DcalcError, match="the senses do not split"):
        same = [replace(edge, sense="positive_unate") for edge in xor]
        dcalc.edges_in_use("adder_path", XOR, same, disabled, "!B", "positive_unate")
    with pytest.raises(DcalcError, match="OpenSTA's group is negative_unate"):
        dcalc.edges_in_use("adder_path", NAND, nand, disabled, None, "positive_unate")


# against the written library and the fit

@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    """inv_1, xor2_1 with B tied each way, nand2_1, timed by OpenSTA on the built library."""
    tables = paths.Tables(built(LIBRARY))
    kit = Kit()
    found = {}
    for tie in (0, 1):
        steps = (paths.Step("inv", "A"), paths.Step("xor2", "A", (("B", tie),)), paths.Step("nand2", "A", (("B", 1),)))
        cells = ["ibdel_svt__inv_1", "ibdel_svt__xor2_1", "ibdel_svt__nand2_1"]
        path = paths.assemble(f"xor_b{tie}", tables, cells, steps, kit, tables.capacitance(cells[0], "A"))
        folder = tmp_path_factory.mktemp(path.top)
        (folder / f"{path.top}.v").write_text(paths.write_verilog(path))
        (folder / f"{path.top}.spef").write_text(paths.write_spef(path))
        stages = [(f"u{number + 1}", step.pin, output) for number, (step, output) in enumerate(zip(steps, path.outputs))]
        _, sections = sta.run_path(folder / "sta", LIBRARY, folder / f"{path.top}.v", folder / f"{path.top}.spef",
                                   path.top, paths.INPUT, paths.OUTPUT, path.slew, paths.ties(path), stages)
        _, sense, _, when = tables.arc(cells[1], steps[1])
        found[tie] = (path.top, sections, dcalc.parse_disabled(path.top, sections[("disabled",)]), (when, sense))
    return found


def test_nand2_edge_against_the_written_table(timed):
    top, sections, _, _ = timed[0]
    edge = dcalc.parse_dcalc(top, ("u3", "A", "Y"), sections[("dcalc", "u3", "A", "Y")])[0]
    assert edge.label == "A ^ -> Y v"
    tables = paths.Tables(LIBRARY)
    arc = timing_groups(tables.library, "ibdel_svt__nand2_1", "Y")[("A", "combinational", None)]
    assert edge.delay == pytest.approx(arc["cell_fall"].between(edge.transition, edge.ceff), rel=1e-3)
    assert edge.slew == pytest.approx(arc["fall_transition"].between(edge.transition, edge.ceff), rel=1e-3)

    # the other output edge's tables are far off, so a swap of rise and fall shows
    assert abs(arc["cell_rise"].between(edge.transition, edge.ceff) / edge.delay - 1) > 0.1
    assert abs(arc["rise_transition"].between(edge.transition, edge.ceff) / edge.slew - 1) > 0.1


def test_xor2_side_input_tied_both_ways(timed):
    fits = dcalc.fit_models(built(FIT))
    picked = {}
    for tie, (top, sections, disabled, (when, sense)) in timed.items():
        arcs = dcalc.parse_dcalc(top, TIED_XOR, sections[("dcalc", *TIED_XOR)])
        used = dcalc.edges_in_use(top, TIED_XOR, arcs, disabled, when, sense)
        rows, worst = dcalc.check(top, TIED_XOR, used, dcalc.arc_model(fits, "ibdel_svt__xor2_1", "A", when))
        assert len(rows) == 4 and worst in rows
        picked[tie] = (when, sense, [edge.label for edge in used])
    assert picked == {0: ("!B", "positive_unate", ["A ^ -> X ^", "A v -> X v"]),
                      1: ("B", "negative_unate", ["A ^ -> X v", "A v -> X ^"])}
    with pytest.raises(DcalcError, match="no arc of ibdel_svt__xor2_1 from A$"):
        dcalc.arc_model(fits, "ibdel_svt__xor2_1", "A")

    for tie, other in ((0, 1), (1, 0)):
        top, sections, disabled, _ = timed[tie]
        arcs = dcalc.parse_dcalc(top, TIED_XOR, sections[("dcalc", *TIED_XOR)])
        with pytest.raises(DcalcError, match=f"{top} stage u2 A->X: OpenSTA disables the group when"):
            dcalc.edges_in_use(top, TIED_XOR, arcs, disabled, *picked[other][:2])


# the bound

def one_edge(delay, slew, to_edge="fall"):
    return ArcEdge("ibdel_svt__nand2_1", "negative_unate", "combinational", 0, "A", "Y", "rise", to_edge,
                   0.05, 0.004, delay, slew, slew, 100)


def flat(delay, slew):
    return lambda table, transition, load: delay if table.startswith("cell_") else slew


def test_bound_just_inside_and_past_five_percent():
    model = flat(1.0, 0.5)
    rows, _ = dcalc.check("p", NAND, [one_edge(1.0499, 0.5249)], model)
    assert [round(row.error_pct, 2) for row in rows] == [4.99, 4.98]
    with pytest.raises(DcalcError, match=r"A \^ -> Y v delay: OpenSTA 1.050100 ns"):
        dcalc.check("p", NAND, [one_edge(1.0501, 0.5)], model)
    with pytest.raises(DcalcError, match="slew: OpenSTA 0.474900 ns"):
        dcalc.check("p", NAND, [one_edge(1.0, 0.4749)], model)


def test_bound_just_inside_and_past_two_ps():
    model = flat(0.01, 0.02)
    dcalc.check("p", NAND, [one_edge(0.0119, 0.0181)], model)
    with pytest.raises(DcalcError, match="delay.*error \\+2.10 ps") as raised:
        dcalc.check("p", NAND, [one_edge(0.0121, 0.0179)], model)
    assert "slew" in str(raised.value)


def test_the_model_table_follows_the_output_edge():
    seen = []
    dcalc.check("p", NAND, [one_edge(1.0, 1.0, "rise"), one_edge(1.0, 1.0, "fall")],
                lambda table, transition, load: seen.append(table) or 1.0)
    assert seen == ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]


def test_worst_in_both_orders():
    model = flat(1.0, 1.0)
    small, large = one_edge(1.0078125, 1.0), one_edge(0.96875, 1.0, "rise")
    for edges in ([small, large], [large, small]):
        _, worst = dcalc.check("p", NAND, edges, model)
        assert (worst.label, worst.quantity, worst.error) == ("A ^ -> Y ^", "delay", -0.03125)
    _, worst = dcalc.check("p", NAND, [one_edge(1.03125, 1.0), one_edge(0.96875, 1.0, "rise")], model)
    assert worst.label == "A ^ -> Y v"


def test_model_that_is_not_finite_fails():
    with pytest.raises(DcalcError, match="model nan ns"):
        dcalc.check("p", NAND, [one_edge(1.0, 1.0)], lambda table, transition, load: math.nan)
