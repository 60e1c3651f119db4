import math
import re
from pathlib import Path

import pytest

from ibdel import cli, review
from ibdel.review import GRID, MIDPOINT, Value

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "tests" / "cases" / "review_inv_1.lib"
LIBRARY = "ibdel_svt__tt_025C_1v80.lib"
CORNER = "tt_025C_1v80"
INVERTER = "ibdel_svt__inv_1"


# review points

def test_points_are_the_grid_and_its_cell_centres():
    slews = [0.01, 0.023, 0.054, 0.125, 0.29, 0.67, 1.5]
    loads = [0.0005, 0.0013, 0.0035, 0.0094, 0.025, 0.068, 0.18]
    points = review.review_points(slews, loads)
    assert len(points) == 85
    grid = [(slew, load) for slew, load, place in points if place == GRID]
    centres = [(slew, load) for slew, load, place in points if place == MIDPOINT]
    assert len(grid) == 49 and len(centres) == 36
    assert set(grid) == {(slew, load) for slew in slews for load in loads}
    assert len(set(grid + centres)) == 85

    # each centre is the log midpoint of its grid cell on both axes
    for i in range(6):
        for j in range(6):
            slew, load = centres[6 * i + j]
            assert math.isclose(slew, math.sqrt(slews[i] * slews[i + 1]))
            assert math.isclose(load, math.sqrt(loads[j] * loads[j + 1]))
            assert slews[i] < slew < slews[i + 1] and loads[j] < load < loads[j + 1]


# the direct-SPICE bound

@pytest.mark.parametrize("sign", [1, -1])
def test_bound_of_five_percent(sign):
    measured = 0.1
    assert review.bound(measured) == pytest.approx(0.005)
    assert not review.outside(measured * (1 + sign * 0.0499), measured)
    assert review.outside(measured * (1 + sign * 0.0501), measured)


@pytest.mark.parametrize("sign", [1, -1])
def test_bound_of_two_picoseconds(sign):
    measured = 0.02
    assert review.bound(measured) == pytest.approx(0.002)
    assert not review.outside(measured + sign * 0.00199, measured)
    assert review.outside(measured + sign * 0.00201, measured)


def test_worst_does_not_depend_on_order():
    small = Value("cell/A", "cell_rise", 0.1, 0.002, GRID, 0.101, 0.1)
    large = Value("cell/A", "cell_rise", 0.5, 0.01, MIDPOINT, 0.096, 0.1)
    assert large.share > small.share
    assert review.worst([small, large]) is large
    assert review.worst([large, small]) is large


# failures that stop the review before any simulation

def run_review(folder):
    return cli.main(["review", "--flavour", "svt", "--corner", CORNER, "--cells", "inv_1", "inv_2", "--build", str(folder)])


def written(folder, text):
    path = folder / "lib" / LIBRARY
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def test_missing_library_fails(tmp_path, capsys):
    assert run_review(tmp_path) == 2
    assert f"{tmp_path / 'lib' / LIBRARY}: no such library" in capsys.readouterr().err


def test_missing_timing_group_fails(tmp_path, capsys):
    text = SAMPLE.read_text()
    start = text.index(f'cell ("{INVERTER}")')
    timing = re.compile(r"\n\s*timing \(\) \{.*?\n        \}\n      \}", re.S).search(text, start)
    written(tmp_path, text[:timing.start()] + text[timing.end():])
    assert run_review(tmp_path) == 2
    assert f"no timing group for the arcs {INVERTER}/A" in capsys.readouterr().err
