# ---------------------------------------------------------------------------
# hold.py   retention from reads at spaced hold times
# ---------------------------------------------------------------------------
import math


def spaced_times(first, last, per_octave):
    """Hold times from FIRST to LAST, PER_OCTAVE of them in each doubling."""
    if not 0 < first < last or per_octave < 1:
        raise ValueError("bad spacing of the reads")
    count = math.ceil(per_octave * math.log2(last / first) - 1e-9)
    return [first * 2 ** (k / per_octave) for k in range(count + 1)]


def read_plan(sparse, first, last, per_octave):
    """Hold times of the reads of one transient: the SPARSE ones, all
    below FIRST, then PER_OCTAVE to an octave from FIRST to LAST."""
    sparse = list(sparse)
    if any(not 0 < hold < first for hold in sparse):
        raise ValueError("sparse reads must lie between 0 and the dense ones")
    if any(later <= earlier for earlier, later in zip(sparse, sparse[1:])):
        raise ValueError("sparse reads do not increase")
    return sparse + spaced_times(first, last, per_octave)


def check_dense(hold, note, first, last):
    """Fail unless the crossing HOLD lies between two reads of the dense
    part, FIRST to LAST, where the plan puts its reads."""
    dense = f"the dense reads from {first * 1e6:.0f} to {last * 1e6:.0f} us"
    if note != "interpolated":
        raise ValueError(f"the margin {note}, outside {dense}")
    if not first <= hold <= last:
        raise ValueError(f"the margin crosses the target at "
                         f"{hold * 1e6:.1f} us, outside {dense}")


def around(times, centre, reach):
    """The reads of TIMES from the last one at or below CENTRE * (1 -
    REACH) to the first one at or above CENTRE * (1 + REACH), so that a
    crossing outside them lies more than REACH from CENTRE."""
    below = [hold for hold in times if hold <= centre * (1 - reach)]
    above = [hold for hold in times if hold >= centre * (1 + reach)]
    if not below or not above:
        raise ValueError(f"the reads do not reach {reach:.0%} either side of "
                         f"{centre * 1e6:.1f} us")
    return [hold for hold in times if below[-1] <= hold <= above[0]]


def crossing_time(points, target):
    """Hold time at which the margin first falls below TARGET.

    POINTS are (hold, margin) pairs from one transient, in the order read.
    The droop of a held node is close to linear in time over one spacing,
    so the crossing is interpolated linearly between the last read that
    held and the first that failed. Returns (hold, note): the last hold
    when every read held, and 0.0 when the first read failed already."""
    if len(points) < 2:
        raise ValueError("retention needs at least two reads")
    holds = [hold for hold, _ in points]
    if any(not math.isfinite(value) for pair in points for value in pair):
        raise ValueError("non-finite hold or margin")
    if any(later <= earlier for earlier, later in zip(holds, holds[1:])):
        raise ValueError("hold times do not increase")
    if points[0][1] < target:
        return 0.0, "fails at the first read"
    for (hold_a, margin_a), (hold_b, margin_b) in zip(points, points[1:]):
        if margin_b < target:
            share = (margin_a - target) / (margin_a - margin_b)
            return hold_a + share * (hold_b - hold_a), "interpolated"
    return holds[-1], "holds at the last read"


def worst_polarity(held):
    """The stored bit whose retention is shortest, from {bit: hold}."""
    if not held:
        raise ValueError("no polarity to judge")
    return min(held, key=lambda bit: (held[bit], bit))
