import math
import re
from pathlib import Path

GENERATOR = "ibdel paths"
# the written values keep six decimals of a ns, so two views agree to this
ROUNDING_NS = 2e-6


class ViewError(Exception):
    pass


def by_output(traces):
    """The path delay of each output transition, from the traces of the two input edges."""
    found = {trace.edge: trace.total for trace in traces.values()}
    if sorted(found) != ["fall", "rise"]:
        raise ViewError(f"the two input edges give the output edges {sorted(found)}")
    return found


def inverting(traces):
    return traces["rise"].edge == "fall"


def write_specify(top, key, run, traces):
    delays = by_output(traces)
    primitive = "not" if inverting(traces) else "buf"
    return "\n".join([
        f"// {top} of ibdel_{key}, written by {GENERATOR} from library run {run}",
        "`timescale 1ns/1fs",
        f"module {top}_specify (in, out);",
        "  input in;",
        "  output out;",
        f"  {primitive} (out, in);",
        "  specify",
        f"    (in => out) = ({delays['rise']:.6f}, {delays['fall']:.6f});",
        "  endspecify",
        "endmodule",
        ""])


def _triple(value):
    return f"({value:.6f}:{value:.6f}:{value:.6f})"


def stage_delays(traces):
    """Each stage's delay by its output transition, and each net's Elmore delay, from both traces."""
    stages, nets = {}, {}
    for trace in traces.values():
        for stage in trace.stages:
            entry = stages.setdefault(stage.instance, {"cell": stage.cell, "pin": stage.pin, "output": stage.output})
            if stage.edge in entry:
                raise ViewError(f"{stage.instance} has a second {stage.edge} output in one path")
            entry[stage.edge] = stage.delay
        for net, delay in trace.nets:
            if net in nets and not math.isclose(nets[net], delay, rel_tol=1e-12):
                raise ViewError(f"net {net} has two Elmore delays")
            nets[net] = delay
    for instance, entry in stages.items():
        if "rise" not in entry or "fall" not in entry:
            raise ViewError(f"{instance} is walked on one output transition only")
    return stages, nets


def write_sdf(top, run, version, traces, ends):
    """SDF 3.0: an INTERCONNECT entry of every net from its driver to its load, ends giving both per net, and an IOPATH
    entry of every cell instance keyed by its output transition."""
    stages, nets = stage_delays(traces)
    lines = ["(DELAYFILE", '  (SDFVERSION "3.0")', f'  (DESIGN "{top}")', '  (VENDOR "ibdel")', f'  (PROGRAM "{GENERATOR}")',
             f'  (VERSION "{version}, library run {run}")', "  (DIVIDER /)", "  (TIMESCALE 1ns)",
             "  (CELL", f'    (CELLTYPE "{top}")', "    (INSTANCE)", "    (DELAY", "      (ABSOLUTE"]
    for net, delay in nets.items():
        driver, load = ends[net]
        lines.append(f"        (INTERCONNECT {driver} {load} {_triple(delay)} {_triple(delay)})")
    lines += ["      )", "    )", "  )"]
    for instance, entry in stages.items():
        lines += ["  (CELL", f'    (CELLTYPE "{entry["cell"]}")', f"    (INSTANCE {instance})", "    (DELAY", "      (ABSOLUTE",
                  f"        (IOPATH {entry['pin']} {entry['output']} {_triple(entry['rise'])} {_triple(entry['fall'])})",
                  "      )", "    )", "  )"]
    lines += [")", ""]
    return "\n".join(lines)


# reading back

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
TRIPLE = rf"\(({NUMBER}):({NUMBER}):({NUMBER})\)"
ENTRY = re.compile(rf"\((INTERCONNECT|IOPATH) (\S+) (\S+) {TRIPLE} {TRIPLE}\)")


def read_sdf(path):
    """The INTERCONNECT delays by driver and load and the IOPATH delays by instance, pin and output, as (rise, fall)."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path}: no such SDF file")
    text = path.read_text()
    if not re.match(r'\(DELAYFILE\s+\(SDFVERSION "3\.0"\)', text) or "(TIMESCALE 1ns)" not in text:
        raise ViewError(f"{path}: not an SDF 3.0 file in ns")
    if text.count("(") != text.count(")"):
        raise ViewError(f"{path}: unbalanced parentheses")
    wires, cells, instance = {}, {}, None
    for number, line in enumerate(text.splitlines(), 1):
        found = re.fullmatch(r"\s*\(INSTANCE ?(\S*)\)", line)
        if found:
            instance = found[1].rstrip(")") or None
            continue
        if "INTERCONNECT" not in line and "IOPATH" not in line:
            continue
        entry = ENTRY.fullmatch(line.strip())
        if not entry:
            raise ViewError(f"{path}: line {number}: garbled entry {line.strip()!r}")
        values = [float(value) for value in entry.groups()[3:]]
        if not all(math.isfinite(value) and value >= 0 for value in values) or values[0:3] != [values[1]] * 3 \
                or values[3:6] != [values[4]] * 3:
            raise ViewError(f"{path}: line {number}: the entry's triples are not equal, finite and positive")
        rise, fall = values[1], values[4]
        if entry[1] == "INTERCONNECT":
            wires[entry[2], entry[3]] = (rise, fall)
        else:
            if instance is None:
                raise ViewError(f"{path}: line {number}: an IOPATH outside a cell instance")
            cells[instance, entry[2], entry[3]] = (rise, fall)
    if not wires or not cells:
        raise ViewError(f"{path}: no INTERCONNECT or no IOPATH entry")
    return wires, cells


def sdf_sums(wires, cells, traces, ends):
    """The path delay of each output transition summed from SDF entries along the traces' stages."""
    sums = {}
    for edge, trace in traces.items():
        total = 0.0
        for stage in trace.stages:
            key = (stage.instance, stage.pin, stage.output)
            if key not in cells:
                raise ViewError(f"the SDF holds no IOPATH {' '.join(key)}")
            total += cells[key][0 if stage.edge == "rise" else 1]
        carried = [edge] + [stage.edge for stage in trace.stages]
        for (net, _), level in zip(trace.nets, carried):
            if ends[net] not in wires:
                raise ViewError(f"the SDF holds no INTERCONNECT {' '.join(ends[net])}")
            total += wires[ends[net]][0 if level == "rise" else 1]
        sums[trace.edge] = total
    return sums
