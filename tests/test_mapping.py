import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile

import pytest

from ibdel import liberty, mapping
from ibdel.cells import ROOT
from ibdel.kit import Kit

DESIGN = ROOT / "tests" / "cases" / "adder4.v"
TOP = "adder4"
SLEWS = [0.01, 0.1, 1.5]
LOADS = [0.0005, 0.01, 0.2]
BASIC = ("inv_1", "nand2_1", "nor2_1", "buf_1", "xor2_1")


# test libraries

def table(scale):
    return liberty.Table(lambda slews, loads: scale * (0.02 + 0.1 * slews + 5 * loads), SLEWS, LOADS)


def arc(pin, sense, scale=1.0, timing_type="combinational"):
    return liberty.Arc(pin, sense, cell_rise=table(scale), cell_fall=table(0.8 * scale),
                       rise_transition=table(1.2 * scale), fall_transition=table(0.9 * scale),
                       timing_type=timing_type)


def gate(kind, inputs, output, function, sense, area):
    return liberty.Cell(f"ibdel_svt__{kind}", area, [liberty.InputPin(pin, 0.0021, 0.0019) for pin in inputs],
                        liberty.OutputPin(output, function, max_capacitance=LOADS[-1]),
                        [arc(pin, sense) for pin in inputs], max_transition=SLEWS[-1])


def cells():
    return {
        "inv_1": gate("inv_1", "A", "Y", "!A", "negative_unate", 3.75),
        "buf_1": gate("buf_1", "A", "X", "A", "positive_unate", 3.75),
        "tgline2_1": gate("tgline2_1", "A", "X", "A", "positive_unate", 7.5),
        "nand2_1": gate("nand2_1", "AB", "Y", "!(A&B)", "negative_unate", 3.75),
        "nor2_1": gate("nor2_1", "AB", "Y", "!(A|B)", "negative_unate", 3.75),
        "nand4_1": gate("nand4_1", "ABCD", "Y", "!(A&B&C&D)", "negative_unate", 6.26),
        "xor2_1": gate("xor2_1", "AB", "X", "A^B", "non_unate", 8.76),
        "tgate_1": liberty.Cell("ibdel_svt__tgate_1", 7.5, [liberty.InputPin("A", 0.0019, 0.0018),
                                                            liberty.InputPin("EN", 0.0031, 0.0029)],
                                liberty.OutputPin("Z", "A", three_state="!EN", capacitance=0.0021),
                                [arc("A", "positive_unate"),
                                 arc("EN", "positive_unate", timing_type="three_state_enable"),
                                 arc("EN", "negative_unate", timing_type="three_state_disable")]),
    }


@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    kit = Kit()
    facts = kit.corner("tt_025C_1v80")
    corner = dict(name="tt_025C_1v80", process=facts["nom_process"], voltage=facts["voltage"],
                  temperature=facts["temperature"])
    folder = tmp_path_factory.mktemp("mapping_libraries")
    every = cells()
    paths = {}
    for name, kinds in (("basic", BASIC), ("three_state", BASIC + ("tgline2_1", "tgate_1")),
                        ("inv_nand4", ("inv_1", "nand4_1"))):
        paths[name] = folder / f"ibdel_{name}.lib"
        liberty.write_library(paths[name], liberty.Library(f"ibdel_{name}", kit.header(), corner),
                              [every[kind] for kind in kinds])
    return paths


@pytest.fixture(scope="module")
def basic(libraries, tmp_path_factory):
    return mapping.map_design(libraries["basic"], DESIGN, TOP, tmp_path_factory.mktemp("map") / "basic")


# mapping

def test_adder_maps_to_library_cells_only(libraries, basic):
    _, names = mapping.read_liberty_cells(libraries["basic"])
    assert basic.library == "ibdel_basic"
    assert basic.total > 0
    assert set(basic.counts) <= set(names)
    assert "ibdel_svt__xor2_1" in basic.counts
    assert mapping.check_netlist(basic.netlist.read_text(), names, basic.library, TOP) == basic.counts
    assert basic.area > 0


