from pathlib import Path

import numpy as np
import pytest

from ibdel import libreader
from ibdel.libreader import LibertyError, Table, bilinear, when_holds

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "tests" / "cases" / "review_inv_1.lib"
INVERTER = "ibdel_svt__inv_1"


# interpolation

BILINEAR_SLEWS = [0.1, 0.3, 0.7]
BILINEAR_LOADS = [0.002, 0.01, 0.05]
BILINEAR_TABLE = [[1.0, 2.0, 6.0], [3.0, 5.0, 11.0], [4.0, 9.0, 20.0]]


@pytest.mark.parametrize("slew, load, expected", [
    (0.5, 0.03, 11.25),
    (0.15, 0.004, 1.8125),
    (0.6, 0.006, 5.875),
    (0.3, 0.01, 5.0),
])
def test_bilinear_by_hand(slew, load, expected):
    assert bilinear(BILINEAR_SLEWS, BILINEAR_LOADS, BILINEAR_TABLE, slew, load) == pytest.approx(expected)


@pytest.mark.parametrize("slew, load", [(0.09, 0.01), (0.71, 0.01), (0.3, 0.0019), (0.3, 0.051), (np.nan, 0.01)])
def test_bilinear_out_of_range_raises(slew, load):
    with pytest.raises(ValueError, match="outside"):
        bilinear(BILINEAR_SLEWS, BILINEAR_LOADS, BILINEAR_TABLE, slew, load)


# table reading

def test_bilinear_off_the_grid_in_the_last_interval():
    slews = np.array([0.1, 0.2, 0.5])
    loads = np.array([1.0, 2.0, 4.0])
    values = np.array([[1.0, 2.0, 3.0], [4.0, 5.0, 7.0], [6.0, 11.0, 19.0]])
    table = Table(slews, loads, values, "hand table")

    # u = (0.44 - 0.2) / 0.3 = 0.8 and v = (2.5 - 2) / 2 = 0.25:
    # 0.2 * 0.75 * 5 + 0.8 * 0.75 * 11 + 0.2 * 0.25 * 7 + 0.8 * 0.25 * 19 = 11.5
    assert table.between(0.44, 2.5) == pytest.approx(11.5)
    assert table.grid(0.2, 4.0) == 7.0
    assert table.grid(0.2000001, 4.0) == 7.0
    with pytest.raises(LibertyError, match="holds the grid slew 0.3 0 times"):
        table.grid(0.3, 4.0)
    with pytest.raises(LibertyError, match="hand table: load 4.5 is outside"):
        table.between(0.3, 4.5)


# libraries

def written(folder, text):
    path = folder / "ibdel_svt__tt_025C_1v80.lib"
    path.write_text(text)
    return path


def test_sample_reads():
    library = libreader.read_library(SAMPLE)
    assert INVERTER in library.cells
    output = libreader.output_pin(library, INVERTER)
    groups = libreader.timing_groups(library, INVERTER, output)
    assert set(groups) == {("A", "combinational", None)}
    assert set(groups["A", "combinational", None]) == set(libreader.TABLES)


def test_missing_library_fails(tmp_path):
    with pytest.raises(LibertyError, match="no such library"):
        libreader.read_library(tmp_path / "ibdel_svt__tt_025C_1v80.lib")


def test_garbled_table_fails(tmp_path):
    text = SAMPLE.read_text()
    start = text.index("values (", text.index(f'cell ("{INVERTER}")'))
    library = libreader.read_library(written(tmp_path, text[:start] + text[start:].replace("0.0", "0.x", 1)))
    with pytest.raises(LibertyError, match="cell_rise: cannot be read"):
        libreader.timing_groups(library, INVERTER, "Y")


def test_garbled_file_fails(tmp_path):
    text = SAMPLE.read_text()
    with pytest.raises(LibertyError, match="cannot be parsed"):
        libreader.read_library(written(tmp_path, text.replace(f'cell ("{INVERTER}") {{', f'cell ("{INVERTER}") {{ {{', 1)))


def test_library_without_run_fails(tmp_path):
    text = SAMPLE.read_text()
    run = libreader.header_run(text)
    assert run
    with pytest.raises(LibertyError, match="the header names no run"):
        libreader.read_library(written(tmp_path, text.replace(f"run {run}:", "run:", 1)))


# conditions

def test_when_holds_under_levels():
    assert when_holds("!B", {"B": 0})
    assert not when_holds("!B", {"B": 1})
    assert when_holds("B", {"B": 1})
    assert when_holds("(A*!B)", {"A": 1, "B": 0})
    assert not when_holds("A&!B", {"A": 0, "B": 0})
    with pytest.raises(LibertyError, match="names A, which has no level"):
        when_holds("!A", {"B": 0})
    with pytest.raises(LibertyError, match="conjunction"):
        when_holds("A|B", {"A": 0, "B": 0})
