import re
from pathlib import Path

from . import spice

PREFIX = "sky130_fd_pr__"
INPUT, OUTPUT = "in", "out"


class ReplayError(Exception):
    pass


# netlist blocks

def blocks(text, where):
    """Each subcircuit of a netlist as (name, its lines from .subckt to .ends), in file order."""
    found, current = [], None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise ReplayError(f"{where}: line {number}: .subckt inside {current[0]}, which has no .ends")
            if len(words) < 2:
                raise ReplayError(f"{where}: line {number}: a .subckt without a name")
            current = (words[1], [line])
        elif current is not None:
            current[1].append(line)
            if keyword == ".ends":
                found.append(current)
                current = None
    if current is not None:
        raise ReplayError(f"{where}: subcircuit {current[0]} has no .ends")
    return found


def device(words):
    """Model and parameters of a transistor line, X with four nodes, a model and name=value pairs, or None."""
    if len(words) < 7 or words[0][0] not in "xX" or not all("=" in word for word in words[6:]):
        return None
    if any("=" in word for word in words[:6]):
        return None
    return words[5], " ".join(words[6:])


# wrappers

def wrap(netlist_text, models):
    """The cells with each transistor calling a wrapper of its size, and the wrappers placed first."""
    wrappers, numbers, cells, current = {}, {}, [], None
    for number, line in enumerate(netlist_text.splitlines(), 1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        where = f"line {number} ({line.strip()!r})"
        if not words or keyword.startswith("*"):
            cells.append(line)
        elif keyword == ".subckt":
            if current is not None:
                raise ReplayError(f"{where}: cell {current} has no .ends")
            if len(words) < 2:
                raise ReplayError(f"{where}: a .subckt without a name")
            current = words[1]
            cells.append(line)
        elif keyword == ".ends":
            if current is None or words[1:] not in ([], [current]):
                raise ReplayError(f"{where}: no open cell of that name")
            cells.append(f".ends {current}")
            current = None
        elif current is not None and device(words):
            model, parameters = device(words)
            if model not in models:
                raise ReplayError(f"cell {current}: device {words[0]} has model {model}, not one of {sorted(models)}")
            if (model, parameters) not in wrappers:
                short = model.removeprefix(PREFIX)
                numbers[short] = numbers.get(short, 0) + 1
                wrappers[model, parameters] = f"ibdel_{short}_{numbers[short]}"
            cells.append(" ".join(words[:5] + [wrappers[model, parameters]]))
        else:
            inside = f"in cell {current}" if current else "outside a cell"
            raise ReplayError(f"{where} {inside} is not a device, a comment, .subckt or .ends")
    if current is not None:
        raise ReplayError(f"cell {current} has no .ends")

    clashes = {name for name, _ in blocks("\n".join(cells), "cells")} & set(wrappers.values())
    if clashes:
        raise ReplayError(f"cells named as wrappers: {sorted(clashes)}")

    lines = []
    for (model, parameters), name in wrappers.items():
        lines += [f".subckt {name} d g s b", f"X0 d g s b {model} {parameters}", f".ends {name}", ""]
    return "\n".join(lines + cells).rstrip() + "\n"


def wrapper_names(wrapped_text):
    """The subcircuits of a wrapped netlist that hold one transistor with its parameters."""
    found = set()
    for name, lines in blocks(wrapped_text, "wrapped netlist"):
        body = [line.split() for line in lines[1:-1] if line.strip() and not line.lstrip().startswith("*")]
        if len(body) == 1 and device(body[0]):
            found.add(name)
    return found


# models

def model_text(kit, corner):
    facts = kit.corner(corner)
    lines = kit.model_cards(facts["process"])
    lines += [f".option {spice.OPTIONS}", f".temp {facts['temperature']:g}"]
    return "\n".join(lines) + "\n"


# the written subcircuits

def complete(subckt_text, wrapped_text):
    """The written subcircuit file with every called wrapper it lacks appended from the wrapped netlist."""
    written = blocks(subckt_text, "written subcircuits")
    for name, lines in written:
        if lines[-1].split()[1:] != [name]:
            raise ReplayError(f"written subcircuit {name} ends with {lines[-1].strip()!r}, not .ends {name}")
    source = dict(blocks(wrapped_text, "wrapped netlist"))
    wrappers = wrapper_names(wrapped_text)

    defined = {name for name, _ in written}
    appended, queue = [], list(written)
    while queue:
        name, lines = queue.pop(0)
        for line in lines[1:-1]:
            words = line.split()
            if not words or words[0][0] not in "xX":
                continue
            call = words[-1]
            if "=" in call:
                if name not in wrappers:
                    raise ReplayError(f"subcircuit {name} calls {call!r}, and only a wrapper may hold a device's "
                                      f"parameters")
                continue
            if call in defined:
                continue
            if call not in source:
                raise ReplayError(f"subcircuit {name} calls {call}, which no file defines")
            defined.add(call)
            appended.append(call)
            queue.append((call, source[call]))

    text = subckt_text.rstrip() + "\n"
    for name in appended:
        text += "\n" + "\n".join(source[name]) + "\n"
    return text, appended


# the replay deck

def control(levels, in_edge, out_edge):
    middle, start, end = levels[out_edge]
    return "\n".join([
        ".control",
        "set noaskquit",
        'echo "ibdel begin 0"',
        "run",
        f"meas tran delay trig v({INPUT}) val={levels['in_' + in_edge]:.6g} {in_edge}=1 "
        f"targ v({OUTPUT}) val={middle:.6g} {out_edge}=1",
        f"meas tran slew trig v({OUTPUT}) val={start:.6g} {out_edge}=1 targ v({OUTPUT}) val={end:.6g} {out_edge}=1",
        'echo "ibdel point 0 $&delay $&slew"',
        "quit",
        ".endc",
    ])


def replay_batch(name, deck_text, deck_subckt_name, subckt_text, models_text, levels, in_edge, out_edge):
    """A batch of write_path_spice's deck with a measure of the delay and slew from in to out."""
    lines = deck_text.rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise ReplayError(f"{name}: the deck does not close with .end")
    if not any(line.lower().startswith(".tran ") for line in lines):
        raise ReplayError(f"{name}: the deck has no .tran")

    included = [found[1].strip().strip("'\"") for found in
                (re.match(r"\s*\.(?:include|inc|lib)\b(.*)$", line, re.I) for line in lines) if found]
    if len(included) != 2 or included.count(deck_subckt_name) != 1:
        raise ReplayError(f"{name}: the deck includes {included}, not {deck_subckt_name} and one model file")
    models = next(file for file in included if file != deck_subckt_name)
    for file in included:
        if not file or Path(file).name != file:
            raise ReplayError(f"{name}: the deck includes {file!r}, which is not a file of the run folder")

    # the deck's .print line stays: a control run leaves it unused and prints nothing of it
    deck = "\n".join(lines[:-1] + [control(levels, in_edge, out_edge), ".end"]) + "\n"
    files = {deck_subckt_name: subckt_text, models: models_text}
    return spice.Batch(name, deck, files, [{"kind": "path", "role": f"{in_edge} input"}], [2])


def edge_batch(name, folder, edge, out_edge, wrapped_text, models_text, levels):
    """The batch of one input edge's written deck in an sta run folder, and the wrappers appended to it."""
    folder = Path(folder)
    deck, subckt = folder / f"replay_{edge}_1.sp", folder / f"replay_{edge}_1.subckt"
    for path in (deck, subckt):
        if not path.is_file():
            raise ReplayError(f"{name}: write_path_spice wrote no {path}")
    try:
        text, appended = complete(subckt.read_text(), wrapped_text)
    except ReplayError as error:
        raise ReplayError(f"{name}: {error}") from None
    return replay_batch(name, deck.read_text(), subckt.name, text, models_text, levels, edge, out_edge), appended
