import shutil
from pathlib import Path

import pytest

import ibdel.sta
from ibdel.libreader import plain, read_library, timing_groups
from ibdel.sta import StaError, parse_log, run_path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LIBERTY = ROOT / "samples" / "ibdel_svt__tt_025C_1v80.lib"
VERILOG = CASES / "two_inv.v"
SPEF = CASES / "two_inv.spef"
SLEW_NS = 0.05

# 10 um of met1 on each net, and the port load, as two_inv.spef has them
WIRE_PF = 0.000847
PORT_PF = 0.002
HAND_BOUND_NS = 0.001

# the splash as sta 3.1.0 prints it, with the space that ends its fifth line
BANNER = "\n".join([
    "OpenSTA 3.1.0 GITDIR-NOT Copyright (c) 2026, Parallax Software, Inc.",
    "License GPLv3: GNU GPL version 3 <http://gnu.org/licenses/gpl.html>",
    "",
    "This is free software, and you are free to change and redistribute it",
    "under certain conditions; type `show_copying' for details. ",
    "This program comes with ABSOLUTELY NO WARRANTY; for details type `show_warranty'.",
]) + "\n"
ANNOTATED = "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
ARRIVALS = ANNOTATED + ("ibdel arrival rise_in rise 0.0684451801 0.0301162775\n"
                        "ibdel arrival fall_in fall 0.0755386656 0.01801778\n")

THREE_STAGE = """\
module three_stage (in, out);
  input in;
  output out;
  wire first_out;
  wire middle_out;

  ibdel_svt__inv_1 first (.A(in), .Y(first_out));
  ibdel_svt__nand4_1 middle (.A(first_out), .B(1'b1), .C(1'b1), .D(1'b1), .Y(middle_out));
  ibdel_svt__inv_1 last (.A(middle_out), .Y(out));
endmodule
"""


def spef_text(design, nets, port_ff):
    """A SPEF of pi sections of 10 um met1, one per net, with the port load on the output port's node."""
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{design}"', '*DATE "Thu Jan  1 00:00:00 2026"', '*VENDOR "ibdel"',
             '*PROGRAM "test_sta"', '*VERSION "1"', '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /", "*DELIMITER :",
             "*BUS_DELIMITER [ ]", "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "",
             "*PORTS", "in I", "out O", ""]
    for net, driver, load in nets:
        ends = [(driver, "I" if driver == "in" else "O"), (load, "O" if load == "out" else "I")]
        caps = [f"1 {driver} 0.4235", f"2 {load} 0.4235"] + ([f"3 out {port_ff:g}"] if load == "out" else [])
        total = 0.847 + (port_ff if load == "out" else 0)
        lines += [f"*D_NET {net} {total:g}", "*CONN"]
        lines += [f"{'*I' if ':' in node else '*P'} {node} {direction}" for node, direction in ends]
        lines += ["*CAP", *caps, "*RES", f"1 {driver} {load} 8.93", "*END", ""]
    return "\n".join(lines)


def three_stage(tmp_path):
    verilog = tmp_path / "three_stage.v"
    verilog.write_text(THREE_STAGE)
    spef = tmp_path / "three_stage.spef"
    spef.write_text(spef_text("three_stage", [("in", "in", "first:A"), ("first_out", "first:Y", "middle:A"),
                                              ("middle_out", "middle:Y", "last:A"), ("out", "last:Y", "out")], 2))
    return verilog, spef


def time_path(*arguments):
    return run_path(*arguments)[0]


def parse_arrivals(top, text):
    return parse_log(top, text)[0]


def two_inv(tmp_path, spef=SPEF, verilog=VERILOG, liberty=LIBERTY):
    return time_path(tmp_path / "run", liberty, verilog, spef, "two_inv", "in", "out", SLEW_NS, {})


@pytest.fixture(scope="module")
def arrivals(tmp_path_factory):
    return two_inv(tmp_path_factory.mktemp("two_inv"))


# two inverters

def test_two_inverters_keep_the_edge(arrivals):
    assert set(arrivals) == {"rise", "fall"}
    for edge, found in arrivals.items():
        assert found["edge"] == edge
        assert 0.01 < found["arrival"] < 0.2
        assert 0.005 < found["slew"] < 0.2


