import hashlib
import math
import json
import os
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"
MOST_POINTS = 400
# largest steps from start to stop of one transient; the rules below reach 5,500 for one edge and 10,500 for the two
# swings of a charge set-up, at zero slew and zero T, and a fast edge's own steps can take them to this count
MOST_STEPS = 11000
# largest time step in ramps of the point's shorter edge, where the count allows
EDGE_STEPS = 4
# a progress line every this many batches
PROGRESS_EVERY = 10

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
OPTIONS = "reltol=1e-4 abstol=1e-13 vntol=1e-6"


class SpiceError(Exception):
    pass


@dataclass
class Batch:
    name: str
    deck: str
    files: dict
    points: list
    widths: list = field(default_factory=list)


def template(name):
    path = DECKS / name
    if not path.exists():
        raise SpiceError(f"{path}: no such deck template")
    return Template(path.read_text())


def fill(name, **fields):
    try:
        return template(name).substitute(**fields)
    except KeyError as error:
        raise SpiceError(f"{DECKS / name}: field {error} has no value") from None


def jobs():
    for key in ("IBDEL_JOBS", "OMP_NUM_THREADS"):
        value = os.environ.get(key, "").strip()
        if value:
            if not value.isdigit() or int(value) < 1:
                raise SpiceError(f"{key}={value!r} is not a positive whole number")
            return int(value)
    return cores()


def cores():
    # the cores this process may run on, which taskset or a container can make fewer than the machine's
    if hasattr(os, "sched_getaffinity"):
        return len(os.sched_getaffinity(0)) or 1
    return os.cpu_count() or 1


@lru_cache(maxsize=None)
def ngspice_version():
    if not shutil.which("ngspice"):
        raise SpiceError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if "ngspice" in line.lower()]
    if result.returncode != 0 or not lines:
        raise SpiceError(f"ngspice -v gave no version (exit {result.returncode})")
    return lines[0].strip()


def ngspice_name():
    found = re.search(r"ngspice-\S+", ngspice_version())
    return found[0] if found else ngspice_version()


def content_hash(path):
    # read every time: a file rewritten within one run at the same size and time stamp must not keep its old hash
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"included file {path} does not exist")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def batch_key(batch):
    digest = hashlib.sha256()
    digest.update(ngspice_version().encode())
    digest.update(SPICEINIT.encode())
    digest.update(batch.deck.encode())
    for name in sorted(batch.files):
        digest.update(name.encode())
        digest.update(hashlib.sha256(batch.files[name].encode()).hexdigest().encode())
    for included in re.findall(r"^\.include\s+(\S+)", batch.deck, re.M | re.I):
        included = included.strip("'\"")
        if included in batch.files:
            continue
        if not Path(included).is_absolute():
            raise SpiceError(f"{batch.name}: include {included} is neither a run-folder file nor an absolute path")
        digest.update(content_hash(included).encode())
    return digest.hexdigest()


def parse_log(batch, text, returncode):
    values = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        begun = re.match(r"ibdel begin (\d+)\s*$", line)
        if begun:
            current = int(begun[1])
            continue
        point = re.match(r"ibdel point (\d+)\s+(.*)$", line)
        if point:
            index, fields = int(point[1]), point[2].split()
            try:
                numbers = [float(value) for value in fields]
                if not all(math.isfinite(number) for number in numbers):
                    raise ValueError
            except ValueError:
                raise SpiceError(f"{batch.name}: point {index} ({_describe(batch, index)}): unparsed values '{point[2]}'") from None
            if index in values:
                raise SpiceError(f"{batch.name}: point {index} printed twice")
            values[index] = numbers
            continue
        if re.search(r"error|fail|no such vector|not found|undefined|out of interval|cannot", line, re.I):
            where = f"point {current} ({_describe(batch, current)})" if current is not None else "before the first point"
            raise SpiceError(f"{batch.name}: {where}: ngspice says '{line.strip()}' (log line {number})")
    if returncode != 0:
        raise SpiceError(f"{batch.name}: ngspice exited with {returncode} after point {current}")
    for index in range(len(batch.points)):
        if index not in values:
            raise SpiceError(f"{batch.name}: point {index} ({_describe(batch, index)}) printed no values")
        if batch.widths and len(values[index]) != batch.widths[index]:
            raise SpiceError(f"{batch.name}: point {index} ({_describe(batch, index)}) printed {len(values[index])} values")
    extra = set(values) - set(range(len(batch.points)))
    if extra:
        raise SpiceError(f"{batch.name}: values for unknown points {sorted(extra)}")
    return [values[index] for index in range(len(batch.points))]