def test_three_state_cell_is_left_out_and_reported(libraries, tmp_path):
    result = mapping.map_design(libraries["three_state"], DESIGN, TOP, tmp_path / "run")
    assert "ibdel_svt__tgate_1" not in result.counts
    assert result.total > 0
    assert [line for line in result.warnings if "three-state" in line and "ibdel_svt__tgate_1" in line]

    # nothing is said about the buffer-like cells
    assert [line for line in result.warnings if "tgate" not in line] == []


def test_inverter_and_nand4_alone_fail(libraries, tmp_path):
    with pytest.raises(mapping.MappingError, match=r"ibdel_inv_nand4\.lib.*2 cell classes"):
        mapping.map_design(libraries["inv_nand4"], DESIGN, TOP, tmp_path / "run")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="no such Liberty file .*absent.lib"):
        mapping.map_design(tmp_path / "absent.lib", DESIGN, TOP, tmp_path / "run")


def test_missing_design_fails(libraries, tmp_path):
    with pytest.raises(mapping.MappingError, match="no such design file .*absent.v"):
        mapping.map_design(libraries["basic"], tmp_path / "absent.v", TOP, tmp_path / "run")


@pytest.mark.parametrize("closed", [False, True])
def test_garbled_liberty_fails(libraries, tmp_path, closed):
    text = libraries["basic"].read_text()
    cut = text[:text.index('function : "A^B"') + 14]
    if closed:
        cut += "\n" + "}\n" * (cut.count("{") - cut.count("}"))
    path = tmp_path / "garbled.lib"
    path.write_text(cut)
    with pytest.raises(mapping.MappingError, match="garbled.lib"):
        mapping.map_design(path, DESIGN, TOP, tmp_path / "run")


def test_yosys_missing_from_path_fails(libraries, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert shutil.which("yosys") is None
    with pytest.raises(mapping.MappingError, match="yosys is not on PATH"):
        mapping.map_design(libraries["basic"], DESIGN, TOP, tmp_path / "run")


def test_every_library_is_mapped_and_a_failure_is_reported(libraries, tmp_path):
    results, text = mapping.map_all([libraries["basic"], libraries["three_state"]], DESIGN, TOP, tmp_path)
    assert [result.library for result in results] == ["ibdel_basic", "ibdel_three_state"]
    assert (tmp_path / "mapping" / "ibdel_basic" / "mapped.v").is_file()
    rows = [line for line in text.splitlines() if line.startswith("ibdel_")]
    assert len(rows) == 2 and all(f" {result.total} " in row for result, row in zip(results, rows))
    assert "warning ibdel_three_state:" in text

    with pytest.raises(mapping.MappingError) as failed:
        mapping.map_all([libraries["basic"], libraries["inv_nand4"]], DESIGN, TOP, tmp_path)
    assert "1 of 2" in str(failed.value)
    assert [line for line in failed.value.report.splitlines() if line.startswith("ibdel_basic ")]
    assert [line for line in failed.value.report.splitlines()
            if line.startswith("FAIL ") and "ibdel_inv_nand4.lib" in line]

    with pytest.raises(mapping.MappingError, match="no Liberty file"):
        mapping.map_all([], DESIGN, TOP, tmp_path)


def test_library_listed_as_unable_to_map(libraries, tmp_path):
    rows = {"ibdel_inv_nand4": "not met: no two-input gate and no buffer"}
    results, text = mapping.map_all([libraries["basic"], libraries["inv_nand4"]], DESIGN, TOP, tmp_path, rows)
    assert [result.library for result in results] == ["ibdel_basic"]
    assert "listed ibdel_inv_nand4: not met: no two-input gate and no buffer" in text


def test_listed_library_that_maps_fails(libraries, tmp_path):
    with pytest.raises(mapping.MappingError) as failed:
        mapping.map_all([libraries["basic"]], DESIGN, TOP, tmp_path, {"ibdel_basic": "not met: no inverter"})
    assert "remove the row" in failed.value.report


# mapping without a terminal

CHILD = """
import sys
from ibdel import mapping
result = mapping.map_design(sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4])
print(result.total)
"""
CHILD_TIMEOUT = 120


@pytest.fixture
def long_tmpdir():
    base = tempfile.mkdtemp(prefix="ibdel-", dir="/tmp")
    path = os.path.join(base, "t" * (99 - len(base)))
    os.mkdir(path)
    assert len(path) == 100
    yield path
    shutil.rmtree(base, ignore_errors=True)


@pytest.mark.parametrize("setting", ["long_tmpdir", "inputrc"])
def test_mapping_finishes_without_a_terminal(libraries, tmp_path, long_tmpdir, setting):
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("TERM", "COLUMNS", "LINES", "INPUTRC", "TMPDIR")}
    if setting == "long_tmpdir":
        environment["TMPDIR"] = long_tmpdir
    else:
        # a binding often used for tmux navigation, which makes readline drop every line end
        home = tmp_path / "home"
        home.mkdir()
        (home / ".inputrc").write_text('"\\C-j":\n"\\C-m":\n')
        environment["HOME"] = str(home)

    # yosys and yosys-abc are killed with the child, because a hung pair would outlive the test
    child = subprocess.Popen([sys.executable, "-c", CHILD, str(libraries["basic"]), str(DESIGN), TOP,
                              str(tmp_path / "run")], cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True, start_new_session=True)
    try:
        output, _ = child.communicate(timeout=CHILD_TIMEOUT)
    except subprocess.TimeoutExpired:
        os.killpg(child.pid, signal.SIGKILL)
        child.communicate()
        pytest.fail(f"mapping with {setting} took more than {CHILD_TIMEOUT} s")
    assert child.returncode == 0, output
    assert int(output.split()[-1]) > 0
    assert (tmp_path / "run" / "mapped.v").is_file()


