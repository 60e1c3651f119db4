import json
from pathlib import Path

import pytest

from ibdel import cli, kitreport
from ibdel.kitreport import ReportError

HERE = Path(__file__).parent
SMALL = HERE / "cases" / "kitreport_small.csv"
FIXTURE = HERE / "fixtures" / "reference.tt_025C_1v80.csv"
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps"


def write(tmp_path, rows, header=HEADER):
    path = tmp_path / "reference.tt_025C_1v80.csv"
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


def row(cell, table, own, kit, arc="A-Y", index="0 0"):
    return f"{cell},{arc},combinational,{table},{index},{own},{kit}"


def test_missing_file(tmp_path):
    path = tmp_path / "reference.ff_n40C_1v95.csv"
    with pytest.raises(ReportError, match="reference.ff_n40C_1v95.csv: no such file"):
        kitreport.read_reference(path)


@pytest.mark.parametrize("garbled", ["inv_1,A-Y,combinational,cell_rise,0 0,110",
                                     "inv_1,A-Y,combinational,cell_rise,0 0,110,100,7",
                                     "inv_1,A-Y,combinational,cell_rise,0 0,fast,100",
                                     "inv_1,A-Y,combinational,cell_rise,0 0,nan,100",
                                     "inv_1,A-Y,combinational,cell_rise,0 0,110,inf",
                                     "inv_1,A-Y,combinational,cell_delay,0 0,110,100",
                                     ""])
def test_garbled_row_names_file_and_line(tmp_path, garbled):
    path = write(tmp_path, [row("inv_1", "cell_fall", 95, 100), garbled, row("inv_1", "cell_fall", 95, 100)])
    with pytest.raises(ReportError, match=rf"reference.tt_025C_1v80.csv:3: "):
        kitreport.read_reference(path)


@pytest.mark.parametrize("header", ["cell,arc,timing_type,table,index,kit_ps,own_ps", "", row("inv_1", "cell_fall", 95, 100)])
def test_wrong_header(tmp_path, header):
    path = write(tmp_path, [row("inv_1", "cell_fall", 95, 100)], header=header)
    with pytest.raises(ReportError, match=r"reference.tt_025C_1v80.csv:1: header"):
        kitreport.read_reference(path)


def test_header_only(tmp_path):
    with pytest.raises(ReportError, match=r"reference.tt_025C_1v80.csv:1: header only"):
        kitreport.read_reference(write(tmp_path, []))


@pytest.mark.parametrize("kit", ["0", "-0.0"])
def test_zero_kit_value(tmp_path, kit):
    path = write(tmp_path, [row("inv_1", "cell_fall", 95, 100), row("inv_1", "cell_fall", -37.3, kit, index="27 0")])
    with pytest.raises(ReportError, match=rf"reference.tt_025C_1v80.csv:3: kit_ps is {kit}, so no relative error"):
        kitreport.read_reference(path)


def test_negative_kit_value_against_its_magnitude(tmp_path):
    # a negative delay of the kit, as inv_2 cell_fall has at its fastest slews, counts against its magnitude
    path = write(tmp_path, [row("inv_2", "cell_fall", -3.0, -4.0, index="27 0")])
    entry, = kitreport.read_reference(path)
    assert entry.error == pytest.approx(25.0)


def test_signed_median_takes_own_less_kit(tmp_path):
    # own faster than the kit on every entry, so the signed median is negative
    path = write(tmp_path, [row("inv_2", "cell_rise", 90, 100), row("inv_2", "cell_fall", 95, 100), row("inv_2", "cell_fall", 70, 100)])
    summary = kitreport.summarise(kitreport.read_reference(path))
    assert summary.signed == pytest.approx(-10.0)
    assert summary.median == pytest.approx(10.0)


