import math
import re
import shutil
import subprocess
from pathlib import Path

TOP = "ibdel_playback"
TESTBENCH = "testbench.v"
PROGRAM = "path.vvp"
COMPILE_LOG = "iverilog.log"
LOG = "vvp.log"
PLAY_SECONDS = 60

EDGES = ("rise", "fall")
SENSE = {"1": "rise", "0": "fall"}
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
PLAYBACK = re.compile(r"ibdel playback (rise|fall)_in (\S+) (\S+)")
TIMEOUT = re.compile(r"ibdel playback (rise|fall)_in timeout")

# the note vvp prints when the testbench calls $finish, in the 1 fs precision of the testbench
FINISH = re.compile(re.escape(TESTBENCH) + r":\d+: \$finish called at \d+ \(1fs\)")

BENCH = """\
`timescale 1ns/1fs
module {top};
  localparam real SETTLE = {settle};
  reg in;
  wire out;
  realtime edge_at;

  {module} path (.in(in), .out(out));

  initial begin
    in = 1'b0;
    #(SETTLE);
{edges}
    $finish;
  end
endmodule
"""

# an output that never moves runs into the second branch and prints a line that parse_playback refuses
EDGE = """
    edge_at = $realtime;
    in = 1'b{level};
    fork : {edge}_in
      begin
        @(out) $display("ibdel playback {edge}_in %b %.6f", out, $realtime - edge_at);
        disable {edge}_in;
      end
      begin
        #(SETTLE) $display("ibdel playback {edge}_in timeout");
        disable {edge}_in;
      end
    join
    #(SETTLE);
"""


class PlaybackError(Exception):
    pass


# testbench

def settle_for(delays_ns):
    """Ten times the largest specify value plus 1 ns, far more than any edge needs to pass the path."""
    values = [float(value) for value in delays_ns]
    if not values or not all(math.isfinite(value) and value >= 0 for value in values):
        raise PlaybackError(f"cannot choose a settle time from the delays {list(delays_ns)!r}")
    return 10 * max(values) + 1


def testbench(module, settle_ns):
    if not isinstance(module, str) or not IDENTIFIER.fullmatch(module) or module == TOP:
        raise PlaybackError(f"{module!r} is not a module name the testbench can instantiate")
    settle = float(settle_ns)
    if not math.isfinite(settle) or settle <= 0:
        raise PlaybackError(f"{module}: settle time {settle_ns!r} ns is not a positive number")

    edges = "".join(EDGE.format(edge=edge, level=level) for edge, level in (("rise", 1), ("fall", 0)))
    return BENCH.format(top=TOP, settle=repr(settle), module=module, edges=edges)


# log

def _arrival(name, number, line, field):
    try:
        value = float(field)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value < 0:
        raise PlaybackError(f"{name}: line {number}: cannot read the arrival {field!r} in {line!r}")
    return value


def parse_playback(name, text):
    """The output edge and the arrival in ns after each input edge, from vvp's log of the testbench."""
    arrivals, finished = {}, False
    for number, line in enumerate(text.splitlines(), 1):
        if FINISH.fullmatch(line):
            if finished:
                raise PlaybackError(f"{name}: line {number}: a second $finish note {line!r}")
            finished = True
            continue
        if finished:
            raise PlaybackError(f"{name}: line {number}: {line!r} after the $finish note")
        timeout = TIMEOUT.fullmatch(line)
        if timeout:
            raise PlaybackError(f"{name}: line {number}: out never changed after the {timeout[1]} input edge")
        if not line.startswith("ibdel playback "):
            raise PlaybackError(f"{name}: line {number}: unexpected line {line!r}")
        found = PLAYBACK.fullmatch(line)
        if not found or found[2] not in SENSE:
            raise PlaybackError(f"{name}: line {number}: garbled playback line {line!r}")
        edge = found[1]
        if edge in arrivals:
            raise PlaybackError(f"{name}: line {number}: a second arrival of the {edge} input edge {line!r}")
        arrivals[edge] = {"edge": SENSE[found[2]], "arrival": _arrival(name, number, line, found[3])}

    missing = [edge for edge in EDGES if edge not in arrivals]
    if missing:
        raise PlaybackError(f"{name}: no arrival of the {' or '.join(missing)} input edge in the playback")
    if not finished:
        raise PlaybackError(f"{name}: the playback never reached its $finish")
    if arrivals["rise"]["edge"] == arrivals["fall"]["edge"]:
        raise PlaybackError(f"{name}: out {arrivals['rise']['edge']}s after both input edges")
    return arrivals


# run

def _run(name, command, folder, log):
    with open(folder / log, "w") as stream:
        try:
            run = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=stream,
                                 stderr=subprocess.STDOUT, timeout=PLAY_SECONDS)
        except subprocess.TimeoutExpired:
            raise PlaybackError(f"{name}: {Path(command[0]).name} took more than {PLAY_SECONDS} s, "
                                f"see {folder / log}") from None
    return run.returncode, (folder / log).read_text(errors="replace")


def play(folder, specify_file, module, settle_ns):
    """The output edge and its arrival in ns for the rising and the falling input edge of the specify module."""
    bench = testbench(module, settle_ns)
    specify = Path(specify_file).absolute()
    if not specify.is_file():
        raise PlaybackError(f"{module}: no specify file {specify}")
    compiler, simulator = shutil.which("iverilog"), shutil.which("vvp")
    if compiler is None or simulator is None:
        raise PlaybackError(f"{module}: Icarus Verilog (iverilog and vvp) is not on PATH")

    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / TESTBENCH).write_text(bench)

    # a clean compile prints nothing, so any line at all is a warning or an error
    code, text = _run(module, [compiler, "-gspecify", "-o", PROGRAM, TESTBENCH, str(specify)], folder, COMPILE_LOG)
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if code != 0 or lines:
        detail = "; ".join(lines) or "no output"
        raise PlaybackError(f"{module}: iverilog exited with {code} on {specify}: {detail} "
                            f"(see {folder / COMPILE_LOG})")

    code, text = _run(module, [simulator, "-n", PROGRAM], folder, LOG)
    if code != 0:
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        detail = f"last line {lines[-1]!r}" if lines else "no output"
        raise PlaybackError(f"{module}: vvp exited with {code}: {detail} (see {folder / LOG})")
    return parse_playback(module, text)