# netlist check

NETLIST = """/* Generated by Yosys */

module adder4(a, b, y);
  input [1:0] a;
  wire [1:0] a;
  input b;
  wire b;
  output y;
  wire y;
  wire _0_;
  ibdel_svt__nand2_1 _1_ (
    .A(a[0]),
    .B(\\bit_slice[0].half ),
    .Y(_0_)
  );
{extra}
  assign {{ y, _0_ }} = {{ b, 1'h0 }};
endmodule
"""
LIBRARY_CELLS = ["ibdel_svt__inv_1", "ibdel_svt__nand2_1"]


def test_clean_netlist_is_counted():
    assert mapping.check_netlist(NETLIST.format(extra=""), LIBRARY_CELLS, "ibdel_test", TOP) == \
        {"ibdel_svt__nand2_1": 1}


@pytest.mark.parametrize("cell", ["\\$_AND_ ", "\\$_NOT_ ", "sky130_fd_sc_hd__and2_1"])
def test_foreign_cell_fails_and_is_named(cell):
    extra = f"  {cell} _2_ (\n    .A(a[1]),\n    .Y(y)\n  );"
    name = cell.strip().lstrip("\\")
    with pytest.raises(mapping.MappingError, match=rf"not in library ibdel_test: {re.escape(name)} \(1\)"):
        mapping.check_netlist(NETLIST.format(extra=extra), LIBRARY_CELLS, "ibdel_test", TOP)


def test_parameterised_generic_cell_fails():
    extra = "  \\$and  #(\n    .A_WIDTH(32'd1),\n    .Y_WIDTH(32'd1)\n  ) _2_ (\n    .A(a[1]),\n    .Y(y)\n  );"
    with pytest.raises(mapping.MappingError, match=r"\$and \(1\)"):
        mapping.check_netlist(NETLIST.format(extra=extra), LIBRARY_CELLS, "ibdel_test", TOP)


def test_logic_expression_fails_with_its_line():
    with pytest.raises(mapping.MappingError, match="line 16: cannot parse '&'"):
        mapping.check_netlist(NETLIST.format(extra="  assign y = a[1] & b;"), LIBRARY_CELLS, "ibdel_test", TOP)


def test_netlist_without_cells_fails():
    text = "module adder4(a, y);\n  input a;\n  output y;\n  assign y = a;\nendmodule\n"
    with pytest.raises(mapping.MappingError, match="no cell at all"):
        mapping.check_netlist(text, LIBRARY_CELLS, "ibdel_test", TOP)


def test_netlist_of_another_top_fails():
    with pytest.raises(mapping.MappingError, match="expected adder4 alone"):
        mapping.check_netlist(NETLIST.format(extra="").replace("module adder4", "module other"), LIBRARY_CELLS,
                              "ibdel_test", TOP)
