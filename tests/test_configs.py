import json
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from ibdel import cli, kitcells, pipeline
from ibdel.cells import CellList

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff"
PRESENT = re.compile(r"^(?P<name>[^:\s]+):liberty:(?P<cell>[^/\s]+)/(?P<corner>[^/\s]+)/present\s")


@pytest.fixture(scope="module")
def makefile():
    return (ROOT / "Makefile").read_text()


def variables(text):
    found = dict(re.findall(r"^([A-Z0-9_]+)\s*:=\s*(.*)$", text.replace("\\\n", " "), re.M))

    def expand(value):
        return re.sub(r"\$\(([A-Z0-9_]+)\)", lambda match: expand(found[match[1]]), value)

    return {name: expand(value) for name, value in found.items()}


def options(words):
    found, current = {}, None
    for word in words:
        if word.startswith("--"):
            current = found.setdefault(word[2:], [])
        else:
            assert current is not None, f"'{word}' follows no option"
            current.append(word)
    return found


@pytest.fixture(scope="module")
def configs(makefile):
    """Each generated configuration with the Makefile words it comes from."""
    known = variables(makefile)
    found = {}
    for name, variable, flags in re.findall(r"^\t\$\(IBDEL\) config (\S+) \$\((\w+)\)(.*)$", makefile, re.M):
        flags = re.sub(r"\$\(([A-Z0-9_]+)\)", lambda match: known[match[1]], flags)
        found[name] = dict(words=known[variable].split() + shlex.split(flags), options=options(known[variable].split()),
                           config=tomllib.loads((SIGNOFF / f"{name}.toml").read_text()))
    assert {"sample_1v8", "sample_g5v0d10v5", "sample_kit", "library_1v8", "library_g5v0d10v5", "library_kit"} <= set(found)
    return found


@pytest.fixture(scope="module")
def sample(makefile):
    return options(variables(makefile)["SAMPLE"].split())


def expected_cells(entry):
    if "kit" in entry["options"]:
        return [kitcells.full_name(kind) for kind in entry["options"]["kit"]]
    return [f"ibdel_{flavour}__{kind}" for flavour in entry["options"]["flavour"] for kind in entry["options"]["cells"]]


def expected_flavours(entry):
    return [pipeline.KIT] if "kit" in entry["options"] else entry["options"]["flavour"]


def cell_prefix(flavour):
    return kitcells.PREFIX if flavour == pipeline.KIT else f"ibdel_{flavour}__"


def left_out(corner):
    cells = set()
    for line in (SIGNOFF / "pending").read_text().splitlines():
        found = PRESENT.match(line)
        if found and found["corner"] == corner:
            cells.add(found["cell"])
    return cells


def fault_entries():
    found = {}
    for path in sorted(SIGNOFF.glob("*.toml")):
        for fault in tomllib.loads(path.read_text()).get("fault", []):
            found.setdefault(fault["name"], fault)
    return list(found.values())


# configurations

def test_configs_follow_makefile(configs):
    for name, entry in configs.items():
        config = entry["config"]
        assert config["library"]["cells"] == expected_cells(entry), name
        assert [corner["name"] for corner in config["corner"]] == entry["options"]["corner"], name
        for corner in config["corner"]:
            assert corner["lib"] == [f"build/lib/ibdel_{flavour}__{corner['name']}.lib" for flavour in expected_flavours(entry)]
        # signoff simulates the kit's own netlist of a kit cell, and the written one of an own cell
        assert ("netlist" in config["library"]) == ("kit" not in entry["options"]), name


def test_sample_configs_cover_the_sample(configs, sample):
    own = {name: entry for name, entry in configs.items() if name.startswith("sample_") and "kit" not in entry["options"]}
    sampled = [(flavour, corner) for entry in own.values() for flavour in entry["options"]["flavour"] for corner in entry["options"]["corner"]]
    built = pipeline.pairs(CellList(), sample["flavour"], sample["corner"])
    assert sorted(sampled) == sorted(built)
    assert all(entry["options"]["cells"] == sample["cells"] for entry in own.values())

    # the kit cells at every sampled corner of the flavour whose slope shapes they take
    kit = configs["sample_kit"]["options"]
    assert kit["kit"] == sample["kit"]
    assert kit["corner"] == [corner for flavour, corner in built if flavour == pipeline.KIT_SHAPES]


def test_sample_liberty_holds_the_listed_cells(configs):
    for name, entry in configs.items():
        if not name.startswith("sample_"):
            continue
        for corner in entry["config"]["corner"]:
            for library in corner["lib"]:
                path = ROOT / library
                if not path.is_file():
                    pytest.fail(f"{path} is missing. Run make sample, which writes it.")
                flavour = re.search(r"ibdel_(\w+?)__", path.name)[1]
                written = re.findall(r'cell \("([^"]+)"\)', path.read_text())
                assert len(written) == len(set(written)), f"{path} holds a cell twice: {written}"
                listed = {cell for cell in entry["config"]["library"]["cells"] if cell.startswith(cell_prefix(flavour))}
                assert set(written) == listed - left_out(corner["name"])


def test_configs_regenerate(configs, tmp_path, monkeypatch):
    # run the config verb in process with the project root moved, so the committed files stay as they are; the exchange
    # fault's cell comes from signoff/pending
    (tmp_path / "signoff").mkdir()
    shutil.copy(SIGNOFF / "pending", tmp_path / "signoff" / "pending")
    monkeypatch.setattr(cli, "ROOT", tmp_path)

    for name, entry in configs.items():
        assert cli.main(["config", name, *entry["words"]]) == 0
        assert (tmp_path / "signoff" / f"{name}.toml").read_bytes() == (SIGNOFF / f"{name}.toml").read_bytes()