def test_arrival_is_the_sum_of_the_tables(arrivals):
    library = read_library(LIBERTY)
    tables = timing_groups(library, "ibdel_svt__inv_1", "Y")[("A", "combinational", None)]
    pin = next(group for group in library.cells["ibdel_svt__inv_1"].get_groups("pin") if plain(group.args[0]) == "A")
    inner_load = float(pin["capacitance"]) + WIRE_PF
    port_load = WIRE_PF + PORT_PF

    def hand_sum(first_edge, second_edge):
        delay = tables[f"cell_{first_edge}"].between(SLEW_NS, inner_load)
        slew = tables[f"{first_edge}_transition"].between(SLEW_NS, inner_load)
        return delay + tables[f"cell_{second_edge}"].between(slew, port_load)

    rise, fall = hand_sum("fall", "rise"), hand_sum("rise", "fall")
    assert arrivals["rise"]["arrival"] == pytest.approx(rise, abs=HAND_BOUND_NS)
    assert arrivals["fall"]["arrival"] == pytest.approx(fall, abs=HAND_BOUND_NS)

    # the edges differ by more than the bound, so a swap would show
    assert abs(rise - fall) > 3 * HAND_BOUND_NS


def test_port_load_from_the_spef_moves_the_arrival(arrivals, tmp_path):
    text = SPEF.read_text()
    assert "\n3 out 2\n" in text
    heavier = tmp_path / "heavier.spef"
    heavier.write_text(text.replace("\n3 out 2\n", "\n3 out 20\n").replace("*D_NET out 2.847", "*D_NET out 20.847"))

    loaded = two_inv(tmp_path, spef=heavier)
    for edge in ("rise", "fall"):
        assert loaded[edge]["edge"] == edge
        assert loaded[edge]["arrival"] > arrivals[edge]["arrival"] + 0.01
        assert loaded[edge]["slew"] > arrivals[edge]["slew"]


def test_run_folder_is_emptied(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "stale.txt").write_text("old")
    two_inv(tmp_path)
    assert sorted(path.name for path in folder.iterdir()) == ["path.tcl", "settings.tcl", "sta.log"]


# tool failures

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(StaError, match=r"two_inv: sta exited with 1: line \d+: Error: cannot read file .*missing\.lib"):
        two_inv(tmp_path, liberty=tmp_path / "missing.lib")


def test_unlinked_cell_fails(tmp_path):
    verilog = tmp_path / "two_inv.v"
    verilog.write_text(VERILOG.read_text().replace("ibdel_svt__inv_1 second", "ibdel_svt__xor2_1 second"))
    with pytest.raises(StaError, match=r"two_inv: OpenSTA says line \d+: Warning .*module ibdel_svt__xor2_1 not found"):
        two_inv(tmp_path, verilog=verilog)


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StaError, match="two_inv: OpenSTA .* not on PATH"):
        two_inv(tmp_path)


def test_time_out_fails(tmp_path, monkeypatch):
    stand_in = tmp_path / "bin" / "sta"
    stand_in.parent.mkdir()
    stand_in.write_text(f"#!/bin/sh\nexec {shutil.which('sleep')} 30\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", str(stand_in.parent))
    monkeypatch.setattr(ibdel.sta, "STA_SECONDS", 0.5)
    with pytest.raises(StaError, match="two_inv: sta took more than 0.5 s"):
        two_inv(tmp_path)


def driverless(tmp_path, variant):
    text = SPEF.read_text()
    assert "*I first:Y O\n" in text
    text = text.replace("*I first:Y O\n", "")
    if variant == "node":
        text = text.replace("1 first:Y 0.4235", "1 middle:1 0.4235").replace("1 first:Y second:A", "1 middle:1 second:A")
    spef = tmp_path / "driverless.spef"
    spef.write_text(text)
    return spef


def test_net_without_driver_node_fails(tmp_path):
    with pytest.raises(StaError, match="unexpected line 'Found 1 partially unannotated drivers.'"):
        two_inv(tmp_path, spef=driverless(tmp_path, "node"))


