# ---------------------------------------------------------------------------
# spice.py   ngspice runs for the command benches
# ---------------------------------------------------------------------------
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent

FATAL = re.compile(r"^\s*(Error|ERROR)\b|singular matrix|timestep too small|"
                   r"simulation\(s\) aborted|no such vector", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def signoff_files():
    """Header and cell netlist handed over by signoff, both required."""
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value or not pathlib.Path(value).exists():
            raise SimulationError(f"{name} is not set or names no file")
        paths.append(pathlib.Path(value))
    return paths


def condition_header(text, vdd=None, temp=None):
    """The corner header with its supply or temperature moved, as for a
    tester condition; the process, passives and seed are kept."""
    if vdd is not None:
        text, count = re.subn(r"^\.param vdd=\S+", f".param vdd={vdd}",
                              text, flags=re.MULTILINE)
        if count != 1:
            raise SimulationError("header holds no single .param vdd line")
    if temp is not None:
        text, count = re.subn(r"^\.temp \S+", f".temp {temp}", text,
                              flags=re.MULTILINE)
        if count != 1:
            raise SimulationError("header holds no single .temp line")
    return text


def run(deck, folder, name, limit_s=3600):
    """Write DECK as FOLDER/NAME.sp, run ngspice in batch, return the log."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                capture_output=True, text=True,
                                timeout=limit_s)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {limit_s} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}")
    match = FATAL.search(log)
    if match:
        raise SimulationError(f"{name}: ngspice reported {match.group(0)!r}")
    return log
