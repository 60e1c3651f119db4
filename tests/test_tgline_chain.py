import json
import math
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

import pytest
from liberty.parser import parse_liberty

from ibdel.kit import Kit
from ibdel.libreader import bilinear
from ibdel.liberty import THRESHOLD_KEYS
from measures import built, MeasureError, measures

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
NETLISTS = ROOT / "build" / "netlists"
CORNER = "tt_025C_1v80"
LIBRARY = ROOT / "build" / "lib" / f"ibdel_svt__{CORNER}.lib"
FIT = ROOT / "build" / "fit" / f"svt__{CORNER}.json"
REPORT = ROOT / "build" / "reports" / "tgline_chain.txt"
BUFFER = "ibdel_svt__buf_1"
LENGTHS = (1, 2, 3, 4)
EDGES = ("rise", "fall")
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

TIME_STEP = 1e-13
LOAD = 5e-15
HOLD = 1.5e-9
SPICE_RELATIVE = 0.05
SPICE_ABSOLUTE = 2e-12
SETTLED = [f"{node}_{moment}" for node in ("a", "x", "y") for moment in ("before", "high", "after")]


def line_cell(length):
    return f"ibdel_svt__tgline{length}_1"


def netlist(cell, folder=NETLISTS):
    return built(folder / f"{cell}.sp")


def seconds(value):
    return f"{value:.6e}"


# liberty reading

def plain(value):
    return str(getattr(value, "value", value))


def unit_scale(path, text, base):
    prefixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    found = re.fullmatch(rf"([\d.]+)([fpnum]?){base}", text.strip().lower())
    if not found:
        pytest.fail(f"{path}: unit '{text}' is not a unit of {base}")
    return float(found[1]) * prefixes[found[2]]


def cell_start(text, cell):
    return re.search(rf'^\s*cell \("{re.escape(cell)}"\) \{{', text, re.M)


def cell_group(path, text, cell):
    found = cell_start(text, cell)
    if not found:
        pytest.fail(f"{path} has no cell {cell}")
    depth = 1
    for brace in re.finditer(r"[{}]", text[found.end():]):
        depth += 1 if brace[0] == "{" else -1
        if depth == 0:
            return text[found.start():found.end() + brace.end()]
    pytest.fail(f"{path}: cell {cell} is not closed")


def read_library(path, cells, header):
    """The run name, units and the groups of those given cells that it has; the rest is not parsed."""
    text = built(path).read_text()
    run = re.search(r"^\s*run (\w+):", text, re.M)
    if not run:
        pytest.fail(f"{path} names no run (no comment line 'run NAME:')")
    first = re.search(r"^\s*cell \(", text, re.M)
    if not first:
        pytest.fail(f"{path} has no cells. Run make sample, which writes it.")
    cells = [cell for cell in cells if cell_start(text, cell)]
    groups = [cell_group(path, text, cell) for cell in cells]
    library = parse_liberty(text[:first.start()] + "\n".join(groups) + "\n}\n")

    # the tables hold at the kit's thresholds only
    for key in (*THRESHOLD_KEYS, "slew_derate_from_library"):
        if library[key] != header[key]:
            pytest.fail(f"{path}: {key} is {library[key]}, the kit header has {header[key]}")

    load_unit = library["capacitive_load_unit"]
    return dict(path=path, run=run[1], library=library, cells=cells,
                time_scale=unit_scale(path, plain(library["time_unit"]), "s"),
                capacitance_scale=float(load_unit[0]) * unit_scale(path, f"1{plain(load_unit[1])}", "f"))


def require(book, cell):
    if cell not in book["cells"]:
        pytest.fail(f"{book['path']} has no cell {cell}; it is from run {book['run']}. Run make sample, which writes it, "
                    f"and see signoff/pending for the cells that the build leaves out.")


