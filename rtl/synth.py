#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# synth.py   hr_ctrl mapped to kit cells, as a transistor netlist
# ---------------------------------------------------------------------------
"""Synthesises hr_ctrl onto sky130_fd_sc_hd with Yosys and writes
build/gates/hr_ctrl_gates.spice for the power bench, with
build/gates/kit_cells.toml, which has signoff simulate every kit cell of
the benches from the kit's extracted layout. Run from the project root."""

import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gates"
SOURCES = [ROOT / "rtl" / "hr_clkgate.sv", ROOT / "rtl" / "hr_ctrl.sv"]
TOP = "hr_ctrl"
SUBCKT = "hr_ctrl_gates"

# The kit is read from $PDK_ROOT, and main() stops when it is not set.
PDK_ROOT = os.environ.get("PDK_ROOT", "")
PDK = pathlib.Path(PDK_ROOT) / "sky130A"
LIBERTY = PDK / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_NETLIST = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# the SoC-side drivers and loads of the power bench, and the access bench's
# clock gate
BENCH_CELLS = {"sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dlclkp_1"}

# Multi-supply and probe cells, which the kit's OpenROAD platform keeps out
DONT_USE = ["*lpflow*", "*probe*"]

# A clock net with more sinks than CLOCK_TREE_SINKS gets one buffer at its
# root, in place of a clock tree, and smaller nets keep their driver. The
# kit's tt Liberty gives clkbuf_4 a 0.16 ns edge into 50 fF and 0.48 ns
# into 160 fF.
CLOCK_BUFFER = "sky130_fd_sc_hd__clkbuf_4"
CLOCK_TREE_SINKS = 24
CLOCK_PINS = {"CLK", "CLK_N", "GATE_N"}
LATCH_GATE = re.compile(r"sky130_fd_sc_hd__dl[xr]t[pn]_")

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO", "COUT", "SUM"}

# ---------------------------------------------------------------------------
# Estimated wire loads
# ---------------------------------------------------------------------------
# The net length for each fanout is the kit Liberty's own wire-load table
# ("Small", in um), past fanout 6 extended by its slope. The capacitance
# per um is that of 0.14 um met1 from the technology LEF (25.8 aF/um2 and
# 40.6 aF/um an edge), which the Liberty's own figure (0.0142 fF/um)
# undercuts about sixfold.
FANOUT_LENGTH = {1: 23.2746, 2: 32.1136, 3: 48.4862, 4: 64.0974, 5: 86.2649,
                 6: 84.2649}
LENGTH_SLOPE = 8.3631
WIRE_F_PER_UM = 0.14 * 25.8e-18 + 2 * 40.6e-18


def wire_farads(fanout):
    if fanout <= 0:
        return 0.0
    if fanout in FANOUT_LENGTH:
        length = FANOUT_LENGTH[fanout]
    else:
        length = FANOUT_LENGTH[6] + LENGTH_SLOPE * (fanout - 6)
    return length * WIRE_F_PER_UM


# ---------------------------------------------------------------------------
# Yosys
# ---------------------------------------------------------------------------
def yosys_script(json_path):
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    return "\n".join([
        f"read_liberty -lib {LIBERTY}",
        "read_verilog -sv " + " ".join(str(s) for s in SOURCES),
        f"hierarchy -top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {LIBERTY} {dont_use}",
        f"abc -liberty {LIBERTY} {dont_use}",
        "opt_clean",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI "
        "-locell sky130_fd_sc_hd__conb_1 LO",
        "splitnets -ports",
        "opt_clean -purge",
        "insbuf -buf sky130_fd_sc_hd__buf_1 A X",
        "opt_clean -purge",
        f"tee -o {OUT / 'stat.txt'} stat -liberty {LIBERTY}",
        f"write_json {json_path}",
        ""])


def synthesise():
    OUT.mkdir(parents=True, exist_ok=True)
    script = OUT / "hr_ctrl.ys"
    netlist = OUT / "hr_ctrl.json"
    script.write_text(yosys_script(netlist))
    # abc hangs with a long TMPDIR and no terminal
    env = dict(os.environ, TMPDIR="/tmp")
    done = subprocess.run(["yosys", "-q", "-l", str(OUT / "yosys.log"),
                           str(script)], env=env, capture_output=True,
                          text=True, timeout=600)
    if done.returncode != 0:
        raise RuntimeError("yosys failed:\n" + done.stdout + done.stderr)
    return json.loads(netlist.read_text())


# ---------------------------------------------------------------------------
# Kit cells
# ---------------------------------------------------------------------------
def kit_ports(names):
    """Port order of each cell in NAMES, from the kit's own netlist."""
    kit = KIT_NETLIST.read_text()
    ports = {}
    for name in names:
        header = re.search(rf"^\.subckt {name} (.*)$", kit, re.M)
        if header is None:
            raise RuntimeError(f"{name} is not in {KIT_NETLIST}")
        ports[name] = header.group(1).split()
    return ports