def _describe(batch, index):
    if index is None or not 0 <= index < len(batch.points):
        return "no such point"
    return _words(batch.points[index])


def _words(point):
    return ", ".join(f"{key} {value}" for key, value in point.items() if key in ("kind", "pin", "slew", "load", "role"))


def run_batch(batch, build=ROOT / "build"):
    if len(batch.points) > MOST_POINTS:
        raise SpiceError(f"{batch.name}: {len(batch.points)} points, more than {MOST_POINTS} in one batch")
    key = batch_key(batch)
    cached = Path(build) / "cache" / f"{key}.json"
    if cached.exists():
        try:
            stored = json.loads(cached.read_text())
            if stored["name"] == batch.name and len(stored["values"]) == len(batch.points):
                return stored["values"], True
        except (ValueError, KeyError):
            pass

    folder = Path(build) / "runs" / key
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for name, text in batch.files.items():
        (folder / name).write_text(text)
    (folder / "deck.sp").write_text(batch.deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=environment)
    values = parse_log(batch, (folder / "ngspice.log").read_text(errors="replace"), result.returncode)

    cached.parent.mkdir(parents=True, exist_ok=True)
    temporary = cached.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
    temporary.write_text(json.dumps({"name": batch.name, "values": values}))
    temporary.replace(cached)
    return values, False


def run(batches, build=ROOT / "build", executor=None, log=None, every=PROGRESS_EVERY):
    """Run batches in a pool; log, where given, gets a progress line every few batches and at the last."""
    if executor is None:
        with ThreadPoolExecutor(max_workers=jobs()) as pool:
            return run(batches, build, pool, log, every)
    # identical batches share a run folder, so each runs once
    keys = [batch_key(batch) for batch in batches]
    unique = dict(zip(reversed(keys), reversed(batches)))
    # the costliest first, so that no long batch is left to run alone at the end
    order = sorted(unique, key=lambda key: -cost(unique[key]))
    futures = {executor.submit(run_batch, unique[key], build): key for key in order}
    results, done, started = {}, 0, time.monotonic()
    total = sum(transients(unique[key]) for key in order)
    ran = hits = 0
    for future in as_completed(futures):
        key = futures[future]
        results[key] = future.result()
        done += 1
        ran += transients(unique[key])
        hits += results[key][1]
        if log and (done % every == 0 or done == len(order)):
            log(f"  batches {done} of {len(order)}, transients {ran} of {total}, {hits} batches from the cache, "
                f"{time.monotonic() - started:.0f} s")
    return [results[key][0] for key in keys], sum(hit for _, hit in results.values())


def cost(batch):
    """A batch's work in time steps times devices, to order the batches of a pool."""
    steps = sum(float(stop) / float(step) for step, stop in re.findall(r"^tran (\S+) (\S+)", batch.deck, re.M))
    devices = sum(len(re.findall(r"^[xXmM]", text, re.M)) for text in batch.files.values())
    return steps * max(devices, 1)


def _seconds(value_ns):
    return f"{value_ns * 1e-9:.6e}"


def _edge_levels(header, vdd):
    def level(key):
        return header[key] / 100 * vdd

    return {
        "in_rise": level("input_threshold_pct_rise"),
        "in_fall": level("input_threshold_pct_fall"),
        "rise": (level("output_threshold_pct_rise"), level("slew_lower_threshold_pct_rise"), level("slew_upper_threshold_pct_rise")),
        "fall": (level("output_threshold_pct_fall"), level("slew_upper_threshold_pct_fall"), level("slew_lower_threshold_pct_fall")),
        "ramp_rise": header["slew_derate_from_library"] / ((header["slew_upper_threshold_pct_rise"] - header["slew_lower_threshold_pct_rise"]) / 100),
        "ramp_fall": header["slew_derate_from_library"] / ((header["slew_upper_threshold_pct_fall"] - header["slew_lower_threshold_pct_fall"]) / 100),
    }


def _settling(point, pull):
    # settle and step follow the cell's slowest pull path, so a slow flavour gets its own time scale
    resistance, parasitic = pull
    return resistance * point["load"] + parasitic


def _edge_timing(point, levels, pull, edge):
    """One edge a transient: its ramp, the ramp's start, the stop and the largest step."""
    settling = _settling(point, pull)
    ramp = point["slew"] * levels[f"ramp_{edge}"]
    first = 0.05
    stop = first + ramp + 0.5 + 10 * settling
    step = (0.1 * ramp + 1.5 * settling + 0.01) / 100

    # a fast edge into a slow node needs steps of its own size: with 27 ps steps after a 1.2 ps edge, the
    # g5v0d10v5 nand2_2 at ff_n40C_5v50 stopped with a time step too small
    step = min(step, max(EDGE_STEPS * ramp, stop / (MOST_STEPS - 1)))
    return ramp, first, stop, step


