import math

import numpy as np
import pytest

from redtankvco import trunk
from redtankvco.trunk import Profile, TrunkError


def plain(length, width=8.0, distance=20.0, cuts=()):
    edges = [0.0, *cuts, length]
    return [Profile(start, end, width, distance) for start, end in zip(edges, edges[1:])]


# GROVER

def test_grover_known_answers():
    # 1 cm with w + t = 100 um: 2 [ln(200) + 0.5] and 2 [ln(200) - 1 + 0.01] nH
    assert trunk.self_nh(10000, 98.74, 1.26) == pytest.approx(2 * (math.log(200) + 0.5), rel=1e-9)
    assert trunk.mutual_nh(10000, 100) == pytest.approx(2 * (math.log(200) - 1 + 0.01), rel=1e-9)
    # the drawn trunk: 258.7 um of 8 um met5, centres 20 um apart
    assert trunk.self_nh(258.7, 8) == pytest.approx(0.2340, abs=2e-4)
    assert trunk.mutual_nh(258.7, 20) == pytest.approx(0.1206, abs=2e-4)
    assert trunk.differential_nh(258.7, 8, 20) == pytest.approx(0.2269, abs=3e-4)


def test_long_line_limit_matches_grover():
    long = 1e6
    per_um = trunk.differential_nh(long, 8, 20) / long
    assert per_um == pytest.approx(trunk.loop_per_um(8, 1.26, 20), rel=1e-3)


@pytest.mark.parametrize("length, width", [(-1, 8), (0, 8), (100, float("nan")), (100, None)])
def test_grover_rejects_bad_lengths(length, width):
    with pytest.raises(TrunkError):
        trunk.self_nh(length, width)


def test_strap_lowers_loop_inductance_and_resistance():
    alone = trunk.conductor(Profile(0, 10, 8, 20), 1.0)
    strapped = trunk.conductor(Profile(0, 10, 8, 20, 10.9, 13.1), 1.0)
    assert alone == pytest.approx((trunk.loop_per_um(8, 1.26, 20), 1 / 8))
    assert 0.5 * alone[0] < strapped[0] < alone[0]
    assert strapped[1] < alone[1]


# WEIGHTING

def test_all_capacitance_at_the_far_end_gives_the_whole_sum():
    parts = plain(200, cuts=(50, 120, 199))
    result = trunk.sections([(199, 200)], [1e-12], 0.0, 1e-12, 200, parts, 1.0)
    total = trunk.loop_per_um(8, 1.26, 20) * 200
    assert sum(part.l_nh for part in result) == pytest.approx(total)
    # the last um carries half the block on average
    weighted = sum(part.l_nh * part.share ** 2 for part in result)
    assert weighted == pytest.approx(total * (199 + 1 / 3) / 200, rel=1e-9)
    assert sum(part.squares * part.share ** 2 for part in result) == pytest.approx((199 + 1 / 3) / 8)


def test_all_capacitance_at_the_port_gives_nothing():
    parts = plain(200, cuts=(1e-3,))
    result = trunk.sections([(0, 1e-3)], [1e-12], 0.0, 1e-12, 200, parts, 1.0)
    total = trunk.loop_per_um(8, 1.26, 20) * 200
    assert sum(part.l_nh * part.share ** 2 for part in result) < 1e-5 * total


def test_share_is_of_the_whole_tank_and_the_port_element_undoes_it():
    parts = plain(100, cuts=(99,))
    result = trunk.sections([(99, 100)], [1e-12], 0.0, 2e-12, 100, parts, 1.0)
    lumped = trunk.lumped(result, 0.5)
    total = trunk.loop_per_um(8, 1.26, 20) * 100
    assert lumped["l_eff_nh"] == pytest.approx(total * (99 + 1 / 3) / 100 / 4, rel=1e-9)
    assert lumped["l_port_nh"] == pytest.approx(total * (99 + 1 / 3) / 100, rel=1e-9)


def test_wiring_capacitance_spreads_along_the_trunk():
    assert trunk.fed(25, [], [], 1e-12, 100) == pytest.approx(0.75e-12)
    assert trunk.fed(50, [(40, 60)], [2e-12], 0.0, 100) == pytest.approx(1e-12)


@pytest.mark.parametrize("caps, wire, tank", [([-1e-12], 0.0, 1e-12), ([2e-12], 0.0, 1e-12),
                                              ([1e-12], 0.0, 0.0), ([1e-12, 1e-12], 0.0, 3e-12)])
def test_weighting_rejects_bad_capacitances(caps, wire, tank):
    with pytest.raises(TrunkError):
        trunk.sections([(90, 100)], caps, wire, tank, 100, plain(100), 1.0)


# LADDER

