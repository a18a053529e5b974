# ---------------------------------------------------------------------------
# test_decks.py   the figure guards of the generated decks, run in ngspice
# ---------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent
                       / "benches"))

import gen_decks  # noqa: E402
from hrsim.waves import figures, read_wrdata  # noqa: E402

# A 1.2 V supply, a 0-to-1 V pulse that rises at 2 ns and falls at 7 ns,
# dout0 at 1.2 V (reads 1) and dout1 at 0 V (reads 0).
CIRCUIT = """guard test
Vdd vdd 0 1.2
Va a 0 PULSE(0 1 2n 0.1n 0.1n 4.9n 100n)
Ra a 0 1k
Rd vdd 0 1k
Vd0 dout0 0 1.2
Vd1 dout1 0 0
"""
STOP = 10e-9
FIVE_NS = 500        # point of 5 ns at the 0.01 ns print step


def simulate(tmp_path, body, tran_stop=STOP, circuit=CIRCUIT):
    deck = circuit + "\n".join(
        [".control", f"tran 0.01n {tran_stop * 1e9:g}n", "let missed = 0"]
        + body + [".endc", ".end", ""])
    path = tmp_path / "guard.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True,
                          text=True, timeout=60, cwd=tmp_path)
    return figures(done.stdout), done.stdout


def edge_body(level="half"):
    return (gen_decks.finished("guard", STOP) + gen_decks.half_supply()
            + gen_decks.measure("rise", f"when v(a)={level} rise=1")
            + gen_decks.measure("fall", f"when v(a)={level} fall=1")
            + gen_decks.verdict("guard", [
                "let width_ns = (fall - rise) * 1e9",
                'echo "width_ns = $&width_ns"']))


def read_body(words, columns=2):
    body = gen_decks.finished("guard", STOP) + gen_decks.linearize()
    body += ["let errors = 0"] + gen_decks.half_supply()
    for n, word in enumerate(words):
        body += gen_decks.read_check(f"read {n}", word, FIVE_NS, columns)
    return body + gen_decks.verdict("guard", ['echo "errors = $&errors"'])


def test_all_measures_found_print_the_known_figure(tmp_path):
    found, _ = simulate(tmp_path, edge_body())
    # half of 1.2 V is 0.6 V: the rise crosses it 0.06 ns into its ramp
    # (2.06 ns) and the fall 0.04 ns into its ramp (7.04 ns), 4.98 ns apart
    assert found["rise"] == pytest.approx(2.06e-9, abs=1e-12)
    assert found["width_ns"] == pytest.approx(4.98, abs=0.005)


def test_a_failed_measure_prints_no_figure(tmp_path):
    found, text = simulate(tmp_path, edge_body(level="2"))
    assert "width_ns" not in found
    assert "guard: 2 measurements failed, so no figure" in text


def test_a_run_that_stops_early_prints_no_figure(tmp_path):
    # both edges lie inside 8 ns, so only the end-of-run check can see it
    found, text = simulate(tmp_path, edge_body(), tran_stop=8e-9)
    assert "width_ns" not in found
    assert "guard: the run stopped at" in text


def test_a_missing_supply_prints_no_figure(tmp_path):
    body = [line.replace("v(vdd)", "v(nosuchnode)") for line in edge_body()]
    found, text = simulate(tmp_path, body)
    assert "width_ns" not in found
    assert "measurements failed, so no figure" in text


def test_an_average_cut_short_prints_no_figure(tmp_path):
    body = (gen_decks.finished("guard", STOP)
            + gen_decks.measure("level", "avg v(vdd) from=1n to=9n")
            + gen_decks.verdict("guard", ['echo "level_v = $&level"']))
    found, _ = simulate(tmp_path, body)
    assert found["level_v"] == pytest.approx(1.2, rel=1e-3)
    found, text = simulate(tmp_path, body, tran_stop=5e-9)
    assert "level_v" not in found
    assert "guard: the run stopped at" in text


# copies of a, 1 ns and 3 ns later
LATER = CIRCUIT + """Vb b 0 PULSE(0 1 3n 0.1n 0.1n 4.9n 100n)
Vc c 0 PULSE(0 1 5n 0.1n 0.1n 4.9n 100n)
"""


@pytest.mark.parametrize("order", [("b", "c"), ("c", "b")])
def test_latest_keeps_the_longest_delay(tmp_path, order):
    body = (gen_decks.half_supply()
            + gen_decks.measure("start", "when v(a)=half rise=1")
            + ["let worst = 0"])
    for name in order:
        body += gen_decks.latest("worst", f"edge_{name}", "start",
                                 f"when v({name})=half rise=1")
    body += gen_decks.verdict("guard", ["let worst_ns = worst * 1e9",
                                        'echo "worst_ns = $&worst_ns"'])
    found, _ = simulate(tmp_path, body, circuit=LATER)
    assert found["worst_ns"] == pytest.approx(3.0, abs=0.005)


