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

def stress_table(peak_node, peak):
    t = np.linspace(0, 1e-9, 11)
    table = {"time": t, "v(vtune)": np.full_like(t, 0.9)}
    table["v(outp)"] = np.full_like(t, 1.5)
    table["v(outn)"] = np.full_like(t, 1.5)
    for gate, others in post.STRESSED_DEVICES.values():
        for name in (gate, *others):
            if name not in ("0", "vtune", "outp", "outn"):
                table[post.node(name)] = np.full_like(t, 1.0)
    table[post.node(peak_node)][5] = peak
    return table


def test_gate_stress_finds_the_worst_device_wherever_it_is():
    name, value = post.gate_stress(stress_table("gn", 2.3))
    assert name == "pair.m1:0" and value == pytest.approx(2.3)
    name, value = post.gate_stress(stress_table("xcore.xbank.sw2", 2.1))
    assert name == "bank.ms2:0" and value == pytest.approx(2.1)


def test_gate_stress_counts_a_drain_below_the_gate():
    table = stress_table("tp", -0.5)
    name, value = post.gate_stress(table)
    assert name == "pair.m1:tp" and value == pytest.approx(1.5)


# BENCH RUNS

def test_missing_runs_fail_the_bench(tmp_path):
    out, err = io.StringIO(), io.StringIO()
    assert post.run("tune", tmp_path, out, err) == 1
    assert "no such file" in err.getvalue()


def test_unknown_bench(tmp_path):
    assert post.run("nobench", tmp_path, io.StringIO(), io.StringIO()) == 2


def test_main_figures_from_a_synthetic_run(tmp_path):
    t = np.arange(0, 130e-9, 10e-12)
    vco = 0.4 * np.sin(2 * np.pi * 2.4e9 * t)
    divided = 0.3 * np.sign(np.sin(2 * np.pi * 1.2e9 * t + 0.1))
    columns = {
        "time": t,
        "v(xdut.tp)": 1.8 + vco,
        "v(xdut.tn)": 1.8 - vco,
        "v(q2p)": 1.5 + divided,
        "v(q2n)": 1.5 - divided,
        "i(vsupply)": np.full_like(t, -9.5e-3),
    }
    for band, vtune in ((0, "0.3"), (7, "1.5")):
        path = tmp_path / f"main_b{band}_v{vtune}.txt"
        rows = np.column_stack(list(columns.values()))
        np.savetxt(path, rows, header=" ".join(columns), comments="")
    out, err = io.StringIO(), io.StringIO()
    assert post.run("main", tmp_path, out, err) == 0, err.getvalue()
    lines = dict(line.split("  *")[0].split(" = ") for line in out.getvalue().splitlines()[:4])
    assert float(lines["div_ratio"]) == pytest.approx(2.0, abs=1e-3)
    assert float(lines["idd_ma"]) == pytest.approx(9.5)
    assert float(lines["f_ghz"]) == pytest.approx(2.4, rel=1e-4)
    assert float(lines["amp_v"]) == pytest.approx(0.8, rel=1e-2)
