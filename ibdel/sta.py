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


def parse_arrivals(top, text):
    """The arrival at the output port of each input edge, from the log of path.tcl."""
    flagged = flagged_lines(text)
    if flagged:
        raise StaError(f"{top}: OpenSTA says " + "; ".join(flagged))

    arrivals, annotated = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line or line in BANNER or BANNER_FIRST.fullmatch(line):
            continue
        if line in ANNOTATED:
            annotated.append(line)
            continue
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

    if sorted(annotated) != sorted(ANNOTATED):
        raise StaError(f"{top}: the parasitic annotation report is missing or repeated: {annotated}")
    missing = [edge for edge in EDGES if edge not in arrivals]
    if missing:
        raise StaError(f"{top}: no arrival of the {' or '.join(missing)} input edge at the output port")
    return arrivals


# settings

def _braced(label, value):
    text = str(value)
    if not text or re.search(r"[{}\\\n]", text):
        raise StaError(f"cannot write {label} {text!r} as a Tcl word")
    return "{" + text + "}"


def settings_text(liberty, verilog, spef, top, input_port, output_port, slew_ns, ties):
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
    ]
    return "\n".join(lines) + "\n"


# run

def time_path(folder, liberty, verilog, spef, top, input_port, output_port, slew_ns, ties):
    """OpenSTA's arrival at the output port for the rising and the falling input edge, in ns."""
    sta = shutil.which("sta")
    if sta is None:
        raise StaError(f"{top}: OpenSTA (sta) is not on PATH")
    settings = settings_text(liberty, verilog, spef, top, input_port, output_port, slew_ns, ties)

    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / SETTINGS).write_text(settings)
    shutil.copyfile(SCRIPT, folder / SCRIPT.name)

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
    return parse_arrivals(top, text)