def test_ladder_with_everything_at_the_far_end_is_a_series_lc():
    length = 200.0
    cap = 2e-12
    f0 = 2.5e9
    parts = plain(length, cuts=(length - 1e-3,))
    total_h = trunk.loop_per_um(8, 1.26, 20) * length * 1e-9
    check = trunk.ladder_check([(length - 1e-3, length)], [cap], 0.0, cap, f0, length, parts, 1.0,
                               0.0285, total_h * 1e9, 0.0, pieces_per_um=1)
    inductor = 1 / ((2 * math.pi * f0) ** 2 * cap)
    expected = 1 / (2 * math.pi * math.sqrt(cap * (inductor + total_h)))
    assert check["f_ladder_ghz"] == pytest.approx(expected / 1e9, rel=1e-6)
    assert check["f_lumped_ghz"] == pytest.approx(expected / 1e9, rel=1e-6)


def test_ladder_agrees_with_the_energy_weighted_element():
    length = 250.0
    spans = [(10, 60), (70, 90), (200, 250)]
    caps = [0.1e-12, 1.3e-12, 0.5e-12]
    tank, f0 = 2.4e-12, 2.4e9
    parts = trunk.sections(spans, caps, 0.1e-12, tank, length, plain(length, cuts=(10, 60, 70, 90, 200)), 1.0)
    core = trunk.fed(0.0, spans, caps, 0.1e-12, length)
    lumped = trunk.lumped(parts, core / tank)
    check = trunk.ladder_check(spans, caps, 0.1e-12, tank, f0, length, plain(length, cuts=(10, 60, 70, 90, 200)),
                               1.0, 0.0285, lumped["l_port_nh"], 0.0)
    shift = check["f_ladder_ghz"] / check["f0_ghz"] - 1
    assert shift < -0.005
    assert check["f_lumped_ghz"] == pytest.approx(check["f_ladder_ghz"], rel=abs(shift) * 0.02)
    # the whole L at the port shifts far more
    assert check["f_sum_ghz"] < check["f_ladder_ghz"] * (1 + 1.5 * shift)


# DRAWING

MAG = """magic
tech sky130A
magscale 1 2
timestamp 0
<< via4 >>
rect -2000 -2000 -1400 -1000
rect -3200 -9000 -2800 -8000
rect 1400 -2000 2000 -1000
rect 2800 -9000 3200 -8000
<< metal5 >>
rect -2800 -10000 -1200 0
rect -3300 -9100 -2800 -7900
rect 1200 -10000 2800 0
rect 2800 -9100 3300 -7900
<< labels >>
rlabel metal5 -2800 -400 -1200 0 0 tp
port 1 nsew
rlabel metal5 1200 -400 2800 0 0 tn
port 2 nsew
<< end >>
"""


def write(tmp_path, text, name="core.mag"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_trunk_and_block_spans_from_the_drawing(tmp_path):
    tiles, ports = trunk.read_magic(write(tmp_path, MAG))
    found = trunk.find_trunk(tiles, ports, "tp")
    assert (found.x1, found.x2, found.top, found.bottom) == pytest.approx((-14, -6, 0, -50))
    assert [edge for span in found.spans for edge in span] == pytest.approx([5, 10, 40, 45])
    other = trunk.find_trunk(tiles, ports, "tn")
    assert other.centre - found.centre == pytest.approx(20)


def test_a_changed_block_count_fails(tmp_path):
    with pytest.raises(TrunkError, match="meets 2 blocks"):
        trunk.trunk_pair(write(tmp_path, MAG))


@pytest.mark.parametrize("text, message", [
    (MAG.replace("rect -2800 -10000 -1200 0", "rect -2800 -10000 -1200 x"), "unreadable"),
    (MAG.replace("tech sky130A", "tech nokit"), "not sky130A"),
    (MAG.replace("magic\n", "", 1), "not a Magic layout"),
    (MAG.replace("rlabel metal5 -2800 -400 -1200 0 0 tp", "rlabel metal5 -2800 -400 -1200 0 0 tq"), "no port tp"),
])
def test_garbled_drawings_fail(tmp_path, text, message):
    with pytest.raises(TrunkError, match=message):
        tiles, ports = trunk.read_magic(write(tmp_path, text))
        trunk.find_trunk(tiles, ports, "tp")


def test_missing_drawing_fails(tmp_path):
    with pytest.raises(TrunkError, match="does not exist"):
        trunk.read_magic(tmp_path / "none.mag")


# EXTRACTED CORE

CORE = """.subckt vco_core tp tn gp gn tail vss
X0 tail gn tp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 tail gp tn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X2 tp tn sky130_fd_pr__cap_mim_m3_1 l=18 w=18
X3 tp xbank_a2 sky130_fd_pr__cap_mim_m3_1 l=13.5 w=13.5
X4 tn xbank_b1 sky130_fd_pr__cap_mim_m3_1 l=13.5 w=13.5
X5 tp xbank_a0 sky130_fd_pr__cap_mim_m3_1 l=13.5 w=13.5
X6 tp xvar_vgp_lo sky130_fd_pr__cap_mim_m3_1 l=16.4 w=16.4
X7 tn xvar_vgn_hi sky130_fd_pr__cap_mim_m3_1 l=26.8 w=26.8
Cw1 tp vss 1e-15
Cw2 tn tp 2e-15
Cw3 tp gn 3e-15
.ends vco_core
"""


def test_core_elements_move_to_their_blocks():
    text, ports = trunk.split_core(trunk.core_text("* cells\n" + CORE))
    assert "tp" not in ports and "tp_pair" in ports and "tn_wire" in ports
    lines = {line.split()[0]: line.split() for line in text.splitlines()[1:-1]}
    assert lines["X0"][3] == "tp_pair" and lines["X2"][1:3] == ["tp_cf", "tn_cf"]
    assert lines["X4"][1] == "tn_bank1" and lines["X7"][1] == "tn_varactor_hi"
    assert lines["Cw2"][1:3] == ["tn_wire", "tp_wire"] and lines["Cw3"][1] == "tp_pair"


def test_core_without_a_block_fails():
    with pytest.raises(TrunkError, match="bank0"):
        trunk.split_core(trunk.core_text(CORE.replace("X5 tp xbank_a0", "X5 vss xbank_a0")))
    with pytest.raises(TrunkError, match="no subcircuit"):
        trunk.core_text(CORE.replace("vco_core", "other"))


def ac_columns(caps, wire, external, inductor, frequency):
    omega = 2 * math.pi * frequency
    core = sum(caps) + wire
    admittance = 1j * omega * (core + external) + 1 / (1j * omega * inductor)
    voltage = 1 / admittance
    columns = {"frequency": frequency, "zr": voltage.real, "zi": voltage.imag}
    for name, cap in zip(list(trunk.BLOCKS) + [trunk.WIRE], list(caps) + [wire]):
        current = 1j * omega * cap * voltage
        columns[f"{name}_r"], columns[f"{name}_i"] = current.real, current.imag
    return columns


def test_capacitances_from_the_ac_run():
    caps = [0.1e-12, 1.3e-12, 0.8e-12, 0.4e-12, 0.2e-12, 0.16e-12, 0.46e-12]
    frequency = np.linspace(1.5e9, 3.5e9, 2001)
    columns = ac_columns(caps, 0.1e-12, 0.2e-12, 1.5e-9, frequency)
    f0, tank, found, wire = trunk.capacitances(columns)
    total = sum(caps) + 0.3e-12
    assert f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(1.5e-9 * total)), rel=1e-5)
    assert tank == pytest.approx(total, rel=1e-4)
    assert found == pytest.approx(caps, rel=1e-6)
    assert wire == pytest.approx(0.1e-12, rel=1e-6)


