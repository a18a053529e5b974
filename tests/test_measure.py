# ---------------------------------------------------------------------------
# test_measure.py   margins, read errors, trim pick and retention search
# ---------------------------------------------------------------------------
import math
import pathlib

import numpy
import pytest

from hrsim import command
from hrsim.macro import Cycle, Schedule, expected_words
from hrsim.measure import (FIRST_TRIM_TAP, centre_tap, decision_margins,
                           judged, pick_code, read_errors, retention,
                           shifted, tap_of_code, worst)
from hrsim.spice import SimulationError
from hrsim.waves import WaveError, read_wrdata

VDD = 1.8


def synthetic_read(word, rbl_low, rbl_high, vref, sae_at):
    """One read cycle with sae rising through vdd/2 at SAE_AT."""
    schedule = Schedule([Cycle("read", row=0, tap=8)])
    start = schedule.starts[0]
    time = numpy.linspace(0, schedule.stop, 4001)
    wave = {"time": time,
            "v(xcore.sae)": numpy.clip((time - start - sae_at) / 0.2e-9
                                       + 0.5, 0, 1) * VDD,
            "v(xcore.vref)": numpy.full_like(time, vref)}
    for column in range(16):
        level = rbl_low if word >> column & 1 else rbl_high
        # bitlines keep falling after the decision, so a late probe reads low
        wave[f"v(xcore.rbl{column})"] = numpy.where(
            time > start, level - (time - start - sae_at) * 1e7, VDD)
    return schedule, wave


def test_margins_known_answer_and_sign():
    schedule, wave = synthetic_read(0x00FF, 1.00, 1.50, 1.30, 3e-9)
    margins = decision_margins(wave, schedule, VDD, {0: 0x00FF})
    by_column = {column: (bit, m) for _, column, bit, m in margins}
    assert by_column[0] == (1, pytest.approx(0.30, abs=1e-3))
    assert by_column[15] == (0, pytest.approx(0.20, abs=1e-3))


def test_margins_are_taken_at_the_decision_instant():
    early = synthetic_read(0x0001, 1.00, 1.50, 1.30, 2e-9)
    late = synthetic_read(0x0001, 1.00, 1.50, 1.30, 6e-9)
    for schedule, wave in (early, late):
        margins = decision_margins(wave, schedule, VDD, {0: 0x0001})
        assert margins[0][-1] == pytest.approx(0.30, abs=1e-3)


def test_margins_without_sense_enable_fail():
    schedule, wave = synthetic_read(0x0001, 1.0, 1.5, 1.3, 3e-9)
    wave["v(xcore.sae)"] = numpy.zeros_like(wave["time"])
    with pytest.raises(WaveError):
        decision_margins(wave, schedule, VDD, {0: 0x0001})


def test_worst_in_both_orders():
    a = (0, 1, 1, 0.120)
    b = (0, 2, 0, 0.080)
    assert worst([a, b]) == b
    assert worst([b, a]) == b
    with pytest.raises(ValueError):
        worst([])


def test_pick_code_moves_toward_the_weak_polarity():
    step = VDD / 36
    # weak ones: raise vref by two taps
    margins = [(0, 0, 1, 0.05), (0, 1, 0, 0.25), (0, 2, 1, 0.30)]
    code, score = pick_code(margins, 7, VDD)
    assert code == 9
    assert score == pytest.approx(0.05 + 2 * step)
    # weak zeros: lower vref by two taps
    margins = [(0, 0, 1, 0.25), (0, 1, 0, 0.05), (0, 2, 0, 0.30)]
    code, score = pick_code(margins, 7, VDD)
    assert code == 5
    assert score == pytest.approx(0.05 + 2 * step)


def test_pick_code_clamps_at_the_range():
    margins = [(0, 0, 1, -0.9), (0, 1, 0, 0.9)]
    assert pick_code(margins, 7, VDD)[0] == 15
    margins = [(0, 0, 1, 0.9), (0, 1, 0, -0.9)]
    assert pick_code(margins, 7, VDD)[0] == 0


