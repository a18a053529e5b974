#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# margin.py   fresh sense margin after trim, every cell
# ---------------------------------------------------------------------------
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from hrsim import command
from hrsim.measure import pick_code, tap_of_code, worst


def bench():
    header, netlist, folder, vdd = command.environment()
    code = command.tester_trim(header, netlist, folder)

    result = command.margins(header, netlist, folder,
                             command.checker_cycles(tap_of_code(code)),
                             vdd, "margin")
    cycle, column, bit, margin = worst(result)

    # the code a trim at this condition would pick, for comparison only
    local, _ = pick_code(result, code, vdd)
    print(f"trim_code = {code}")
    print(f"local_code = {local}")
    print(f"worst_bit = {bit}")
    print(f"margin_mv = {margin * 1e3:.2f}")


if __name__ == "__main__":
    command.main(bench)
