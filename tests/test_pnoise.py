import math
import os
import shutil
import stat
from pathlib import Path

import numpy as np
import pytest

from redtankvco import measure, pnoise
from redtankvco.measure import MeasureError

KT300 = pnoise.BOLTZMANN * 300.0
ROOT = Path(__file__).resolve().parents[1]


# ESTIMATOR

def test_leeson_known_answer():
    assert pnoise.leeson_dbc(1.0, 1e-3, 10.0, 2.4e9, 1e6, 300.0) == pytest.approx(-129.24, abs=0.05)


def test_leeson_catches_power_off_by_two():
    # 1.0 V peak across 500 ohm is 1 mW; V^2 / Rp without the 2 would read 3 dB low
    power = pnoise.tank_power(1.0, 500.0)
    assert power == pytest.approx(1e-3, rel=1e-9)
    assert pnoise.leeson_dbc(1.0, power, 10.0, 2.4e9, 1e6, 300.0) == pytest.approx(-129.24, abs=0.05)
    for wrong in (0.5e-3, 2e-3):
        assert pnoise.leeson_dbc(1.0, wrong, 10.0, 2.4e9, 1e6, 300.0) != pytest.approx(-129.24, abs=0.05)


def test_leeson_scales_with_factor_and_q():
    base = pnoise.leeson_dbc(1.0, 1e-3, 10.0, 2.4e9, 1e6, 300.0)
    assert pnoise.leeson_dbc(2.0, 1e-3, 10.0, 2.4e9, 1e6, 300.0) - base == pytest.approx(3.01, abs=0.01)
    assert pnoise.leeson_dbc(1.0, 1e-3, 20.0, 2.4e9, 1e6, 300.0) - base == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("bad", [0.0, -1e-3, math.nan, math.inf, "1e-3"])
def test_leeson_rejects_bad_power(bad):
    with pytest.raises(pnoise.PnoiseError):
        pnoise.leeson_dbc(1.0, bad, 10.0, 2.4e9, 1e6, 300.0)


def test_noise_factor_of_tank_loss_is_one():
    assert pnoise.noise_factor(4 * KT300 / 200.0, 200.0, 300.0) == pytest.approx(1.0)
    assert pnoise.noise_factor(3 * 4 * KT300 / 200.0, 200.0, 300.0) == pytest.approx(3.0)


def test_low_frequency_known_answer():
    # 10 MHz/V on 10 nV/rtHz: 1e-2 Hz^2/Hz over 2e12 Hz^2 is -143.0 dBc/Hz
    assert pnoise.low_frequency_dbc([(1e7, 1e-16)], 1e6) == pytest.approx(-143.01, abs=0.01)
    # plus 3 MHz/mA on 200 pA/rtHz: 3e9 Hz/A, 4e-20 A^2/Hz, 0.36 Hz^2/Hz; the sum is 0.37
    total = pnoise.low_frequency_dbc([(1e7, 1e-16), (3e9, 4e-20)], 1e6)
    assert total == pytest.approx(10 * math.log10(0.37 / 2e12), abs=0.01)
    assert pnoise.low_frequency_dbc([(3e9, 4e-20), (1e7, 1e-16)], 1e6) == pytest.approx(total, abs=1e-9)
    # a negative sensitivity counts the same
    assert pnoise.low_frequency_dbc([(-1e7, 1e-16)], 1e6) == pytest.approx(-143.01, abs=0.01)


def test_low_frequency_rejects_nothing_and_bad_density():
    with pytest.raises(pnoise.PnoiseError):
        pnoise.low_frequency_dbc([], 1e6)
    with pytest.raises(pnoise.PnoiseError):
        pnoise.low_frequency_dbc([(1e7, -1e-16)], 1e6)
    with pytest.raises(pnoise.PnoiseError):
        pnoise.low_frequency_dbc([(math.nan, 1e-16)], 1e6)


def test_power_sum():
    assert pnoise.power_sum_dbc([-130.0, -130.0]) == pytest.approx(-126.99, abs=0.01)
    assert pnoise.power_sum_dbc([-120.0, -140.0]) == pytest.approx(-119.96, abs=0.01)


# WAVEFORMS

def drifting_cycles(steps, windows, f0=2.4e9, drift=3e6, seed=1):
    """Cycle edges of a tank whose frequency settles slowly and steps in the windows."""
    rng = np.random.default_rng(seed)
    time, edges = windows[0].start - 5e-9, []
    stop = windows[-1].stop + 5e-9
    while time < stop:
        frequency = f0 + drift * (1 - math.exp(-time / 300e-9)) - drift * (time / 1e-6) ** 2
        for window in windows:
            if window.index >= 0 and window.start - 2e-9 <= time <= window.stop:
                frequency += window.sign * steps[window.index]
        edges.append(time)
        time += 1 / frequency * (1 + 1e-7 * rng.standard_normal())
    edges = np.array(edges)
    return edges, 1 / np.diff(edges)


