# ---------------------------------------------------------------------------
# test_synth.py   hr_ctrl's kit-cell netlist writer
# ---------------------------------------------------------------------------
import copy
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent
                       / "rtl"))

import synth  # noqa: E402

PORTS = {"sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
         "sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB",
                                      "VPB", "VPWR", "Q"],
         synth.CLOCK_BUFFER: ["A", "VGND", "VNB", "VPB", "VPWR", "X"]}


def flop(clock, data, out, reset=5):
    return {"type": "sky130_fd_sc_hd__dfrtp_1",
            "connections": {"CLK": [clock], "D": [data], "RESET_B": [reset],
                            "Q": [out]},
            "port_directions": {"CLK": "input", "D": "input",
                                "RESET_B": "input", "Q": "output"}}


def design(flops_on_clock):
    """Ports clk (bit 2), a (3), rst (5) and y (4); an inverter from a to y
    and FLOPS_ON_CLOCK flops on clk."""
    cells = {"inv": {"type": "sky130_fd_sc_hd__inv_1",
                     "connections": {"A": [3], "Y": [4]},
                     "port_directions": {"A": "input", "Y": "output"}}}
    for k in range(flops_on_clock):
        cells[f"f{k}"] = flop(2, 3, 100 + k)
    ports = {"clk": {"direction": "input", "bits": [2]},
             "a": {"direction": "input", "bits": [3]},
             "rst": {"direction": "input", "bits": [5]},
             "y": {"direction": "output", "bits": [4]}}
    return {"modules": {synth.TOP: {"ports": ports, "cells": cells}}}


def test_wire_load_follows_the_liberty_lengths():
    # fanout 1: 23.27 um of met1 at 0.0848 fF/um
    assert synth.wire_farads(1) == pytest.approx(1.974e-15, rel=1e-3)
    # fanout 8 runs on past the table by its slope: 84.26 + 2 x 8.363 um
    assert synth.wire_farads(8) == pytest.approx(8.565e-15, rel=1e-3)
    assert synth.wire_farads(0) == 0.0
    assert synth.wire_farads(4) > synth.wire_farads(3)


def test_ports_keep_the_kit_order_and_power_pins():
    text = synth.spice_netlist(design(1), PORTS)
    lines = text.splitlines()
    assert lines[0] == f".subckt {synth.SUBCKT} clk a rst y vdd vss"
    inverter = [l for l in lines if l.endswith("sky130_fd_sc_hd__inv_1")]
    assert inverter == ["X1 a vss vss vdd vdd y sky130_fd_sc_hd__inv_1"]


def test_each_loaded_net_gets_its_wire():
    text = synth.spice_netlist(design(3), PORTS)
    loads = {l.split()[1]: l.split()[3] for l in text.splitlines()
             if l.startswith("Cw")}
    # a drives the inverter and three flop inputs; clk and rst three each
    assert loads["a"] == f"{synth.wire_farads(4) * 1e15:.2f}f"
    assert loads["clk"] == f"{synth.wire_farads(3) * 1e15:.2f}f"
    assert "y" not in loads


def test_a_large_clock_net_gets_one_buffer_and_a_small_one_none():
    small = design(synth.CLOCK_TREE_SINKS)
    assert synth.buffer_clocks(small["modules"][synth.TOP]) == 0
    large = design(synth.CLOCK_TREE_SINKS + 1)
    module = large["modules"][synth.TOP]
    assert synth.buffer_clocks(module) == 1
    roots = [c for c in module["cells"].values()
             if c["type"] == synth.CLOCK_BUFFER]
    assert len(roots) == 1 and roots[0]["connections"]["A"] == [2]
    buffered = roots[0]["connections"]["X"]
    clocks = {c["connections"]["CLK"][0] for c in module["cells"].values()
              if "CLK" in c["connections"]}
    assert clocks == set(buffered)
    # only clock pins move: the flops' data inputs stay on a
    assert all(c["connections"]["D"] == [3] for c in module["cells"].values()
               if "D" in c["connections"])


def test_latch_gates_count_as_clock_pins_but_a_gate_enable_does_not():
    assert synth.clock_pin("sky130_fd_sc_hd__dlrtp_1", "GATE")
    assert synth.clock_pin("sky130_fd_sc_hd__dlxtn_1", "GATE_N")
    assert not synth.clock_pin("sky130_fd_sc_hd__dlclkp_1", "GATE")
    assert synth.clock_pin("sky130_fd_sc_hd__dlclkp_1", "CLK")


def test_an_open_input_is_an_error():
    broken = design(1)
    del broken["modules"][synth.TOP]["cells"]["f0"]["connections"]["D"]
    with pytest.raises(RuntimeError, match="open"):
        synth.spice_netlist(broken, PORTS)


def test_a_constant_on_a_pin_is_an_error():
    broken = design(1)
    broken["modules"][synth.TOP]["cells"]["inv"]["connections"]["A"] = ["1"]
    with pytest.raises(RuntimeError, match="constant"):
        synth.spice_netlist(broken, PORTS)


def test_ports_on_one_net_are_an_error():
    broken = design(1)
    broken["modules"][synth.TOP]["ports"]["y"]["bits"] = [3]
    with pytest.raises(RuntimeError, match="share a net"):
        synth.spice_netlist(broken, PORTS)


def test_a_cell_missing_from_the_kit_is_an_error(tmp_path, monkeypatch):
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n"
                   ".ends\n")
    monkeypatch.setattr(synth, "KIT_NETLIST", kit)
    assert synth.kit_ports(["sky130_fd_sc_hd__inv_1"]) == {
        "sky130_fd_sc_hd__inv_1": PORTS["sky130_fd_sc_hd__inv_1"]}
    with pytest.raises(RuntimeError, match="not in"):
        synth.kit_ports(["sky130_fd_sc_hd__nokit_1"])


def test_the_cell_list_names_every_cell_once():
    text = synth.cell_config({"sky130_fd_sc_hd__inv_1",
                              "sky130_fd_sc_hd__buf_2"})
    assert text.count("[[cell]]") == 2
    assert text.count('parasitics = "c"') == 2
    assert text.index("buf_2") < text.index("inv_1")


def test_the_netlist_of_the_design_is_unchanged_by_a_copy():
    # the writer reads the design and must not edit it
    original = design(2)
    kept = copy.deepcopy(original)
    synth.spice_netlist(original, PORTS)
    assert original == kept


def test_a_missing_kit_root_stops_the_writer(monkeypatch):
    monkeypatch.setattr(synth, "PDK_ROOT", "")
    monkeypatch.setattr(synth, "synthesise", lambda: pytest.fail("ran"))
    with pytest.raises(SystemExit, match="PDK_ROOT is not set"):
        synth.main()