def test_pick_code_needs_both_polarities():
    with pytest.raises(ValueError):
        pick_code([(0, 0, 1, 0.1)], 7, VDD)


def test_tap_of_code():
    assert tap_of_code(0) == 1
    assert tap_of_code(15) == 16
    with pytest.raises(ValueError):
        tap_of_code(16)


def decay(hold):
    return 0.200 - 0.030 * math.log(hold / 1e-6)


def test_retention_known_answer():
    hold, note = retention(decay, 0.050, 1e-6, 50e-3, 8)
    assert note == "interpolated"
    assert hold == pytest.approx(1e-6 * math.exp(5.0), rel=0.01)


def test_retention_tracks_the_curve_not_the_bracket():
    slower = lambda hold: decay(hold / 2)
    first, _ = retention(decay, 0.050, 1e-6, 50e-3, 8)
    second, _ = retention(slower, 0.050, 1e-6, 50e-3, 8)
    assert second / first == pytest.approx(2.0, rel=0.01)


def test_retention_bracket_ends():
    assert retention(lambda hold: 1.0, 0.05, 1e-6, 50e-3, 4) == \
        (50e-3, "holds at the top of the bracket")
    assert retention(lambda hold: 0.0, 0.05, 1e-6, 50e-3, 4) == \
        (0.0, "fails at the bottom of the bracket")
    with pytest.raises(ValueError):
        retention(decay, 0.05, 50e-3, 1e-6, 4)


def test_schedule_inputs_move_while_clock_is_low():
    schedule = Schedule([Cycle("write", row=2, data=1), Cycle("read", row=2)])
    waves = schedule.waves()
    clock = waves["clk"]
    rises = [t for (t, high), (_, before) in zip(clock[1:], clock)
             if high and not before]
    falls = [t for (t, high), (_, before) in zip(clock[1:], clock)
             if before and not high]
    changes = [t for t, _ in waves["ren"][1:-1]]
    assert rises[0] == pytest.approx(schedule.starts[0] + 0.2e-9)
    for change in changes:
        assert any(f < change < r for f, r in zip(falls, rises[1:]))


# ---------------------------------------------------------------------------
# Read errors and the zero-margin rule
# ---------------------------------------------------------------------------
CASES = pathlib.Path(__file__).parent / "cases"


def one_read():
    """A read of row 0 in the first cycle, whose edge is at 20 ns, so dout
    is sampled at 39 ns. The written case stores 0x00FF; column 3 (a 1)
    and column 12 (a 0) read wrong, and column 5 turns wrong only after
    39.2 ns."""
    return Schedule([Cycle("read", row=0, tap=8)]), {0: 0x00FF}


def test_read_errors_known_answer():
    schedule, expected = one_read()
    wave = read_wrdata(CASES / "read_dout.txt")
    assert read_errors(wave, schedule, VDD, expected) == [(0, 3, 1),
                                                          (0, 12, 0)]


def test_read_errors_sample_before_the_next_edge():
    schedule, expected = one_read()
    wave = read_wrdata(CASES / "read_dout.txt")
    late = read_errors(wave, schedule, VDD, expected, sample=19.5e-9)
    assert late == [(0, 3, 1), (0, 5, 1), (0, 12, 0)]


def test_read_errors_follow_the_stored_word():
    schedule, _ = one_read()
    wave = read_wrdata(CASES / "read_dout.txt")
    found = read_errors(wave, schedule, VDD, {0: 0xFF00})
    assert len(found) == 14
    assert (0, 3, 0) not in found and (0, 12, 1) not in found


def test_read_errors_without_a_dout_fail():
    schedule, expected = one_read()
    wave = read_wrdata(CASES / "read_dout_missing.txt")
    with pytest.raises(WaveError):
        read_errors(wave, schedule, VDD, expected)
    with pytest.raises(WaveError):
        read_errors(read_wrdata(CASES / "read_dout.txt"),
                    Schedule([Cycle("idle")]), VDD, {})


