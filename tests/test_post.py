import io

import numpy as np
import pytest

from redtankvco import post
from redtankvco.measure import MeasureError


# OVERLAP AND KVCO

def test_overlap_over_the_wider_band():
    # band k spans 2.20 to 2.30 GHz, band k+1 2.26 to 2.38 GHz: 40 MHz over 120 MHz
    assert post.overlap_percent((2.20, 2.30), (2.26, 2.38)) == pytest.approx(100 * 0.04 / 0.12)
    assert post.overlap_percent((2.20, 2.32), (2.26, 2.36)) == pytest.approx(100 * 0.06 / 0.12)


def test_overlap_gap_is_negative():
    assert post.overlap_percent((2.20, 2.30), (2.32, 2.42)) == pytest.approx(-20.0)


def test_overlap_rejects_a_falling_band():
    with pytest.raises(MeasureError):
        post.overlap_percent((2.30, 2.20), (2.25, 2.15))


def test_kvco_ratio_known_answer():
    voltages = [0.4, 0.6, 0.8, 1.0]
    frequencies = [2200.0, 2210.0, 2240.0, 2260.0]  # 50, 150, 100 MHz/V
    ratio, slopes = post.kvco_ratio(voltages, frequencies)
    assert ratio == pytest.approx(3.0)
    assert slopes == pytest.approx([50, 150, 100])


def test_kvco_ratio_same_in_reverse_order_of_slopes():
    ratio_up, _ = post.kvco_ratio([0, 1, 2], [0.0, 1.0, 3.0])
    ratio_down, _ = post.kvco_ratio([0, 1, 2], [0.0, 2.0, 3.0])
    assert ratio_up == pytest.approx(2.0)
    assert ratio_down == pytest.approx(2.0)


@pytest.mark.parametrize("frequencies", [[2200.0, 2210.0, 2210.0], [2200.0, 2190.0, 2230.0]])
def test_kvco_ratio_fails_on_flat_or_falling_step(frequencies):
    with pytest.raises(MeasureError, match="not positive"):
        post.kvco_ratio([0.4, 0.6, 0.8], frequencies)


# GATE STRESS

def test_read_stress_finds_the_worst_device_in_either_order(tmp_path):
    path = tmp_path / "stress.txt"
    path.write_text("pair.m1:tp 1.64\nbank.ms2:0 1.71\n")
    assert post.read_stress(path) == ("bank.ms2:0", pytest.approx(1.71))
    path.write_text("bank.ms2:0 1.71\npair.m1:tp 1.94\n")
    assert post.read_stress(path) == ("pair.m1:tp", pytest.approx(1.94))


@pytest.mark.parametrize("text", ["pair.m1:tp\n", "pair.m1:tp high\n", "pair.m1:tp nan\n", ""])
def test_read_stress_rejects_a_garbled_or_empty_file(tmp_path, text):
    path = tmp_path / "stress.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        post.read_stress(path)


def test_read_stress_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        post.read_stress(tmp_path / "stress.txt")


# STEPPED RUNS

def trapezoid_lowered(f_hz, step):
    """The frequency that the trapezoidal rule shows for f_hz at a fixed step."""
    return f_hz * (1 - (2 * np.pi * f_hz * step) ** 2 / 12)


def stepped_table(states, frequencies, amplitude=0.5, settle=300e-9, point=200e-9, step=10e-12):
    """A tank that jumps to each frequency as the state steps, as a 10 ps trapezoidal run shows it."""
    stop = settle + (len(states) - 1) * point
    t = np.arange(0, stop, step)
    index = np.clip(np.floor((t - settle) / point).astype(int) + 1, 0, len(states) - 1)
    shown = trapezoid_lowered(np.asarray(frequencies, dtype=float), step)
    phase = 2 * np.pi * np.cumsum(shown[index]) * step
    return {"time": t, "vd": amplitude * np.sin(phase), "state": np.asarray(states)[index]}


def save_table(path, table):
    np.savetxt(path, np.column_stack(list(table.values())), header=" ".join(table), comments="")