def _timing(point, levels, pull):
    """Two swings back to back, for the charge set-ups: each ramp, the starts of both, the stop and the largest step."""
    settling = _settling(point, pull)
    rise = point["slew"] * levels["ramp_rise"]
    fall = point["slew"] * levels["ramp_fall"]
    settle = 0.5 + 10 * settling
    first = 0.05
    second = first + rise + settle
    stop = second + fall + settle
    step = (0.1 * min(rise, fall) + 1.5 * settling + 0.01) / 100
    step = min(step, max(EDGE_STEPS * min(rise, fall), stop / (MOST_STEPS - 1)))
    return rise, fall, first, second, stop, step


# disable edges: a resistor from the output to the opposite rail, and the delay to a change of a tenth of the supply
DISABLE_PULL_KOHM = 100.0
DISABLE_CHANGE = 0.1
# enable edges: the output is held at the opposite rail through this conductance until just before the edge
PRESET_SIEMENS = 1e-3
FORCE_SIEMENS = 1.0


def _pwl(shape):
    return " ".join(_seconds(value) if position % 2 == 0 else f"{value:.6g}" for position, value in enumerate(shape))


def _check_steps(cell, corner, index, point, stop, step):
    if stop > MOST_STEPS * step:
        raise SpiceError(f"{cell.name}/{corner}: point {index} ({_words(point)}) needs {stop / step:.0f} steps of "
                         f"{step * 1000:.4g} ps to {stop:.4g} ns, more than {MOST_STEPS}")


def _side_alters(cell, point, vdd, stop, every=False):
    """Each input but the switching pin held at its side level; every input where every is set."""
    return [f"alter @v{pin}[pwl] = [ {_pwl([0, vdd * point['sides'][pin], stop, vdd * point['sides'][pin]])} ]"
            for pin in cell.inputs if every or pin != point["pin"]]


def _ramp_alter(pin, edge, first, ramp, stop, vdd):
    # the level before the edge holds from time zero, so the operating point is the state before it
    before, after = (0, vdd) if edge == "rise" else (vdd, 0)
    return f"alter @v{pin}[pwl] = [ {_pwl([0, before, first, before, first + ramp, after, stop, after])} ]"


def _pull_alters(conductance, rail_shape):
    return [f"alter @vpull[pwl] = [ {_pwl(conductance)} ]", f"alter @vrail[pwl] = [ {_pwl(rail_shape)} ]"]


def transients(batch):
    """The transients of a batch's deck: one a tran line."""
    return len(re.findall(r"^tran ", batch.deck, re.M))


