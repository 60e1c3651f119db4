import json
import os
import re
import shutil
import signal
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

SCRIPT = "map.ys"
LOG = "yosys.log"
CONSOLE = "console.txt"
NETLIST = "mapped.v"
STAT = "stat.json"
TIMEOUT = 300

# ABC prints this after scorr on every combinational network; it says nothing about the library
ROUTINE_WARNINGS = ('ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").',)
WARNING = re.compile(r"^(ABC: )?Warning: ")
ROUTINE_READ_LIB = ("======== ABC command line", "Parsing finished successfully", "Memory =")
READ_LIB_SUMMARY = re.compile(r'^Library "[^"]*" from "[^"]*" has (\d+) cells \((\d+) skipped')

DECLARATIONS = ("input", "output", "inout", "wire", "assign")
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "always", "initial",
            "begin", "end", "function", "task", "generate", "endgenerate", "parameter", "localparam", "supply0",
            "supply1", "tri", "specify"}
TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<name>\\\S+|[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d*'[sS]?[bodhBODH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<mark>[()\[\]{}:;,.#=])
""", re.S | re.X)


class MappingError(Exception):
    def __init__(self, message, report=None):
        super().__init__(message)
        self.report = report


@dataclass
class MappingResult:
    library: str
    liberty: Path
    design: Path
    top: str
    counts: dict
    area: float
    folder: Path
    warnings: list[str] = field(default_factory=list)

    @property
    def total(self):
        return sum(self.counts.values())

    @property
    def netlist(self):
        return self.folder / NETLIST


# liberty cell names

def read_liberty_cells(path):
    """The library name and the cell names of a Liberty file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"{path}: no such Liberty file")
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(errors="replace"), flags=re.S)

    library = re.search(r'\blibrary\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{', text)
    if not library:
        raise MappingError(f"{path}: no library group")
    opened, closed = text.count("{"), text.count("}")
    if opened != closed:
        raise MappingError(f"{path}: {opened} groups open and {closed} close, so the file is truncated or garbled")

    cells = re.findall(r'\bcell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{', text)
    if not cells:
        raise MappingError(f"{path}: library {library[1]} has no cell group")
    twice = sorted({cell for cell in cells if cells.count(cell) > 1})
    if twice:
        raise MappingError(f"{path}: cells listed twice: {', '.join(twice)}")
    return library[1], cells


# netlist reader

def _tokens(text, where):
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            source = text.splitlines()[line - 1].strip()
            raise MappingError(f"{where} line {line}: cannot parse {text[position]!r} in '{source}'")
        if match.lastgroup in ("name", "number", "mark"):
            yield match.group(), line
        line += match.group().count("\n")
        position = match.end()


def _after(tokens, start, where):
    """The index after the ';' that ends the statement at start, skipping bracketed groups."""
    depth = 0
    for index in range(start, len(tokens)):
        value = tokens[index][0]
        if value in ("(", "[", "{"):
            depth += 1
        elif value in (")", "]", "}"):
            depth -= 1
        elif value == ";" and depth == 0:
            return index + 1
    raise MappingError(f"{where} line {tokens[start][1]}: statement '{tokens[start][0]}' has no end")


def _group(tokens, start, where):
    """The index after the parenthesised group that opens at start."""
    if start >= len(tokens) or tokens[start][0] != "(":
        line = tokens[min(start, len(tokens) - 1)][1]
        raise MappingError(f"{where} line {line}: expected '('")
    depth = 0
    for index in range(start, len(tokens)):
        value = tokens[index][0]
        if value == "(":
            depth += 1
        elif value == ")":
            depth -= 1
            if depth == 0:
                return index + 1
    raise MappingError(f"{where} line {tokens[start][1]}: '(' is never closed")


def _plain(name):
    return name[1:] if name.startswith("\\") else name


def read_netlist(text, where="netlist"):
    """Module names and the count of each cell type of a netlist written by write_verilog -noexpr."""
    tokens = list(_tokens(text, where))
    modules, counts = [], {}
    index = 0
    while index < len(tokens):
        value, line = tokens[index]
        if value == "module":
            if index + 1 >= len(tokens):
                raise MappingError(f"{where} line {line}: module has no name")
            modules.append(_plain(tokens[index + 1][0]))
            index = _after(tokens, index, where)
        elif value == "endmodule":
            index += 1
        elif value in DECLARATIONS:
            index = _after(tokens, index, where)
        elif value in KEYWORDS or not re.match(r"\\|[A-Za-z_]", value):
            raise MappingError(f"{where} line {line}: cannot parse a statement that begins '{value}'")
        else:
            index += 1
            if index < len(tokens) and tokens[index][0] == "#":
                index = _group(tokens, index + 1, where)
            if index >= len(tokens) or not re.match(r"\\|[A-Za-z_]", tokens[index][0]):
                raise MappingError(f"{where} line {line}: cell {_plain(value)} has no instance name")
            index = _group(tokens, index + 1, where)
            if index >= len(tokens) or tokens[index][0] != ";":
                raise MappingError(f"{where} line {line}: cell {_plain(value)} does not end with ';'")
            index += 1
            if not modules:
                raise MappingError(f"{where} line {line}: cell {_plain(value)} is outside a module")
            counts[_plain(value)] = counts.get(_plain(value), 0) + 1
    return modules, counts