def test_a_misread_counts_at_zero_margin():
    margins = [(0, 3, 1, 0.150), (0, 4, 1, 0.120), (0, 12, 0, -0.040)]
    result = judged(margins, [(0, 3, 1), (0, 12, 0)])
    assert result == [(0, 3, 1, 0.0), (0, 4, 1, 0.120), (0, 12, 0, -0.040)]
    assert worst(result) == (0, 12, 0, -0.040)
    assert worst(judged(margins[:2], [(0, 3, 1)])) == (0, 3, 1, 0.0)


def test_zero_rule_in_both_orders():
    a = (0, 1, 1, 0.300)
    b = (0, 2, 0, 0.200)
    assert worst(judged([a, b], [(0, 1, 1)])) == (0, 1, 1, 0.0)
    assert worst(judged([b, a], [(0, 1, 1)])) == (0, 1, 1, 0.0)
    assert worst(judged([a, b], [])) == b
    assert worst(judged([b, a], [])) == b


def test_zero_rule_needs_a_margin_for_every_misread():
    with pytest.raises(ValueError):
        judged([(0, 1, 1, 0.3)], [(1, 1, 1)])


def test_shifted_known_answer_and_sign():
    step = VDD / 36
    margins = [(0, 0, 1, 0.100), (0, 1, 0, 0.300)]
    up = shifted(margins, 8, 10, VDD)
    assert up[0][-1] == pytest.approx(0.100 + 2 * step)
    assert up[1][-1] == pytest.approx(0.300 - 2 * step)
    down = shifted(margins, 8, 7, VDD)
    assert down[0][-1] == pytest.approx(0.100 - step)
    assert down[1][-1] == pytest.approx(0.300 + step)


def test_shifted_margin_is_the_pick_score():
    margins = [(0, 0, 1, 0.05), (0, 1, 0, 0.25), (0, 2, 1, 0.30)]
    code, score = pick_code(margins, 7, VDD)
    assert worst(shifted(margins, 7, code, VDD))[-1] == pytest.approx(score)


def test_centre_tap_known_answer():
    step = VDD / 36
    margins = [(0, 0, 1, 0.10), (0, 1, 0, 0.10 + 4 * step)]
    assert centre_tap(margins, 8, VDD) == pytest.approx(FIRST_TRIM_TAP + 10)
    margins = [(0, 0, 1, 0.10 + 4 * step), (0, 1, 0, 0.10)]
    assert centre_tap(margins, 8, VDD) == pytest.approx(FIRST_TRIM_TAP + 6)


# ---------------------------------------------------------------------------
# Trim against misreads
# ---------------------------------------------------------------------------
HEADER = "* tt\n.temp 27\n.param vdd=1.8\n"


def fake_runs(monkeypatch, outcomes):
    """command.reads replaced by OUTCOMES, a list of (margins, errors) in
    run order; returns the codes of the runs made."""
    codes = []

    def reads(header, netlist, folder, cycles, vdd, name, gmin=1e-12):
        codes.append(cycles[0].tap - tap_of_code(0))
        return outcomes[len(codes) - 1]
    monkeypatch.setattr(command, "reads", reads)
    return codes


def test_trim_picks_from_a_clean_run(monkeypatch):
    margins = [(0, 0, 1, 0.05), (0, 1, 0, 0.05 + 4 * VDD / 36)]
    codes = fake_runs(monkeypatch, [(margins, [])])
    trim = command.trim(HEADER, "cells.spice", pathlib.Path("."))
    assert (trim.code, trim.run_code, codes) == (10, 8, [8])


def test_trim_retries_a_misread_run_at_its_pick(monkeypatch):
    margins = [(0, 0, 1, 0.05), (0, 1, 0, 0.05 + 4 * VDD / 36)]
    again = [(0, 0, 1, 0.12), (0, 1, 0, 0.12 + 2 * VDD / 36)]
    codes = fake_runs(monkeypatch, [(margins, [(0, 0, 1)]), (again, [])])
    trim = command.trim(HEADER, "cells.spice", pathlib.Path("."))
    assert (trim.code, trim.run_code, codes) == (11, 10, [8, 10])


