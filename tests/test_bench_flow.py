# ---------------------------------------------------------------------------
# test_bench_flow.py   margin and retention benches on faked runs
# ---------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent
                       / "benches"))

import margin  # noqa: E402
import retention  # noqa: E402
from hrsim import command  # noqa: E402
from hrsim.macro import PERIOD, Schedule, expected_words  # noqa: E402
from hrsim.measure import tap_of_code  # noqa: E402

HEADER = "* corner\n.temp 0\n.param vdd=1.62\n"


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def setup(monkeypatch, vdd, temp):
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    monkeypatch.setenv("SIGNOFF_TEMP", str(temp))
    monkeypatch.setattr(command, "environment",
                        lambda: (HEADER, "cells.spice", pathlib.Path("."),
                                 vdd))


# ---------------------------------------------------------------------------
# Margin
# ---------------------------------------------------------------------------
def fake_reads(monkeypatch, misread=None):
    """Every cell reads with 0.30 V, stored 1s at 0.20 V; MISREAD(cycles)
    gives the errors of a run. Returns the runs made."""
    runs = []

    def reads(header, netlist, folder, cycles, vdd, name, gmin=1e-12):
        runs.append((name, cycles))
        words = expected_words(cycles)
        found = [(k, column, words[k] >> column & 1,
                  0.20 if words[k] >> column & 1 else 0.30)
                 for k in words for column in range(16)]
        return found, (misread(cycles) if misread else [])
    monkeypatch.setattr(command, "reads", reads)
    return runs


def test_margin_trims_on_two_rows_away_from_the_tester(monkeypatch, capsys):
    setup(monkeypatch, 1.62, 0)
    runs = fake_reads(monkeypatch)
    margin.bench()
    assert [name for name, _ in runs] == ["trim", "margin"]
    trim, corner = runs[0][1], runs[1][1]
    assert {c.row for c in trim if c.op != "idle"} == {0, 15}
    assert len(corner) == command.LEAD_IN + 68

    # 0.05 V between the polarities is one tap up from code 8
    assert {c.tap for c in corner} == {tap_of_code(9)}
    found = figures(capsys.readouterr().out)
    assert found["trim_code"] == 9
    assert found["read_errors"] == 0
    # the corner run is simulated at the kept code, not shifted
    assert found["margin_mv"] == pytest.approx(200)


def test_margin_counts_a_misread_solid_word(monkeypatch, capsys):
    setup(monkeypatch, 1.62, 0)

    def solid_zero_misread(cycles):
        if len(cycles) < 60:
            return []
        last_zero = max(k for k, c in enumerate(cycles)
                        if c.op == "read" and c.row == 0)
        return [(last_zero, column, 0) for column in range(16)]
    fake_reads(monkeypatch, solid_zero_misread)
    margin.bench()
    found = figures(capsys.readouterr().out)
    assert found["read_errors"] == 16
    assert found["margin_mv"] <= 0
    assert found["worst_bit"] == 0


def test_margin_at_the_tester_is_its_own_trim(monkeypatch, capsys):
    setup(monkeypatch, 1.8, 27)
    runs = fake_reads(monkeypatch)
    margin.bench()
    assert [name for name, _ in runs] == ["trim"]
    assert len(runs[0][1]) == command.LEAD_IN + 68
    found = figures(capsys.readouterr().out)
    assert found["read_errors"] == 0
    assert found["margin_mv"] == pytest.approx(200 + 1800 / 36)


# ---------------------------------------------------------------------------
# Retention
# ---------------------------------------------------------------------------
def fake_holds(monkeypatch, stored_one, stored_zero, low_gmin_scale=1.0):
    """Margins of every read from STORED_ONE(hold) and STORED_ZERO(hold);
    a run at the low gmin stretches time by LOW_GMIN_SCALE. Returns the
    runs made as (name, number of reads)."""
    runs = []
    monkeypatch.setattr(command, "tester_trim", lambda *args: 7)

    def margins(header, netlist, folder, cycles, vdd, name, gmin=1e-12,
                hold_step=None):
        assert hold_step == retention.HOLD_STEP
        schedule = Schedule(cycles)
        written = max(k for k, c in enumerate(cycles) if c.op == "write")
        end = schedule.starts[written] + PERIOD
        words = expected_words(cycles)
        scale = low_gmin_scale if gmin < retention.GMIN else 1.0
        runs.append((name, len(words)))
        found = []
        for k in words:
            hold = (schedule.starts[k] - end) / scale
            for column in range(16):
                bit = words[k] >> column & 1
                value = stored_one(hold) if bit else stored_zero(hold)
                found.append((k, column, bit, value))
        return found
    monkeypatch.setattr(command, "margins", margins)
    return runs