def test_fit_steps_recovers_steps_under_drift():
    circuit = pnoise.Circuit(root=None, top=None, sources=(), settle_s=300e-9)
    sources = [pnoise.Source(f"s{n}", "V", "series", ("x", "n"), 1e-2, ("node", "n")) for n in range(3)]
    windows, _, _ = pnoise.schedule(circuit, sources)
    steps = [0.5e6, -2.0e6, 0.1e6]
    edges, frequencies = drifting_cycles(steps, windows)
    fitted, errors = pnoise.fit_steps(edges, frequencies, windows, 3)
    assert fitted == pytest.approx(steps, rel=0.02, abs=5e3)


def test_fit_steps_needs_enough_cycles():
    circuit = pnoise.Circuit(root=None, top=None, sources=(), settle_s=300e-9, window_s=6e-9)
    sources = [pnoise.Source("s", "V", "series", ("x", "n"), 1e-2, ("node", "n"))]
    windows, _, _ = pnoise.schedule(circuit, sources)
    edges, frequencies = drifting_cycles([1e6], windows)
    with pytest.raises(MeasureError):
        pnoise.fit_steps(edges, frequencies, windows, 1)


def test_schedule_windows_follow_steps():
    circuit = pnoise.Circuit(root=None, top=None, sources=(), settle_s=300e-9)
    sources = [pnoise.Source("a", "A", "current", ("n",), 1e-4, ("node", "n")),
               pnoise.Source("b", "V", "charge", ("n",), 1e-5, ("node", "n"))]
    windows, waves, stop = pnoise.schedule(circuit, sources)
    assert [(w.index, w.sign) for w in windows] == [(-1, 0), (0, 1), (0, -1), (1, 1), (1, -1), (-1, 0)]
    assert all(w.stop - w.start == pytest.approx(circuit.window_s) for w in windows)
    assert all(a.stop <= b.start for a, b in zip(windows, windows[1:]))
    assert windows[-1].stop < stop

    # the current steps +, -, then 0 over its own windows
    times, levels = zip(*waves[0])
    level_at = lambda t: np.interp(t, times, levels)
    assert level_at(windows[1].start) == pytest.approx(1e-4)
    assert level_at(windows[2].start) == pytest.approx(-1e-4)
    assert level_at(windows[5].start) == pytest.approx(0.0)

    # the charge pump's net charge is zero
    times, levels = zip(*waves[1])
    assert np.trapezoid(levels, times) == pytest.approx(0.0, abs=1e-20)


def test_sensitivity_sign_and_zero():
    assert pnoise.sensitivity(-1e6, 1e-2) == pytest.approx(-1e8)
    assert pnoise.sensitivity(1e6, -1e-2) == pytest.approx(-1e8)
    with pytest.raises(MeasureError):
        pnoise.sensitivity(1e6, 0.0)


def test_cycle_means():
    t = np.linspace(0, 1e-9, 1001)
    y = 0.5 + t * 1e9
    assert pnoise.cycle_means(t, y, np.array([0.0, 0.5e-9, 1e-9])) == pytest.approx([0.75, 1.25])


# TANK

def rlc_table(rp=180.0, l=1.5e-9, c=2.9e-12):
    freq = np.linspace(1.5e9, 3.5e9, 901)
    omega = 2 * np.pi * freq
    z = 1 / (1 / rp + 1j * omega * c + 1 / (1j * omega * l))
    return {"frequency": freq, "zr": z.real, "zi": z.imag}


def test_analyse_ac_parallel_rlc():
    rp, l, c = 180.0, 1.5e-9, 2.9e-12
    tank = pnoise.analyse_ac(rlc_table(rp, l, c))
    f_res = 1 / (2 * math.pi * math.sqrt(l * c))
    assert tank["f_res"] == pytest.approx(f_res, rel=1e-3)
    assert tank["rp"] == pytest.approx(rp, rel=2e-3)
    assert tank["q"] == pytest.approx(rp / (2 * math.pi * f_res * l), rel=5e-3)


def test_analyse_ac_rejects_no_resonance():
    table = rlc_table()
    table["zi"] = np.abs(table["zi"]) + 1.0
    with pytest.raises(MeasureError):
        pnoise.analyse_ac(table)


def test_analyse_ac_from_a_written_table(tmp_path):
    table = rlc_table(rp=240.0)
    path = tmp_path / "pnoise_z.txt"
    rows = [f"{f:.10e} {zr:.10e} {zi:.10e}" for f, zr, zi in zip(table["frequency"], table["zr"], table["zi"])]
    path.write_text(" frequency zr zi\n" + "\n".join(rows) + "\n")
    tank = pnoise.analyse_ac(measure.read_table(path))
    assert tank["rp"] == pytest.approx(240.0, rel=2e-3)
    assert tank["f_res"] == pytest.approx(1 / (2 * math.pi * math.sqrt(1.5e-9 * 2.9e-12)), rel=1e-3)
    path.write_text(" frequency zr\n" + "\n".join(row.rsplit(" ", 1)[0] for row in rows) + "\n")
    with pytest.raises(MeasureError):
        pnoise.analyse_ac(measure.read_table(path))


# SIMULATOR OUTPUT

