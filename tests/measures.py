import math
import re

import pytest


class MeasureError(Exception):
    pass


def measures(text, names):
    """The named .measure results of an ngspice log, each printed once and finite."""
    problems = [line.strip() for line in text.splitlines() if re.search(r"error|fail", line, re.I)]
    if problems:
        raise MeasureError(f"ngspice says {problems}")
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M | re.I)
        if len(found) != 1:
            raise MeasureError(f"measure {name} printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise MeasureError(f"measure {name} printed '{found[0]}'") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"measure {name} printed '{found[0]}'")
    return values


def built(path):
    """A file of the sample build, which a test of that build cannot do without."""
    if not path.is_file():
        pytest.fail(f"{path} is missing. Run make sample, which writes it.")
    return path


def within(model, measured):
    # the specification's direct-SPICE bound, in seconds
    return abs(model - measured) <= max(0.05 * abs(measured), 2e-12)


def fitted_model(fit, arc, edge, which, shape_class=None):
    """The table model of one arc, edge and table (0 delay, 1 slew) of a fit file, as a function of slew and load."""
    from ibdel import effort

    if arc not in fit["arcs"]:
        pytest.fail(f"the fit file has no arc {arc}")
    entry = fit["arcs"][arc]
    shape = fit["functions"][shape_class or entry["slope_class"]][edge][which]
    spline = effort.Spline(shape["low"], shape["high"], shape["coefficients"])
    data = entry[edge]["delay" if which == 0 else "slew"]
    model = effort.TableModel(**{key: value if key == "tied" else tuple(value) for key, value in data.items()})
    return lambda slew, load: float(model(spline, slew, load))
