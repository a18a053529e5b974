# ---------------------------------------------------------------------------
# test_clkgate.py   hr_ctrl's core clock gate in Icarus
# ---------------------------------------------------------------------------
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = CASES / "hr_ctrl_gate_tb.sv"
SUMMARY = re.compile(r"^gate checks (\d+) failures (\d+)$")

# the testbench makes 416 checks on a sound gate
FEWEST_CHECKS = 400


def summary(text):
    """Checks and failures from the testbench's last word; any other
    form of it is an error."""
    found = [SUMMARY.match(line.strip()) for line in text.splitlines()
             if line.strip().startswith("gate checks")]
    if len(found) != 1 or found[0] is None:
        raise ValueError(f"no single summary line in:\n{text}")
    return int(found[0].group(1)), int(found[0].group(2))


def run_bench(tmp_path, gate):
    """Compiles the testbench with GATE as hr_clkgate and runs it."""
    image = tmp_path / "gate_tb.vvp"
    sources = [gate, ROOT / "rtl" / "hr_ctrl.sv", BENCH]
    subprocess.run(["iverilog", "-g2012", "-s", "hr_ctrl_gate_tb", "-o",
                    str(image)] + [str(s) for s in sources],
                   check=True, capture_output=True, text=True, timeout=60)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def test_gate_clocks_exactly_the_access_cycles(tmp_path):
    text = run_bench(tmp_path, ROOT / "rtl" / "hr_clkgate.sv")
    checks, failures = summary(text)
    assert failures == 0, text
    assert checks >= FEWEST_CHECKS, text
    assert "test run: 240 cycles, 32 writes, 32 reads clocked" in text
    assert "sequencer clock before the run: 0 pulses" in text


def test_an_unlatched_gate_is_caught(tmp_path):
    # the enable reaches the AND directly, so cs moving while clk is high
    # clips or adds pulses and the sequencer's own edge cuts its accesses
    text = run_bench(tmp_path, CASES / "hr_clkgate_unlatched.sv")
    _, failures = summary(text)
    assert failures > 0
    assert "rose away from a rising clock edge" in text


@pytest.mark.parametrize("text", [
    "",
    "test run: 240 cycles\n",
    "gate checks 426 failures\n",
    "gate checks 426 failures x0\n",
    "gate checks 426 failures 0\ngate checks 426 failures 0\n",
])
def test_a_garbled_or_missing_summary_is_an_error(text):
    with pytest.raises(ValueError):
        summary(text)


def test_summary_reads_both_counts():
    assert summary("FAIL at 3.0 ns: x\ngate checks 12 failures 3\n") == (12,
                                                                         3)


def test_bench_enable_follows_the_access_cycles():
    from hrsim.macro import Cycle, Schedule, enable_points

    # cycles start at 20, 40, 60, 80, 100 ns; inputs move 8 ns earlier
    schedule = Schedule([Cycle("idle"), Cycle("write", data=1),
                         Cycle("read"), Cycle("idle"), Cycle("read")])
    expected = [(0, False), (32, False), (32.2, True), (72, True),
                (72.2, False), (92, False), (92.2, True), (140, True)]
    points = enable_points(schedule)
    assert [high for _, high in points] == [high for _, high in expected]
    assert [t * 1e9 for t, _ in points] == pytest.approx(
        [t for t, _ in expected], abs=1e-6)


def test_bench_enable_stays_low_through_a_hold():
    from hrsim.macro import Cycle, Schedule, enable_points

    schedule = Schedule([Cycle("hold", hold=1e-6), Cycle("idle")])
    assert not any(high for _, high in enable_points(schedule))
