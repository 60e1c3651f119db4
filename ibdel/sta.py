import math
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "path.tcl"
SETTINGS = "settings.tcl"
LOG = "sta.log"
STA_SECONDS = 120

EDGES = ("rise", "fall")
ARRIVAL = re.compile(r"ibdel arrival (rise|fall)_in (\S+) (\S+) (\S+)")
SECTION_BEGIN = re.compile(r"ibdel begin (\w+(?: \S+)*)")
FLAGGED = re.compile(r"Warning|Error")

# the splash that sta prints even with -no_init
BANNER_FIRST = re.compile(r"OpenSTA [\w.-]+ [\w.-]+ Copyright \(c\) \d{4}, Parallax Software, Inc\.")
BANNER = {
    "License GPLv3: GNU GPL version 3 <http://gnu.org/licenses/gpl.html>",
    "This is free software, and you are free to change and redistribute it",
    "under certain conditions; type `show_copying' for details.",
    "This program comes with ABSOLUTELY NO WARRANTY; for details type `show_warranty'.",
}


# report_parasitic_annotation of a path whose every driver has its net in the spef
ANNOTATED = ("Found 0 unannotated drivers.", "Found 0 partially unannotated drivers.")


class StaError(Exception):
    pass


# log

def flagged_lines(text):
    return [f"line {number}: {line.strip()}" for number, line in enumerate(text.splitlines(), 1)
            if FLAGGED.search(line)]


def _number(top, number, line, field):
    try:
        value = float(field)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise StaError(f"{top}: line {number}: cannot read the number {field!r} in {line!r}")
    return value


def parse_log(top, text):
    """The arrival at the output port of each input edge, and the lines of each marked report, from path.tcl's log."""
    flagged = flagged_lines(text)
    if flagged:
        raise StaError(f"{top}: OpenSTA says " + "; ".join(flagged))

    arrivals, annotated, sections, section = {}, [], {}, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        begun = SECTION_BEGIN.fullmatch(line)
        if section is not None:
            if begun:
                raise StaError(f"{top}: line {number}: {line!r} inside the section {' '.join(section)}")
            if line == f"ibdel end {section[0]}":
                section = None
            else:
                sections[section].append((number, line))
            continue
        if begun:
            section = tuple(begun[1].split())
            if section in sections:
                raise StaError(f"{top}: line {number}: the section {begun[1]} is printed twice")
            sections[section] = []
            continue
        if not line or line in BANNER or BANNER_FIRST.fullmatch(line):
            continue
        if line in ANNOTATED:
            annotated.append(line)
            continue
        _arrival(top, number, line, arrivals)

    if section is not None:
        raise StaError(f"{top}: the section {' '.join(section)} never ends")
    if sorted(annotated) != sorted(ANNOTATED):
        raise StaError(f"{top}: the parasitic annotation report is missing or repeated: {annotated}")
    _complete(top, arrivals)
    return arrivals, sections


def _arrival(top, number, line, arrivals):
    if not line.startswith("ibdel arrival "):
        raise StaError(f"{top}: line {number}: unexpected line {line!r}")
    found = ARRIVAL.fullmatch(line)
    if not found or found[2] not in EDGES:
        raise StaError(f"{top}: line {number}: garbled arrival line {line!r}")
    edge = found[1]
    if edge in arrivals:
        raise StaError(f"{top}: line {number}: a second arrival of the {edge} input edge, "
                       f"so the path is not unate: {line!r}")
    arrivals[edge] = {"edge": found[2],
                      "arrival": _number(top, number, line, found[3]),
                      "slew": _number(top, number, line, found[4])}


def _complete(top, arrivals, what="arrival"):
    missing = [edge for edge in EDGES if edge not in arrivals]
    if missing:
        raise StaError(f"{top}: no {what} of the {' or '.join(missing)} input edge at the output port")


def section_arrivals(top, lines, what):
    """The arrivals printed in a marked section, as the lines of parse_log."""
    arrivals = {}
    for number, line in lines:
        _arrival(top, number, line, arrivals)
    _complete(top, arrivals, what)
    return arrivals


# settings

def _braced(label, value):
    text = str(value)
    if not text or re.search(r"[{}\\\n]", text):
        raise StaError(f"cannot write {label} {text!r} as a Tcl word")
    return "{" + text + "}"


def settings_text(liberty, verilog, spef, top, input_port, output_port, slew_ns, ties, stages=(), replay=None, sdf=None):
    slew = float(slew_ns)
    if not math.isfinite(slew) or slew <= 0:
        raise StaError(f"{top}: input transition {slew_ns!r} ns is not a positive number")
    entries = []
    for pin, value in ties.items():
        if value not in (0, 1):
            raise StaError(f"{top}: tie {pin} to {value!r}, not 0 or 1")
        entries.append("{" + f"{_braced('pin', pin)} {int(value)}" + "}")

    lines = [
        f"set liberty {_braced('liberty', Path(liberty).absolute())}",
        f"set verilog {_braced('verilog', Path(verilog).absolute())}",
        f"set spef {_braced('spef', Path(spef).absolute())}",
        f"set top {_braced('top', top)}",
        f"set input_port {_braced('input port', input_port)}",
        f"set output_port {_braced('output port', output_port)}",
        f"set input_slew {slew!r}",
        f"set ties {{{' '.join(entries)}}}",
        "set stages {" + " ".join("{" + " ".join(_braced("stage", part) for part in stage) + "}" for stage in stages) + "}",
        f"set wrapped {_braced('wrapped netlist', replay[0]) if replay else '{}'}",
        f"set models {_braced('model file', replay[1]) if replay else '{}'}",
        f"set sdf {_braced('sdf', Path(sdf).absolute()) if sdf else '{}'}",
    ]
    return "\n".join(lines) + "\n"


# run

def run_path(folder, liberty, verilog, spef, top, input_port, output_port, slew_ns, ties, stages=(), files=None,
             replay=None, sdf=None):
    """The arrivals and the marked reports of path.tcl; files are written into the run folder first, and replay names
    the wrapped netlist and the model file among them, for write_path_spice."""
    sta = shutil.which("sta")
    if sta is None:
        raise StaError(f"{top}: OpenSTA (sta) is not on PATH")
    settings = settings_text(liberty, verilog, spef, top, input_port, output_port, slew_ns, ties, stages, replay, sdf)

    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / SETTINGS).write_text(settings)
    shutil.copyfile(SCRIPT, folder / SCRIPT.name)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)

    log = folder / LOG
    with open(log, "w") as stream:
        try:
            run = subprocess.run([sta, "-no_init", "-exit", SCRIPT.name], cwd=folder, stdin=subprocess.DEVNULL,
                                 stdout=stream, stderr=subprocess.STDOUT, timeout=STA_SECONDS)
        except subprocess.TimeoutExpired:
            raise StaError(f"{top}: sta took more than {STA_SECONDS} s, see {log}") from None
    text = log.read_text(errors="replace")

    if run.returncode != 0:
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        detail = "; ".join(flagged_lines(text)) or (f"last line {lines[-1]!r}" if lines else "no output")
        raise StaError(f"{top}: sta exited with {run.returncode}: {detail} (see {log})")
    return parse_log(top, text)