def test_stepped_points_in_level_order_and_corrected():
    levels = [0.4, 0.6, 0.8]
    table = stepped_table(levels, [2.20e9, 2.23e9, 2.65e9])
    points = post.stepped_points(table)
    assert [level for level, _ in points] == pytest.approx(levels)
    assert [reading.f_hz for _, reading in points] == pytest.approx([2.20e9, 2.23e9, 2.65e9], rel=2e-5)
    assert [reading.amp_v for _, reading in points] == pytest.approx([0.5] * 3, rel=1e-2)
    assert points[2][1].step_error == pytest.approx((2 * np.pi * 2.65e9 * 10e-12) ** 2 / 12, rel=1e-2)


def test_stepped_points_reject_a_short_level():
    table = stepped_table([0.4, 0.6], [2.2e9, 2.3e9], point=120e-9)
    with pytest.raises(MeasureError, match="held"):
        post.stepped_points(table)


@pytest.mark.parametrize("sign", [1, -1])
def test_residual_of_an_exponential_settling(sign):
    tau, spacing = post.LOOP_TAU, post.SPACING
    final, size = 2.4e9, sign * 1e6
    values = [final + size * np.exp(-k * spacing / tau) for k in range(2)]
    assert post.residual(*values) == pytest.approx(abs(values[1] - final), rel=1e-9)
    assert post.residual(final, final) == 0


def test_lin_from_a_synthetic_run(tmp_path):
    up = [0.4, 0.6, 0.8, 1.0, 1.2, 1.4]
    # 100, 50, 100, 100, 100 MHz/V: ratio 2 in band 0; band 7 runs down at 200 MHz/V
    band0 = [2.200e9, 2.220e9, 2.230e9, 2.250e9, 2.270e9, 2.290e9]
    band7 = [2.5e9 + 0.2e9 * (vtune - 0.4) for vtune in reversed(up)]
    states = up + [70 + vtune for vtune in reversed(up)]
    save_table(tmp_path / "steps.txt", stepped_table(states, band0 + band7))
    (tmp_path / "stress.txt").write_text("pair.m1:tp 1.64\n")
    out, err = io.StringIO(), io.StringIO()
    assert post.run("lin", tmp_path, out, err) == 0, err.getvalue()
    ratios = [float(line.split(" = ")[1].split()[0]) for line in out.getvalue().splitlines()
              if line.startswith("kvco_ratio ")]
    assert ratios == pytest.approx([2.0, 1.0], rel=1e-3)


def test_lin_fails_on_a_missing_level(tmp_path):
    states = [0.4, 0.6, 0.8, 1.0, 1.2, 71.4, 71.2, 71.0, 70.8, 70.6, 70.4]
    save_table(tmp_path / "steps.txt", stepped_table(states, np.linspace(2.2e9, 2.6e9, len(states))))
    (tmp_path / "stress.txt").write_text("pair.m1:tp 1.64\n")
    out, err = io.StringIO(), io.StringIO()
    assert post.run("lin", tmp_path, out, err) == 1
    assert "kvco of band 0" in err.getvalue()


# BENCH RUNS

def test_missing_runs_fail_the_bench(tmp_path):
    out, err = io.StringIO(), io.StringIO()
    assert post.run("tune", tmp_path, out, err) == 1
    assert "no such file" in err.getvalue()


def test_unknown_bench(tmp_path):
    assert post.run("nobench", tmp_path, io.StringIO(), io.StringIO()) == 2


def test_main_figures_from_a_synthetic_run(tmp_path):
    step = 10e-12
    t = np.arange(0, 400e-9, step)
    second = t >= 200e-9
    f_vco = trapezoid_lowered(np.where(second, 2.7e9, 2.2e9), step)
    phase = 2 * np.pi * np.cumsum(f_vco) * step
    columns = {
        "time": t,
        "vd": np.where(second, 1.0, 0.8) * np.sin(phase),
        # the divider toggles on every rising edge of the tank, so it runs at half its frequency
        "vq": 0.6 * np.sign(np.sin(phase / 2 + 0.1)),
        "i(vsupply)": np.where(second, -8.0e-3, -9.5e-3),
        "state": np.where(second, 71.5, 0.3),
    }
    np.savetxt(tmp_path / "main.txt", np.column_stack(list(columns.values())),
               header=" ".join(columns), comments="")
    out, err = io.StringIO(), io.StringIO()
    assert post.run("main", tmp_path, out, err) == 0, err.getvalue()
    lines = [line.split("  * ") for line in out.getvalue().splitlines()]
    figures = {(line[1], line[0].split(" = ")[0]): float(line[0].split(" = ")[1]) for line in lines}
    assert figures["band 0, vtune 0.3 V", "div_ratio"] == pytest.approx(2.0, abs=1e-3)
    assert figures["band 0, vtune 0.3 V", "idd_ma"] == pytest.approx(9.5)
    assert figures["band 7, vtune 1.5 V", "idd_ma"] == pytest.approx(8.0)
    assert figures["band 0, vtune 0.3 V", "f_ghz"] == pytest.approx(2.2, rel=1e-4)
    assert figures["band 7, vtune 1.5 V", "f_ghz"] == pytest.approx(2.7, rel=1e-4)
    assert figures["band 7, vtune 1.5 V", "amp_v"] == pytest.approx(1.0, rel=1e-2)
    assert figures["band 7, vtune 1.5 V, left to settle", "idd_settle_pct"] == pytest.approx(0.0, abs=1e-9)