def linear(start, slope):
    return lambda hold: start - slope * hold


def test_retention_known_answer(monkeypatch, capsys):
    setup(monkeypatch, 1.98, 85)
    runs = fake_holds(monkeypatch, linear(0.4, 20.0), linear(0.4, 1.0),
                      low_gmin_scale=1.02)
    retention.bench()
    found = figures(capsys.readouterr().out)
    assert found["retention_us"] == pytest.approx(17500, rel=1e-4)
    assert found["worst_bit"] == 1
    assert found["trim_code"] == 7
    assert found["gmin_shift_pct"] == pytest.approx(2.0, abs=0.01)
    assert runs[0] == ("hold", 24)
    assert runs[1][0] == "hold_gmin" and 3 <= runs[1][1] <= 4
    assert len(runs) == 2


def test_retention_worst_polarity_in_both_orders(monkeypatch, capsys):
    setup(monkeypatch, 1.98, 85)
    fake_holds(monkeypatch, linear(0.4, 1.0), linear(0.4, 35.0))
    retention.bench()
    found = figures(capsys.readouterr().out)
    assert found["worst_bit"] == 0
    assert found["retention_us"] == pytest.approx(1e7 / 1e3, rel=1e-4)


def test_retention_crossing_in_the_sparse_reads_fails(monkeypatch):
    setup(monkeypatch, 1.98, 85)
    fake_holds(monkeypatch, linear(0.4, 200.0), linear(0.4, 1.0))
    with pytest.raises(ValueError, match="outside the dense reads"):
        retention.bench()


def test_retention_holding_past_the_plan_fails(monkeypatch):
    setup(monkeypatch, 1.98, 85)
    fake_holds(monkeypatch, linear(0.4, 5.0), linear(0.4, 1.0))
    with pytest.raises(ValueError, match="outside the dense reads"):
        retention.bench()


def test_retention_set_by_gmin_fails(monkeypatch):
    setup(monkeypatch, 1.98, 85)
    fake_holds(monkeypatch, linear(0.4, 20.0), linear(0.4, 1.0),
               low_gmin_scale=1.12)
    with pytest.raises(RuntimeError, match="gmin"):
        retention.bench()
    fake_holds(monkeypatch, linear(0.4, 20.0), linear(0.4, 1.0),
               low_gmin_scale=1.5)
    with pytest.raises(RuntimeError, match="outside the reads"):
        retention.bench()


def test_hold_step_is_the_same_in_every_transient():
    times = [16e-3, 18e-3]
    _, short = command.deck("* header", "cells.spice",
                            retention.spaced_cycles(5, times), 1e-15, "t",
                            retention.HOLD_STEP)
    _, long = command.deck("* header", "cells.spice",
                           retention.spaced_cycles(5, [1e-6] + times),
                           1e-14, "t", retention.HOLD_STEP)
    for text in (short, long):
        assert " 0 40000n\n" in text
    _, default = command.deck("* header", "cells.spice",
                              retention.spaced_cycles(5, times), 1e-14,
                              "t")
    assert " 0 80000n\n" in default        # 16 ms first hold over 200


def test_fill_holds_both_polarities_against_opposite_rows():
    cycles = retention.fill(5)
    words = {c.row: c.data for c in cycles if c.op == "write"}
    assert len(words) == 16
    critical = words[retention.CRITICAL_ROW]
    assert critical not in (0, 0xFFFF)
    for row, word in words.items():
        if row != retention.CRITICAL_ROW:
            assert word == critical ^ 0xFFFF
    assert cycles[-1].row == retention.CRITICAL_ROW


def test_held_margins_split_by_polarity():
    cycles = retention.spaced_cycles(5, [1e-6, 2e-6])
    reads = [k for k, c in enumerate(cycles) if c.op == "read"]
    result = [(reads[0], 0, 1, 0.30), (reads[0], 1, 0, 0.50),
              (reads[0], 2, 1, 0.20), (reads[1], 1, 0, 0.10),
              (reads[1], 0, 1, 0.25)]
    ones = retention.held_margins(result, cycles, 1)
    zeros = retention.held_margins(result, cycles, 0)
    assert [m for _, m in ones] == [0.20, 0.25]
    assert [m for _, m in zeros] == [0.50, 0.10]
    assert ones[0][0] == pytest.approx(1e-6) and ones[1][0] == pytest.approx(2e-6)
    with pytest.raises(ValueError, match="no read"):
        retention.held_margins([r for r in result if r[2] == 1], cycles, 0)