def line_tables(book, cell):
    require(book, cell)
    group = book["library"].get_group("cell", cell)
    timings = [timing for timing in group.get_group("pin", "X").get_groups("timing") if plain(timing["related_pin"]) == "A"]
    if len(timings) != 1:
        pytest.fail(f"{book['path']}: {cell} has {len(timings)} timing groups from A to X")
    timing = timings[0]
    if plain(timing["timing_sense"]) != "positive_unate":
        pytest.fail(f"{book['path']}: {cell} A to X is {plain(timing['timing_sense'])}, not positive_unate")
    tables = {}
    for edge in EDGES:
        table = timing.get_group(f"cell_{edge}")
        tables[edge] = (table.get_array("index_1").ravel(), table.get_array("index_2").ravel(), table.get_array("values"))
    return tables


def pin_capacitance(book, cell, pin):
    group = book["library"].get_group("cell", cell).get_group("pin", pin)
    return {edge: float(group[f"{edge}_capacitance"]) for edge in EDGES}


def receiving_load(book, fit_path=FIT):
    """The second buffer's A pin capacitance in the library's unit, and where it was read."""
    if BUFFER in book["cells"]:
        return pin_capacitance(book, BUFFER, "A"), str(book["path"])

    # the gate may leave the buffer out as a listed miss; the fit of the same run holds the figures the writer uses
    fit = json.loads(built(fit_path).read_text())
    if fit.get("run") != book["run"]:
        pytest.fail(f"{fit_path} is from run {fit.get('run')} and {book['path']} from run {book['run']}. Run make sample.")
    figures = fit["capacitance_pf"]
    if BUFFER not in figures:
        pytest.fail(f"{fit_path} has no capacitance of {BUFFER}. Run make sample, which writes it.")
    scale = 1e-12 / book["capacitance_scale"]
    for cell in book["cells"]:
        written = pin_capacitance(book, cell, "A")
        for edge, value in zip(EDGES, figures[cell]["A"]):
            assert math.isclose(written[edge], value * scale, rel_tol=1e-6), \
                f"{cell} A {edge}: {written[edge]} in {book['path']}, {value * scale} in {fit_path}"
    load = {edge: value * scale for edge, value in zip(EDGES, figures[BUFFER]["A"])}
    return load, f"{fit_path} of the same run, as {BUFFER} is not in the Liberty"


# chain deck

def instance(name, cell, path, nets):
    ports = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.+)$", path.read_text(), re.M | re.I)
    assert ports, f"{path} has no .subckt {cell} line"
    names = ports[1].split()
    strays = [port for port in names if port not in nets and port not in SUPPLIES]
    assert not strays, f"{path}: ports {strays} of {cell} have no net in the chain deck"
    return " ".join([name, *(nets.get(port, port) for port in names), cell])


