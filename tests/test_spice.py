# ---------------------------------------------------------------------------
# test_spice.py   corner headers and run checks of the command benches
# ---------------------------------------------------------------------------
import pytest

from hrsim.spice import (SimulationError, condition_header, run,
                         signoff_files)

HEADER = """* ff sample 1
.param MC_MM_SWITCH=1
.option seed=3
.temp 85
.param vdd=1.98
"""


def test_condition_header_moves_supply_and_temperature_only():
    moved = condition_header(HEADER, vdd=1.8, temp=27)
    assert ".param vdd=1.8\n" in moved
    assert ".temp 27\n" in moved
    assert ".option seed=3" in moved and "MC_MM_SWITCH=1" in moved
    assert "1.98" not in moved and ".temp 85" not in moved


def test_condition_header_without_its_lines_fails():
    with pytest.raises(SimulationError):
        condition_header("* empty\n", vdd=1.8)
    with pytest.raises(SimulationError):
        condition_header(HEADER.replace(".temp 85\n", ""), temp=27)
    with pytest.raises(SimulationError):
        condition_header(HEADER + ".param vdd=1.62\n", vdd=1.8)


def test_signoff_files_must_exist(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SimulationError):
        signoff_files()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(SimulationError):
        signoff_files()


def test_a_broken_deck_fails(tmp_path):
    deck = "broken deck\nR1 a 0 1k\nXundefined a 0 no_such_subckt\n.end\n"
    with pytest.raises(SimulationError):
        run(deck, tmp_path, "broken", limit_s=60)