def test_tune_figures_from_a_synthetic_run(tmp_path):
    # every band at 0.3 and 1.5 V: band k spans 2.2 + 0.06 k to 2.3 + 0.06 k GHz
    states = [(band, vtune) for band in range(8) for vtune in (0.3, 1.5)]
    frequencies = [2.2e9 + 0.06e9 * band + (vtune - 0.3) / 1.2 * 0.1e9 for band, vtune in states]
    save_table(tmp_path / "tune.txt",
               stepped_table([vtune + 10 * band for band, vtune in states], frequencies))
    (tmp_path / "stress.txt").write_text("pair.m1:tp 1.64\nbank.ms0:0 1.70\n")
    out, err = io.StringIO(), io.StringIO()
    assert post.run("tune", tmp_path, out, err) == 0, err.getvalue()
    figures = {}
    for line in out.getvalue().splitlines():
        name, value = line.split("  *")[0].split(" = ")
        figures.setdefault(name, []).append(float(value))
    # a settled record leaves only the time step's remainder, counted against each row
    margin = post.STEP_REMAINDER
    assert figures["f_low_ghz"] == pytest.approx([2.2 * (1 + margin)], rel=2e-5)
    assert figures["f_high_ghz"] == pytest.approx([2.72 * (1 - margin)], rel=2e-5)
    overlaps = [100 * (0.04 - margin * (2.3 + 2.26 + 0.12 * band)) / 0.1 for band in range(7)]
    assert figures["overlap_pct"] == pytest.approx(overlaps, abs=0.05)
    assert figures["vgate_v"] == pytest.approx([1.70])


def test_band_and_vtune_of_a_state():
    assert post.band_and_vtune(0.3) == (0, pytest.approx(0.3))
    assert post.band_and_vtune(71.5) == (7, pytest.approx(1.5))
    with pytest.raises(MeasureError):
        post.band_and_vtune(5.0)


def test_tail_settling_through_the_ripple(tmp_path):
    t = np.arange(0, 1e-6, 10e-12)
    en = np.where(t < 20e-9, 0.0, 1.8)
    # gate rises as 1 - exp(-t / 50 ns) after en, with 30 mV of ripple at 2 f0
    gate = 0.7 * (1 - np.exp(-np.clip(t - 20e-9, 0, None) / 50e-9))
    gate = gate + 0.015 * np.sin(2 * np.pi * 4.8e9 * t) * (t > 20e-9)
    columns = {"time": t, "vd": np.sin(2 * np.pi * 2.4e9 * t), "v(en)": en, "tailgate": gate}
    np.savetxt(tmp_path / "tail_b0.txt", np.column_stack(list(columns.values())),
               header=" ".join(columns), comments="")
    out, err = io.StringIO(), io.StringIO()
    assert post.run("tail", tmp_path, out, err) == 0, err.getvalue()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1].split()[0])
               for line in out.getvalue().splitlines()}
    # within 1% after ln(100) time constants
    assert figures["settle_us"] == pytest.approx(50e-3 * np.log(100), rel=0.03)
    assert figures["ripple_mv"] == pytest.approx(30, rel=0.02)


# AMPLITUDE LOOP STEP