def test_read_densities():
    text = "pnoise_density tank 1.5e-11\npnoise_density core 2.5e-11\n"
    # a note written into the middle of a figure's line spoils it
    with pytest.raises(pnoise.PnoiseError):
        pnoise.read_densities("pnoise_density tank 1.5e-1Note: Starting dynamic gmin stepping\n"
                              "1\npnoise_density core 2.5e-11\n", 2)
    assert pnoise.read_densities(text, 2) == {"tank": 1.5e-11, "core": 2.5e-11}
    with pytest.raises(pnoise.PnoiseError):
        pnoise.read_densities(text, 3)
    with pytest.raises(pnoise.PnoiseError):
        pnoise.read_densities("pnoise_density tank 1.5e-1x\npnoise_density core 2e-11\n", 2)
    with pytest.raises(pnoise.PnoiseError):
        pnoise.read_densities("pnoise_density tank nan\npnoise_density core 2e-11\n", 2)


# TOP-LEVEL COPIES

def test_reroute_one_net_of_one_instance():
    text = (ROOT / "spice" / "redtankvco.spice").read_text()
    copy = pnoise.reroute(text, "xcore", "gp", "moved_gp", ["vstep moved_gp gp 0"])
    core = [line for line in copy.splitlines() if line.startswith("xcore")][0]
    assert core.split()[3] == "moved_gp" and core.split()[4] == "gn"
    assert "vstep moved_gp gp 0" in copy
    assert [line for line in copy.splitlines() if line.startswith("xports")][0].split()[3] == "gp"
    with pytest.raises(pnoise.PnoiseError):
        pnoise.reroute(text, "xnothing", "gp", "x", [])
    with pytest.raises(pnoise.PnoiseError):
        pnoise.reroute(text, "xcore", "nonet", "x", [])


def test_default_sources_match_the_top_level():
    text = (ROOT / "spice" / "redtankvco.spice").read_text()
    cells = pnoise.instances(text)
    assert cells["vco_amplitude"] == ["xamp"]
    for source in pnoise.SOURCES:
        pnoise.check_source(source)
        if source.kind == "series":
            pnoise.reroute(text, source.target[0], source.target[1], "moved", [])
        if source.density[0] == "sensor":
            pnoise.reroute(text, source.density[1], source.density[2], "moved", [])


# COMMAND LINE

def fake_ngspice(folder, script):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


def fake_project(folder):
    """The project's top level and benches, with empty netlists and corner files."""
    (folder / "spice").mkdir(parents=True)
    (folder / "benches").mkdir()
    (folder / "build" / "netlist").mkdir(parents=True)
    shutil.copy(ROOT / "spice" / "redtankvco.spice", folder / "spice")
    for name in ("fixture.inc", "bands.inc"):
        shutil.copy(ROOT / "benches" / name, folder / "benches")
    for path in (folder / "build" / "netlist" / "vco_core.spice", folder / "build" / "netlist" / "vco_pair.spice",
                 folder / "header.spice", folder / "cells.spice"):
        path.write_text("* empty\n")
    return folder


