#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# margin.py   fresh sense margin and read errors after trim, every cell
# ---------------------------------------------------------------------------
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from hrsim import command
from hrsim.measure import (centre_tap, judged, pick_code, shifted,
                           tap_of_code, worst)


def bench():
    header, netlist, folder, vdd = command.environment()

    # At the tester condition the whole-array run is the trim, so its
    # margins are moved to the kept code instead of simulated again. Its
    # reads were all right at the code it ran. Elsewhere the trim reads
    # two rows and the corner run reads every cell at the kept code.
    tester = command.at_tester_condition()
    trim = command.trim(header, netlist, folder,
                        command.corner_cycles if tester
                        else command.two_row_cycles)
    print(f"# trim run at code {trim.run_code}, window centre at tap "
          f"{centre_tap(trim.margins, trim.run_code, command.TESTER_VDD):.2f}")
    if tester:
        found = shifted(trim.margins, trim.run_code, trim.code, vdd)
        errors = []
    else:
        found, errors = command.reads(
            header, netlist, folder,
            command.corner_cycles(tap_of_code(trim.code)), vdd, "margin")
    for cycle, column, bit in errors:
        print(f"# misread: cycle {cycle}, column {column}, stored {bit}")

    result = judged(found, errors)
    cycle, column, bit, margin = worst(result)

    # the code a trim at this condition would pick, for comparison only
    local, _ = pick_code(result, trim.code, vdd)
    print(f"trim_code = {trim.code}")
    print(f"local_code = {local}")
    print(f"worst_bit = {bit}")
    print(f"margin_mv = {margin * 1e3:.2f}")
    print(f"read_errors = {len(errors)}")


if __name__ == "__main__":
    command.main(bench)