def second_order_step(t, step_at, start, end, damping, natural_hz):
    """Step response of a second-order system; its overshoot is exp(-pi z / sqrt(1 - z^2))."""
    w = 2 * np.pi * natural_hz
    wd = w * np.sqrt(1 - damping**2)
    tau = np.clip(t - step_at, 0, None)
    shape = 1 - np.exp(-damping * w * tau) * (np.cos(wd * tau) + damping / np.sqrt(1 - damping**2) * np.sin(wd * tau))
    return start + (end - start) * shape


@pytest.mark.parametrize("start, end", [(3e-3, 5e-3), (5e-3, 3e-3)])
def test_step_overshoot_known_answer_either_sign(start, end):
    t = np.arange(0, 3e-6, 1e-9)
    x = second_order_step(t, 1e-6, start, end, 0.5, 3e6)
    overshoot, before, after = post.step_overshoot(t, x, 1e-6, 100e-9)
    assert overshoot == pytest.approx(100 * np.exp(-np.pi * 0.5 / np.sqrt(0.75)), rel=0.01)
    assert (before, after) == pytest.approx((start, end), rel=1e-3)


def test_step_overshoot_of_a_first_order_response_is_zero():
    t = np.arange(0, 3e-6, 1e-9)
    x = 3e-3 + 2e-3 * (1 - np.exp(-np.clip(t - 1e-6, 0, None) / 100e-9))
    assert post.step_overshoot(t, x, 1e-6, 100e-9)[0] == pytest.approx(0, abs=0.1)


def test_step_overshoot_fails_when_unsettled_or_flat():
    t = np.arange(0, 1.3e-6, 1e-9)
    ringing = second_order_step(t, 1e-6, 3e-3, 5e-3, 0.05, 3e6)
    with pytest.raises(MeasureError):
        post.step_overshoot(t, ringing, 1e-6, 100e-9)
    with pytest.raises(MeasureError):
        post.step_overshoot(t, np.full_like(t, 3e-3), 1e-6, 100e-9)


def aac_columns(damping, ibias_rises=True):
    t = np.arange(0, 1.8e-6, 10e-12)
    boost = second_order_step(t, 1.1e-6, 4e-3, 4.6e-3, damping, 4e6)
    # the drain current swings at 2 f0 by far more than the step
    boost = boost + 3e-3 * np.sin(2 * np.pi * 4.8e9 * t)
    reference = np.where(t < 1.1e-6, 100e-6, 110e-6)
    if not ibias_rises:
        reference = reference[::-1]
    return {"time": t, "vd": np.sin(2 * np.pi * 2.4e9 * t), "iboost": boost, "iref": reference}


def write_columns(path, columns):
    np.savetxt(path, np.column_stack(list(columns.values())), header=" ".join(columns), comments="")


def test_aac_through_the_ripple(tmp_path):
    write_columns(tmp_path / "aac_b0.txt", aac_columns(0.6))
    out, err = io.StringIO(), io.StringIO()
    assert post.run("aac", tmp_path, out, err) == 0, err.getvalue()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1].split()[0])
               for line in out.getvalue().splitlines()}
    assert figures["overshoot_pct"] == pytest.approx(100 * np.exp(-np.pi * 0.6 / 0.8), rel=0.03)
    assert figures["boost_ma"] == pytest.approx(4.0, rel=1e-3)
    assert figures["boost_step_ma"] == pytest.approx(0.6, rel=1e-2)
    assert figures["amp_v"] == pytest.approx(1.0, rel=1e-2)


@pytest.mark.parametrize("damage", ["missing", "garbled", "falling", "no_reference"])
def test_aac_fails_on_a_bad_record(tmp_path, damage):
    columns = aac_columns(0.6, ibias_rises=damage != "falling")
    if damage == "no_reference":
        del columns["iref"]
    if damage != "missing":
        write_columns(tmp_path / "aac_b0.txt", columns)
    if damage == "garbled":
        path = tmp_path / "aac_b0.txt"
        lines = path.read_text().splitlines()
        lines[5000] = "0.1 nan x"
        path.write_text("\n".join(lines))
    out, err = io.StringIO(), io.StringIO()
    assert post.run("aac", tmp_path, out, err) == 1
    assert "overshoot_pct" not in out.getvalue()


# EDGES

