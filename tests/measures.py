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