@pytest.mark.parametrize("script", [
    "exit 0\n",                                                   # writes nothing
    "echo 'Error: unknown subckt: vco_amplitude'\nexit 0\n",      # fails in its log
    "echo 'Error: unknown subckt: vco_amplitude' >&2\nexit 0\n",  # fails on stderr alone
    "echo 'Too many parameters for subcircuit type \"vco_core\"'\nexit 0\n",
    "printf 'time tp tn\\n0 1 x\\n1e-9 2 3\\n' > pnoise_tran.txt\nexit 0\n",   # garbled
    "exit 1\n",
])
def test_failed_simulation_fails_the_bench(tmp_path, monkeypatch, capsys, script):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake_ngspice(bin_dir, script)
    project = fake_project(tmp_path / "project")
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", str(project / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(project / "cells.spice"))
    monkeypatch.delenv("REDTANKVCO_PNOISE_CIRCUIT", raising=False)
    status = pnoise.main(["bench", "--root", str(project), "--dir", str(tmp_path / "run"), "--circuit", ""])
    out = capsys.readouterr()
    assert status != 0
    assert "pn_dbc" not in out.out
    assert "pnoise:" in out.err


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    project = fake_project(tmp_path / "project")
    monkeypatch.setenv("SIGNOFF_HEADER", str(project / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(project / "cells.spice"))
    (project / "build" / "netlist" / "vco_pair.spice").unlink()
    assert pnoise.main(["bench", "--root", str(project), "--dir", str(tmp_path), "--circuit", ""]) != 0
    out = capsys.readouterr()
    assert "pn_dbc" not in out.out
    assert "vco_pair.spice does not exist" in out.err
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    assert pnoise.main(["bench", "--root", str(project), "--dir", str(tmp_path), "--circuit", ""]) != 0


def test_root_must_be_given_and_be_a_project(tmp_path, monkeypatch, capsys):
    project = fake_project(tmp_path / "project")
    monkeypatch.setenv("SIGNOFF_HEADER", str(project / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(project / "cells.spice"))
    with pytest.raises(SystemExit) as stopped:
        pnoise.main(["bench", "--dir", str(tmp_path / "run"), "--circuit", ""])
    assert stopped.value.code != 0
    assert "--root" in capsys.readouterr().err
    assert pnoise.main(["bench", "--root", str(tmp_path), "--dir", str(tmp_path / "run"), "--circuit", ""]) != 0
    out = capsys.readouterr()
    assert "is not the project's root" in out.err and "pn_dbc" not in out.out
    with pytest.raises(pnoise.PnoiseError):
        pnoise.project_root(tmp_path / "missing")


def test_paths_follow_the_given_root(tmp_path):
    project = fake_project(tmp_path / "project")
    (project / "spice" / "other.spice").write_text("* other\n")
    circuit = pnoise.load_circuit(pnoise.project_root(project))
    assert circuit.top == project.resolve() / "spice" / "redtankvco.spice"
    path = tmp_path / "circuit.toml"
    path.write_text('top = "spice/other.spice"\n')
    assert pnoise.load_circuit(project.resolve(), path).top == project.resolve() / "spice" / "other.spice"
    plan = pnoise.record(circuit, pnoise.SOURCES[:1])
    deck = pnoise.tran_deck(circuit, pnoise.SOURCES[:1], 0, [project / "header.spice"], circuit.top, plan)
    assert f'.include "{project.resolve() / "benches" / "fixture.inc"}"' in deck
    assert str(ROOT / "benches") not in deck


def test_garbled_circuit_file_fails(tmp_path):
    path = tmp_path / "circuit.toml"
    path.write_text("top = \n")
    with pytest.raises(pnoise.PnoiseError):
        pnoise.load_circuit(ROOT, path)
    path.write_text('[[source]]\nname = "x"\n')
    with pytest.raises(pnoise.PnoiseError):
        pnoise.load_circuit(ROOT, path)


def test_sources_on_one_node_share_a_stimulus():
    steps = pnoise.stimuli(pnoise.SOURCES)
    names = [step.name for step in steps]
    assert "mirror current" in names and "boost current" not in names
    assert len(steps) == len(pnoise.SOURCES) - 1


def test_estimate_adds_white_and_slow_terms():
    rp, temp = 200.0, 300.0
    tank_density = math.sqrt(4 * KT300 / rp)
    densities = {"tank": tank_density, "core": math.sqrt(2) * tank_density, "tail2f0_xtail": 0.0,
                 "source0": 1e-9}
    source = pnoise.Source("tail", "A", "current", ("n",), 1e-4, ("sensor", "xtail", "tail"))
    tran = {"f0": 2.4e9, "amplitude": 0.4472135955, "kx": [2e9], "kx_error": [1e6],
            "tail": 0.4, "drain": 1.8, "gate": 1.15}
    cycle = {"pair": 0.75, "tail": 0.25, "tail_share": 0.1, "c_tail": 1e-12, "peak_g": 0.1, "peak_current": 8e-3}
    result = pnoise.estimate(0, tran, {"f_res": 2.4e9, "rp": rp, "q": 10.0}, densities, [source], [], temp, cycle)
    assert result["power"] == pytest.approx(0.5e-3, rel=1e-6)
    terms = {name: value for name, value, _ in result["terms"]}
    assert terms == pytest.approx({"tank loss": 1.0, "pair": 0.75, "tail near 2f0": 0.25})
    assert result["f_balance"] == pytest.approx(1.0)
    # F 2 and Ps 0.5 mW are 6 dB above the known answer
    assert result["white"] == pytest.approx(-129.24 + 6.02, abs=0.05)
    # each white term on its own: F 1 is 3 dB under the total white term
    assert dict((name, dbc) for name, _, dbc in result["terms"])["tank loss"] == pytest.approx(
        -129.24 + 3.01, abs=0.05)
    # 2 MHz/mA on 1 nA/rtHz: 4 Hz^2/Hz over 2e12 Hz^2
    assert result["slow"] == pytest.approx(10 * math.log10(2e-12), abs=0.01)
    assert result["total"] == pytest.approx(pnoise.power_sum_dbc([result["white"], result["slow"]]))
    result["vtune"] = 0.6
    text = pnoise.report(result)
    figures = [line for line in text.splitlines() if " = " in line]
    assert [line.split(" = ")[0] for line in figures] == ["pn_term_dbc"] * 4 + ["pn_dbc"]
    assert all("band 0, vtune 0.6 V" in line for line in figures)
    assert figures[-1].startswith(f"pn_dbc = {result['total']:.2f}")


def test_insignificant_step_becomes_a_bound():
    assert pnoise.bounded(5e6, 1e6) == (5e6, False)
    assert pnoise.bounded(-5e6, 1e6) == (-5e6, False)
    assert pnoise.bounded(1e6, 1e6) == (3e6, True)
    assert pnoise.bounded(-1e6, 1e6) == (3e6, True)


def test_transient_holds_the_divider_seed_and_keeps_the_tank_seed():
    circuit = pnoise.Circuit(root=ROOT, top=ROOT / "spice" / "redtankvco.spice", sources=pnoise.SOURCES)
    plan = pnoise.record(circuit, pnoise.SOURCES[:1])
    deck = pnoise.tran_deck(circuit, pnoise.SOURCES[:1], 0, [ROOT / "header.spice"], circuit.top, plan)
    params = [line for line in deck.splitlines() if line.startswith(".param")]
    assert f".param divider_step={pnoise.DIVIDER_HOLD_S:g}" in params
    # the tank's seed and its density are the fixture's own
    assert not any("tank_step" in line or "tank_noise" in line for line in params)
    assert deck.index("fixture.inc") < deck.index("divider_step")
    # the run pauses after the scan, moves vtune and resumes
    lines = deck.splitlines()
    assert lines.index(f"stop when time = {plan.pause:.6g}") < lines.index("alter vpnoise_move dc = $&pnoise_move") \
        < lines.index("resume")


# VTUNE SCAN

def test_record_scans_between_the_two_sets_of_steps():
    circuit = pnoise.Circuit(root=None, top=None, sources=(), settle_s=300e-9)
    sources = [pnoise.Source("a", "V", "charge", ("n",), 1e-5, ("node", "n"))]
    plan = pnoise.record(circuit, sources)
    assert [vtune for vtune, *_ in plan.scan] == list(circuit.scan_v)
    assert plan.fixed[-1].stop < plan.scan[0][1] and plan.scan[-1][2] <= plan.pause
    assert plan.steep[0].start == pytest.approx(plan.pause + circuit.resettle_s)
    assert len(plan.fixed) == len(plan.steep) and plan.steep[-1].stop < plan.stop

    # each source's stimulus repeats after the pause and nets no charge
    times, levels = zip(*plan.waves[0])
    assert list(times) == sorted(times)
    assert sum(1 for t, level in plan.waves[0] if level != 0 and t > plan.pause) == \
        sum(1 for t, level in plan.waves[0] if level != 0 and t < plan.pause)
    assert np.trapezoid(levels, times) == pytest.approx(0.0, abs=1e-20)

    # the scan's offset sits at each scan point in its window and is back to zero at the pause
    times, levels = zip(*pnoise.scan_points(circuit, plan.scan))
    for vtune, start, stop in plan.scan:
        assert np.interp(0.5 * (start + stop), times, levels) == pytest.approx(vtune - circuit.vtune_v)
    assert np.interp(plan.pause + 1e-9, times, levels) == 0.0
    assert np.interp(plan.fixed[-1].stop, times, levels) == 0.0


def scan_table(scan, frequency_of, step=5e-12):
    time = np.arange(scan[0][1] - 20e-9, scan[-1][2] + 5e-9, step)
    frequency = np.full_like(time, frequency_of(0.9))
    for vtune, start, stop in scan:
        frequency[time >= start - 5e-9] = frequency_of(vtune)
    phase = np.concatenate(([0.0], np.cumsum(frequency[:-1] * step)))
    tank = np.sin(2 * np.pi * phase)
    return {"time": time, "tp": tank / 2, "tn": -tank / 2}


def test_steepest_step_of_the_scan():
    circuit = pnoise.Circuit(root=None, top=None, sources=(), settle_s=300e-9)
    plan = pnoise.record(circuit, [pnoise.Source("a", "V", "charge", ("n",), 1e-5, ("node", "n"))])
    # 2.2 GHz, steepest between 0.5 and 0.7 V (200 MHz/V there)
    points = {0.3: 2.20e9, 0.5: 2.22e9, 0.7: 2.26e9, 0.9: 2.29e9, 1.1: 2.31e9, 1.3: 2.32e9, 1.5: 2.325e9}
    result = pnoise.steepest(scan_table(plan.scan, points.get), plan.scan)
    assert result["vtune"] == pytest.approx(0.6)
    assert result["kvco"] == pytest.approx(200e6, rel=0.02)
    assert result["frequencies"] == pytest.approx(list(points.values()), rel=1e-4)
    # a falling curve picks its steepest step too
    result = pnoise.steepest(scan_table(plan.scan, lambda v: 4.6e9 - points[v]), plan.scan)
    assert result["vtune"] == pytest.approx(0.6)


def test_steepest_needs_whole_windows():
    circuit = pnoise.Circuit(root=None, top=None, sources=(), settle_s=300e-9)
    plan = pnoise.record(circuit, [pnoise.Source("a", "V", "charge", ("n",), 1e-5, ("node", "n"))])
    table = scan_table(plan.scan, lambda v: 1.0e9)
    with pytest.raises(MeasureError):
        pnoise.steepest(table, plan.scan)


def test_simulator_moves_to_the_steepest_step(tmp_path):
    """An ideal VCO whose frequency steps through the scan: the run must pause, pick the
    middle of the steepest step and hold vtune there after it resumes."""
    circuit = pnoise.Circuit(root=None, top=None, sources=(), settle_s=300e-9)
    plan = pnoise.record(circuit, [pnoise.Source("a", "V", "charge", ("n",), 1e-5, ("node", "n"))])
    start = plan.scan[0][1] - 30e-9
    lines = ["scan test",
             f"vtune_source vtune_drive pnoise_tune_scan {circuit.vtune_v:g}",
             f"vpnoise_scan pnoise_tune_scan pnoise_tune_move {pnoise.pwl(pnoise.scan_points(circuit, plan.scan))}",
             "vpnoise_move pnoise_tune_move 0 dc 0", "rtune vtune_drive vtune 1k", "ctune vtune 0 10p",
             # 2.2 GHz plus 300 MHz/V between 0.9 and 1.1 V, 50 MHz/V elsewhere
             "bfreq 0 phase i = 2.2e9 + 5e7 * v(vtune) + 5e7 * min(max(v(vtune) - 0.9, 0), 0.2)",
             "cphase phase 0 1", f".ic v(phase) = 0",
             "btp tp 0 v = 0.5 * sin(2 * pi * v(phase))", "rtp tp 0 1k",
             "btn tn 0 v = -v(tp)", "rtn tn 0 1k",
             ".control", f"stop when time = {plan.pause:.6g}",
             f"tran 5p {plan.pause + 60e-9:.6g} {start:.6g} 5p uic"]
    lines += [line.replace("xdut.", "") for line in pnoise.scan_control(circuit, plan.scan)]
    lines += ["resume", "wrdata scan.txt v(tp) v(tn) v(vtune)", ".endc", ".end", ""]
    text = pnoise.run_ngspice("\n".join(lines), tmp_path, "scan", ["scan.txt"])
    assert "pnoise_steepest 1\n" in text or "pnoise_steepest 1.0" in text
    raw = np.loadtxt(tmp_path / "scan.txt")
    table = {"time": raw[:, 0], "tp": raw[:, 1], "tn": raw[:, 3]}
    assert pnoise.steepest(table, plan.scan)["vtune"] == pytest.approx(1.0)
    assert raw[-1, 5] == pytest.approx(1.0, abs=3e-3)


# CYCLE

def test_isf_of_a_sine():
    x = 2 * np.pi * np.arange(48) / 48
    gamma = pnoise.isf(np.cos(x))
    assert np.abs(gamma) == pytest.approx(np.abs(np.sin(x)), abs=1e-9)
    assert np.mean(gamma ** 2) == pytest.approx(0.5)
    with pytest.raises(pnoise.PnoiseError):
        pnoise.isf(np.zeros(48))
    with pytest.raises(pnoise.PnoiseError):
        pnoise.isf(np.cos(x[:8]))


def test_conversion_known_answers():
    x = 2 * np.pi * np.arange(48) / 48
    gamma = np.sin(x)
    # a steady gain passes its square
    assert pnoise.conversion(gamma, np.full(48, 0.5)) == pytest.approx(0.25)
    # a hard-switched pair passes a quarter of the tail's density at every harmonic
    assert pnoise.conversion(gamma, 0.5 * np.sign(np.cos(x + np.pi / 48))) == pytest.approx(0.25, rel=0.01)
    # noise gated to the zero crossings of the tank counts more than its mean gain
    crossing = (np.abs(np.cos(x)) < 0.5).astype(float)
    assert pnoise.conversion(gamma, crossing) > 1.5 * np.mean(crossing)
    for bad in ([1.0] * 47, [math.nan] + [1.0] * 47, "x" * 48):
        with pytest.raises(pnoise.PnoiseError):
            pnoise.conversion(gamma, bad)


def test_pair_transfers_known_answers():
    g = np.full(48, 20e-3)
    omega = 2 * np.pi * 2.4e9
    from_tp, from_tn, from_tail = pnoise.pair_transfers(g, g, 0.0, omega)
    # balanced: half of each device's noise returns through the other, half the rest reaches the tank
    assert from_tp == pytest.approx(np.full(48, 0.5)) and from_tn == pytest.approx(np.full(48, 0.5))
    assert from_tail == pytest.approx(np.zeros(48))
    # one device off: its partner's noise stays inside the pair, the tail's all reaches the tank
    off = np.zeros(48)
    from_tp, from_tn, from_tail = pnoise.pair_transfers(g, off, 0.0, omega)
    assert from_tp == pytest.approx(np.zeros(48)) and from_tail == pytest.approx(np.full(48, 0.5))
    # a tail node of 2 g / omega cuts the tail's gain to 1 / sqrt(5)
    _, _, from_tail = pnoise.pair_transfers(g, off, 2 * 20e-3 / omega, omega)
    assert from_tail == pytest.approx(np.full(48, 0.5 / math.sqrt(5)))
    with pytest.raises(pnoise.PnoiseError):
        pnoise.pair_transfers(g, -g, 0.0, omega)
    with pytest.raises(pnoise.PnoiseError):
        pnoise.pair_transfers(g, g, -1e-12, omega)
    with pytest.raises(pnoise.PnoiseError):
        pnoise.pair_transfers(off, off, 0.0, omega)


def test_cycle_factors_known_answers():
    rp, temp, gm, gamma = 200.0, 300.0, 20e-3, 1.0
    x = 2 * np.pi * np.arange(48) / 48
    density = 4 * KT300 * gamma * gm
    balanced = {"tank": np.cos(x), "g_tp": np.full(48, gm), "g_tn": np.full(48, gm),
                "s_tp": np.full(48, density), "s_tn": np.full(48, density)}
    factors = pnoise.cycle_factors(balanced, 0.0, 2.4e9, rp, temp, 4 * KT300 / rp)
    # a pair held at balance gives gamma gm Rp / 2, and sends none of the tail's noise on
    assert factors["pair"] == pytest.approx(gamma * gm * rp / 2, rel=1e-6)
    assert factors["tail"] == pytest.approx(0.0, abs=1e-12)

    # hard switching: the tail's density at tank-loss level gives F 0.25, the pair none
    on = (np.cos(x + np.pi / 48) > 0).astype(float)
    switched = {**balanced, "g_tp": gm * on, "g_tn": gm * (1 - on), "s_tp": density * on, "s_tn": density * (1 - on)}
    factors = pnoise.cycle_factors(switched, 0.0, 2.4e9, rp, temp, 4 * KT300 / rp)
    assert factors["tail"] == pytest.approx(0.25, rel=0.01)
    assert factors["pair"] == pytest.approx(0.0, abs=1e-12)
    assert factors["tail_share"] == pytest.approx(0.25, rel=0.01)
    with pytest.raises(pnoise.PnoiseError):
        pnoise.cycle_factors({**balanced, "s_tp": -balanced["s_tp"]}, 0.0, 2.4e9, rp, temp, 0.0)
    with pytest.raises(KeyError):
        pnoise.cycle_factors({key: value for key, value in balanced.items() if key != "g_tn"},
                             0.0, 2.4e9, rp, temp, 0.0)


def test_pair_devices_from_the_netlist():
    text = (ROOT / "build" / "netlist" / "vco_pair.spice").read_text() if (
        ROOT / "build" / "netlist" / "vco_pair.spice").is_file() else PAIR
    assert pnoise.pair_devices(text) == {"tp": "m.xcycle.xm1.msky130_fd_pr__nfet_01v8",
                                         "tn": "m.xcycle.xm2.msky130_fd_pr__nfet_01v8"}
    with pytest.raises(pnoise.PnoiseError):
        pnoise.pair_devices(PAIR.replace("XM2 tn gp", "XM2 tn gn"))
    with pytest.raises(pnoise.PnoiseError):
        pnoise.pair_devices(PAIR.replace("XM2 tn gp tail vss sky130_fd_pr__nfet_01v8 W=330\n", ""))
    with pytest.raises(pnoise.PnoiseError):
        pnoise.pair_devices("* nothing\n")


PAIR = """.subckt vco_pair tp tn gp gn tail vss
XM1 tp gn tail vss sky130_fd_pr__nfet_01v8 W=330
XM2 tn gp tail vss sky130_fd_pr__nfet_01v8 W=330
.ends
"""


def test_read_cycle():
    names = ("g_tp", "g_tn", "i_tp", "i_tn", "s_tp", "s_tn")
    text = "".join(f"pnoise_cycle {k} {name} {k + 1}e-3\n" for k in range(4) for name in names)
    cycle = pnoise.read_cycle(text, 4)
    assert cycle["g_tn"] == pytest.approx([1e-3, 2e-3, 3e-3, 4e-3])
    with pytest.raises(pnoise.PnoiseError):
        pnoise.read_cycle(text, 5)
    with pytest.raises(pnoise.PnoiseError):
        pnoise.read_cycle(text.replace("pnoise_cycle 2 s_tp 3e-3", "pnoise_cycle 2 s_tp 3e-3x"), 4)


def test_one_period_samples_the_last_whole_cycle():
    t = np.arange(0, 10e-9, 1e-12)
    f0 = 2.5e9
    table = {"time": t, "tp": 1.8 + 0.4 * np.sin(2 * np.pi * f0 * t), "tn": 1.8 - 0.4 * np.sin(2 * np.pi * f0 * t),
             "gp": np.full_like(t, 1.1), "gn": np.full_like(t, 1.2), "tail": 0.4 + 0.1 * np.cos(4 * np.pi * f0 * t)}
    cycle = pnoise.one_period(table, 2e-9, 6e-9, points=40)
    assert cycle["period"] == pytest.approx(1 / f0, rel=1e-6)
    phase = 2 * np.pi * np.arange(40) / 40
    assert cycle["tank"] == pytest.approx(0.8 * np.sin(phase), abs=2e-5)
    assert cycle["tail"] == pytest.approx(0.4 + 0.1 * np.cos(2 * phase), abs=2e-5)
    with pytest.raises(MeasureError):
        pnoise.one_period(table, 2e-9, 2.3e-9)


def test_cycle_deck_reads_each_device(tmp_path):
    """The cycle deck on a stand-in pair of resistors: no channel noise model, so only the
    parse and the held terminals are checked here; the kit's pair is checked by the bench."""
    x = 2 * np.pi * np.arange(4) / 4
    cycle = {"tp": 1.8 + 0.3 * np.cos(x), "tn": 1.8 - 0.3 * np.cos(x), "gp": 1.1 + 0.2 * np.cos(x),
             "gn": 1.1 - 0.2 * np.cos(x), "tail": np.full(4, 0.4)}
    deck = pnoise.cycle_deck(cycle, {"tp": "m.xcycle.xm1.msky130_fd_pr__nfet_01v8",
                                     "tn": "m.xcycle.xm2.msky130_fd_pr__nfet_01v8"},
                             [tmp_path / "header.spice", tmp_path / "pair.spice"], 2.4e9, 3, 0.6)
    assert deck.count("\nop\n") == 4
    assert "alter vcycle_gn dc = 0.9" in deck and "alter vcycle_tp dc = 2.1" in deck
    assert "noise v(cycle_itp) vcycle_gn" in deck and "noise v(cycle_itn) vcycle_gp" in deck
    assert "band 3, vtune 0.6 V" in deck.splitlines()[0]


# AMPLITUDE LOOP ROW

def loop_deck(folder, ohms, siemens, held_at_ac=True):
    """A resistor on the input node and an ideal transconductance into a held output: the
    row must read the resistor's own noise, whatever the transconductance."""
    hold = "vpnoise_hold0 held 0 0.5" if held_at_ac else "rhold held 0 1k"
    lines = ["loop row test", f"rin node 0 {ohms}", f"gamp held 0 node 0 {siemens}", hold,
             *pnoise.loop_elements(0, "node", "vpnoise_hold0"), ".control",
             *pnoise.loop_control(0, "node", 1e6), ".endc", ".end", ""]
    deck = folder / "loop.sp"
    deck.write_text("\n".join(lines))
    return pnoise.run_ngspice(deck.read_text(), folder, "loop", [])


@pytest.mark.parametrize("ohms, siemens", [(10e3, 1e-3), (10e3, 2e-3), (40e3, 1e-3)])
def test_loop_row_reads_the_input_noise(tmp_path, ohms, siemens):
    text = loop_deck(tmp_path, ohms, siemens)
    density = pnoise.read_densities(text, 1)["source0"]
    assert density == pytest.approx(math.sqrt(4 * KT300 * ohms), rel=0.02)


def test_loop_row_needs_the_held_source(tmp_path):
    with pytest.raises(pnoise.PnoiseError):
        loop_deck(tmp_path, 10e3, 1e-3, held_at_ac=False)


def test_loop_source_checks():
    good = pnoise.Source("loop", "V", "charge", ("n",), 1e-5, ("loop", "n", "held"), gap_s=60e-9)
    pnoise.check_source(good)
    with pytest.raises(pnoise.PnoiseError):
        pnoise.check_source(pnoise.Source("loop", "V", "charge", ("n",), 1e-5, ("loop", "n")))
    with pytest.raises(pnoise.PnoiseError):
        pnoise.check_source(pnoise.Source("loop", "V", "charge", ("n",), 1e-5, ("loop", "n", "held"), gap_s=-1e-9))


def test_source_gap_delays_only_its_own_windows():
    circuit = pnoise.Circuit(root=None, top=None, sources=(), settle_s=300e-9)
    sources = [pnoise.Source("a", "V", "charge", ("n",), 1e-5, ("node", "n")),
               pnoise.Source("b", "V", "charge", ("m",), 1e-5, ("loop", "m", "held"), gap_s=60e-9)]
    windows, waves, _ = pnoise.schedule(circuit, sources)
    starts = {}
    for window in windows[1:-1]:
        starts.setdefault(window.index, []).append(window.start)
    changes = [[at for at, level in waves[index][1::4]] for index in (0, 1)]
    assert starts[0][0] - changes[0][0] == pytest.approx(circuit.gap_s)
    assert starts[1][0] - changes[1][0] == pytest.approx(60e-9)
    assert starts[1][1] - changes[1][1] == pytest.approx(60e-9)
    assert pnoise.stimulus_key(sources[1]) != pnoise.stimulus_key(
        pnoise.Source("b", "V", "charge", ("m",), 1e-5, ("loop", "m", "held")))


def test_phase_steps_known_answer():
    t = np.arange(0, 60e-9, 5e-12)
    f0, jumps, instants = 2.4e9, [0.02, -0.05], [20e-9 + 0.1 / 2.4e9, 40e-9 + 0.3 / 2.4e9]
    phase = 2 * np.pi * f0 * t + sum(jump * (t > at) for jump, at in zip(jumps, instants))
    rows = pnoise.phase_steps(t, np.sin(phase), instants)
    # the first jump moves the second instant's reference crossing; each jump stretches its period
    assert rows[:, 0] == pytest.approx([2 * np.pi * 0.1, 2 * np.pi * 0.3 + 0.02], abs=0.02)
    assert rows[:, 1] == pytest.approx(jumps, abs=1e-4)
    with pytest.raises(MeasureError):
        pnoise.phase_steps(t, np.sin(phase), [58e-9])
