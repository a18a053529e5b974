# ---------------------------------------------------------------------------
# test_hold.py   spaced-read retention
# ---------------------------------------------------------------------------
import math

import pytest

from hrsim.hold import crossing_time, spaced_times, worst_polarity


# linear droop, 0.4 V start at 20 mV/ms, so 50 mV is reached at 17.5 ms
def droop(hold):
    return 0.4 - 20.0 * hold


def test_spacing_doubles_per_octave():
    times = spaced_times(1e-6, 8e-6, 2)
    assert len(times) == 7
    assert times[0] == pytest.approx(1e-6)
    assert times[2] == pytest.approx(2e-6)
    assert times[-1] == pytest.approx(8e-6)


def test_spacing_rejects_a_bad_range():
    with pytest.raises(ValueError):
        spaced_times(8e-6, 1e-6, 2)
    with pytest.raises(ValueError):
        spaced_times(1e-6, 8e-6, 0)


def test_linear_droop_has_a_known_crossing():
    times = spaced_times(1e-6, 50e-3, 4)
    hold, note = crossing_time([(t, droop(t)) for t in times], 0.050)
    assert note == "interpolated"
    assert hold == pytest.approx(17.5e-3, rel=1e-6)


def test_coarse_spacing_still_finds_it():
    # one read an octave, crossing between 16 and 32 ms
    times = spaced_times(1e-3, 64e-3, 1)
    hold, _ = crossing_time([(t, droop(t)) for t in times], 0.050)
    assert hold == pytest.approx(17.5e-3, rel=1e-6)


def test_first_crossing_wins_over_a_recovery():
    points = [(1e-6, 0.3), (2e-6, 0.04), (4e-6, 0.2), (8e-6, 0.01)]
    hold, _ = crossing_time(points, 0.05)
    assert hold == pytest.approx(1e-6 + (0.25 / 0.26) * 1e-6)


def test_every_read_holding_gives_the_last_hold():
    assert crossing_time([(1e-6, 0.3), (2e-6, 0.2)], 0.05) == \
        (2e-6, "holds at the last read")


def test_failing_first_read_gives_zero():
    assert crossing_time([(1e-6, 0.01), (2e-6, 0.0)], 0.05)[0] == 0.0


def test_garbled_reads_fail():
    with pytest.raises(ValueError):
        crossing_time([(1e-6, 0.3)], 0.05)
    with pytest.raises(ValueError):
        crossing_time([(2e-6, 0.3), (1e-6, 0.2)], 0.05)
    with pytest.raises(ValueError):
        crossing_time([(1e-6, 0.3), (2e-6, math.nan)], 0.05)


def test_worst_polarity_in_both_orders():
    assert worst_polarity({1: 2e-3, 0: 9e-3}) == 1
    assert worst_polarity({0: 2e-3, 1: 9e-3}) == 0
    with pytest.raises(ValueError):
        worst_polarity({})