def check_netlist(text, cells, library, top=None, where="netlist"):
    """The count of each cell type, failing on a cell that is not one of cells or on an empty netlist."""
    modules, counts = read_netlist(text, where)
    if top is not None and modules != [top]:
        raise MappingError(f"{where}: holds modules {', '.join(modules) or 'none'}, expected {top} alone")
    foreign = sorted(name for name in counts if name not in set(cells))
    if foreign:
        listed = ", ".join(f"{name} ({counts[name]})" for name in foreign)
        raise MappingError(f"{where}: cells that are not in library {library}: {listed}")
    if not counts:
        raise MappingError(f"{where}: no cell at all")
    return counts


# yosys run

def _read_stat(path, where):
    if not path.is_file():
        raise MappingError(f"{where}: stat wrote no {path}")
    try:
        design = json.loads(path.read_text())["design"]
        counts = {str(name): int(number) for name, number in design["num_cells_by_type"].items()}
        return counts, float(design["area"]), int(design["num_cells"])
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise MappingError(f"{where}: cannot parse {path}: {error!r}") from None


def _quoted(path):
    text = str(path)
    if '"' in text or "\n" in text:
        raise MappingError(f"cannot quote the path {text!r} in a Yosys script")
    return f'"{text}"'


def _script(liberty, design, top, folder):
    return "\n".join([
        f"read_liberty -lib {_quoted(liberty)}",
        f"read_verilog {_quoted(design)}",
        f"synth -top {top} -flatten",
        f"abc -liberty {_quoted(liberty)}",
        "opt_clean",
        f"tee -q -o {_quoted(folder / STAT)} stat -json -liberty {_quoted(liberty)}",
        f"stat -liberty {_quoted(liberty)}",
        # -noexpr keeps generic cells as cells, where an assign expression would hide them from the cell check
        f"write_verilog -noattr -noexpr {_quoted(folder / NETLIST)}",
    ]) + "\n"


def _environment(scratch):
    # readline in yosys-abc must echo each command whole, because yosys waits for that echo. Without a known
    # TERM it scrolls a line past 80 columns, and a ~/.inputrc can rebind the line end.
    return dict(os.environ, TMPDIR=str(scratch), TERM="dumb", COLUMNS="1000", INPUTRC="/dev/null")


