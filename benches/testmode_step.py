#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# testmode_step.py   windowed step limit against a global step cap
# ---------------------------------------------------------------------------
"""Run the testmode deck twice at each corner through `signoff sim`, as
committed (step limit over each access) and with a global 0.2 ns step cap,
and compare the pass flag and the dout word of every read that the
sequencer compares. Usage: python3 benches/testmode_step.py [-j N] CORNER
[CORNER...], with at most N runs at a time (2 by default). The runs and
record.md go to build/testmode_step. Exits non-zero when a run fails or
the two runs of a corner differ."""

import pathlib
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import gen_decks  # noqa: E402
from hrsim.macro import PERIOD, ROWS, checker_word  # noqa: E402
from hrsim.waves import WaveError, read_wrdata  # noqa: E402

CONFIG = ROOT / "signoff" / "huiretain.toml"
DECK = ROOT / "benches" / "testmode.sp"
CAP = 0.2e-9
COUNTS = ("Transient timepoints", "Accepted timepoints",
          "Rejected timepoints")
PASS_FLAG = re.compile(r"^\s*pass_flag\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class RecordError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Capped variant
# ---------------------------------------------------------------------------
def capped_deck(text, cap=CAP):
    """TEXT with the step limit of its one tran line set to CAP, and the
    dummy elements of the windowed limit left out."""
    lines = text.split("\n")
    found = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    if len(found) != 1:
        raise RecordError(f"{len(found)} tran lines in the deck, expected 1")
    fields = lines[found[0]].split()
    if len(fields) != 5:
        raise RecordError(f"unexpected tran line {lines[found[0]]!r}")
    fields[4] = f"{cap * 1e9:g}n"
    lines[found[0]] = " ".join(fields)
    kept = [line for line in lines
            if line.split(" ")[0] not in gen_decks.LIMIT_ELEMENTS]
    if len(lines) - len(kept) != len(gen_decks.LIMIT_ELEMENTS):
        raise RecordError("the deck does not hold the step limit elements "
                          + ", ".join(gen_decks.LIMIT_ELEMENTS))
    return "\n".join(kept)


def capped_config(text, deck):
    """The sign-off configuration TEXT with the testmode bench on DECK."""
    old = 'deck    = "benches/testmode.sp"'
    if text.count(old) != 1:
        raise RecordError("the configuration does not name "
                          "benches/testmode.sp exactly once")
    return text.replace(old, f'deck    = "{deck}"')


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------
def log_figures(path):
    """pass_flag and the point counts printed by `rusage all`."""
    path = pathlib.Path(path)
    if not path.exists():
        raise RecordError(f"no run log {path}")
    text = path.read_text(errors="replace")
    found = {}
    for name in COUNTS:
        match = re.search(rf"^{name} = (\d+)\s*$", text, re.M)
        if not match:
            raise RecordError(f"{path}: no line '{name}'")
        found[name] = int(match.group(1))
    flags = PASS_FLAG.findall(text)
    if len(flags) != 1:
        raise RecordError(f"{path}: {len(flags)} pass_flag lines")
    found["pass_flag"] = float(flags[0])
    return found


def rising(time_s, signal, level):
    """Times where SIGNAL rises through LEVEL, interpolated."""
    above = signal > level
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    fraction = ((level - signal[index])
                / (signal[index + 1] - signal[index]))
    return time_s[index] + fraction * (time_s[index + 1] - time_s[index])


def decisions(wave, columns=16):
    """(sample time, dout word) of every read after the start of the test:
    each core clock edge with ren high, sampled at the next edge of the
    sequencer clock, where hr_ctrl compares it."""
    time_s = wave["time"]
    half = 0.5 * float(numpy.max(wave["v(clk)"]))
    if half < 0.25:
        raise RecordError("the core clock never rose")
    start = gen_decks.clock_edge(gen_decks.START_EDGE)
    found = []
    for edge in rising(time_s, wave["v(clk)"], half):
        if edge < start:
            continue
        if numpy.interp(edge, time_s, wave["v(ren)"]) < half:
            continue
        cycle = numpy.floor((edge - gen_decks.CLOCK_FIRST_RISE) / PERIOD)
        sample = gen_decks.clock_edge(int(cycle) + 1) - 1e-12
        if sample > time_s[-1]:
            raise RecordError(f"read at {edge:.4g} s sampled after the run")
        word = 0
        for c in range(columns):
            if numpy.interp(sample, time_s, wave[f"v(dout{c})"]) > half:
                word |= 1 << c
        found.append((sample, word))
    return found


def cycle_points(wave):
    """Time points of each access cycle and of each cycle of the sequencer
    with no core clock edge."""
    time_s = wave["time"]
    half = 0.5 * float(numpy.max(wave["v(clk)"]))
    cycle = numpy.floor((time_s - gen_decks.CLOCK_FIRST_RISE) / PERIOD)
    cycle = cycle.astype(int)
    counts = numpy.bincount(cycle[cycle >= 0])
    edges = gen_decks.clock_edge(numpy.arange(len(counts)))
    access = numpy.interp(edges + PERIOD / 4, time_s, wave["v(clk)"]) > half
    return counts[access], counts[~access]


def expected_words(count, polarity_passes=2):
    """The checkerboard word of each compared read, in the order read."""
    per_pass = count // polarity_passes
    return [checker_word(k % per_pass) for k in range(count)]


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------
def compare(first, second):
    """Differing bits of two lists of decisions, read by read; the lists
    must hold the same reads at the same instants."""
    if len(first) != len(second):
        raise RecordError(f"{len(first)} reads against {len(second)}")
    differing = []
    for (time_a, word_a), (time_b, word_b) in zip(first, second):
        if abs(time_a - time_b) > 1e-12:
            raise RecordError(f"reads at {time_a:.6g} s and {time_b:.6g} s")
        diff = word_a ^ word_b
        if diff:
            differing.append((time_a, word_a, word_b, bin(diff).count("1")))
    return differing


def summary(folder):
    """Figures of one run folder of `signoff sim`."""
    logs = list(pathlib.Path(folder).glob("spec/testmode/*/run.log"))
    if len(logs) != 1:
        raise RecordError(f"{folder}: {len(logs)} testmode run logs")
    found = log_figures(logs[0])
    wave = read_wrdata(logs[0].parent / gen_decks.WAVE_FILE)
    found["reads"] = decisions(wave)
    found["access"], found["other"] = cycle_points(wave)
    return found


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def simulate(config, corner, out):
    began = time.monotonic()
    done = subprocess.run(["signoff", "sim", str(config), "testmode",
                           "--corner", corner, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    (pathlib.Path(out).parent / f"{pathlib.Path(out).name}.log").write_text(
        done.stdout + done.stderr)
    return done.returncode, time.monotonic() - began


def record(corners, folder, jobs):
    """Figures of the windowed and the capped run at each of CORNERS, with
    at most JOBS runs at a time."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "testmode_capped.sp"
    deck.write_text(capped_deck(DECK.read_text()))
    config = folder / "huiretain.toml"
    config.write_text(capped_config(CONFIG.read_text(),
                                    deck.relative_to(ROOT)))
    runs = {}
    for corner in corners:
        runs[corner, "windowed"] = (CONFIG, folder / f"windowed_{corner}")
        runs[corner, "capped"] = (config, folder / f"capped_{corner}")
    with ThreadPoolExecutor(jobs) as pool:
        started = {key: pool.submit(simulate, cfg, key[0], out)
                   for key, (cfg, out) in runs.items()}
    figures = {corner: {} for corner in corners}
    for (corner, name), job in started.items():
        code, seconds = job.result()
        found = summary(runs[corner, name][1])
        found["seconds"], found["exit"] = seconds, code
        figures[corner][name] = found
    return figures


def report(corner, figures):
    lines = [f"testmode step record at {corner}", "",
             "| Run | pass_flag | Wall (s) | Points | Accepted | Rejected "
             "| Access points (mean, max) | Other cycles (mean, max) |",
             "|---|---|---|---|---|---|---|---|"]
    for name, found in figures.items():
        access, other = found["access"], found["other"]
        lines.append(
            f"| {name} | {found['pass_flag']:g} | {found['seconds']:.0f} "
            f"| {found['Transient timepoints']} "
            f"| {found['Accepted timepoints']} "
            f"| {found['Rejected timepoints']} "
            f"| {access.mean():.0f}, {access.max()} in {len(access)} "
            f"| {other.mean():.1f}, {other.max()} in {len(other)} |")
    windowed, capped = figures["windowed"], figures["capped"]
    differing = compare(windowed["reads"], capped["reads"])
    expected = expected_words(len(windowed["reads"]))
    lines.append("")
    lines.append(f"compared reads: {len(windowed['reads'])} of "
                 f"{2 * ROWS}, differing reads: {len(differing)}, "
                 f"differing bits: {sum(d[3] for d in differing)}")
    for name, found in figures.items():
        off = sum(bin(word ^ want).count("1") for (_, word), want
                  in zip(found["reads"], expected))
        lines.append(f"{name}: bits off the written checkerboard: {off}")
    for sample, word_a, word_b, bits in differing:
        lines.append(f"  read sampled at {sample * 1e9:.1f} ns: "
                     f"{word_a:04x} against {word_b:04x}")
    good = (not differing and len(windowed["reads"]) == 2 * ROWS
            and windowed["pass_flag"] == capped["pass_flag"]
            and all(f["exit"] == 0 for f in figures.values()))
    return "\n".join(lines), good


def main(argv):
    jobs = 2
    if argv[1:2] == ["-j"] and len(argv) > 2 and argv[2].isdigit():
        jobs, argv = int(argv[2]), argv[:1] + argv[3:]
    corners = argv[1:]
    if not corners or jobs < 1:
        raise SystemExit(__doc__)
    folder = ROOT / "build" / "testmode_step"
    texts, good = [], True
    try:
        for corner, found in record(corners, folder, jobs).items():
            text, same = report(corner, found)
            texts.append(text)
            good = good and same
    except (RecordError, WaveError) as error:
        raise SystemExit(f"testmode_step: {error}") from None
    (folder / "record.md").write_text("\n\n".join(texts) + "\n")
    print("\n\n".join(texts))
    if not good:
        raise SystemExit("testmode_step: the two runs differ or failed")


if __name__ == "__main__":
    main(sys.argv)