def test_edges_at_half_swing_of_a_signal_off_zero():
    t = np.linspace(0, 10e-9, 1001)
    # 1.0 V to 1.2 V in a 1 ns ramp from 3 ns, down again at 7 ns; half the maximum is never crossed
    x = 1.0 + 0.2 * np.clip(t / 1e-9 - 3, 0, 1) - 0.2 * np.clip(t / 1e-9 - 7, 0, 1)
    assert post.half_swing_edges(t, x) == pytest.approx([3.5e-9])
    assert post.half_swing_edges(t, x, edge="fall") == pytest.approx([7.5e-9])
    assert post.single_rise(t, x, "en") == pytest.approx(3.5e-9)
    assert post.single_rise(t, x[::-1], "en") == pytest.approx(2.5e-9)


@pytest.mark.parametrize("shape", ["twice", "never", "flat"])
def test_single_rise_needs_exactly_one(shape):
    t = np.linspace(0, 10e-9, 1001)
    x = {"twice": np.where((t > 2e-9) & (t < 4e-9) | (t > 6e-9), 1.8, 0.0),
         "never": np.where(t < 5e-9, 1.8, 0.0),
         "flat": np.full_like(t, 1.8)}[shape]
    with pytest.raises(MeasureError):
        post.single_rise(t, x, "en")


def test_modes_from_a_synthetic_run(tmp_path):
    step = 20e-12
    t = np.arange(0, 4.8e-6, step)
    enabled = ((t > 20e-9) & (t < 1.2e-6)) | (t > 1.6e-6)
    changes = [(2.8e-6, 4.0), (3.2e-6, 3.0), (3.6e-6, 4.0), (4.0e-6, 7.0), (4.4e-6, 0.0)]
    band = np.zeros_like(t)
    for at, level in changes:
        band = np.where(t > at, level, band)
    frequency = 2.2e9 + 0.07e9 * band
    phase = 2 * np.pi * np.cumsum(frequency) * step
    # the envelope grows for 100 ns after each rise of en
    since = np.where(t > 1.6e-6, t - 1.6e-6, t - 20e-9)
    envelope = np.where(enabled, np.clip(since / 100e-9, 0.02, 1.0), 0.0)
    scale = np.select([band == 4, band == 3, band == 7], [0.95, 0.97, 0.9], 1.0)
    columns = {"time": t, "vd": envelope * scale * np.sin(phase),
               "vmid": np.full_like(t, 0.8), "v(en)": np.where(enabled, 1.8, 0.0), "band": band}
    swing = 0.3 * np.sin(phase)
    for bit in range(3):
        high = (np.floor(band + 0.5).astype(int) >> bit) & 1
        turned_off = np.zeros_like(t)
        previous = 0
        for at, level in changes:
            if (int(level) >> bit) & 1 and not (previous >> bit) & 1:
                turned_off = np.where(t > at, at, turned_off)
            previous = int(level)
        # switch 2's channel ends come up 150 ns after each turn-off
        sag = np.where((bit == 2) & (high > 0) & (t < turned_off + 150e-9), 1.0, 0.0)
        columns[f"bit{bit}"] = high.astype(float)
        columns[f"sw{bit}"] = np.where(high, 0.0, 1.6)
        columns[f"a{bit}"] = 0.8 + swing - 0.1 * bit - sag
        columns[f"b{bit}"] = 0.8 - swing - sag
    np.savetxt(tmp_path / "modes.txt", np.column_stack(list(columns.values())),
               header=" ".join(columns), comments="")
    (tmp_path / "stress.txt").write_text("pair.m1:tp 1.93\npair.m2:tn 1.94\ntail.inverter2:0 1.98\n")
    out, err = io.StringIO(), io.StringIO()
    assert post.run("modes", tmp_path, out, err) == 0, err.getvalue()
    figures = {}
    for line in out.getvalue().splitlines():
        name, value = line.split("  *")[0].split(" = ")
        figures.setdefault(name, []).append(float(value))
    assert figures["amp_v"] == pytest.approx([1.0, 1.0, 0.95, 0.97, 0.95, 0.9, 1.0], rel=1e-2)
    assert figures["t90_us"] == pytest.approx([0.09], abs=0.01)
    assert figures["vmid_min_v"] == pytest.approx([0.8])
    assert figures["off_vgs_v"] == pytest.approx([-0.5, -0.4, 0.7], abs=1e-3)
    assert figures["release_ns"] == pytest.approx([0.0, 0.0, 150.0], abs=0.5)
    assert figures["vgate_v"] == pytest.approx([1.98])
    assert figures["vgate_pair_v"] == pytest.approx([1.94])
    assert "band 3, from band 4" in out.getvalue()


