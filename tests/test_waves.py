# ---------------------------------------------------------------------------
# test_waves.py   ngspice output readers and probes
# ---------------------------------------------------------------------------
import pathlib

import numpy
import pytest

from hrsim.waves import WaveError, crossing, figures, read_wrdata, value_at

CASES = pathlib.Path(__file__).parent / "cases"


def test_read_wrdata_known_columns():
    wave = read_wrdata(CASES / "wrdata_good.txt")
    assert list(wave) == ["time", "v(xcore.sae)", "v(xcore.vref)"]
    assert wave["time"][1] == pytest.approx(1e-9)
    assert wave["v(xcore.vref)"][2] == pytest.approx(1.1)


@pytest.mark.parametrize("name", ["wrdata_ragged.txt", "wrdata_garbled.txt",
                                  "no_such_file.txt"])
def test_read_wrdata_bad_input_fails(name):
    with pytest.raises(WaveError):
        read_wrdata(CASES / name)


def test_read_wrdata_empty_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(WaveError):
        read_wrdata(path)


def test_figures_reads_names_and_numbers():
    text = "Note: x\nmargin_mv = 123.5\nerrors = 0\ntrim_code=7\nrubbish"
    assert figures(text) == {"margin_mv": 123.5, "errors": 0.0,
                             "trim_code": 7.0}


def test_crossing_of_a_ramp():
    time = numpy.linspace(0, 1, 11)
    ramp = time.copy()
    assert crossing(time, ramp, 0.25, 0, 1) == pytest.approx(0.25)
    assert crossing(time, ramp, 0.75, 0.5, 1.0, rising=True) == \
        pytest.approx(0.75)
    assert crossing(time, 2 * ramp, 0.75, 0, 1) == pytest.approx(0.375)


def test_crossing_edge_sense_is_kept():
    time = numpy.linspace(0, 2, 201)
    triangle = numpy.where(time < 1, time, 2 - time)
    assert crossing(time, triangle, 0.4, 0, 2, rising=True) == \
        pytest.approx(0.4)
    assert crossing(time, triangle, 0.4, 0, 2, rising=False) == \
        pytest.approx(1.6)


def test_crossing_missing_fails():
    time = numpy.linspace(0, 1, 11)
    with pytest.raises(WaveError):
        crossing(time, time, 2.0, 0, 1)
    with pytest.raises(WaveError):
        crossing(time, time, 0.5, 0, 1, rising=False)


def test_value_at_outside_fails():
    time = numpy.linspace(0, 1, 11)
    assert value_at(time, 2 * time, 0.35) == pytest.approx(0.7)
    with pytest.raises(WaveError):
        value_at(time, time, 1.5)