def test_median_of_absolute_error():
    # errors +10, -5, +20, 0 and -2 %: the median of |error| is 5, the signed median 0
    summary = kitreport.summarise(kitreport.read_reference(SMALL))
    assert summary.count == 5
    assert summary.median == pytest.approx(5.0)
    assert summary.signed == pytest.approx(0.0)
    assert summary.cells == pytest.approx({"sky130_fd_sc_hd__inv_1": 10.0, "sky130_fd_sc_hd__nand2_1": 1.0})
    assert summary.worst_cell == "sky130_fd_sc_hd__inv_1"
    # cell_rise +10 and -2, cell_fall -5, rise_transition +20, fall_transition 0
    assert summary.kinds == pytest.approx({"cell_rise": 6.0, "cell_fall": 5.0, "rise_transition": 20.0, "fall_transition": 0.0})


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_cell_by_median(tmp_path, reverse):
    # nor3_1 holds the single largest error, nand2_1 the larger median
    rows = [row("nor3_1", "cell_rise", 101, 100), row("nor3_1", "cell_rise", 101, 100), row("nor3_1", "cell_rise", 150, 100),
            row("nand2_1", "cell_rise", 108, 100), row("nand2_1", "cell_rise", 92, 100)]
    summary = kitreport.summarise(kitreport.read_reference(write(tmp_path, rows[::-1] if reverse else rows)))
    assert summary.worst_cell == "nand2_1"
    assert summary.cells["nand2_1"] == pytest.approx(8.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_entry_per_table(tmp_path, reverse):
    rows = [row("inv_1", "cell_fall", 120, 100, index="0 1"), row("inv_1", "cell_fall", 70, 100, index="3 2"),
            row("inv_1", "cell_fall", 105, 100, index="1 1"), row("inv_1", "fall_transition", 44, 40, index="2 0"),
            row("inv_1", "fall_transition", 42, 40, index="2 1")]
    summary = kitreport.summarise(kitreport.read_reference(write(tmp_path, rows[::-1] if reverse else rows)))
    fall = summary.tables["inv_1", "cell_fall"]
    assert (fall.count, fall.worst.index) == (3, "3 2")
    assert fall.worst.error == pytest.approx(-30.0)
    assert summary.tables["inv_1", "fall_transition"].worst.error == pytest.approx(10.0)


def test_fixture_report_and_figure(tmp_path):
    report = tmp_path / "kit_error.tt_025C_1v80.txt"
    figure = tmp_path / "kit_error.tt_025C_1v80.png"
    summary = kitreport.report_corner(FIXTURE, "tt_025C_1v80", "sample_kit", "ibdel kit-report --corner tt_025C_1v80",
                                      report, figure)
    text = report.read_text()
    assert summary.count == 40 and len({cell for cell, _ in summary.tables}) == 4
    assert {table for _, table in summary.tables} == set(kitreport.KINDS)
    assert text.startswith("generated by: ibdel kit-report")
    assert "corner: tt_025C_1v80" in text and "over 40 entries" in text
    assert "worst cell: sky130_fd_sc_hd__mux2i_1, median |error| 13.39 %" in text
    assert figure.stat().st_size > 10000


def test_empty_figure(tmp_path):
    with pytest.raises(ReportError, match="no entries"):
        kitreport.error_histogram(tmp_path / "empty.png", [], kitreport.Summary(0, 0.0, {}), "tt_025C_1v80", "sample_kit",
                                  "ibdel kit-report")


def kit_build(tmp_path, median):
    """A project root with a kit configuration, its written library and signoff's report of it."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "kit_try.toml").write_text('[[corner]]\nname = "tt_025C_1v80"\n')
    build = tmp_path / "build"
    (build / "lib").mkdir(parents=True)
    (build / "lib" / "ibdel_kit__tt_025C_1v80.lib").write_text('library ("ibdel_kit__tt_025C_1v80") {\n  /*\n    run 0123456789ab: x\n  */\n}\n')
    models = build / "signoff" / "kit_try" / "models"
    models.mkdir(parents=True)
    (models / "reference.tt_025C_1v80.csv").write_text(SMALL.read_text())
    (build / "signoff" / "kit_try" / "report.json").write_text(json.dumps({"figures": {"kit_median_error_tt_025C_1v80_plain_pct": median}}))
    return build


@pytest.mark.parametrize("median, code", [(5.0, 0), (5.009, 0), (5.011, 2), (4.989, 2)])
def test_kit_report_reads_back_signoffs_median(tmp_path, monkeypatch, median, code):
    # the small case's median |error| is 5 percent, and signoff's figure must agree within 0.01
    build = kit_build(tmp_path, median)
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    assert cli.main(["kit-report", "kit_try", "--build", str(build)]) == code
    if code == 0:
        report = (build / "reports" / "kit__tt_025C_1v80.txt").read_text()
        assert "run: 0123456789ab" in report
        assert (build / "figures" / "kit_errors__tt_025C_1v80.png").is_file()


def test_kit_report_needs_signoffs_report(tmp_path, monkeypatch, capsys):
    build = kit_build(tmp_path, 5.0)
    (build / "signoff" / "kit_try" / "report.json").unlink()
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    assert cli.main(["kit-report", "kit_try", "--build", str(build)]) == 2
    assert "report.json: no such file" in capsys.readouterr().err
