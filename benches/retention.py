#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# retention.py   hold time to a 50 mV margin after trim
# ---------------------------------------------------------------------------
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from hrsim import command
from hrsim.macro import ALL_ONE, ROWS, Cycle
from hrsim.measure import retention, tap_of_code, worst

TARGET = 0.050
SHORTEST = 1e-6
LONGEST = 50e-3
STEPS = 6
GMIN = 1e-14
GMIN_LOW = 1e-15
GMIN_AGREEMENT = 0.10
CRITICAL_ROW = ROWS - 1


def hold_cycles(tap, bit, hold):
    """Other rows hold the opposite word, so every column leaks against
    the critical cell; the clock stops during the hold."""
    other = 0 if bit else ALL_ONE
    cycles = [Cycle("idle", tap=tap), Cycle("idle", tap=tap)]
    cycles += [Cycle("write", row=r, data=other, tap=tap)
               for r in range(ROWS) if r != CRITICAL_ROW]
    cycles += [Cycle("write", row=CRITICAL_ROW, data=ALL_ONE if bit else 0,
                     tap=tap),
               Cycle("hold", tap=tap, hold=hold),
               Cycle("read", row=CRITICAL_ROW, tap=tap)]
    return cycles


def bench():
    header, netlist, folder, vdd = command.environment()
    code = command.tester_trim(header, netlist, folder)
    tap = tap_of_code(code)
    runs = []

    def search(bit, gmin):
        def margin_at(hold):
            name = f"hold{bit}_{len(runs):02d}"
            runs.append(name)
            result = command.margins(header, netlist, folder,
                                     hold_cycles(tap, bit, hold), vdd, name,
                                     gmin)
            value = worst(result)[-1]
            print(f"# stored {bit}, hold {hold * 1e6:.3f} us, gmin {gmin:g}:"
                  f" margin {value * 1e3:.2f} mV")
            return value
        return retention(margin_at, TARGET, SHORTEST, LONGEST, STEPS)

    held = {bit: search(bit, GMIN) for bit in (1, 0)}
    bit = min(held, key=lambda b: held[b][0])
    hold, note = held[bit]
    low_gmin, _ = search(bit, GMIN_LOW)
    shift = abs(low_gmin - hold) / max(hold, 1e-12)
    print(f"# worst data: stored {bit}, {note}")
    print(f"trim_code = {code}")
    print(f"worst_bit = {bit}")
    print(f"gmin_shift_pct = {shift * 100:.2f}")
    print(f"retention_us = {hold * 1e6:.3f}")
    if shift > GMIN_AGREEMENT:
        raise RuntimeError(f"retention moves {shift:.1%} with a tenfold lower"
                           " gmin, so gmin sets it")


if __name__ == "__main__":
    command.main(bench)
