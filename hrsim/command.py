# ---------------------------------------------------------------------------
# command.py   whole-macro decks for the Python command benches
# ---------------------------------------------------------------------------
import os
import pathlib
import sys

from .macro import (COLUMNS, ROWS, Cycle, Schedule, checker_word,
                    core_instance, expected_words, options, saves, sources)
from .measure import decision_margins, pick_code, tap_of_code
from .spice import ROOT, SimulationError, condition_header, run, signoff_files
from .waves import read_wrdata

TESTER_VDD = 1.8
TESTER_TEMP = 27
START_CODE = 8
WAVE_NODES = (["xcore.sae", "xcore.vref"]
              + [f"xcore.rbl{c}" for c in range(COLUMNS)])


def environment():
    """Header text, cell netlist, run folder and supply of this run."""
    header, netlist = signoff_files()
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise SimulationError("SIGNOFF_DIR or SIGNOFF_VDD is not set")
    return header.read_text(), netlist, pathlib.Path(folder), float(vdd)


def checker_cycles(tap):
    cycles = [Cycle("idle", tap=tap), Cycle("idle", tap=tap)]
    for inverse in (False, True):
        cycles += [Cycle("write", row=r, data=checker_word(r, inverse), tap=tap)
                   for r in range(ROWS)]
        cycles += [Cycle("read", row=r, tap=tap) for r in range(ROWS)]
    return cycles


def deck(header_text, netlist, cycles, gmin, title):
    schedule = Schedule(cycles)
    longest = max([c.hold for c in cycles if c.op == "hold"] + [0.0])
    limit = max(1e-9, longest / 200)
    text = "\n".join([
        title,
        header_text,
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'hr_array.spice'}",
        f".include {ROOT / 'spice' / 'hr_core.spice'}",
        options(gmin),
        sources(schedule),
        core_instance(),
        saves([f"v({node})" for node in WAVE_NODES]),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1n {schedule.stop * 1e9:.3f}n 0 {limit * 1e9:.3f}n",
        "wrdata wave.txt " + " ".join(f"v({n})" for n in WAVE_NODES),
        ".endc",
        ".end",
        "",
    ])
    return schedule, text


def margins(header_text, netlist, folder, cycles, vdd, name, gmin=1e-12):
    """Run CYCLES and return the decision-instant margin of every read."""
    schedule, text = deck(header_text, netlist, cycles, gmin,
                          f"huiretain {name} run")
    run(text, folder / name, name)
    wave = read_wrdata(folder / name / "wave.txt")
    return decision_margins(wave, schedule, vdd, expected_words(cycles))


def tester_trim(header_text, netlist, folder):
    """Trim code of this process corner and sample, found at the tester
    condition with fresh checkerboard data, as the die keeps it."""
    tester = condition_header(header_text, vdd=TESTER_VDD, temp=TESTER_TEMP)
    found = margins(tester, netlist, folder,
                    checker_cycles(tap_of_code(START_CODE)), TESTER_VDD,
                    "trim")
    code, _ = pick_code(found, START_CODE, TESTER_VDD)
    return code


def main(body):
    """Run BODY, turning any failure into a non-zero exit."""
    try:
        body()
    except Exception as error:  # every failure must void the run
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
