# ---------------------------------------------------------------------------
# models.py   SKY130 model header for the device sweeps
# ---------------------------------------------------------------------------
import os
import pathlib


def combined():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("models: PDK_ROOT is not set")
    path = pathlib.Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not path.is_dir():
        raise SystemExit(f"models: no combined models under {path}")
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
            raise SystemExit(f"models: missing model file {path}")
        lines.append(f".include {path}")
    lines += [f".option seed={seed}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


# start-up and solver as in the sign-off runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