def test_modes_fails_without_its_stress_file(tmp_path):
    test_dir = tmp_path / "run"
    test_dir.mkdir()
    t = np.arange(0, 1e-6, 20e-12)
    columns = {"time": t, "vd": np.sin(2 * np.pi * 2.4e9 * t), "vmid": np.full_like(t, 0.8),
               "v(en)": np.where((t > 0.1e-6) & (t < 0.3e-6) | (t > 0.5e-6), 1.8, 0.0),
               "band": np.where(t > 0.8e-6, 7.0, 0.0)}
    for bit in range(3):
        columns[f"bit{bit}"] = np.where(t > 0.8e-6, 1.0, 0.0)
        columns[f"sw{bit}"] = np.where(t > 0.8e-6, 0.0, 1.6)
        columns[f"a{bit}"] = np.full_like(t, 0.8)
        columns[f"b{bit}"] = np.full_like(t, 0.8)
    np.savetxt(test_dir / "modes.txt", np.column_stack(list(columns.values())),
               header=" ".join(columns), comments="")
    out, err = io.StringIO(), io.StringIO()
    assert post.run("modes", test_dir, out, err) == 1
    assert "stress.txt: no such file" in err.getvalue()


# BANK SWITCH WHILE OFF

def switch_record():
    t = np.linspace(0, 1e-6, 10001)
    bit = ((t > 0.3e-6) & (t < 0.7e-6)).astype(float)
    gate = np.where(bit > 0.5, 0.0, 1.6)
    a = 0.8 + 0.5 * np.sin(2 * np.pi * 2.4e9 * t)
    b = 0.8 - 0.5 * np.sin(2 * np.pi * 2.4e9 * t)
    return t, bit, gate, a, b


def test_off_switch_drive_known_answer():
    t, bit, gate, a, b = switch_record()
    b = np.where((t > 0.5e-6) & (t < 0.51e-6), -0.25, b)   # a dip below ground while off
    assert post.off_switch_drive(t, bit, gate, a, b) == pytest.approx(0.25, abs=1e-6)


def test_off_switch_drive_ignores_the_on_stretches_and_the_gate_fall():
    t, bit, gate, a, b = switch_record()
    gate = np.where((t > 0.3e-6) & (t < 0.32e-6), 1.6, gate)   # falls within the settle time
    a = np.where(t < 0.3e-6, -1.0, a)                          # switch on: not judged
    assert post.off_switch_drive(t, bit, gate, a, b) == pytest.approx(-0.3, abs=1e-3)


def test_off_switch_drive_fails_when_the_bit_never_switches():
    t, bit, gate, a, b = switch_record()
    with pytest.raises(MeasureError):
        post.off_switch_drive(t, np.zeros_like(t), gate, a, b)


def test_overlap_inward_shrinks_it():
    assert post.overlap_percent((2.20, 2.30), (2.26, 2.38), inward=0.012) == pytest.approx(100 * 0.028 / 0.12)


@pytest.mark.parametrize("final, size", [(1.0, -0.3), (-2.0, 0.5)])
def test_decay_time_of_an_exponential_after_a_delayed_peak(final, size):
    t = np.linspace(0, 1e-6, 2001)
    # rises for 50 ns, then decays with 120 ns
    shape = np.where(t < 50e-9, t / 50e-9, np.exp(-(t - 50e-9) / 120e-9))
    assert post.decay_time(t, final + size * shape, 0.0, final) == pytest.approx(120e-9, rel=1e-3)


def test_decay_time_fails_on_growth_or_a_short_record():
    t = np.linspace(0, 1e-6, 2001)
    with pytest.raises(MeasureError, match="never falls"):
        post.decay_time(t, np.exp(t / 0.25e-6), 0.0, 0.0)
    with pytest.raises(MeasureError, match="no samples"):
        post.decay_time(t, np.exp(-t / 0.25e-6), 2e-6, 0.0)


