# ---------------------------------------------------------------------------
# test_hold.py   spaced-read retention
# ---------------------------------------------------------------------------
import math

import pytest

from hrsim.hold import (around, check_dense, crossing_time, read_plan,
                        spaced_times, worst_polarity)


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


# ---------------------------------------------------------------------------
# Read plan
# ---------------------------------------------------------------------------
SPARSE = (1e-6, 10e-6, 100e-6, 1e-3, 2e-3)


def test_plan_is_sparse_then_dense():
    times = read_plan(SPARSE, 4e-3, 32e-3, 6)
    assert len(times) == 5 + 19
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert times[:5] == list(SPARSE)
    assert times[5] == pytest.approx(4e-3)
    assert times[-1] == pytest.approx(32e-3)
    dense = times[5:]
    for earlier, later in zip(dense, dense[1:]):
        assert later / earlier == pytest.approx(2 ** (1 / 6))
    # no dense read below 4 ms, none sparse above 2 ms
    assert sum(1 for t in times if t < 4e-3) == 5


def test_plan_ends_on_an_exact_octave():
    # 32/4 is 8 in binary floating point only within rounding
    assert len(spaced_times(4e-3, 32e-3, 6)) == 19
    assert len(spaced_times(3e-3, 24e-3, 2)) == 7


def test_garbled_plans_fail():
    with pytest.raises(ValueError):
        read_plan((1e-6, 5e-3), 4e-3, 32e-3, 6)      # sparse inside dense
    with pytest.raises(ValueError):
        read_plan((10e-6, 1e-6), 4e-3, 32e-3, 6)     # sparse reversed
    with pytest.raises(ValueError):
        read_plan((0.0, 1e-6), 4e-3, 32e-3, 6)
    with pytest.raises(ValueError):
        read_plan(SPARSE, 32e-3, 4e-3, 6)


def test_droop_in_the_plan_has_its_known_crossing():
    times = read_plan(SPARSE, 4e-3, 32e-3, 6)
    hold, note = crossing_time([(t, droop(t)) for t in times], 0.050)
    check_dense(hold, note, 4e-3, 32e-3)
    assert hold == pytest.approx(17.5e-3, rel=1e-6)


def test_crossing_outside_the_dense_reads_fails():
    times = read_plan(SPARSE, 4e-3, 32e-3, 6)

    # 0.4 V at 20 V/s crosses 50 mV at 17.5 ms; ten times faster at 1.75 ms
    early = crossing_time([(t, 0.4 - 200.0 * t) for t in times], 0.050)
    assert early[1] == "interpolated"
    assert 1e-3 < early[0] < 2e-3
    with pytest.raises(ValueError, match="outside the dense reads"):
        check_dense(*early, 4e-3, 32e-3)

    # margin still above target at the last read
    late = crossing_time([(t, 0.4 - 5.0 * t) for t in times], 0.050)
    assert late == (times[-1], "holds at the last read")
    with pytest.raises(ValueError, match="outside the dense reads"):
        check_dense(*late, 4e-3, 32e-3)

    first = crossing_time([(t, 0.01) for t in times], 0.050)
    with pytest.raises(ValueError):
        check_dense(*first, 4e-3, 32e-3)


def test_gmin_reads_bracket_ten_percent():
    times = read_plan(SPARSE, 4e-3, 32e-3, 6)
    near = around(times, 17.85e-3, 0.10)
    assert near[0] <= 0.9 * 17.85e-3 and near[-1] >= 1.1 * 17.85e-3
    assert near == pytest.approx([16e-3, 16e-3 * 2 ** (1 / 6),
                                  16e-3 * 2 ** (2 / 6)])
    # reads exactly at the reach are kept as its ends
    assert around([1.0, 2.0, 3.0], 2.0, 0.5) == [1.0, 2.0, 3.0]


def test_gmin_reads_out_of_the_plan_fail():
    times = read_plan(SPARSE, 4e-3, 32e-3, 6)
    with pytest.raises(ValueError):
        around(times, 30e-3, 0.10)
    with pytest.raises(ValueError):
        around(times, 0.9e-6, 0.10)