def chain_deck(kit, folder, length):
    cell = line_cell(length)
    facts = kit.corner(CORNER)
    header = kit.header(CORNER)
    vdd = facts["voltage"]
    buffer_path, line_path = netlist(BUFFER), netlist(cell)

    def level(key):
        return f"{header[key] / 100 * vdd:.6g}"

    # the source ramp has the buffer's middle grid slew between the slew thresholds
    slews = kit.grid("buf", 1, CORNER)[0]
    slew = slews[len(slews) // 2] * header["time_scale"] * header["slew_derate_from_library"]
    ramp = {edge: slew / ((header[f"slew_upper_threshold_pct_{edge}"] - header[f"slew_lower_threshold_pct_{edge}"]) / 100)
            for edge in EDGES}
    rise_start = 0.1e-9
    fall_start = rise_start + ramp["rise"] + HOLD
    stop = fall_start + ramp["fall"] + HOLD

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for path in (buffer_path, line_path):
        shutil.copy(path, folder / path.name)
    deck = Template((CASES / "tgline_chain.sp").read_text()).substitute(
        cell=cell, buffer=BUFFER, corner=CORNER, models="\n".join(kit.model_cards(facts["process"])),
        buffer_netlist=buffer_path.name, netlist=line_path.name, temperature=f"{facts['temperature']:g}", vdd=f"{vdd:g}",
        drive=instance("xdrive", BUFFER, buffer_path, {"A": "in", "X": "a"}),
        line=instance("xline", cell, line_path, {"A": "a", "X": "x"}),
        receive=instance("xreceive", BUFFER, buffer_path, {"A": "x", "X": "y"}),
        load=f"{LOAD:.6e}", step=f"{TIME_STEP:.3e}", stop=seconds(stop),
        rise_start=seconds(rise_start), rise_end=seconds(rise_start + ramp["rise"]),
        fall_start=seconds(fall_start), fall_end=seconds(fall_start + ramp["fall"]),
        **{f"{edge}_{side}": level(f"slew_{side}_threshold_pct_{edge}") for edge in EDGES for side in ("lower", "upper")},
        **{f"{direction}_{edge}": level(f"{direction}_threshold_pct_{edge}") for direction in ("input", "output") for edge in EDGES})
    (folder / "deck.sp").write_text(deck)
    return dict(source_slew=slew, vdd=vdd, derate=header["slew_derate_from_library"])


def simulate_chain(kit, folder, length):
    facts = chain_deck(kit, folder, length)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, log in {folder / 'ngspice.log'}")
    names = [f"{edge}_{kind}" for edge in EDGES for kind in ("slew", "delay")] + SETTLED
    return facts | measures(result.stdout + result.stderr, names)


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def chains(kit, tmp_path_factory):
    runs = {}

    def chain(length):
        if length not in runs:
            runs[length] = simulate_chain(kit, tmp_path_factory.mktemp(f"tgline{length}"), length)
        return runs[length]

    return chain


@pytest.fixture(scope="module")
def book(kit):
    return read_library(LIBRARY, [BUFFER, *(line_cell(length) for length in LENGTHS)], kit.header(CORNER))


@pytest.fixture(scope="module")
def comparisons(book, chains):
    load, source = receiving_load(book)
    rows = {}
    for length in LENGTHS:
        if line_cell(length) not in book["cells"]:
            continue
        values = chains(length)
        tables = line_tables(book, line_cell(length))
        for edge in EDGES:
            # the index is the threshold slew over the derate, in the library's time unit
            slew = values[f"{edge}_slew"] / values["derate"]
            spice = values[f"{edge}_delay"]
            table = bilinear(*tables[edge], slew / book["time_scale"], load[edge]) * book["time_scale"]
            rows[length, edge] = dict(slew=slew, spice=spice, table=table, error=table - spice,
                                      load=load[edge] * book["capacitance_scale"],
                                      bound=max(SPICE_RELATIVE * abs(spice), SPICE_ABSOLUTE))

    ramp = chains(LENGTHS[0])["source_slew"]
    lines = [f"tgline chain at {CORNER}, run {book['run']}, {book['path']}",
             f"{BUFFER} from a {ramp * 1e12:.1f} ps ramp, the line, {BUFFER} with {LOAD * 1e15:g} fF",
             f"table load: {BUFFER} A pin capacitance, rise {load['rise'] * book['capacitance_scale'] * 1e15:.4f} fF, "
             f"fall {load['fall'] * book['capacitance_scale'] * 1e15:.4f} fF, from {source}",
             f"bound: the larger of {SPICE_RELATIVE * 100:g}% and {SPICE_ABSOLUTE * 1e12:g} ps, error = table - ngspice",
             "",
             f"{'N':>2} {'edge':5} {'slew ps':>8} {'ngspice ps':>11} {'table ps':>9} {'error %':>8} {'error ps':>9} {'share':>6}  result"]
    for length in LENGTHS:
        if line_cell(length) not in book["cells"]:
            lines.append(f"{length:>2} {line_cell(length)} is not in the Liberty")
            continue
        for edge in EDGES:
            row = rows[length, edge]
            lines.append(f"{length:>2} {edge:5} {row['slew'] * 1e12:8.2f} {row['spice'] * 1e12:11.2f} {row['table'] * 1e12:9.2f} "
                         f"{row['error'] / row['spice'] * 100:+8.2f} {row['error'] * 1e12:+9.2f} "
                         f"{abs(row['error']) / row['bound']:6.2f}  {'pass' if abs(row['error']) <= row['bound'] else 'MISS'}")
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines) + "\n")
    return rows


# sanity of the deck

