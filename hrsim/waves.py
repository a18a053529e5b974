# ---------------------------------------------------------------------------
# waves.py   ngspice output readers and waveform probes
# ---------------------------------------------------------------------------
import math
import pathlib
import re

import numpy

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class WaveError(RuntimeError):
    pass


def read_wrdata(path):
    """Columns of a file written by wrdata with wr_singlescale and
    wr_vecnames set; returns a dict of numpy arrays by vector name."""
    path = pathlib.Path(path)
    if not path.exists():
        raise WaveError(f"no waveform file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two time points")
    names = lines[0].split()
    if names[0] != "time":
        raise WaveError(f"{path}: first column is {names[0]!r}, not time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, "
                            f"expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from None
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise WaveError(f"{path}: non-finite sample")
    if numpy.any(numpy.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name: data[:, i] for i, name in enumerate(names)}


def figures(text):
    """The 'name = number' lines of a run's output, as floats."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise WaveError(f"non-finite figure in {line!r}")
            found[match.group(1)] = value
    return found


def crossing(time, signal, level, start, stop, rising=True):
    """Time of the first crossing of level in [start, stop], linearly
    interpolated; rising or falling edge only."""
    inside = numpy.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        raise WaveError(f"no samples between {start:.4g} and {stop:.4g} s")
    first, last = inside[0], inside[-1]
    for i in range(max(first, 1), last + 1):
        before, after = signal[i - 1], signal[i]
        if rising and before < level <= after or \
                not rising and before > level >= after:
            share = (level - before) / (after - before)
            return time[i - 1] + share * (time[i] - time[i - 1])
    edge = "rising" if rising else "falling"
    raise WaveError(f"no {edge} crossing of {level:.4g} between "
                    f"{start:.4g} and {stop:.4g} s")


def value_at(time, signal, instant):
    if instant < time[0] or instant > time[-1]:
        raise WaveError(f"{instant:.4g} s lies outside the run")
    return float(numpy.interp(instant, time, signal))
