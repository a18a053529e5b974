# ---------------------------------------------------------------------------
# command.py   whole-macro decks for the Python command benches
# ---------------------------------------------------------------------------
import os
import pathlib
import sys
from dataclasses import dataclass

from .macro import (ALL_ONE, COLUMNS, ROWS, STEP_CAP, Cycle, Schedule,
                    checker_word, core_instance, expected_words, options,
                    saves, sources, tran)
from .measure import (decision_margins, judged, pick_code, read_errors,
                      tap_of_code)
from .spice import ROOT, SimulationError, condition_header, run, signoff_files
from .waves import read_wrdata

TESTER_VDD = 1.8
TESTER_TEMP = 27
START_CODE = 8
HELD_OPTIONS = ".option chgtol=3e-15"

# Runs start on their first write. Idle cycles ahead of it moved neither
# the worst margin nor the trim window, only the strong stored 1s of the
# first read, which read a little weaker without them.
LEAD_IN = 0

# rows read by the trim, nearest and farthest from the amplifiers
TRIM_ROWS = (0, ROWS - 1)

# A solid word turns every amplifier's kick on the shared vref the same
# way, where checkerboard cancels half of it. The all-0 word is read in the
# row nearest the amplifiers, where one read as all-1 at ss before the
# sampled inputs (design notes 5.1), and the all-1 word at the far end of
# the bitlines.
SOLID_ROWS = {0: 0, ROWS - 1: ALL_ONE}

WAVE_NODES = (["xcore.sae", "xcore.vref"]
              + [f"xcore.rbl{c}" for c in range(COLUMNS)]
              + [f"dout{c}" for c in range(COLUMNS)])


@dataclass
class Trim:
    code: int           # code the die keeps
    run_code: int       # code of the run it was picked from
    margins: list       # margins of that run, which read every bit right


def environment():
    """Header text, cell netlist, run folder and supply of this run."""
    header, netlist = signoff_files()
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise SimulationError("SIGNOFF_DIR or SIGNOFF_VDD is not set")
    return header.read_text(), netlist, pathlib.Path(folder), float(vdd)


def at_tester_condition():
    """True when this run's own supply and temperature are the tester's."""
    vdd, temp = os.environ.get("SIGNOFF_VDD"), os.environ.get("SIGNOFF_TEMP")
    if not vdd or not temp:
        raise SimulationError("SIGNOFF_VDD or SIGNOFF_TEMP is not set")
    return (abs(float(vdd) - TESTER_VDD) < 1e-6
            and abs(float(temp) - TESTER_TEMP) < 1e-6)


def lead_in(tap):
    return [Cycle("idle", tap=tap) for _ in range(LEAD_IN)]


def checker_cycles(tap, rows=range(ROWS)):
    """Checkerboard into ROWS, read back, then the inverse."""
    cycles = lead_in(tap)
    for inverse in (False, True):
        cycles += [Cycle("write", row=r, data=checker_word(r, inverse), tap=tap)
                   for r in rows]
        cycles += [Cycle("read", row=r, tap=tap) for r in rows]
    return cycles


def two_row_cycles(tap):
    return checker_cycles(tap, TRIM_ROWS)


def solid_cycles(tap):
    rows = sorted(SOLID_ROWS)
    return ([Cycle("write", row=r, data=SOLID_ROWS[r], tap=tap) for r in rows]
            + [Cycle("read", row=r, tap=tap) for r in rows])


def corner_cycles(tap):
    """Checkerboard and inverse in every row, then the solid words."""
    return checker_cycles(tap) + solid_cycles(tap)


def deck(header_text, netlist, cycles, gmin, title, hold_step=None):
    """Deck text of CYCLES. Holds step at most HOLD_STEP, by default a
    200th of the longest hold."""
    schedule = Schedule(cycles)
    longest = max([c.hold for c in cycles if c.op == "hold"] + [0.0])
    limit = max(STEP_CAP, hold_step or longest / 200)
    # A run with holds of microseconds cannot cap its step at STEP_CAP, so
    # its reads keep the 3 fC charge tolerance that resolved them before
    # the cap (design notes 12.1 and 12.5).
    held = [HELD_OPTIONS] if longest > 0 else []
    text = "\n".join([
        title,
        header_text,
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'hr_core.spice'}",
        options(gmin),
        *held,
        sources(schedule),
        core_instance(),
        saves([f"v({node})" for node in WAVE_NODES]),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        tran(schedule.stop, cap=limit),
        "rusage all",
        "wrdata wave.txt " + " ".join(f"v({n})" for n in WAVE_NODES),
        ".endc",
        ".end",
        "",
    ])
    return schedule, text


def reads(header_text, netlist, folder, cycles, vdd, name, gmin=1e-12,
          hold_step=None):
    """Run CYCLES; return the decision-instant margin of every read and
    the reads whose dout differs from the stored bit."""
    schedule, text = deck(header_text, netlist, cycles, gmin,
                          f"huiretain {name} run", hold_step)
    run(text, folder / name, name)
    wave = read_wrdata(folder / name / "wave.txt")
    expected = expected_words(cycles)
    return (decision_margins(wave, schedule, vdd, expected),
            read_errors(wave, schedule, vdd, expected))


def margins(header_text, netlist, folder, cycles, vdd, name, gmin=1e-12,
            hold_step=None):
    """Run CYCLES and return the margin of every read, a misread cell
    counted at zero or below."""
    found, errors = reads(header_text, netlist, folder, cycles, vdd, name,
                          gmin, hold_step)
    return judged(found, errors)


def trim(header_text, netlist, folder, cycles_at=two_row_cycles):
    """Trim of this process corner and sample, found at the tester
    condition with fresh data, as the die keeps it. CYCLES_AT(tap) gives
    the cycles of a trim run, by default checkerboard and inverse in the
    nearest and farthest rows.

    A run that misread gives no code. The code picked from its margins is
    tried in a second run, and the trim fails unless that run reads every
    bit right."""
    tester = condition_header(header_text, vdd=TESTER_VDD, temp=TESTER_TEMP)
    code = START_CODE
    for name in ("trim", "trim_again"):
        found, errors = reads(tester, netlist, folder,
                              cycles_at(tap_of_code(code)), TESTER_VDD,
                              name)
        picked, _ = pick_code(found, code, TESTER_VDD)
        if not errors:
            return Trim(picked, code, found)
        print(f"# {name} at code {code} misread {len(errors)} bits, "
              f"first {errors[0]}")
        if picked == code:
            break
        code = picked
    raise SimulationError(f"the trim misread at code {code}")


def tester_trim(header_text, netlist, folder):
    """Trim code of this process corner and sample, from the two rows."""
    return trim(header_text, netlist, folder).code


def main(body):
    """Run BODY, turning any failure into a non-zero exit."""
    try:
        body()
    except Exception as error:  # every failure must void the run
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