def cell_config(names):
    """signoff [[cell]] entries that extract each kit cell from its layout
    (junction areas and wiring capacitance) in place of its schematic."""
    lines = ["# " + "-" * 75,
             "# kit_cells.toml   kit cells of the benches, from rtl/synth.py",
             "# " + "-" * 75]
    for name in sorted(names):
        lines += ["", "[[cell]]", f'name       = "{name}"',
                  f'schematic  = "$PDK_ROOT/{KIT_NETLIST.relative_to(PDK.parent)}"',
                  'parasitics = "c"']
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
def port_node(name):
    """addr[3] -> addr3"""
    return re.sub(r"\[(\d+)\]$", r"\1", name)


def clock_pin(kind, pin):
    return pin in CLOCK_PINS or (pin == "GATE" and LATCH_GATE.match(kind))


def buffer_clocks(module):
    """Puts CLOCK_BUFFER at the root of every clock net with more than
    CLOCK_TREE_SINKS clock pins; returns the number of buffers."""
    sinks = {}
    for name, cell in module["cells"].items():
        for pin, bits in cell["connections"].items():
            if clock_pin(cell["type"], pin):
                sinks.setdefault(bits[0], []).append((name, pin))
    fresh = 1 + max(bit for cell in module["cells"].values()
                    for bits in cell["connections"].values() for bit in bits
                    if isinstance(bit, int))
    count = 0
    for bit, pins in sorted(sinks.items(), key=lambda item: str(item[0])):
        if len(pins) <= CLOCK_TREE_SINKS:
            continue
        for name, pin in pins:
            module["cells"][name]["connections"][pin] = [fresh]
        module["cells"][f"clock_root{count}"] = {
            "type": CLOCK_BUFFER, "connections": {"A": [bit], "X": [fresh]},
            "port_directions": {"A": "input", "X": "output"}}
        fresh += 1
        count += 1
    return count


def spice_netlist(design, ports_of):
    module = design["modules"][TOP]
    nodes, ports = {}, []
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            raise RuntimeError(f"port {name} was not split into bits")
        bit = port["bits"][0]
        if bit in nodes:
            raise RuntimeError(f"ports {nodes[bit]} and {name} share a net")
        nodes[bit] = port_node(name)
        ports.append(nodes[bit])

    def node(bit):
        if isinstance(bit, str):
            raise RuntimeError(f"constant {bit!r} left on a cell pin")
        return nodes.setdefault(bit, f"n{bit}")

    fanout = {}
    instances = []
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        pins = ports_of[kind]
        connection = dict(POWER_PINS)
        for pin, bits in cell["connections"].items():
            connection[pin] = node(bits[0])
            if cell["port_directions"][pin] == "input":
                fanout[bits[0]] = fanout.get(bits[0], 0) + 1
        for pin in pins:
            if pin not in connection and pin in OUTPUT_PINS:
                connection[pin] = f"open{index}_{pin}"
        missing = [p for p in pins if p not in connection]
        if missing:
            raise RuntimeError(f"{name} ({kind}) leaves inputs {missing} open")
        instances.append(f"X{index} " + " ".join(connection[p] for p in pins)
                         + f" {kind}")

    loads = []
    for bit, count in sorted(fanout.items(), key=lambda item: str(item[0])):
        farads = wire_farads(count)
        loads.append(f"Cw{len(loads)} {nodes[bit]} vss {farads * 1e15:.2f}f")

    head = [f".subckt {SUBCKT}"]
    for port in ports + ["vdd", "vss"]:
        if len(head[-1]) + len(port) > 76:
            head.append("+")
        head[-1] += " " + port
    return "\n".join(head + ["", "* cells"] + instances
                     + ["", "* estimated wire loads"] + loads
                     + [f".ends {SUBCKT}", ""])


def main():
    if not PDK_ROOT:
        raise SystemExit("synth: PDK_ROOT is not set")
    design = synthesise()
    buffers = buffer_clocks(design["modules"][TOP])
    used = {cell["type"] for cell in design["modules"][TOP]["cells"].values()}
    unknown = [t for t in used if not t.startswith("sky130_fd_sc_hd__")]
    if unknown:
        raise RuntimeError(f"cells left unmapped: {sorted(unknown)}")
    text = ["* " + "-" * 75,
            f"* {SUBCKT}.spice   hr_ctrl in kit cells, from rtl/synth.py",
            "* " + "-" * 75,
            "* Generated; the kit cells come from signoff.", "",
            spice_netlist(design, kit_ports(used))]
    (OUT / f"{SUBCKT}.spice").write_text("\n".join(text))
    (OUT / "kit_cells.toml").write_text(cell_config(used | BENCH_CELLS))
    print(f"{SUBCKT}: {len(design['modules'][TOP]['cells'])} cells of "
          f"{len(used)} kinds, {buffers} clock buffers")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, subprocess.TimeoutExpired, OSError) as error:
        sys.exit(f"synth: {error}")
