from pathlib import Path

import pytest

import ibdel.playback
from ibdel.playback import PlaybackError, parse_playback, play, settle_for

CASES = Path(__file__).resolve().parent / "cases"
FEMTOSECOND = 1e-6

NAND4 = "nand4_path_specify"
SETTLE_NS = settle_for([0.19390, 0.15254])
FINISH = "testbench.v:42: $finish called at 9163440 (1fs)\n"
PLAYED = "ibdel playback rise_in 0 0.152540\nibdel playback fall_in 1 0.193900\n" + FINISH


def play_case(tmp_path, case, module=NAND4):
    return play(tmp_path / "run", CASES / case, module, SETTLE_NS)


# arrivals

def test_buffer_keeps_its_sense(tmp_path):
    played = play(tmp_path / "run", CASES / "playback_buf.v", "buf_path_specify", settle_for([0.2, 0.15]))
    assert played["rise"]["edge"] == "rise"
    assert played["fall"]["edge"] == "fall"
    assert played["rise"]["arrival"] == pytest.approx(0.2, abs=FEMTOSECOND)
    assert played["fall"]["arrival"] == pytest.approx(0.15, abs=FEMTOSECOND)


def test_inverter_takes_the_fall_value_on_the_rising_input(tmp_path):
    played = play_case(tmp_path, "playback_nand4.v")
    assert played["rise"]["edge"] == "fall"
    assert played["fall"]["edge"] == "rise"
    assert played["rise"]["arrival"] == pytest.approx(0.15254, abs=FEMTOSECOND)
    assert played["fall"]["arrival"] == pytest.approx(0.19390, abs=FEMTOSECOND)


def test_swapped_values_swap_the_arrivals(tmp_path):
    swapped = tmp_path / "swapped.v"
    text = (CASES / "playback_nand4.v").read_text()
    swapped.write_text(text.replace("(0.19390, 0.15254)", "(0.15254, 0.19390)"))
    assert swapped.read_text() != text
    played = play(tmp_path / "run", swapped, NAND4, SETTLE_NS)
    assert played["rise"]["arrival"] == pytest.approx(0.19390, abs=FEMTOSECOND)
    assert played["fall"]["arrival"] == pytest.approx(0.15254, abs=FEMTOSECOND)


def test_run_folder_starts_empty(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "stale.log").write_text("ibdel playback rise_in 1 9.0\n")
    play_case(tmp_path, "playback_nand4.v")
    assert sorted(path.name for path in (tmp_path / "run").iterdir()) == ["iverilog.log", "path.vvp", "testbench.v",
                                                                         "vvp.log"]
    assert (tmp_path / "run" / "iverilog.log").read_text() == ""


# runs that fail

@pytest.mark.parametrize("case, module, message", [
    ("missing.v", NAND4, "no specify file"),
    ("playback_nand4.v", "other_path_specify", "Unknown module type: other_path_specify"),
    ("playback_broken.v", NAND4, "syntax error"),
    ("playback_stuck.v", NAND4, "out never changed after the rise input edge"),
])
def test_bad_path_fails(tmp_path, case, module, message):
    with pytest.raises(PlaybackError, match=module) as failure:
        play_case(tmp_path, case, module)
    assert message in str(failure.value)


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PlaybackError, match=f"{NAND4}: Icarus Verilog"):
        play_case(tmp_path, "playback_nand4.v")


def test_hung_simulation_times_out(tmp_path, monkeypatch):
    monkeypatch.setattr(ibdel.playback, "PLAY_SECONDS", 2)
    with pytest.raises(PlaybackError, match="hang_path_specify: vvp took more than 2 s"):
        play_case(tmp_path, "playback_hang.v", "hang_path_specify")


@pytest.mark.parametrize("module, settle", [("3path", 1.0), ("ibdel_playback", 1.0), (NAND4, 0), (NAND4, "nan")])
def test_testbench_refuses_bad_arguments(module, settle):
    with pytest.raises(PlaybackError):
        ibdel.playback.testbench(module, settle)


# log

def test_parse_reads_the_played_log():
    assert parse_playback(NAND4, PLAYED) == {"rise": {"edge": "fall", "arrival": 0.15254},
                                             "fall": {"edge": "rise", "arrival": 0.1939}}


@pytest.mark.parametrize("text, message", [
    ("", "no arrival of the rise or fall input edge"),
    ("ibdel playback rise_in 0 0.152540\nibdel playback fall_in 1 0.19x900\n" + FINISH, "cannot read the arrival"),
    ("ibdel playback rise_in 0 0.152540\nibdel playback fall_in x 0.193900\n" + FINISH, "garbled playback line"),
    ("ibdel playback rise_in 0 0.152540\nibdel playback fall_in 1 nan\n" + FINISH, "cannot read the arrival"),
    ("ibdel playback rise_in 0 0.152540\nibdel playback rise_in 0 0.152540\n" + PLAYED, "a second arrival of the rise"),
    ("ibdel playback rise_in 0 0.152540\nibdel playback fall_in timeout\n" + FINISH, "out never changed after the fall"),
    ("ibdel playback rise_in 0 0.152540\nibdel playback fall_in 0 0.193900\n" + FINISH, "out falls after both"),
    ("VCD info: dumpfile path.vcd opened for output.\n" + PLAYED, "unexpected line"),
    ("\n" + PLAYED, "unexpected line"),
    (PLAYED.replace(FINISH, ""), "never reached its $finish"),
    (PLAYED + FINISH, "a second $finish note"),
])
def test_parse_refuses_bad_log(text, message):
    with pytest.raises(PlaybackError, match=NAND4) as failure:
        parse_playback(NAND4, text)
    assert message in str(failure.value)