def test_trim_never_keeps_a_code_from_a_misread_run(monkeypatch):
    margins = [(0, 0, 1, 0.05), (0, 1, 0, 0.05 + 4 * VDD / 36)]
    fake_runs(monkeypatch, [(margins, [(0, 0, 1)]), (margins, [(0, 1, 0)])])
    with pytest.raises(SimulationError):
        command.trim(HEADER, "cells.spice", pathlib.Path("."))
    balanced = [(0, 0, 1, 0.1), (0, 1, 0, 0.1)]
    codes = fake_runs(monkeypatch, [(balanced, [(0, 0, 1)])])
    with pytest.raises(SimulationError):
        command.trim(HEADER, "cells.spice", pathlib.Path("."))
    assert codes == [8]


def test_tester_condition_from_the_run(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert command.at_tester_condition()
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert not command.at_tester_condition()
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "0")
    assert not command.at_tester_condition()
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(SimulationError):
        command.at_tester_condition()


# ---------------------------------------------------------------------------
# Trim and corner cycles
# ---------------------------------------------------------------------------
def active(cycles):
    return [(c.op, c.row, c.data if c.op == "write" else None)
            for c in cycles if c.op != "idle"]


def test_two_row_trim_cycles():
    cycles = command.two_row_cycles(tap_of_code(5))
    assert all(c.tap == tap_of_code(5) for c in cycles)
    assert len(cycles) == command.LEAD_IN + 8
    assert active(cycles) == [
        ("write", 0, 0xAAAA), ("write", 15, 0x5555),
        ("read", 0, None), ("read", 15, None),
        ("write", 0, 0x5555), ("write", 15, 0xAAAA),
        ("read", 0, None), ("read", 15, None)]
    words = list(expected_words(cycles).values())
    assert words == [0xAAAA, 0x5555, 0x5555, 0xAAAA]


def test_corner_cycles_end_in_solid_words():
    cycles = command.corner_cycles(tap_of_code(8))
    assert len(cycles) == command.LEAD_IN + 68
    reads = [(c.row, expected_words(cycles)[k])
             for k, c in enumerate(cycles) if c.op == "read"]
    assert len(reads) == 34
    # every row in both polarities of the checkerboard
    for row in range(16):
        assert {w for r, w in reads[:32] if r == row} == {0xAAAA, 0x5555}
    assert active(cycles)[-4:] == [
        ("write", 0, 0x0000), ("write", 15, 0xFFFF),
        ("read", 0, None), ("read", 15, None)]
    assert reads[-2:] == [(0, 0x0000), (15, 0xFFFF)]


def test_solid_rows_are_near_and_far_with_both_words():
    assert set(command.SOLID_ROWS) == {0, 15}
    assert sorted(command.SOLID_ROWS.values()) == [0x0000, 0xFFFF]
    assert command.TRIM_ROWS == (0, 15)


def test_trim_runs_the_cycles_it_is_given(monkeypatch):
    margins = [(0, 0, 1, 0.05), (0, 1, 0, 0.05)]
    runs = []

    def reads(header, netlist, folder, cycles, vdd, name, gmin=1e-12):
        runs.append((name, vdd, len(cycles), header))
        return margins, []
    monkeypatch.setattr(command, "reads", reads)
    command.trim(HEADER.replace("27", "85").replace("1.8", "1.98"),
                 "cells.spice", pathlib.Path("."))
    command.trim(HEADER, "cells.spice", pathlib.Path("."),
                 command.corner_cycles)
    assert [r[:3] for r in runs] == [
        ("trim", 1.8, command.LEAD_IN + 8),
        ("trim", 1.8, command.LEAD_IN + 68)]
    # the trim runs at the tester condition whatever the corner
    assert ".temp 27" in runs[0][3] and ".param vdd=1.8" in runs[0][3]
