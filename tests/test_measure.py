# ---------------------------------------------------------------------------
# test_measure.py   margins, trim pick and retention search
# ---------------------------------------------------------------------------
import math

import numpy
import pytest

from hrsim.macro import Cycle, Schedule
from hrsim.measure import (decision_margins, pick_code, retention,
                           tap_of_code, worst)
from hrsim.waves import WaveError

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
