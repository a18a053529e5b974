# ---------------------------------------------------------------------------
# measure.py   decision-instant margins, read errors, trim pick, retention
# ---------------------------------------------------------------------------
import math

from .waves import WaveError, crossing, value_at

TAPS = 36
LOWEST_TAP = 14
FIRST_TRIM_TAP = LOWEST_TAP + 1
CODES = 16
SAMPLE = 19e-9             # dout is read 1 ns before the next rising edge


def tap_of_code(code):
    """tap[4:0] value (string tap minus LOWEST_TAP) of trim code CODE."""
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} out of range")
    return FIRST_TRIM_TAP + code - LOWEST_TAP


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


def read_errors(wave, schedule, vdd, expected, sample=SAMPLE):
    """Every read whose dout differs from the stored bit, SAMPLE after the
    cycle starts. Returns a list of (cycle, column, bit)."""
    time = wave["time"]
    wrong = []
    reads = schedule.reads()
    if not reads:
        raise WaveError("the schedule holds no read")
    for k, _ in reads:
        instant = schedule.starts[k] + sample
        word = expected[k]
        for column in range(16):
            name = f"v(dout{column})"
            if name not in wave:
                raise WaveError(f"the run saved no {name}")
            level = value_at(time, wave[name], instant)
            bit = word >> column & 1
            if (level > vdd / 2) != bool(bit):
                wrong.append((k, column, bit))
    return wrong


def judged(margins, errors):
    """Margins with every misread cell held to zero at most, so that no
    misread passes on a positive rbl - vref."""
    misread = {(k, column) for k, column, _ in errors}
    unknown = misread - {(k, column) for k, column, *_ in margins}
    if unknown:
        raise ValueError(f"read errors of cells without a margin: "
                         f"{sorted(unknown)}")
    return [(k, column, bit, min(m, 0.0) if (k, column) in misread else m)
            for k, column, bit, m in margins]


def worst(margins):
    """The smallest margin and where it was read."""
    if not margins:
        raise ValueError("no margins to judge")
    return min(margins, key=lambda item: item[-1])


def shifted(margins, code, to_code, vdd, taps=TAPS):
    """Margins taken at CODE as they stand at TO_CODE: a tap up adds
    vdd/TAPS to every expected-1 margin and takes it from every
    expected-0 margin."""
    shift = (to_code - code) * vdd / taps
    return [(k, column, bit, m + shift if bit else m - shift)
            for k, column, bit, m in margins]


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


def centre_tap(margins, code, vdd, taps=TAPS):
    """String tap, not rounded or clamped, at which the worst expected-1
    and expected-0 margins of a run at CODE would be equal."""
    low_one = min(m for *_, bit, m in margins if bit)
    low_zero = min(m for *_, bit, m in margins if not bit)
    return FIRST_TRIM_TAP + code + (low_zero - low_one) / 2 / (vdd / taps)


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