def test_ac_run_without_a_resonance_or_a_column_fails():
    caps = [0.1e-12] * 7
    columns = ac_columns(caps, 0.0, 0.0, 1.5e-9, np.linspace(1e9, 2e9, 101))
    with pytest.raises(TrunkError, match="0 resonances"):
        trunk.capacitances(columns)
    columns = ac_columns(caps, 0.0, 3e-12, 1.5e-9, np.linspace(1.5e9, 3.5e9, 2001))
    del columns["cf_i"]
    with pytest.raises(TrunkError, match="cf_i"):
        trunk.capacitances(columns)


def test_garbled_ac_file_fails(tmp_path):
    path = write(tmp_path, "frequency zr zi\n" + "1 2 3\n" * 12 + "1 2 x\n", "ac.txt")
    with pytest.raises(TrunkError, match="unreadable"):
        trunk.read_ac(path)
    with pytest.raises(TrunkError, match="does not exist"):
        trunk.read_ac(tmp_path / "none.txt")


# WIRES AND COMMON MODE

def test_gate_rail_is_a_third_of_the_row_plus_the_riser():
    values = trunk.wires()
    assert values["gate_rail_length_um"] == pytest.approx(57.91)
    assert values["gate_rail_squares"] == pytest.approx((57.91 / 0.47 / 3 + 3 / 0.47) / 2)
    assert values["drain_lead_self_nh"] - values["drain_lead_mutual_nh"] == pytest.approx(0.01244, abs=1e-4)


def test_off_harmonic_line_is_found_at_its_amplitude():
    t = np.arange(0, 400e-9, 2e-12)
    f0 = 2.4e9
    x = 0.2 * np.sin(2 * math.pi * 2 * f0 * t) + 0.05 * np.sin(2 * math.pi * 8 * f0 * t) \
        + 0.01 * np.sin(2 * math.pi * 19.1e9 * t)
    frequency, amplitude = trunk.line_spectrum(t, x, 20e-9, 380e-9)
    f_off, a_off = trunk.strongest(frequency, amplitude, 12e9, 30e9, f0, harmonic=False)
    f_on, a_on = trunk.strongest(frequency, amplitude, 12e9, 30e9, f0, harmonic=True)
    assert f_off == pytest.approx(19.1e9, abs=5e6) and a_off == pytest.approx(0.01, rel=0.05)
    assert f_on == pytest.approx(19.2e9, abs=5e6) and a_on == pytest.approx(0.05, rel=0.05)


def test_spectrum_outside_the_record_fails():
    t = np.arange(0, 100e-9, 2e-12)
    with pytest.raises(TrunkError, match="does not cover"):
        trunk.line_spectrum(t, np.sin(t), 50e-9, 150e-9)
