import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from ibdel import cli

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff"
SAMPLE = SIGNOFF / "sample_1v8.toml"
PRESENT = re.compile(r"^(?P<name>[^:\s]+):liberty:(?P<cell>[^/\s]+)/(?P<corner>[^/\s]+)/present\s")


@pytest.fixture(scope="module")
def makefile():
    return (ROOT / "Makefile").read_text()


@pytest.fixture(scope="module")
def sample_words(makefile):
    found = re.search(r"^SAMPLE_1V8\s*:=\s*(.+)$", makefile, re.M)
    assert found, "the Makefile has no SAMPLE_1V8 list"
    return found[1].split()


@pytest.fixture(scope="module")
def sample(sample_words):
    options, current = {}, None
    for word in sample_words:
        if word.startswith("--"):
            current = options.setdefault(word[2:], [])
        else:
            assert current is not None, f"'{word}' in SAMPLE_1V8 follows no option"
            current.append(word)
    assert len(options.get("flavour", [])) == 1 and len(options.get("corner", [])) == 1 and options.get("cells"), \
        f"SAMPLE_1V8 needs one --flavour, one --corner and --cells, it has {options}"
    flavour, corner = options["flavour"][0], options["corner"][0]
    cells = [f"ibdel_{flavour}__{kind}" for kind in options["cells"]]
    return dict(flavour=flavour, corner=corner, cells=cells, lib=f"build/lib/ibdel_{flavour}__{corner}.lib")


@pytest.fixture(scope="module")
def config():
    return tomllib.loads(SAMPLE.read_text())


def left_out(corner):
    cells = set()
    for line in (SIGNOFF / "pending").read_text().splitlines():
        found = PRESENT.match(line)
        if found and found["corner"] == corner:
            cells.add(found["cell"])
    return cells


def fault_entries():
    return tomllib.loads((SIGNOFF / "common.toml").read_text()).get("fault", [])


# sample configuration

def test_sample_config_follows_makefile(sample, config):
    assert config["library"]["cells"] == sample["cells"]
    assert [corner["name"] for corner in config["corner"]] == [sample["corner"]]
    assert config["corner"][0]["lib"] == [sample["lib"]]


def test_sample_liberty_holds_the_listed_cells(sample):
    path = ROOT / sample["lib"]
    if not path.is_file():
        pytest.fail(f"{path} is missing. Run make sample, which writes it.")
    written = re.findall(r'cell \("([^"]+)"\)', path.read_text())

    assert len(written) == len(set(written)), f"{path} holds a cell twice: {written}"
    assert set(written) == set(sample["cells"]) - left_out(sample["corner"])


def test_sample_config_regenerates(makefile, sample_words, tmp_path, monkeypatch):
    # run the config verb in process with the project root moved, so the committed file stays as it is
    found = re.search(r"\$\(IBDEL\) config (\S+) \$\(SAMPLE_1V8\)", makefile)
    assert found, "the Makefile has no configs rule for SAMPLE_1V8"
    (tmp_path / "signoff").mkdir()
    monkeypatch.setattr(cli, "ROOT", tmp_path)

    assert cli.main(["config", found[1], *sample_words]) == 0
    assert (tmp_path / "signoff" / f"{found[1]}.toml").read_bytes() == (SIGNOFF / f"{found[1]}.toml").read_bytes()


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
    assert entries, "signoff/common.toml lists no [[fault]]"
    for fault in entries:
        path = ROOT / fault["patch"]
        assert path.is_file(), f"fault {fault['name']}: {path} does not exist"
        first = path.read_text().splitlines()[0]
        assert "deliberate test bug" in first.lower(), f"{path}: first line is '{first}'"


def test_zero_intercept_patch_applies(tmp_path):
    fault, = [entry for entry in fault_entries() if entry["name"] == "zero_intercept"]
    shutil.copytree(ROOT / "ibdel", tmp_path / "ibdel", ignore=shutil.ignore_patterns("__pycache__"))

    result = subprocess.run(["patch", "-p1", "--dry-run", "--input", str(ROOT / fault["patch"])], cwd=tmp_path,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output

    # a hunk moved by an offset still lands on the same lines, one applied with fuzz may not
    assert not re.search(r"fuzz|FAILED|reject", output), output
