# ---------------------------------------------------------------------------
# measure.py   decision-instant margins, trim pick, retention bisection
# ---------------------------------------------------------------------------
import math

from .waves import WaveError, crossing, value_at

TAPS = 36
FIRST_TRIM_TAP = 19
CODES = 16


def tap_of_code(code):
    """tap[4:0] value (string tap minus 18) of trim code CODE."""
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} out of range")
    return FIRST_TRIM_TAP + code - 18


def decision_margins(wave, schedule, vdd, expected):
    """Margin of every cell read in SCHEDULE at the instant sae crosses
    half supply: vref - rbl for an expected 1 (rbl pulled down), rbl -
    vref for an expected 0. EXPECTED maps a read's cycle index to its
    stored word. Returns a list of (cycle, column, bit, margin in V)."""
    time = wave["time"]
    sae = wave["v(xcore.sae)"]
    vref = wave["v(xcore.vref)"]
    found = []
    for k, cycle in schedule.reads():
        start = schedule.starts[k]
        instant = crossing(time, sae, vdd / 2, start, start + 15e-9)
        reference = value_at(time, vref, instant)
        word = expected[k]
        for column in range(16):
            bitline = value_at(time, wave[f"v(xcore.rbl{column})"], instant)
            bit = word >> column & 1
            margin = reference - bitline if bit else bitline - reference
            found.append((k, column, bit, margin))
    if not found:
        raise WaveError("the schedule holds no read")
    return found


def worst(margins):
    """The smallest margin and where it was read."""
    if not margins:
        raise ValueError("no margins to judge")
    return min(margins, key=lambda item: item[-1])


def pick_code(margins, code, vdd, taps=TAPS):
    """Trim code with the largest worst margin, from margins taken at CODE.

    Moving the reference up by one tap adds vdd/TAPS to every expected-1
    margin and takes it from every expected-0 margin. Ties go to the code
    nearest CODE, then to the lower one."""
    ones = [m for *_, bit, m in margins if bit]
    zeros = [m for *_, bit, m in margins if not bit]
    if not ones or not zeros:
        raise ValueError("the trim needs cells of both polarities")
    low_one, low_zero = min(ones), min(zeros)
    step = vdd / taps
    best = None
    for candidate in range(CODES):
        shift = (candidate - code) * step
        score = min(low_one + shift, low_zero - shift)
        key = (round(score, 9), -abs(candidate - code), -candidate)
        if best is None or key > best[0]:
            best = (key, candidate, score)
    return best[1], best[2]


def retention(margin_at, target, low, high, steps):
    """Hold time at which the margin falls to TARGET.

    MARGIN_AT(hold) simulates one write, hold and read. The bracket
    [LOW, HIGH] is halved STEPS times on a log scale, then the crossing is
    interpolated in log time between the last pass and the last fail.
    Returns (hold, note): HIGH itself when the margin holds there, and
    0.0 when it fails already at LOW."""
    if not 0 < low < high or steps < 1:
        raise ValueError("bad retention bracket")
    at_high = margin_at(high)
    if at_high >= target:
        return high, "holds at the top of the bracket"
    at_low = margin_at(low)
    if at_low < target:
        return 0.0, "fails at the bottom of the bracket"
    for _ in range(steps):
        middle = math.sqrt(low * high)
        value = margin_at(middle)
        if value >= target:
            low, at_low = middle, value
        else:
            high, at_high = middle, value
    share = (at_low - target) / (at_low - at_high)
    hold = math.exp(math.log(low) + share * (math.log(high) - math.log(low)))
    return hold, "interpolated"
