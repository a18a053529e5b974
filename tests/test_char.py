# ---------------------------------------------------------------------------
# test_char.py   parsing checks for char/char.py
# ---------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "char"))

import char  # noqa: E402

FIGURES = """\
Circuit: * nfet_01v8 tt 27 C

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
off_vgs0 = 9.53699E-14
off_vgsneg = 3.00801E-15
junction_half = 4.21538E-15
Note: No compatibility mode selected!
"""

SWEEP = """\
 v-sweep         vgs             id0             id1
 0.00000000e+00  0.00000000e+00  4.08200690e-13  1.51453000e-13
 1.00000000e-02  1.00000000e-02  5.11138176e-13  1.91700595e-13
 2.00000000e-02  2.00000000e-02  6.40000000e-13  2.40000000e-13
"""


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_figures_known():
    figures = char.parse_figures(FIGURES)
    assert figures == {
        "off_vgs0": pytest.approx(9.53699e-14),
        "off_vgsneg": pytest.approx(3.00801e-15),
        "junction_half": pytest.approx(4.21538e-15),
    }


@pytest.mark.parametrize("text", ["", "\n\n", "Error: no such vector\n",
                                  "off_vgs0 = nan-ish\n"])
def test_figures_garbled(text):
    with pytest.raises(ValueError):
        char.parse_figures(text)


def test_missing_figure():
    figures = char.parse_figures(FIGURES)
    with pytest.raises(ValueError):
        char.need(figures, "off_vgs0", "junction_full")


# ---------------------------------------------------------------------------
# Sweeps
# ---------------------------------------------------------------------------

def test_sweep_known():
    columns = char.parse_wrdata(SWEEP)
    assert list(columns) == ["v-sweep", "vgs", "id0", "id1"]
    assert columns["vgs"] == pytest.approx([0.0, 0.01, 0.02])
    assert columns["id1"][1] == pytest.approx(1.91700595e-13)


def test_gm_over_id():
    columns = char.parse_wrdata(SWEEP)
    ratio = char.gm_over_id(columns["vgs"], columns["id0"])
    assert ratio[1] == pytest.approx(22.486, abs=0.01)


@pytest.mark.parametrize("text", [
    "",
    " v-sweep vgs id0\n",
    " v-sweep vgs id0\n 0.0 0.0\n",
    " v-sweep vgs id0\n 0.0 0.0 abc\n",
    " vgs vgs\n 0.0 0.0\n",
])
def test_sweep_garbled(text):
    with pytest.raises(ValueError):
        char.parse_wrdata(text)
