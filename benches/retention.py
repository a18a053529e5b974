#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# retention.py   hold time to a 50 mV margin after trim
# ---------------------------------------------------------------------------
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from hrsim import command
from hrsim.hold import (around, check_dense, crossing_time, read_plan,
                        worst_polarity)
from hrsim.macro import ALL_ONE, PERIOD, ROWS, Cycle, Schedule
from hrsim.measure import retention, tap_of_code, worst

TARGET = 0.050
SHORTEST = 1e-6
LONGEST = 50e-3
STEPS = 6

# A stored 1 holds its margin within about 10 mV up to 1 ms and falls
# through 50 mV at about 18 ms at ff and 11 ms at tt (85 C), and at about
# 6 ms at ss, 1.62 V. One read a decade covers the flat part, and the reads
# are dense from 4 to 32 ms. A crossing outside the dense reads fails.
SPARSE = (1e-6, 10e-6, 100e-6, 1e-3, 2e-3)
DENSE_FIRST = 4e-3
DENSE_LAST = 32e-3
PER_OCTAVE = 6

GMIN = 1e-14
GMIN_LOW = 1e-15
GMIN_AGREEMENT = 0.10
CRITICAL_ROW = ROWS - 1

# One hold step for every transient of the bench, so that the gmin run
# differs from the main run in gmin alone.
HOLD_STEP = 40e-6


# Both polarities in one transient: the critical row holds 1s in the even
# columns and 0s in the odd ones, every other row the opposite word, so
# each column still leaks against its critical cell and both ends of the
# array see both polarities.
CRITICAL_WORD = 0x5555


def fill(tap):
    """Other rows hold the opposite word, so every column leaks against
    the critical cell."""
    cycles = command.lead_in(tap)
    cycles += [Cycle("write", row=r, data=CRITICAL_WORD ^ ALL_ONE, tap=tap)
               for r in range(ROWS) if r != CRITICAL_ROW]
    cycles.append(Cycle("write", row=CRITICAL_ROW, data=CRITICAL_WORD,
                        tap=tap))
    return cycles


def spaced_cycles(tap, times):
    """One write, then a read at every hold time of TIMES with the clock
    stopped in between. A hold is counted from the end of the write cycle
    to the start of the read cycle."""
    cycles = fill(tap)
    elapsed = 0.0
    for hold in times:
        gap = hold - elapsed
        if gap <= 0:
            raise ValueError("reads closer than one cycle")
        cycles += [Cycle("hold", tap=tap, hold=gap),
                   Cycle("read", row=CRITICAL_ROW, tap=tap)]
        elapsed = hold + PERIOD
    return cycles


def held_margins(result, cycles, bit):
    """(hold, worst margin of the cells storing BIT) for every read of one
    transient."""
    schedule = Schedule(cycles)
    written = max(k for k, c in enumerate(cycles) if c.op == "write")
    end_of_write = schedule.starts[written] + PERIOD
    by_read = {}
    for k, _, stored, margin in result:
        if stored == bit:
            by_read[k] = min(margin, by_read.get(k, margin))
    if not by_read:
        raise ValueError(f"no read of a stored {bit}")
    return [(schedule.starts[k] - end_of_write, by_read[k])
            for k in sorted(by_read)]


def bench_spaced(header, netlist, folder, vdd, tap):
    times = read_plan(SPARSE, DENSE_FIRST, DENSE_LAST, PER_OCTAVE)
    print(f"# {len(times)} reads a transient")

    def hold_of(gmin, name, times, bits=(1, 0)):
        cycles = spaced_cycles(tap, times)
        result = command.margins(header, netlist, folder, cycles, vdd, name,
                                 gmin, HOLD_STEP)
        held = {}
        for bit in bits:
            points = held_margins(result, cycles, bit)
            for hold, margin in points:
                print(f"# stored {bit}, gmin {gmin:g}, hold "
                      f"{hold * 1e6:.3f} us: margin {margin * 1e3:.2f} mV")
            held[bit] = crossing_time(points, TARGET)
        return held

    held = hold_of(GMIN, "hold", times)
    bit = worst_polarity({b: held[b][0] for b in held})
    check_dense(*held[bit], DENSE_FIRST, DENSE_LAST)

    # gmin check on the reads that bracket the crossing by 10% each side
    near = around(times, held[bit][0], GMIN_AGREEMENT)
    low_gmin, note = hold_of(GMIN_LOW, "hold_gmin", near, (bit,))[bit]
    if note != "interpolated":
        raise RuntimeError(
            f"with a tenfold lower gmin the margin crosses outside the reads "
            f"from {near[0] * 1e6:.1f} to {near[-1] * 1e6:.1f} us ({note}), "
            f"so gmin moves retention by more than {GMIN_AGREEMENT:.0%}")
    return held, bit, low_gmin


def bench_bisect(header, netlist, folder, vdd, tap):
    """The first cut's method, a run per hold time, kept to check the
    spaced reads against."""
    runs = []

    def search(bit, gmin):
        def margin_at(hold):
            name = f"bisect{bit}_{len(runs):02d}"
            runs.append(name)
            cycles = fill(tap) + [
                Cycle("hold", tap=tap, hold=hold),
                Cycle("read", row=CRITICAL_ROW, tap=tap)]
            result = command.margins(header, netlist, folder, cycles, vdd,
                                     name, gmin)
            value = worst([item for item in result if item[2] == bit])[-1]
            print(f"# stored {bit}, hold {hold * 1e6:.3f} us, gmin {gmin:g}:"
                  f" margin {value * 1e3:.2f} mV")
            return value
        return retention(margin_at, TARGET, SHORTEST, LONGEST, STEPS)

    held = {bit: search(bit, GMIN) for bit in (1, 0)}
    bit = worst_polarity({b: held[b][0] for b in held})
    low_gmin, _ = search(bit, GMIN_LOW)
    return held, bit, low_gmin


def bench(bisect=False):
    header, netlist, folder, vdd = command.environment()
    code = command.tester_trim(header, netlist, folder)
    tap = tap_of_code(code)
    method = bench_bisect if bisect else bench_spaced
    held, bit, low_gmin = method(header, netlist, folder, vdd, tap)
    hold, note = held[bit]
    shift = abs(low_gmin - hold) / max(hold, 1e-12)
    for polarity in (1, 0):
        print(f"# stored {polarity}: {held[polarity][0] * 1e6:.3f} us, "
              f"{held[polarity][1]}")
    print(f"# worst data: stored {bit}, {note}")
    print(f"trim_code = {code}")
    print(f"worst_bit = {bit}")
    print(f"gmin_shift_pct = {shift * 100:.2f}")
    print(f"retention_us = {hold * 1e6:.3f}")
    if shift > GMIN_AGREEMENT:
        raise RuntimeError(f"retention moves {shift:.1%} with a tenfold lower"
                           " gmin, so gmin sets it")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--bisect", action="store_true",
                        help="a run per hold time, as a check of the "
                        "spaced reads")
    arguments = parser.parse_args()
    command.main(lambda: bench(arguments.bisect))
