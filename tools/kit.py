# ---------------------------------------------------------------------------
# kit.py   SKY130 corner headers and block bench runner
# ---------------------------------------------------------------------------
"""Write a model header for one corner and run a plain ngspice deck with it.

The run deck is laid out as signoff lays out its own: title line, model
header (models, seed, temperature, vdd), the leaf cells of spice/, then the
deck body with $ROOT set to the project root. Block benches run here and
rows run by signoff therefore see the same models and cells.
"""

import argparse
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# name: process, vdd, temp, res, cap
CORNERS = {
    "tt": ("tt", 1.80, 27, "typical", "typical"),
    "ss": ("ss", 1.62, 0, "high", "high"),
    "ff": ("ff", 1.98, 85, "low", "low"),
    "sf": ("sf", 1.62, 0, "high", "high"),
    "fs": ("fs", 1.98, 85, "low", "low"),
}


def combined():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("kit: PDK_ROOT is not set")
    path = pathlib.Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not path.is_dir():
        raise SystemExit(f"kit: no combined models under {path}")
    return path


def header(process, vdd, temp, res="typical", cap="typical", seed=1,
           mismatch=False):
    base = combined()
    res_nom = {"typical": "nom"}.get(res, res)
    cap_nom = {"typical": "nom"}.get(cap, cap)
    lines = [
        f"* {process} {vdd} V {temp} C res {res} cap {cap}",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res_nom}.spice",
        f"continuous/parameters_cap_{cap_nom}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{res}__cap_{cap}.spice",
        f"rescap/res_{res}__cap_{cap}__lin.spice",
    ]
    for name in files:
        path = base / name
        if not path.exists():
            raise SystemExit(f"kit: missing model file {path}")
        lines.append(f".include {path}")
    lines += [f".option seed={seed}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def corner_header(corner, seed=1, mismatch=False, vdd=None, temp=None):
    process, cvdd, ctemp, res, cap = CORNERS[corner]
    return header(process, cvdd if vdd is None else vdd,
                  ctemp if temp is None else temp, res, cap, seed, mismatch)


LEAVES_SKIPPED = {"hr_core", "hr_array"}

# start-up and solver as in the sign-off runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
OPTIONS = ".option klu bypass=1"


def leaf_cells():
    parts = []
    for path in sorted((ROOT / "spice").glob("hr_*.spice")):
        if path.stem not in LEAVES_SKIPPED:
            parts.append(f"* {path.stem}\n" + path.read_text())
    return "\n".join(parts)


def run(deck, corner, folder=None, vdd=None, temp=None, seed=1,
        mismatch=False):
    """Run DECK in its own folder and return ngspice's standard output."""
    deck = pathlib.Path(deck)
    name = deck.stem
    folder = pathlib.Path(folder or ROOT / "build" / "blocks" / f"{name}.{corner}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(
        corner_header(corner, seed, mismatch, vdd, temp))
    (folder / "cells.spice").write_text(leaf_cells())
    (folder / ".spiceinit").write_text(SPICEINIT)
    title, _, body = deck.read_text().partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    text = (f"{title}\n.include header.spice\n{OPTIONS}\n"
            f".include cells.spice\n{body}")
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise SystemExit(f"kit: ngspice failed on {deck} at {corner}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--dir")
    args = parser.parse_args()
    out = run(args.deck, args.corner, args.dir, args.vdd, args.temp,
              args.seed, args.mismatch)
    for line in out.splitlines():
        if " = " in line and not line.startswith(("Note", "Warning")):
            print(line)


if __name__ == "__main__":
    main()
