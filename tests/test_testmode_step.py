# ---------------------------------------------------------------------------
# test_testmode_step.py   comparison code of the testmode step record
# ---------------------------------------------------------------------------
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import testmode_step  # noqa: E402
from hrsim.waves import WaveError, read_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases"


def reads(name):
    return testmode_step.decisions(read_wrdata(CASES / name))


def test_reads_are_sampled_at_the_next_sequencer_edge():
    # the SoC read at 111 ns comes before the start and is left out; the
    # test reads at 171 and 191 ns are compared at 190 and 210 ns
    found = reads("testmode_wave.txt")
    assert [round(t * 1e9, 2) for t, _ in found] == [190.0, 210.0]
    assert [word for _, word in found] == [0xAAAA, 0x5555]


def test_a_swapped_bit_pair_is_caught():
    first, second = reads("testmode_wave.txt"), reads("testmode_wave_bit.txt")
    assert second[1][1] == 0x5595
    differing = testmode_step.compare(first, second)
    assert [(round(t * 1e9), a, b, n) for t, a, b, n in differing] == [
        (210, 0x5555, 0x5595, 2)]
    assert testmode_step.compare(second, first)[0][3] == 2
    assert testmode_step.compare(first, first) == []


def test_unequal_reads_fail():
    first = reads("testmode_wave.txt")
    with pytest.raises(testmode_step.RecordError):
        testmode_step.compare(first, first[:1])
    shifted = [(t + 20e-9, word) for t, word in first]
    with pytest.raises(testmode_step.RecordError):
        testmode_step.compare(first, shifted)


def test_missing_or_garbled_wave_fails():
    with pytest.raises(WaveError):
        read_wrdata(CASES / "no_such_wave.txt")
    with pytest.raises(WaveError):
        read_wrdata(CASES / "wrdata_garbled.txt")


def test_log_figures():
    found = testmode_step.log_figures(CASES / "testmode_run.log")
    assert found["pass_flag"] == 1
    assert found["Transient timepoints"] == 21345
    assert found["Rejected timepoints"] == 3343
    for name in ("testmode_run_garbled.log", "no_such_run.log"):
        with pytest.raises(testmode_step.RecordError):
            testmode_step.log_figures(CASES / name)


def test_capped_deck_changes_only_the_step_limit():
    limit = "\n".join(testmode_step.gen_decks.step_limit("d_core_clk"))
    deck = ("title\nR1 a 0 1\n" + limit
            + "\n.control\ntran 20n 5300.000n 0 20n\n.endc\n")
    capped = testmode_step.capped_deck(deck)
    assert "\ntran 20n 5300.000n 0 0.2n\n" in capped
    assert "limit_sine" not in capped and "Awindow" in capped
    assert len(capped.split("\n")) == len(deck.split("\n")) - 4
    with pytest.raises(testmode_step.RecordError):
        testmode_step.capped_deck(deck.replace("tran", "op"))
    with pytest.raises(testmode_step.RecordError):
        testmode_step.capped_deck(deck.replace(limit, ""))
    config = 'x = 1\ndeck    = "benches/testmode.sp"\n'
    assert 'deck    = "build/t.sp"' in testmode_step.capped_config(
        config, "build/t.sp")
    with pytest.raises(testmode_step.RecordError):
        testmode_step.capped_config("x = 1\n", "build/t.sp")


def test_cycle_points_split_access_from_other_cycles():
    access, other = testmode_step.cycle_points(
        read_wrdata(CASES / "testmode_wave.txt"))
    # cycles 5 (110 ns), 8 (170 ns) and 9 (190 ns) are accesses of five
    # points each; cycles 4 and 7 carry the ren edges, and the last point
    # falls in cycle 10
    assert list(access) == [5, 5, 5]
    assert list(other) == [0, 0, 0, 0, 2, 0, 2, 1]


def cosim_check(folder, text=None):
    if text is not None:
        (folder / "run.log").write_text(text)
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "cosim_check.py")],
        env=dict(os.environ, SIGNOFF_DIR=str(folder)),
        capture_output=True, text=True).returncode


def test_cosim_check_fails_a_run_out_of_step(tmp_path):
    assert cosim_check(tmp_path) != 0
    assert cosim_check(tmp_path, "pass_flag = 1\n") == 0
    assert cosim_check(tmp_path, "Error: time reversal (2.19e-06->2.18e-06)"
                       " in Icarus Shim VPI!\npass_flag = 1\n") != 0
    assert cosim_check(tmp_path, "testmode: 1 measurements failed, so no "
                       "figure\n") != 0