def _run(command, folder, environment, what):
    """One tool run in a session of its own, so that a time-out takes yosys-abc down with Yosys."""
    process = subprocess.Popen(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        stdout, stderr = process.communicate(timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise MappingError(f"{what} took more than {TIMEOUT} s") from None
    return subprocess.CompletedProcess(command, process.returncode, stdout, stderr)


def _abc_library(abc, liberty, folder, environment):
    """ABC's own reading of the Liberty, which the Yosys log leaves out once the library is converted."""
    run = _run([abc, "-c", f"read_lib -w {_quoted(liberty)}"], folder, environment, "yosys-abc read_lib")
    lines = [line.strip() for line in (run.stdout + run.stderr).splitlines() if line.strip()]
    if run.returncode != 0:
        raise MappingError(f"yosys-abc read_lib exited with {run.returncode}: {' / '.join(lines[-3:])}")
    summaries = [line for line in lines if READ_LIB_SUMMARY.match(line)]
    if "Parsing finished successfully" not in " ".join(lines) or len(summaries) != 1:
        raise MappingError(f"yosys-abc read_lib could not read {liberty}: {' / '.join(lines[1:4])}")
    return [f"ABC read_lib: {line}" for line in lines
            if not line.startswith(ROUTINE_READ_LIB) and not READ_LIB_SUMMARY.match(line)]


def map_design(liberty_path, design_path, top, folder):
    liberty, design, folder = Path(liberty_path).absolute(), Path(design_path).absolute(), Path(folder).absolute()
    where = f"mapping {design_path} with {liberty_path}"

    yosys, abc = shutil.which("yosys"), shutil.which("yosys-abc")
    if yosys is None:
        raise MappingError(f"{where}: yosys is not on PATH")
    if abc is None:
        raise MappingError(f"{where}: yosys-abc is not on PATH")
    if not liberty.is_file():
        raise MappingError(f"{where}: no such Liberty file {liberty_path}")
    if not design.is_file():
        raise MappingError(f"{where}: no such design file {design_path}")
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", top):
        raise MappingError(f"{where}: top {top!r} is not a plain Verilog name")
    try:
        library, cells = read_liberty_cells(liberty)
    except MappingError as error:
        raise MappingError(f"{where}: {error}") from None

    # outputs of an earlier run are removed first, so that a failed run cannot leave them to be read
    folder.mkdir(parents=True, exist_ok=True)
    for name in (SCRIPT, LOG, CONSOLE, NETLIST, STAT):
        (folder / name).unlink(missing_ok=True)
    (folder / SCRIPT).write_text(_script(liberty, design, top, folder))

    # yosys keys its converted-library cache in TMPDIR on the path and the mtime in whole seconds, so a
    # library rewritten within a second would map with the old cells; a scratch TMPDIR per run avoids that
    # (under /tmp, to keep the abc.script path short)
    scratch = tempfile.mkdtemp(prefix="ibdel-", dir="/tmp")
    environment = _environment(scratch)
    try:
        run = _run([yosys, "-q", "-l", LOG, "-s", SCRIPT], folder, environment, f"{where}: yosys (log {folder / LOG})")
        console = (run.stdout + run.stderr).splitlines()
        (folder / CONSOLE).write_text("\n".join(console) + "\n")
        log = (folder / LOG).read_text(errors="replace").splitlines() if (folder / LOG).is_file() else []

        # errors
        errors = [f"{folder / LOG}:{number}: {line.strip()}" for number, line in enumerate(log, 1)
                  if line.startswith("ERROR") or line.startswith("ABC: Error")]
        causes = [f"console: {line.strip()}" for line in console
                  if line.strip() and not line.startswith(("Warning", "ERROR"))]
        if run.returncode != 0 or errors:
            found = errors + causes or [f"no ERROR line in {folder / LOG}"]

            # ABC's notes on the library often name the cause of a crash that the log gives only as a status
            try:
                found += _abc_library(abc, liberty, folder, environment)
            except MappingError as error:
                found.append(str(error))
            raise MappingError(f"{where}: yosys exited with {run.returncode}: {'; '.join(found)}")
        if not log:
            raise MappingError(f"{where}: yosys wrote no log {folder / LOG}")

        # cells
        netlist = folder / NETLIST
        if not netlist.is_file():
            raise MappingError(f"{where}: yosys wrote no netlist {netlist}")
        try:
            counts = check_netlist(netlist.read_text(), cells, library, top, str(netlist))
        except MappingError as error:
            raise MappingError(f"{where}: {error}") from None
        stat_counts, area, stat_total = _read_stat(folder / STAT, where)
        if stat_counts != counts or stat_total != sum(counts.values()):
            raise MappingError(f"{where}: stat counts {stat_counts} do not match the netlist counts {counts}")

        # warnings
        warnings = []
        for line in log + console:
            line = line.strip()
            if WARNING.match(line) and line not in ROUTINE_WARNINGS and line not in warnings:
                warnings.append(line)
        try:
            warnings += _abc_library(abc, liberty, folder, environment)
        except MappingError as error:
            raise MappingError(f"{where}: {error}") from None

        return MappingResult(library, Path(liberty_path), Path(design_path), top, dict(sorted(counts.items())),
                             area, folder, warnings)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)


# every library

def report(results, failures, design_path, top, listed=()):
    lines = [f"mapping of {top} in {design_path}, with yosys synth and abc -liberty", ""]
    if results:
        width = max(len(result.library) for result in results)
        lines.append(f"{'library':{width}} {'cells':>6} {'area um2':>10}  cells by type")
        for result in results:
            by_type = ", ".join(f"{name} {number}" for name, number in result.counts.items())
            lines.append(f"{result.library:{width}} {result.total:6d} {result.area:10.2f}  {by_type}")
    warnings = [f"warning {result.library}: {line}" for result in results for line in result.warnings]
    if warnings:
        lines += ["", *warnings]
    if listed:
        lines += ["", *(f"listed {text}" for text in listed)]
    if failures:
        lines += ["", *(f"FAIL {failure}" for failure in failures)]
    return "\n".join(lines) + "\n"


def map_all(liberty_paths, design_path, top, build_folder, rows=None):
    """Map with each Liberty file in turn, in build_folder/mapping/STEM; any failure raises once all have run.

    rows maps a library's stem to the reason signoff/pending gives for a library that cannot map; such a library must
    still fail to map, and a listed library that maps is a failure, so that its row is removed.
    """
    rows = rows or {}
    paths = [Path(path) for path in liberty_paths]
    if not paths:
        raise MappingError(f"mapping {design_path}: no Liberty file given")
    stems = [path.stem for path in paths]
    twice = sorted({stem for stem in stems if stems.count(stem) > 1})
    if twice:
        raise MappingError(f"mapping {design_path}: Liberty files share the run folder names {', '.join(twice)}")

    results, failures, listed = [], [], []
    for path in paths:
        try:
            results.append(map_design(path, design_path, top, Path(build_folder) / "mapping" / path.stem))
        except MappingError as error:
            if path.stem in rows:
                listed.append(f"{path.stem}: {rows[path.stem]} ({error})")
            else:
                failures.append(str(error))
            continue
        if path.stem in rows:
            failures.append(f"{path} maps, yet signoff/pending says it cannot; remove the row")
    text = report(results, failures, design_path, top, listed)
    if failures:
        raise MappingError(f"{len(failures)} of {len(paths)} Liberty files failed to map {design_path}", text)
    return results, text