def test_stress_bench_names_the_worst_device(tmp_path):
    (tmp_path / "stress.txt").write_text("pair.m1:tp 1.91\nbank.ms0:0 1.70\n")
    out, err = io.StringIO(), io.StringIO()
    assert post.run("stress", tmp_path, out, err) == 0
    assert out.getvalue().startswith("vgate_v = 1.91") and "pair.m1:tp" in out.getvalue()
    (tmp_path / "stress.txt").unlink()
    assert post.run("stress", tmp_path, io.StringIO(), io.StringIO()) == 1


def test_window_current_over_whole_clock_cycles():
    t = np.linspace(0, 100e-9, 100001)
    clock = np.sin(2 * np.pi * 1.3e9 * t)
    # 9 mA drawn, with a ripple at the clock's rate that a window of broken cycles would catch
    supply = -9e-3 - 2e-3 * np.sin(2 * np.pi * 1.3e9 * t)
    assert post.window_current(t, supply, clock, 10e-9, 70e-9) == pytest.approx(9e-3, rel=1e-4)
    with pytest.raises(MeasureError, match="clock cycle"):
        post.window_current(t, supply, np.ones_like(t), 10e-9, 70e-9)


# BANK SWITCH RELEASE

def test_switch_release_known_answer():
    t, bit, gate, a, b = switch_record()
    gate = np.where((t > 0.3e-6) & (t < 0.32e-6), 1.6, gate)
    # both channel ends held 1.2 V low for 120 ns after the turn-off at 0.3 us
    sag = np.where((t > 0.3e-6) & (t < 0.42e-6), 1.2, 0.0)
    period = 1 / 2.4e9
    release = post.switch_release(t, bit, gate, a - sag, b - sag)
    assert release == pytest.approx(120e-9, abs=period)


def test_switch_release_takes_the_longest_stretch():
    t = np.linspace(0, 2e-6, 20001)
    bit = (((t > 0.3e-6) & (t < 0.7e-6)) | ((t > 1.2e-6) & (t < 1.8e-6))).astype(float)
    gate = np.where(bit > 0.5, 0.0, 1.6)
    a = 0.8 + 0.5 * np.sin(2 * np.pi * 2.4e9 * t)
    sag = np.where((t > 0.3e-6) & (t < 0.35e-6) | (t > 1.2e-6) & (t < 1.4e-6), 1.2, 0.0)
    assert post.switch_release(t, bit, gate, a - sag, a - sag) == pytest.approx(200e-9, abs=1e-9)


def test_switch_release_of_a_switch_that_never_dips_is_zero():
    t, bit, gate, a, b = switch_record()
    assert post.switch_release(t, bit, np.where(bit > 0.5, 0.0, 0.0), a, b) == 0.0


@pytest.mark.parametrize("sag", [1.0, 0.45])
def test_switch_release_fails_when_never_restored(sag):
    # 0.45 V dips under the gate at the troughs only, whatever the last sample
    t, bit, gate, a, b = switch_record()
    with pytest.raises(MeasureError, match="still"):
        post.switch_release(t, bit, gate, a - sag, b - sag)


@pytest.mark.parametrize("garble", ["flat bit", "short gate"])
def test_switch_release_rejects_a_garbled_record(garble):
    t, bit, gate, a, b = switch_record()
    if garble == "flat bit":
        bit = np.zeros_like(t)
    else:
        gate = gate[:-10]
    with pytest.raises(MeasureError):
        post.switch_release(t, bit, gate, a, b)


def test_main_gives_no_ratio_for_a_stopped_tank(tmp_path):
    step = 10e-12
    t = np.arange(0, 400e-9, step)
    # the tank is stopped; the divider runs on its own and kicks the drains at twice its rate
    divider_phase = 2 * np.pi * 4.3e9 * t
    columns = {
        "time": t,
        "vd": 3e-5 * np.sin(2 * divider_phase),
        "vq": 0.6 * np.sign(np.sin(divider_phase + 0.1)),
        "i(vsupply)": np.full(len(t), -40e-3),
        "state": np.where(t >= 200e-9, 71.5, 0.3),
    }
    np.savetxt(tmp_path / "main.txt", np.column_stack(list(columns.values())),
               header=" ".join(columns), comments="")
    out, err = io.StringIO(), io.StringIO()
    assert post.run("main", tmp_path, out, err) == 0, err.getvalue()
    ratios = [float(line.split(" = ")[1].split()[0]) for line in out.getvalue().splitlines()
              if line.startswith("div_ratio")]
    assert ratios == [0.0, 0.0]