@pytest.mark.parametrize("length", LENGTHS)
def test_chain_switches(chains, length):
    values = chains(length)
    vdd = values["vdd"]
    for node in ("a", "x", "y"):
        assert values[f"{node}_before"] < 0.1 * vdd, f"{node} is at {values[f'{node}_before']:.3f} V before the rise"
        assert values[f"{node}_high"] > 0.9 * vdd, f"{node} reaches only {values[f'{node}_high']:.3f} V after the rise"
        assert values[f"{node}_after"] < 0.1 * vdd, f"{node} is at {values[f'{node}_after']:.3f} V after the fall"

    # the first buffer is loaded by one pin only, so it sharpens the ramp
    for edge in EDGES:
        slew = values[f"{edge}_slew"]
        assert 0 < slew < values["source_slew"], f"{edge} slew at A {slew * 1e12:.2f} ps, source {values['source_slew'] * 1e12:.2f} ps"
        assert values[f"{edge}_delay"] > 0


def test_missing_netlist_names_the_file(tmp_path):
    with pytest.raises(pytest.fail.Exception, match=re.escape(f"{tmp_path / line_cell(1)}.sp is missing. Run make sample")):
        netlist(line_cell(1), tmp_path)


def test_missing_library_names_the_file(kit, tmp_path):
    path = tmp_path / LIBRARY.name
    with pytest.raises(pytest.fail.Exception, match=re.escape(f"{path} is missing. Run make sample")):
        read_library(path, [line_cell(1)], kit.header(CORNER))


def test_missing_cell_names_the_file(kit, tmp_path):
    path = tmp_path / LIBRARY.name
    text = built(LIBRARY).read_text()
    first = re.search(r'^\s*cell \("([^"]+)"\)', text, re.M)
    assert first, f"{LIBRARY} has no cells"
    path.write_text(text[:first.start()] + cell_group(LIBRARY, text, first[1]) + "\n}\n")
    book = read_library(path, [first[1], line_cell(4)], kit.header(CORNER))
    assert book["cells"] == [first[1]]
    with pytest.raises(pytest.fail.Exception, match=re.escape(f"{path} has no cell {line_cell(4)}; it is from run ")):
        line_tables(book, line_cell(4))


def test_fit_of_another_run_fails(tmp_path):
    path = tmp_path / FIT.name
    path.write_text(json.dumps({"run": "other", "capacitance_pf": {}}))
    book = dict(path=LIBRARY, run="d7fe70bb6b42", cells=[], capacitance_scale=1e-12)
    with pytest.raises(pytest.fail.Exception, match=re.escape(f"{path} is from run other and {LIBRARY} from run d7fe70bb6b42")):
        receiving_load(book, path)


def test_measures_are_read():
    log = "rise_slew           =  2.811950e-11 targ=  1.612044e-10 trig=  1.330849e-10\n"
    assert measures(log, ["rise_slew"]) == {"rise_slew": 2.81195e-11}
    with pytest.raises(MeasureError, match="fall_slew printed 0 times"):
        measures(log, ["fall_slew"])
    with pytest.raises(MeasureError, match="out of interval"):
        measures(log + "Error: measure  fall_slew  trig(TRIG) : out of interval\n", ["rise_slew"])


# the tgline arc against its table

def test_chain_report(comparisons, capsys):
    text = REPORT.read_text()
    cases = len(re.findall(r"^ ?\d \w+ .*(pass|MISS)$", text, re.M))
    absent = len(re.findall(r"^ ?\d \w+ is not in the Liberty$", text, re.M))
    assert cases + absent * len(EDGES) == len(LENGTHS) * len(EDGES), f"{REPORT} misses cases"
    with capsys.disabled():
        print(f"\n{REPORT}\n{text}", end="")


@pytest.mark.parametrize("length, edge", [(length, edge) for length in LENGTHS for edge in EDGES])
def test_tgline_delay_against_table(book, comparisons, length, edge):
    require(book, line_cell(length))
    row = comparisons[length, edge]
    assert abs(row["error"]) <= row["bound"], (
        f"{line_cell(length)} cell_{edge}: table {row['table'] * 1e12:.2f} ps, ngspice {row['spice'] * 1e12:.2f} ps, "
        f"error {row['error'] / row['spice'] * 100:+.2f}% ({row['error'] * 1e12:+.2f} ps), bound {row['bound'] * 1e12:.2f} ps, "
        f"at slew {row['slew'] * 1e12:.2f} ps and load {row['load'] * 1e15:.4f} fF")
