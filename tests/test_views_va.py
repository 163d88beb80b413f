"""Verilog-A DAC model (cells/dac/views/dac15.va) against the transistor-level DAC, same stimulus.

Stated tolerance: top-plate voltage within 0.001 LSB (LSB = vref/16) at half a clock and at the end of
every code, and within 0.01 LSB after each control edge from the end of the switch's slew plus 5 time
constants on, at least 3 ns (veriloga.after_edge_s; the model's switch is a tanh-limited resistor; during
the slew the transistors inject charge and their drive depends on Vds, not modelled).
"""
import pytest

from slab.views import veriloga

SETTLED_TOL_LSB = 1e-3
EDGE_TOL_LSB = 1e-2


def test_va_file_is_generated_text():
    assert veriloga.VA_PATH.read_text() == veriloga.va_text()


def test_va_compiles(tmp_path):
    osdi = veriloga.compile_va(veriloga.VA_PATH, tmp_path)
    assert osdi.stat().st_size > 10_000


def _check(r):
    e = r["extra"]
    assert e["settled_max_err_lsb"] < SETTLED_TOL_LSB, e
    assert e["half_clock_max_err_lsb"] < SETTLED_TOL_LSB, e
    assert e["after_edge_max_err_lsb"] < EDGE_TOL_LSB, e
    # the bench really swings: full-scale codes reach both ends of the range
    span = max(e["v_end_spice"]) - min(e["v_end_spice"])
    assert span > 14 * e["lsb_v"] * 16 / 15 * 0.95


# results go to tmp_path: build/views/ holds the ones `make views` wrote for the datasheet
def test_va_matches_transistor_level_tt(tmp_path):
    _check(veriloga.compare("tt_27_3v3", out=tmp_path / "r.json"))


def test_va_weights_plug_in_tt(tmp_path):
    """A -3..+3 % skewed array: the model with measured weights agrees, the unity model does not."""
    r = veriloga.compare("tt_27_3v3", skew=True, out=tmp_path / "r.json")
    _check(r)
    assert r["extra"]["unity_model"]["settled_max_err_lsb"] > 20 * SETTLED_TOL_LSB


@pytest.mark.skipif(not veriloga.PEX_NETLIST.exists(), reason="no extracted DAC array (make pex)")
def test_va_extracted_weights_tt(tmp_path):
    """Extracted array + the cell's switches against the model with the extracted weights: settled
    values within tolerance, where the unity model is off. (The first ns after an edge differ more:
    coupling between bottom plates is not in the model; stated in the datasheet, not held here.)"""
    r = veriloga.compare("tt_27_3v3", extracted=True, out=tmp_path / "r.json")
    e = r["extra"]
    assert e["settled_max_err_lsb"] < SETTLED_TOL_LSB, e
    assert e["half_clock_max_err_lsb"] < SETTLED_TOL_LSB, e
    assert e["unity_model"]["settled_max_err_lsb"] > 20 * SETTLED_TOL_LSB
    assert max(abs(w - 1) for w in e["weights"]) > 0.01  # the extracted weights are not all one


@pytest.mark.slow
@pytest.mark.parametrize("corner", ["ss_125_3v0", "ff_m40_3v6"])
def test_va_matches_transistor_level_corners(corner, tmp_path):
    _check(veriloga.compare(corner, out=tmp_path / "r.json"))