def test_latest_of_a_missing_edge_prints_no_figure(tmp_path):
    body = (gen_decks.half_supply()
            + gen_decks.measure("start", "when v(a)=half rise=1")
            + ["let worst = 0"]
            + gen_decks.latest("worst", "edge_b", "start",
                               "when v(b)=half rise=1")
            + gen_decks.latest("worst", "edge_c", "start",
                               "when v(c)=half rise=1 from=6n")
            + gen_decks.verdict("guard", ["let worst_ns = worst * 1e9",
                                          'echo "worst_ns = $&worst_ns"']))
    found, text = simulate(tmp_path, body, circuit=LATER)
    assert "worst_ns" not in found
    assert "guard: 1 measurements failed, so no figure" in text


def test_reads_count_each_wrong_bit(tmp_path):
    # word 1 matches; word 2 has both bits wrong; word 3 has bit 1 wrong
    found, text = simulate(tmp_path, read_body([0b01, 0b10, 0b11]))
    assert found["errors"] == 3
    assert "wrong bits in read 1, word 0002: 2" in text
    assert "wrong bits in read 0" not in text


def test_reads_after_an_early_stop_print_no_figure(tmp_path):
    # point 500 still lies inside a 6 ns run, and a later index would be
    # clamped, so only the end-of-run miss carried over linearize stops it
    found, text = simulate(tmp_path, read_body([0b01]), tran_stop=6e-9)
    assert "errors" not in found
    assert "guard: the run stopped at" in text


def test_reads_of_a_missing_output_print_no_figure(tmp_path):
    # dout2 does not exist
    found, text = simulate(tmp_path, read_body([0b001], columns=3))
    assert "errors" not in found
    assert "guard: 1 measurements failed, so no figure" in text


def test_macro_runs_cap_their_step_and_hold_runs_keep_3fc():
    from hrsim.command import HELD_OPTIONS, deck
    from hrsim.macro import Cycle

    reads = [Cycle("idle"), Cycle("write", data=1), Cycle("read")]
    _, text = deck("* header", "cells.spice", reads, 1e-12, "t")
    assert "\ntran 1n 100.000n 0 0.2n\n" in text
    assert HELD_OPTIONS not in text

    held = reads[:2] + [Cycle("hold", hold=1e-6), Cycle("read")]
    _, text = deck("* header", "cells.spice", held, 1e-12, "t")
    assert "\ntran 1n 1100.000n 0 5n\n" in text   # a 1 us hold: 5 ns
    assert HELD_OPTIONS in text


def test_generated_decks_cap_their_step():
    for name, limit in (("rw", 0.2), ("access", 0.2), ("power", 0.2),
                        ("testmode", 20)):
        text = (pathlib.Path(__file__).resolve().parent.parent / "benches"
                / f"{name}.sp").read_text()
        lines = [line for line in text.split("\n")
                 if line.startswith("tran ")]
        assert len(lines) == 1 and lines[0].endswith(f" 0 {limit:g}n"), name
    assert "\n".join(gen_decks.step_limit("d_core_clk")) in text


# A 10 MHz digital clock, bridged as in the testmode deck, whose windows
# run from 50 to 104 ns and from 150 to 204 ns.
GRID = """grid test
Vss vss 0 0
.model slow_clock d_osc(cntl_array=[-1 1] freq_array=[1e7 1e7]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
Aclock vss d_clock slow_clock
.model to_level dac_bridge(out_low=0 out_high=1.8 t_rise=0.2n t_fall=0.2n)
Alevel [d_clock] [clock_drive] to_level
Rclock clock_drive clock 200
Cclock clock 0 15f
"""


def test_step_limit_holds_only_inside_the_window(tmp_path):
    deck = "\n".join([GRID] + gen_decks.step_limit("d_clock") + [
        ".control", "set wr_singlescale", "set wr_vecnames",
        "tran 20n 250n 0 20n", "wrdata grid.txt v(limit_sine)", ".endc",
        ".end",
        ""])
    (tmp_path / "grid.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "grid.sp"], capture_output=True,
                   timeout=60, cwd=tmp_path)
    time = read_wrdata(tmp_path / "grid.txt")["time"] * 1e9
    steps = numpy.diff(time)
    ends = time[1:]

    def inside(start, stop):
        return (ends > start) & (ends <= stop)

    # steps of about 0.16 ns, none above 0.2 ns, inside each window
    for start in (50, 150):
        window = inside(start + 0.5, start + 53.8)
        assert steps[window].max() < 0.2
        assert 0.1 < numpy.median(steps[window]) < 0.19
    outside = inside(110, 148) | inside(210, 248)
    assert outside.sum() <= 10 and steps[outside].max() >= 10


def test_mismatch_seed_list():
    import mismatch_table

    assert mismatch_table.seed_list("1-3,10001-10002") == [1, 2, 3, 10001,
                                                          10002]
    assert mismatch_table.seed_list("7") == [7]
    for garbled in ("", "1-x", "1-3,2-4"):
        with pytest.raises(SystemExit):
            mismatch_table.seed_list(garbled)
