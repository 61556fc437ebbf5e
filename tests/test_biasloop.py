import numpy as np
import pytest

from redtankvco import biasloop
from redtankvco.biasloop import LoopError


def injections(freq, g, rs, rl, reverse=0.0):
    """The two runs' probe readings for a loop whose driver is a current g(s)
    times the loaded side's voltage behind rs, loaded by rl."""
    a = 1 / rs + 0 * freq
    b = g
    c = reverse + 0 * freq
    d = 1 / rl + 0 * freq
    total = a + b + c + d
    v_forward = -(a + c) / total
    v_return = v_forward + 1
    probe_current = -(a + b) / total
    return v_return, v_forward, probe_current


def two_pole(freq, a0, f1, f2):
    s = 1j * freq
    return a0 / ((1 + s / f1) * (1 + s / f2))


def exact_margins(a0, f1, f2):
    p, q = 1 / f1**2 + 1 / f2**2, 1 / (f1**2 * f2**2)
    u = (-p + np.sqrt(p * p - 4 * q * (1 - a0**2))) / (2 * q)
    ugf = np.sqrt(u)
    return ugf, 180 - np.degrees(np.arctan(ugf / f1) + np.arctan(ugf / f2))


FREQ = np.logspace(1, 9, 801)


def test_loaded_loop_gain_is_recovered():
    # Equal source and load resistance halve the gain; a probe that ignores
    # the loading reads twice the true value.
    g = two_pole(FREQ, 2e-2, 1e3, 3e6)
    gain = biasloop.tian_loop_gain(*injections(FREQ, g, 1e4, 1e4))
    assert np.allclose(gain, g * 5e3, rtol=1e-9)


def test_margins_of_a_two_pole_loop():
    a0, f1, f2 = 300.0, 1e4, 2e6
    ugf, pm, dc_gain = biasloop.margins(FREQ, two_pole(FREQ, a0, f1, f2))
    ugf_exact, pm_exact = exact_margins(a0, f1, f2)
    assert ugf == pytest.approx(ugf_exact, rel=0.01)
    assert pm == pytest.approx(pm_exact, abs=0.5)
    assert dc_gain == pytest.approx(20 * np.log10(a0), abs=0.01)


def test_margin_through_tian_with_reverse_transmission():
    a0, f1, f2 = 300.0, 1e4, 2e6
    g = two_pole(FREQ, a0 * 2 / 1e4, f1, f2)
    readings = injections(FREQ, g, 1e4, 1e4, reverse=1e-9)
    ugf, pm, _ = biasloop.margins(FREQ, biasloop.tian_loop_gain(*readings))
    ugf_exact, pm_exact = exact_margins(a0, f1, f2)
    assert ugf == pytest.approx(ugf_exact, rel=0.01)
    assert pm == pytest.approx(pm_exact, abs=0.5)


def test_lower_margin_is_not_confused_with_higher():
    low = biasloop.margins(FREQ, two_pole(FREQ, 300.0, 1e4, 5e5))[1]
    high = biasloop.margins(FREQ, two_pole(FREQ, 300.0, 1e4, 2e7))[1]
    assert low < 45 < high


def test_positive_feedback_fails():
    g = two_pole(FREQ, 2e-2, 1e3, 3e6)
    gain = biasloop.tian_loop_gain(*injections(FREQ, -g, 1e4, 1e4))
    with pytest.raises(LoopError):
        biasloop.margins(FREQ, gain)


def test_gain_that_never_crosses_fails():
    with pytest.raises(LoopError):
        biasloop.margins(FREQ, two_pole(FREQ, 1e6, 1e9, 1e10))


def test_missing_and_garbled_data_fail(tmp_path):
    with pytest.raises(LoopError):
        biasloop.read_wrdata(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2 3\nnot numbers\n")
    with pytest.raises(LoopError):
        biasloop.read_wrdata(garbled, 1)
    short = tmp_path / "short.txt"
    short.write_text("1 2 3\n2 2 3\n3 2 3\n")
    with pytest.raises(LoopError):
        biasloop.read_wrdata(short, 2)


CELL = """.subckt vco_bias nbias en vbg vlo vhi vmid vsw vdd vss
XRA1 ea ref vss sky130_fd_pr__res_high_po_0p69 L=70 mult=1 m=1
XRU ref vreg vss sky130_fd_pr__res_high_po_0p69 L=19.4 mult=1 m=1
.ends
"""


def test_break_moves_only_the_resistor_from_vreg():
    broken = biasloop.break_loop(CELL)
    assert "XRU ref_drive vreg vss" in broken
    assert "XRA1 ea ref vss" in broken


def test_break_needs_exactly_one_device():
    with pytest.raises(LoopError):
        biasloop.break_loop(CELL.replace("XRU ref vreg", "XRU ref2 vreg"))
    with pytest.raises(LoopError):
        biasloop.break_loop(CELL.replace(".ends", "XR9 vreg ref vss res\n.ends"))
    with pytest.raises(LoopError):
        biasloop.break_loop(CELL.replace("vco_bias", "vco_other"))