def cell_batch(cell, netlist, corner, kit, points, pull):
    """pull is the slowest path's resistance (kohm) and Elmore parasitic (ns), from the device level."""
    header = kit.header()
    facts = kit.corner(corner)
    vdd = facts["voltage"]
    levels = _edge_levels(header, vdd)
    time_scale, load_scale = header["time_scale"], header["capacitance_scale"]
    if abs(time_scale - 1e-9) > 1e-15 or abs(load_scale - 1e-12) > 1e-18:
        raise SpiceError(f"{cell.name}: library units other than ns and pF are not handled")

    sources = "\n".join(f"v{pin} {pin} 0 pwl(0 0 1 0 2 0 3 0 4 0 5 0)" for pin in cell.inputs)
    blocks, widths = [], []
    for index, point in enumerate(points):
        kind = point["kind"]
        if kind == "arc":
            # one edge a transient, each from the operating point with the pin at its level before the edge
            edges = ("fall", "rise") if point["sense"] == "negative_unate" else ("rise", "fall")
            fields = dict(index=index, load=f"{point['load'] * 1e-12:.6e}", pin=point["pin"], output=cell.output)
            for number, (in_edge, out_edge) in enumerate(zip(("rise", "fall"), edges), 1):
                ramp, first, stop, step = _edge_timing(point, levels, pull, in_edge)
                _check_steps(cell, corner, index, point, stop, step)
                alters = _side_alters(cell, point, vdd, stop)
                alters.append(_ramp_alter(point["pin"], in_edge, first, ramp, stop, vdd))
                alters += _pull_alters([0, 0, stop, 0], [0, 0.0, stop, 0.0])
                middle, start, end = levels[out_edge]
                fields.update({f"alters_{number}": "\n".join(alters), f"step_{number}": _seconds(step),
                               f"stop_{number}": _seconds(stop), f"in_edge_{number}": in_edge,
                               f"in_level_{number}": f"{levels['in_' + in_edge]:.6g}", f"out_edge_{number}": out_edge,
                               f"out_mid_{number}": f"{middle:.6g}", f"out_from_{number}": f"{start:.6g}",
                               f"out_to_{number}": f"{end:.6g}"})
            blocks.append(fill("arc_point.sp", **fields))
            widths.append(4)
            continue

        resistance, parasitic = pull
        if kind == "disable":
            resistance, parasitic = DISABLE_PULL_KOHM, parasitic + resistance * point["load"]
        if kind in ("enable", "disable"):
            # one edge a transient, as the arcs; the disable edge is the release of a held output into the resistor
            ramp, first, stop, step = _edge_timing(point, levels, (resistance, parasitic), point["in_edge"])
            second = stop
        elif kind in ("cap", "off"):
            # a pin's charge is taken over both swings back to back, each from the settled level of the one before
            rise, fall, first, second, stop, step = _timing(point, levels, (resistance, parasitic))
        else:
            raise SpiceError(f"{cell.name}: point {index} has unknown kind {kind!r}")
        _check_steps(cell, corner, index, point, stop, step)

        forced = kind == "off"
        alters = _side_alters(cell, point, vdd, stop, every=forced)
        if kind == "cap":
            alters.append(f"alter @v{point['pin']}[pwl] = [ {_pwl([0, 0, first, 0, first + rise, vdd, second, vdd, second + fall, 0, stop, 0])} ]")
        elif not forced:
            alters.append(_ramp_alter(point["pin"], point["in_edge"], first, ramp, stop, vdd))

        # the pull: off for charge points, a pre-set released before an enable edge, a resistor for a disable edge
        rail = 0.0
        conductance = [0, 0, stop, 0]
        if kind == "enable":
            rail = 0.0 if point["edge"] == "rise" else vdd
            conductance = [0, PRESET_SIEMENS, 0.6 * first, PRESET_SIEMENS, 0.8 * first, 0, stop, 0]
        elif kind == "disable":
            rail = vdd if point["edge"] == "rise" else 0.0
            conductance = [0, 1e-3 / DISABLE_PULL_KOHM, stop, 1e-3 / DISABLE_PULL_KOHM]
        rail_shape = [0, rail, stop, rail]
        if forced:
            # the output of a disabled driver follows the rail through 1 ohm, and the charge it takes is its capacitance
            conductance = [0, FORCE_SIEMENS, stop, FORCE_SIEMENS]
            rail_shape = [0, 0, first, 0, first + rise, vdd, second, vdd, second + fall, 0, stop, 0]
        alters += _pull_alters(conductance, rail_shape)

        fields = dict(index=index, alters="\n".join(alters), load=f"{point['load'] * 1e-12:.6e}", step=_seconds(step),
                      stop=_seconds(stop), pin=point["pin"], output=cell.output, first=_seconds(first), second=_seconds(second))
        if kind in ("enable", "disable"):
            middle, start, end = levels[point["edge"]]
            fields.update(out_edge=point["edge"], out_mid=f"{middle:.6g}", out_from=f"{start:.6g}", out_to=f"{end:.6g}",
                          in_edge=point["in_edge"], in_level=f"{levels['in_' + point['in_edge']]:.6g}",
                          sign="+" if point["edge"] == "rise" else "-", change=f"{DISABLE_CHANGE * vdd:.6g}")
        blocks.append(fill(f"{kind}_point.sp", **fields))
        widths.append(2)

    # only the vectors that the measures read: a batch runs about a seventh faster, with the same values
    saves = "save " + " ".join([f"v({pin})" for pin in cell.inputs] + [f"v({cell.output})", "v(pull)", "v(rail)"]
                               + [f"v{pin}#branch" for pin in cell.inputs])
    deck = fill("arc.sp", cell=cell.name, corner=corner, models="\n".join(kit.model_cards(facts["process"])),
                netlist=f"{cell.name}.sp", temperature=f"{facts['temperature']:g}", options=OPTIONS, vdd=f"{vdd:g}",
                sources=sources, ports=" ".join(cell.ports), output=cell.output, saves=saves, points="\n".join(blocks))
    return Batch(f"{cell.name}/{corner}", deck, {f"{cell.name}.sp": netlist}, points, widths)