@pytest.mark.xfail(strict=True, reason="OpenSTA 3.1.0 read_spef and report_parasitic_annotation say nothing of a net "
                   "whose driver's *CONN entry is dropped while its *CAP and *RES nodes still name the driver's pin; the "
                   "arrivals are unchanged (68.445 and 75.539 ps)")
def test_net_without_driver_connection_fails(tmp_path):
    with pytest.raises(StaError, match="first:Y|middle"):
        two_inv(tmp_path, spef=driverless(tmp_path, "connection"))


# side inputs

def test_tied_side_inputs(tmp_path):
    verilog, spef = three_stage(tmp_path)
    ties = {"middle/B": 1, "middle/C": 1, "middle/D": 1}
    found = time_path(tmp_path / "run", LIBERTY, verilog, spef, "three_stage", "in", "out", SLEW_NS, ties)
    assert found["rise"]["edge"] == "fall"
    assert found["fall"]["edge"] == "rise"
    for edge in ("rise", "fall"):
        assert 0.03 < found[edge]["arrival"] < 0.3
    assert "{middle/B} 1" in (tmp_path / "run" / "settings.tcl").read_text()


def test_tie_against_the_verilog_fails(tmp_path):
    verilog, spef = three_stage(tmp_path)
    ties = {"middle/B": 0, "middle/C": 1, "middle/D": 1}
    with pytest.raises(StaError, match="three_stage: OpenSTA says line 9: Warning 1521: propagated logic value 1 "
                                       "differs from constraint value of 0 on pin middle/B"):
        time_path(tmp_path / "run", LIBERTY, verilog, spef, "three_stage", "in", "out", SLEW_NS, ties)


# log parser

def test_parser_reads_a_log():
    found = parse_arrivals("two_inv", BANNER + ARRIVALS)
    assert found == {"rise": {"edge": "rise", "arrival": 0.0684451801, "slew": 0.0301162775},
                     "fall": {"edge": "fall", "arrival": 0.0755386656, "slew": 0.01801778}}


def test_parser_fails_on_an_empty_log():
    with pytest.raises(StaError, match="two_inv: the parasitic annotation report is missing"):
        parse_arrivals("two_inv", "")


def test_parser_fails_on_a_garbled_arrival():
    with pytest.raises(StaError, match="two_inv: line 10: garbled arrival line"):
        parse_arrivals("two_inv", BANNER + ARRIVALS.replace("fall_in fall", "fall_in fall 0.1"))
    with pytest.raises(StaError, match="two_inv: line 9: cannot read the number '0.068x'"):
        parse_arrivals("two_inv", BANNER + ARRIVALS.replace("0.0684451801", "0.068x"))


def test_parser_fails_on_an_unexpected_line():
    with pytest.raises(StaError, match="two_inv: line 7: unexpected line 'Startpoint: in"):
        parse_arrivals("two_inv", BANNER + "Startpoint: in (input port)\n" + ARRIVALS)


def test_parser_fails_on_a_repeated_edge():
    repeated = ARRIVALS + "ibdel arrival rise_in fall 0.05 0.02\n"
    with pytest.raises(StaError, match="two_inv: line 11: a second arrival of the rise input edge"):
        parse_arrivals("two_inv", BANNER + repeated)


def test_parser_fails_without_an_arrival():
    with pytest.raises(StaError, match="two_inv: no arrival of the fall input edge"):
        parse_arrivals("two_inv", BANNER + ARRIVALS.split("ibdel arrival fall_in")[0])


def test_parser_fails_without_the_annotation_report():
    with pytest.raises(StaError, match="two_inv: the parasitic annotation report is missing"):
        parse_arrivals("two_inv", BANNER + ARRIVALS.replace(ANNOTATED, ""))
    with pytest.raises(StaError, match="two_inv: line 8: unexpected line 'Found 1 partially unannotated drivers.'"):
        parse_arrivals("two_inv", BANNER + ARRIVALS.replace("Found 0 partially", "Found 1 partially"))


def test_parser_fails_on_a_warning():
    warning = "Warning 198: two_inv.v line 7, module ibdel_svt__xor2_1 not found. Creating black box for second.\n"
    with pytest.raises(StaError, match="two_inv: OpenSTA says line 7: Warning 198"):
        parse_arrivals("two_inv", BANNER + warning + ARRIVALS)
