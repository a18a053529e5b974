#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# retention.py   hold time to a 50 mV margin after trim
# ---------------------------------------------------------------------------
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from hrsim import command
from hrsim.hold import crossing_time, spaced_times, worst_polarity
from hrsim.macro import ALL_ONE, PERIOD, ROWS, Cycle, Schedule
from hrsim.measure import retention, tap_of_code, worst

TARGET = 0.050
SHORTEST = 1e-6
LONGEST = 50e-3
PER_OCTAVE = 4
STEPS = 6
GMIN = 1e-14
GMIN_LOW = 1e-15
GMIN_AGREEMENT = 0.10
CRITICAL_ROW = ROWS - 1


def fill(tap, bit):
    """Other rows hold the opposite word, so every column leaks against
    the critical cell."""
    other = 0 if bit else ALL_ONE
    cycles = [Cycle("idle", tap=tap), Cycle("idle", tap=tap)]
    cycles += [Cycle("write", row=r, data=other, tap=tap)
               for r in range(ROWS) if r != CRITICAL_ROW]
    cycles.append(Cycle("write", row=CRITICAL_ROW,
                        data=ALL_ONE if bit else 0, tap=tap))
    return cycles


def spaced_cycles(tap, bit, times):
    """One write, then a read at every hold time of TIMES with the clock
    stopped in between. A hold is counted from the end of the write cycle
    to the start of the read cycle."""
    cycles = fill(tap, bit)
    elapsed = 0.0
    for hold in times:
        gap = hold - elapsed
        if gap <= 0:
            raise ValueError("reads closer than one cycle")
        cycles += [Cycle("hold", tap=tap, hold=gap),
                   Cycle("read", row=CRITICAL_ROW, tap=tap)]
        elapsed = hold + PERIOD
    return cycles


def held_margins(result, cycles):
    """(hold, worst margin of the row) for every read of one transient."""
    schedule = Schedule(cycles)
    written = max(k for k, c in enumerate(cycles) if c.op == "write")
    end_of_write = schedule.starts[written] + PERIOD
    by_read = {}
    for k, _, _, margin in result:
        by_read[k] = min(margin, by_read.get(k, margin))
    return [(schedule.starts[k] - end_of_write, by_read[k])
            for k in sorted(by_read)]


def bench_spaced(header, netlist, folder, vdd, tap):
    times = spaced_times(SHORTEST, LONGEST, PER_OCTAVE)

    def hold_of(bit, gmin, name):
        cycles = spaced_cycles(tap, bit, times)
        result = command.margins(header, netlist, folder, cycles, vdd, name,
                                 gmin)
        points = held_margins(result, cycles)
        for hold, margin in points:
            print(f"# stored {bit}, gmin {gmin:g}, hold {hold * 1e6:.3f} us:"
                  f" margin {margin * 1e3:.2f} mV")
        return crossing_time(points, TARGET)

    held = {bit: hold_of(bit, GMIN, f"hold{bit}") for bit in (1, 0)}
    bit = worst_polarity({b: held[b][0] for b in held})
    low_gmin, _ = hold_of(bit, GMIN_LOW, f"hold{bit}_gmin")
    return held, bit, low_gmin


def bench_bisect(header, netlist, folder, vdd, tap):
    """The first cut's method, a run per hold time, kept to check the
    spaced reads against."""
    runs = []

    def search(bit, gmin):
        def margin_at(hold):
            name = f"bisect{bit}_{len(runs):02d}"
            runs.append(name)
            cycles = fill(tap, bit) + [
                Cycle("hold", tap=tap, hold=hold),
                Cycle("read", row=CRITICAL_ROW, tap=tap)]
            result = command.margins(header, netlist, folder, cycles, vdd,
                                     name, gmin)
            value = worst(result)[-1]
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