def test_corner_with_no_flavour_is_refused(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    assert cli.main(["config", "wrong", "--flavour", "svt", "--corner", "tt_025C_3v30", "--cells", "inv_1", "--remake", "make sample"]) == 2
    assert not (tmp_path / "signoff" / "wrong.toml").exists()


@pytest.mark.parametrize("words", [
    ["--kit", "inv_2", "--corner", "tt_025C_3v30"],
    ["--kit", "inv_2", "--flavour", "hvt", "--corner", "tt_025C_1v80"],
    ["--corner", "tt_025C_1v80", "--cells", "inv_1"],
])
def test_wrong_kit_config_is_refused(tmp_path, monkeypatch, words):
    (tmp_path / "signoff").mkdir()
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    assert cli.main(["config", "wrong", *words, "--remake", "make sample"]) == 2
    assert not (tmp_path / "signoff" / "wrong.toml").exists()


def test_kit_cells_need_the_hvt_flavour(tmp_path, capsys):
    assert cli.main(["cells", "--flavour", "svt", "--corner", "tt_025C_1v80", "--cells", "inv_1", "--kit", "inv_2",
                     "--build", str(tmp_path)]) == 2
    assert "--flavour must name hvt" in capsys.readouterr().err


# pending rows

@pytest.mark.parametrize("row, code", [
    ("sample_1v8:arcs:ibdel_svt__inv_1/tt_025C_1v80/A  left out for now", 1),
    ("ibdel:part:kit-sanity-pass not built yet", 0),
])
def test_pending_rows(tmp_path, row, code):
    path = tmp_path / "pending"
    path.write_text(row + "\n")
    result = subprocess.run([sys.executable, "-m", "ibdel", "pending", "--path", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == code, result.stdout + result.stderr


# deliberate faults

def test_fault_patches_are_marked():
    entries = fault_entries()
    assert entries, "no configuration in signoff/ lists a [[fault]]"
    for fault in entries:
        path = ROOT / fault["patch"]
        assert path.is_file(), f"fault {fault['name']}: {path} does not exist"
        first = path.read_text().splitlines()[0]
        assert "deliberate test bug" in first.lower(), f"{path}: first line is '{first}'"


@pytest.mark.parametrize("name", ["zero_intercept", "lvt_hvt_exchange", "nand4_series_length"])
def test_fault_patch_applies(tmp_path, name):
    fault, = [entry for entry in fault_entries() if entry["name"] == name]
    shutil.copytree(ROOT / "ibdel", tmp_path / "ibdel", ignore=shutil.ignore_patterns("__pycache__"))

    result = subprocess.run(["patch", "-p1", "--dry-run", "--input", str(ROOT / fault["patch"])], cwd=tmp_path,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output

    # a hunk moved by an offset still lands on the same lines, one applied with fuzz may not
    assert not re.search(r"fuzz|FAILED|reject", output), output


def test_committed_liberty_samples_stay_small():
    samples = sorted((ROOT / "samples").glob("*.lib"))
    assert samples, "samples/ holds no Liberty file"
    for path in samples:
        assert path.stat().st_size < 200_000, f"{path.name} is {path.stat().st_size} bytes"


def test_exchange_fault_moves_both_nor3_edges():
    # the lvt and hvt sets differ by more than 5 percent on both edges, far past the read-back's rounding limit
    fits = {}
    for flavour in ("lvt", "hvt"):
        path = ROOT / "build" / "fit" / f"{flavour}__tt_025C_1v80.json"
        if not path.is_file():
            pytest.fail(f"{path} is missing. Run make sample, which writes it.")
        fits[flavour] = json.loads(path.read_text())["arcs"][f"ibdel_{flavour}__nor3_1/A"]
    for edge in ("rise", "fall"):
        delays = {flavour: fits[flavour][edge]["delay"]["base"][0] + fits[flavour][edge]["delay"]["base"][1] * 0.0005
                  for flavour in fits}
        assert abs(delays["lvt"] / delays["hvt"] - 1) > 0.05, edge


def test_exchange_cell_is_the_first_written_nor3():
    from ibdel.checks import Row
    from ibdel.configs import exchange_cell

    def rows(*cells):
        return [Row(f"*_1v8:liberty:{cell}/ss_100C_1v60/present", "left out: 5.1%", number) for number, cell in enumerate(cells)]

    kinds = ["inv_1", "nor3_4", "nor3_1", "nor3_2"]
    assert exchange_cell(kinds, "ss_100C_1v60", rows()) == ("hvt", "ibdel_hvt__nor3_1")
    assert exchange_cell(kinds, "ss_100C_1v60", rows("ibdel_hvt__nor3_1")) == ("hvt", "ibdel_hvt__nor3_2")
    every_hvt = rows("ibdel_hvt__nor3_1", "ibdel_hvt__nor3_2", "ibdel_hvt__nor3_4")
    assert exchange_cell(kinds, "ss_100C_1v60", every_hvt) == ("lvt", "ibdel_lvt__nor3_1")
    # a row of another corner leaves the cell in
    assert exchange_cell(kinds, "tt_025C_1v80", every_hvt) == ("hvt", "ibdel_hvt__nor3_1")
    every = every_hvt + rows("ibdel_lvt__nor3_1", "ibdel_lvt__nor3_2", "ibdel_lvt__nor3_4")
    assert exchange_cell(kinds, "ss_100C_1v60", every) == ("hvt", "ibdel_hvt__nor3_1")
