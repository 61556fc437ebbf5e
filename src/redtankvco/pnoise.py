import argparse
import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6
BANDS = (0, 3, 7)
MAX_JOBS = 2                            # ngspice runs at once, one thread each

# Cycles counted in each scan window by the simulator
SCAN_RISES = 22

# Samples of the period over which the pair's and the tail's white terms are taken
CYCLE_POINTS = 48

# Legendre order of the frequency drift taken out of the step windows
DRIFT_DEGREE = 4

# Whole cycles that a measurement window must hold
MIN_CYCLES = 18

# A fitted step smaller than this many standard errors is replaced by a bound
SIGNIFICANT = 3.0

# Hold of the divider's seed current in the transient
DIVIDER_HOLD_S = 1e-9

SPICE_FAILURE = re.compile(r"^\s*(error|fatal)\b|Timestep too small|simulation\(s\) aborted|interrupted due to error|"
                           r"no such vector|failed!|^Too (few|many) parameters|unknown subckt|Unable to open|"
                           r"is not a valid|^Undefined parameter", re.I)
CPU_SECONDS = {}                        # (deck, folder): user and system seconds


class PnoiseError(RuntimeError):
    pass


# ESTIMATOR

def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise PnoiseError(f"{name} must be a positive finite number, not {value!r}")


def tank_power(amplitude_v, rp_ohm):
    """Power in the tank loss at a peak differential amplitude."""
    _positive(amplitude_v=amplitude_v, rp_ohm=rp_ohm)
    return amplitude_v ** 2 / (2 * rp_ohm)


def noise_factor(density_a2_hz, rp_ohm, temp_k):
    """Tank-referred noise current density over the tank loss's own, 4kT/Rp."""
    _positive(density_a2_hz=density_a2_hz, rp_ohm=rp_ohm, temp_k=temp_k)
    return density_a2_hz * rp_ohm / (4 * BOLTZMANN * temp_k)


def leeson_dbc(factor, power_w, q, f0_hz, offset_hz, temp_k):
    """Leeson's white term, L = (2 F k T / Ps) (f0 / (2 Q df))^2."""
    _positive(factor=factor, power_w=power_w, q=q, f0_hz=f0_hz, offset_hz=offset_hz, temp_k=temp_k)
    return 10 * math.log10(2 * factor * BOLTZMANN * temp_k / power_w * (f0_hz / (2 * q * offset_hz)) ** 2)


def source_dbc(kx, density, offset_hz):
    """One slow source's frequency noise as phase noise, Kx^2 Sx / (2 df^2)."""
    _positive(offset_hz=offset_hz)
    if not (math.isfinite(kx) and math.isfinite(density) and density >= 0):
        raise PnoiseError(f"sensitivity {kx!r} and density {density!r} must be finite, density not negative")
    linear = kx ** 2 * density / (2 * offset_hz ** 2)
    return 10 * math.log10(linear) if linear > 0 else -math.inf


def low_frequency_dbc(terms, offset_hz):
    """Sum of Kx^2 Sx / (2 df^2) over (Kx, Sx) pairs, in dBc/Hz."""
    terms = list(terms)
    if not terms:
        raise PnoiseError("no low-frequency source to sum")
    return power_sum_dbc([source_dbc(kx, density, offset_hz) for kx, density in terms])


# CYCLE

def isf(voltage):
    """Impulse sensitivity over one period from the tank's slope, with the rms of a sine's
    (1/sqrt(2)). voltage holds equally spaced samples of exactly one period."""
    voltage = _samples(voltage=voltage)["voltage"]
    slope = np.roll(voltage, -1) - np.roll(voltage, 1)
    rms = math.sqrt(float(np.mean(slope ** 2)))
    if rms == 0:
        raise PnoiseError("the tank does not swing over the period")
    return slope / (rms * math.sqrt(2))


def conversion(gamma, transfer):
    """Share of a source's density that reaches the tank's phase, var(G a) / mean(G^2) for
    an impulse sensitivity G and a gain a from the source to the tank over the period.
    The mean of G a takes noise near the carrier alone, which the slow rows count."""
    values = _samples(gamma=gamma, transfer=transfer)
    weighted = values["gamma"] * values["transfer"]
    return float(np.var(weighted) / np.mean(values["gamma"] ** 2))


def pair_transfers(g_tp, g_tn, c_tail, omega):
    """Gains to the tank's differential current from each pair device's drain noise and from
    the tail's, for source conductances g_tp and g_tn and a tail node of c_tail at omega.

    A device's noise returns partly through the other device's source, and the tail node's
    capacitance takes the rest. The tail's noise splits between the two sources."""
    values = _samples(g_tp=g_tp, g_tn=g_tn)
    _positive(omega=omega)
    if not (isinstance(c_tail, (int, float)) and math.isfinite(c_tail) and c_tail >= 0):
        raise PnoiseError(f"c_tail must be zero or positive, not {c_tail!r}")
    g_tp, g_tn = values["g_tp"], values["g_tn"]
    if np.any(g_tp < 0) or np.any(g_tn < 0):
        raise PnoiseError("a source conductance is negative")
    node = 1j * omega * c_tail
    total = np.abs(g_tp + g_tn + node)
    if np.any(total == 0):
        raise PnoiseError("both pair devices are off with no tail capacitance")
    return (np.abs(g_tn + node / 2) / total, np.abs(g_tp + node / 2) / total,
            np.abs(g_tp - g_tn) / (2 * total))


def _samples(**arrays):
    values = {}
    for name, array in arrays.items():
        try:
            values[name] = np.asarray(array, dtype=float)
        except (TypeError, ValueError) as error:
            raise PnoiseError(f"{name} is not a list of numbers") from error
    lengths = {len(array) if array.ndim == 1 else -1 for array in values.values()}
    if len(lengths) != 1 or min(lengths) < CYCLE_POINTS // 2:
        raise PnoiseError(f"{', '.join(arrays)} need {CYCLE_POINTS // 2} or more samples each, all alike")
    for name, array in values.items():
        if not np.all(np.isfinite(array)):
            raise PnoiseError(f"{name} holds a value that is not finite")
    return values


def cycle_factors(cycle, c_tail, f0_hz, rp_ohm, temp_k, tail_density):
    """Noise factors of the pair and the tail over one period.

    cycle holds the tank's differential voltage (tank), each device's source conductance
    (g_tp, g_tn) and drain noise density near f0 (s_tp, s_tn, A^2/Hz), sampled equally over
    one period. tail_density is the tail's noise near 2 f0 in A^2/Hz."""
    _positive(f0_hz=f0_hz, rp_ohm=rp_ohm, temp_k=temp_k)
    values = _samples(**{key: cycle[key] for key in ("tank", "g_tp", "g_tn", "s_tp", "s_tn")})
    if np.any(values["s_tp"] < 0) or np.any(values["s_tn"] < 0) or not tail_density >= 0:
        raise PnoiseError("a noise density is negative")
    gamma = isf(values["tank"])
    omega = 2 * math.pi * f0_hz
    from_tp, from_tn, _ = pair_transfers(values["g_tp"], values["g_tn"], c_tail, omega)
    _, _, from_tail = pair_transfers(values["g_tp"], values["g_tn"], c_tail, 2 * omega)
    pair = sum(conversion(gamma, np.sqrt(values[density]) * gain)
               for density, gain in (("s_tp", from_tp), ("s_tn", from_tn)))
    tail_share = conversion(gamma, from_tail)
    tail = tail_density * tail_share
    return {"pair": noise_factor(pair, rp_ohm, temp_k) if pair > 0 else 0.0,
            "tail": noise_factor(tail, rp_ohm, temp_k) if tail > 0 else 0.0, "tail_share": tail_share}


def phase_steps(t, tank, instants, before_s=8.5e-9, after_s=(3e-9, 10e-9)):
    """Phase of the tank at each instant (0 at a rising crossing) and the step in its phase
    there, from straight lines through the crossings before and after. A later crossing is
    a negative step."""
    t, tank = np.asarray(t, dtype=float), np.asarray(tank, dtype=float)
    rises = measure.crossings(t, tank, edge="rise")
    crossings = np.sort(np.concatenate([rises, measure.crossings(t, tank, edge="fall")]))
    rows = []
    for at in instants:
        before = crossings[(crossings > at - before_s) & (crossings < at - 0.3e-9)]
        after = crossings[(crossings > at + after_s[0]) & (crossings < at + after_s[1])]
        earlier = rises[rises <= at]
        if len(before) < 4 or len(after) < 4 or not len(earlier) or not np.any(rises > earlier[-1]):
            raise MeasureError(f"too few crossings about {at:g} s for a phase step")
        values = np.concatenate([before, after])
        index = np.searchsorted(crossings, values) - np.searchsorted(crossings, before[0])
        step = np.concatenate([np.zeros(len(before)), np.ones(len(after))])
        fit, *_ = np.linalg.lstsq(np.column_stack([np.ones(len(values)), index, step]), values, rcond=None)
        last = earlier[-1]
        rows.append((2 * math.pi * (at - last) / (rises[rises > last][0] - last), -math.pi * fit[2] / fit[1]))
    return np.array(rows)


def power_sum_dbc(values_dbc):
    values_dbc = list(values_dbc)
    if not values_dbc or any(math.isnan(value) for value in values_dbc):
        raise PnoiseError(f"cannot add {values_dbc!r}")
    total = sum(10 ** (value / 10) for value in values_dbc)
    if total <= 0:
        raise PnoiseError("every term is zero")
    return 10 * math.log10(total)


# SOURCES

@dataclass(frozen=True)
class Source:
    """A slow noise source: how the transient steps it and where .noise reads it.

    kind "current" injects a current into the nodes of target, "series" puts a voltage
    step in series with the net target[1] at the instance target[0] of the top level (the
    instance's port moves, or the rest of the net with a third element "net"), and
    "charge" pumps charge into the nodes of target and takes their measured mean voltage
    as the source, for nodes behind a large RC. density is ("sensor", instance, net) for
    the current that instance drives into net, ("node", nodes...) for the mean voltage of
    nodes, ("gate", net) for the gate-referred noise of the pair device on that gate, or
    ("loop", node, held) for the noise current into the held node referred back to a
    voltage at node. gap_s, where set, replaces the circuit's gap before this source's
    windows.
    """
    name: str
    unit: str
    kind: str
    target: tuple
    step: float
    density: tuple
    needs: str = ""
    gap_s: float = 0.0


SOURCES = (
    Source("mirror current", "A", "current", ("xdut.tail",), 0.5e-3, ("sensor", "xtail", "tail")),
    Source("boost current", "A", "current", ("xdut.tail",), 0.5e-3, ("sensor", "xamp", "tail"),
           needs="vco_amplitude"),
    Source("vbg", "V", "series", ("xbias", "vbg", "net"), 30e-3, ("node", "xdut.vbg")),
    Source("vlo at the lower varactor gates", "V", "charge",
           ("xdut.xcore.xvar_vgp_lo", "xdut.xcore.xvar_vgn_lo"), 16e-6,
           ("node", "xdut.xcore.xvar_vgp_lo", "xdut.xcore.xvar_vgn_lo")),
    Source("vhi at the upper varactor gates", "V", "charge",
           ("xdut.xcore.xvar_vgp_hi", "xdut.xcore.xvar_vgn_hi"), 16e-6,
           ("node", "xdut.xcore.xvar_vgp_hi", "xdut.xcore.xvar_vgn_hi")),
    Source("pair gate gp", "V", "series", ("xcore", "gp"), 30e-3, ("gate", "gp")),
    Source("pair gate gn", "V", "series", ("xcore", "gn"), 30e-3, ("gate", "gn")),
    Source("amplitude loop at the error amplifier", "V", "charge", ("xdut.xamp.vref",), 16e-6,
           ("loop", "xdut.xamp.vref", "xdut.xamp.vctl"), needs="vco_amplitude", gap_s=60e-9),
    Source("vmid at the bank's switches", "V", "charge", ("xdut.vmid",), 160e-6, ("node", "xdut.vmid")),
    Source("vsw at the bank's drivers", "V", "charge", ("xdut.vsw",), 400e-6, ("node", "xdut.vsw")),
)

# The amplitude loop's integrator output (vctl) is held at its mean in the noise run, at
# 1 MHz too, because the loop holds it there within its bandwidth. Its open-loop noise
# would otherwise count the error amplifier once more through the boost current. The
# loop's row takes the noise current that the error amplifier drives into vctl, from the
# detector, the reference and the amplifier itself, and divides it by the amplifier's
# transconductance from vref. vdet is held at its mean in the oscillation at DC only, so
# that the amplifier sits at its balanced operating point although the tank is still in
# the noise run. vref sits outside the loop, so a charge step on it is an error that the
# loop corrects, and its window waits for the loop to settle.


@dataclass(frozen=True)
class Circuit:
    root: Path
    top: Path
    sources: tuple
    settle_s: float = 1000e-9         # from t = 0: the loop and the varactor biases
    window_s: float = 10e-9           # 20 whole cycles down to 2.0 GHz
    gap_s: float = 8e-9               # after each step, before its window
    charge_s: float = 5e-9            # charge pumping time of a charge source
    step_s: float = 10e-12
    vtune_v: float = 0.9
    scan_v: tuple = (0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5)
    scan_first_gap_s: float = 30e-9   # three of vtune's 10 ns after the 0.6 V drop
    scan_gap_s: float = 10e-9         # each 0.2 V step lags alike: an offset, not a slope
    scan_window_s: float = 12e-9      # 23 rising crossings down to 2.0 GHz
    resettle_s: float = 150e-9        # after the move to the steepest point
    holds: tuple = ("xdut.xamp.vctl", "xdut.xamp.vdet")  # nodes the noise run holds at their mean
    held_at_ac: tuple = ("xdut.xamp.vctl",)  # of those, the ones held at 1 MHz too


def project_root(path):
    """The project whose files are simulated. For a planted fault this is signoff's
    patched copy, not the tree that this package was installed from."""
    root = Path(path).resolve()
    if not (root / "spice" / "redtankvco.spice").is_file():
        raise PnoiseError(f"{root} is not the project's root: it has no spice/redtankvco.spice")
    return root


def load_circuit(root, path=None):
    """The top level and source table, from a TOML file that overrides the defaults."""
    circuit = Circuit(root=root, top=root / "spice" / "redtankvco.spice", sources=SOURCES)
    if not path:
        return circuit
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PnoiseError(f"{path}: unreadable circuit file ({error})") from error
    settings = {}
    for key in ("settle_s", "window_s", "gap_s", "charge_s", "step_s", "vtune_v", "resettle_s"):
        if key in data:
            settings[key] = float(data.pop(key))
    if "holds" in data:
        settings["holds"] = tuple(str(node) for node in data.pop("holds"))
    if "top" in data:
        top = Path(data.pop("top"))
        settings["top"] = top if top.is_absolute() else root / top
    if "source" in data:
        try:
            settings["sources"] = tuple(
                Source(row["name"], row["unit"], row["kind"], tuple(row["target"]), float(row["step"]),
                       tuple(row["density"]), row.get("needs", ""), float(row.get("gap_s", 0.0)))
                for row in data.pop("source"))
        except (KeyError, TypeError, ValueError) as error:
            raise PnoiseError(f"{path}: bad source row ({error})") from error
    if data:
        raise PnoiseError(f"{path}: unknown keys {', '.join(data)}")
    circuit = Circuit(**{**circuit.__dict__, **settings})
    for source in circuit.sources:
        check_source(source)
    return circuit


def check_source(source):
    kinds = {"current": "A", "charge": "V", "series": "V"}
    if kinds.get(source.kind) != source.unit:
        raise PnoiseError(f"source {source.name}: kind {source.kind!r} with unit {source.unit!r}")
    if source.kind == "series" and (len(source.target) not in (2, 3) or source.target[2:] not in ((), ("net",))):
        raise PnoiseError(f"source {source.name}: a series step needs (instance, net) or (instance, net, \"net\")")
    if source.density[0] not in ("sensor", "node", "gate", "loop"):
        raise PnoiseError(f"source {source.name}: unknown density {source.density[0]!r}")
    if source.density[0] == "loop" and len(source.density) != 3:
        raise PnoiseError(f"source {source.name}: a loop density needs (\"loop\", node, held node)")
    if not (math.isfinite(source.gap_s) and source.gap_s >= 0):
        raise PnoiseError(f"source {source.name}: gap_s must be zero or positive")


# TOP-LEVEL COPIES

def top_subckt(text):
    match = re.search(r"(?ims)^\.subckt\s+redtankvco\b.*?^\.ends\b", text)
    if not match:
        raise PnoiseError("the top level has no subcircuit redtankvco")
    return match


def instances(text):
    """Instance names of the top level, by subcircuit."""
    found = {}
    for line in top_subckt(text)[0].splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            cell = [word for word in words[1:] if "=" not in word][-1].lower()
            found.setdefault(cell, []).append(words[0].lower())
    return found


def reroute(text, instance, net, new_net, extra):
    """The top level with one net of one instance renamed and lines added inside."""
    match = top_subckt(text)
    lines = match[0].splitlines()
    done = False
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == instance.lower():
            nodes = [i for i, word in enumerate(words) if i > 0 and "=" not in word][:-1]
            hits = [i for i in nodes if words[i].lower() == net.lower()]
            if len(hits) != 1:
                raise PnoiseError(f"instance {instance} of the top level has {len(hits)} nets named {net}")
            words[hits[0]] = new_net
            lines[index] = " ".join(words)
            done = True
    if not done:
        raise PnoiseError(f"the top level has no instance {instance}")
    lines[-1:-1] = extra
    return text[:match.start()] + "\n".join(lines) + text[match.end():]


# SCHEDULE

@dataclass(frozen=True)
class Window:
    label: str
    index: int           # source, or -1 for the baseline
    sign: int
    start: float
    stop: float


def schedule(circuit, sources, start=None):
    """Measurement windows and the PWL points of each source's stimulus, from start (the
    end of the settling time by default).

    Each source steps positive, then negative, then back to zero, with a window after each
    of its two steps. The first and last windows hold every source at zero.
    """
    edge = 100e-12
    time = circuit.settle_s if start is None else start
    windows = [Window("baseline", -1, 0, time, time + circuit.window_s)]
    time += circuit.window_s
    waves = []
    for index, source in enumerate(sources):
        gap = source.gap_s or circuit.gap_s
        points = [(0.0, 0.0)]
        changes = []
        for sign in (1, -1):
            windows.append(Window(source.name, index, sign, time + gap, time + gap + circuit.window_s))
            changes.append(time)
            time += gap + circuit.window_s
        changes.append(time)
        if source.kind == "charge":
            # pump +q, then -2q, then +q back to where it started
            for at, amount in zip(changes, (1, -2, 1)):
                points += [(at, 0.0), (at + edge, amount * source.step),
                           (at + circuit.charge_s, amount * source.step),
                           (at + circuit.charge_s + edge, 0.0)]
        else:
            for at, level_before, level in zip(changes, (0, 1, -1), (1, -1, 0)):
                points += [(at, level_before * source.step), (at + edge, level * source.step)]
        waves.append(points)
    windows.append(Window("baseline", -1, 0, time + circuit.gap_s, time + circuit.gap_s + circuit.window_s))
    stop = time + circuit.gap_s + circuit.window_s + 1e-9
    return windows, waves, stop


@dataclass(frozen=True)
class Record:
    """One transient: the steps at the fixed vtune, a vtune scan, a pause in which the
    simulator moves vtune to the middle of the scan's steepest step, and the steps again."""
    fixed: list          # windows at the fixed vtune
    steep: list          # windows at the steepest point
    scan: list           # (vtune, start, stop) of each scan window
    pause: float
    waves: list
    stop: float


def record(circuit, sources):
    fixed, waves, time = schedule(circuit, sources)
    scan = []
    for vtune in circuit.scan_v:
        gap = circuit.scan_gap_s if scan else circuit.scan_first_gap_s
        scan.append((vtune, time + gap, time + gap + circuit.scan_window_s))
        time += gap + circuit.scan_window_s
    pause = time
    steep, more, stop = schedule(circuit, sources, pause + circuit.resettle_s)
    waves = [points + later[1:] for points, later in zip(waves, more)]
    return Record(fixed, steep, scan, pause, waves, stop)


def scan_control(circuit, scan, rises=SCAN_RISES):
    """Nutmeg lines that take the frequency in each scan window, pick the middle of the
    steepest step and move vtune there before the run resumes."""
    lines = []
    for k, (_, start, stop) in enumerate(scan):
        lines += [f"meas tran pnoise_first{k} when v(xdut.tp)=v(xdut.tn) rise=1 from={start:.6g}",
                  f"meas tran pnoise_last{k} when v(xdut.tp)=v(xdut.tn) rise={rises + 1} from={start:.6g}",
                  f"if pnoise_last{k} > {stop:.6g}",
                  f'echo "error: fewer than {rises} cycles in scan window {k}"', "end",
                  f"let pnoise_f{k} = {rises} / (pnoise_last{k} - pnoise_first{k})"]
    lines += ["let pnoise_best = -1", f"let pnoise_vmax = {circuit.vtune_v:g}"]
    for k in range(len(scan) - 1):
        lower, upper = scan[k][0], scan[k + 1][0]
        lines += [f"let pnoise_slope = abs(pnoise_f{k + 1} - pnoise_f{k}) / {upper - lower:.6g}",
                  "if pnoise_slope > pnoise_best", "let pnoise_best = pnoise_slope",
                  f"let pnoise_vmax = {(lower + upper) / 2:.6g}", "end"]
    lines += [f"let pnoise_move = pnoise_vmax - {circuit.vtune_v:g}", "alter vpnoise_move dc = $&pnoise_move",
              'echo "pnoise_steepest $&pnoise_vmax"']
    return lines


def steepest(table, scan):
    """Mean frequency in each scan window and the middle and slope of the steepest step."""
    t = measure.column(table, "time")
    edges = measure.crossings(t, measure.column(table, "tp") - measure.column(table, "tn"))
    frequencies = []
    for vtune, start, stop in scan:
        inside = edges[(edges >= start) & (edges <= stop)]
        if len(inside) < SCAN_RISES + 1:
            raise MeasureError(f"{len(inside)} crossings in the scan window at vtune {vtune:g} V, "
                               f"need {SCAN_RISES + 1}")
        frequencies.append((len(inside) - 1) / (inside[-1] - inside[0]))
    slopes = [abs(f1 - f0) / (v1 - v0) for (v0, *_), (v1, *_), f0, f1
              in zip(scan, scan[1:], frequencies, frequencies[1:])]
    best = int(np.argmax(slopes))
    return {"vtunes": [vtune for vtune, *_ in scan], "frequencies": frequencies, "slopes": slopes,
            "vtune": (scan[best][0] + scan[best + 1][0]) / 2, "kvco": slopes[best]}


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {value:.6g}" for t, value in points) + ")"


# DECKS

def band_bits(band):
    return [(band >> bit) & 1 for bit in range(3)]


def includes(cells, top, *more):
    """The header, then the top level, then the cells: ngspice keeps the first definition
    of a subcircuit, so a top-level file can carry its own copy of a cell."""
    header, *rest = cells
    return [f'.include "{path}"' for path in (header, top, *rest, *more)]


def tran_deck(circuit, sources, band, cells, top_copy, plan):
    benches = circuit.root / "benches"
    lines = [f"pnoise: oscillating circuit in band {band}, small steps of each slow source at vtune "
             f"{circuit.vtune_v:g} V and at the steepest point of a vtune scan"]
    lines += includes(cells, top_copy, benches / "fixture.inc", benches / "bands.inc")
    bits = band_bits(band)
    lines += ["* Each change of a seed current is a breakpoint that can set the time step, so",
              "* the divider's seed is held longer than in the fixture.",
              f".param divider_step={DIVIDER_HOLD_S:g}",
              f".param band0_v={bits[0]} band1_v={bits[1]} band2_v={bits[2]}", "",
              "* VTUNE",
              "* The scan adds to the fixed level, and the pause sets the move to the steepest point.",
              f"vtune_source vtune_drive pnoise_tune_scan {circuit.vtune_v:g}",
              f"vpnoise_scan pnoise_tune_scan pnoise_tune_move {pwl(scan_points(circuit, plan.scan))}",
              "vpnoise_move pnoise_tune_move 0 dc 0", "", "* STEPS"]
    probes = {"tp": "v(xdut.tp)", "tn": "v(xdut.tn)", "gp": "v(xdut.gp)", "gn": "v(xdut.gn)",
              "tail": "v(xdut.tail)", "tune": "v(vtune)"}
    for index, (source, points) in enumerate(zip(sources, plan.waves)):
        if source.kind == "series":
            lines.append(f"* {source.name}: step inside the top-level copy")
            continue
        for number, node in enumerate(source.target):
            lines.append(f"ipnoise{index}_{number} {node} 0 {pwl(points)}")
        if source.kind == "charge":
            probes[f"x{index}"] = "(" + " + ".join(f"v({node})" for node in source.target) + f") / {len(source.target)}"
    for number, node in enumerate(circuit.holds):
        probes[f"h{number}"] = f"v({node})"
    lines += ["", ".save " + " ".join(sorted({f"v({node})" for source in sources if source.kind == 'charge'
                                              for node in source.target} |
                                             {f"v({node})" for node in circuit.holds} |
                                             {"v(xdut.tp)", "v(xdut.tn)", "v(xdut.gp)", "v(xdut.gn)",
                                              "v(xdut.tail)", "v(vtune)"})),
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"stop when time = {plan.pause:.6g}",
              f"tran {circuit.step_s:g} {plan.stop:.6g} 0 {circuit.step_s:g}"]
    lines += scan_control(circuit, plan.scan) + ["resume"]
    lines += [f"let {name} = {expression}" for name, expression in probes.items()]
    lines += ["wrdata pnoise_tran.txt " + " ".join(probes), ".endc", ".end", ""]
    return "\n".join(lines)


def scan_points(circuit, scan):
    """vtune's offset from its fixed level over the scan, back to zero at the pause."""
    edge = 100e-12
    points = [(0.0, 0.0)]
    for k, (vtune, start, _) in enumerate(scan):
        level = points[-1][1]
        at = start - (circuit.scan_gap_s if k else circuit.scan_first_gap_s)
        points += [(at, level), (at + edge, vtune - circuit.vtune_v)]
    end = scan[-1][2]
    return points + [(end, points[-1][1]), (end + edge, 0.0)]


def series_copy(text, sources, waves):
    """Top level with a PWL voltage in series with each series source's net."""
    for index, (source, points) in enumerate(zip(sources, waves)):
        if source.kind != "series":
            continue
        instance, net, *side = source.target
        inner = f"pnoise_{instance}_{net}"
        # the instance's port moves by the step, or with side "net" the rest of the net does
        plus, minus = (net, inner) if side == ["net"] else (inner, net)
        text = reroute(text, instance, net, inner, [f"vpnoise{index} {plus} {minus} {pwl(points)}"])
    return text


def noise_deck(bias, band, cells, top_copy, sources, f0_hz, vtune):
    """Tank impedance, densities and the tail node's capacitance at the oscillation's DC bias."""
    bits = band_bits(band)
    lines = [f"pnoise: tank loss and noise densities at the oscillation's DC bias, band {band}, vtune {vtune:g} V"]
    lines += includes(cells, top_copy)
    # KLU gives wrong .noise results
    lines += [".options sparse", f".param pnoise_tail_v={bias['tail']:.6g} pnoise_probe_ac=1 pnoise_tail_ac=0", "",
              "* PINS",
              "vsupply vdd 0 {vdd}", "vlatch vdd_latch 0 {vdd}",
              "ven en_drive 0 {vdd}", "ren en_drive en 1k"]
    for bit, level in enumerate(bits):
        lines += [f"vband{bit} band{bit}_drive 0 {{{level}*vdd}}", f"rband{bit} band{bit}_drive band{bit} 1k"]
    lines += [f"vtune_source vtune_drive 0 {vtune:g}", "rtune vtune_drive vtune 1k", "ctune vtune 0 10p",
              "iref 0 ibias 100u", "rref ibias 0 1meg",
              "xdut vdd 0 ibias en vtune band0 band1 band2 outp outn nbias redtankvco",
              "xlatch1 outp outn q2n q2p q1p q1n nbias vdd_latch 0 cml_latch",
              "xlatch2 outn outp q1p q1n q2p q2n nbias vdd_latch 0 cml_latch",
              "",
              "* MEASUREMENT DEVICES",
              "* Ideal sources: the tail is held at its mean in the oscillation (inside the",
              "* top-level copy), a 1 A probe reads the tank, E sources take node means and",
              "* a copy of the pair at the same bias gives each device's gate-referred noise.",
              "iprobe xdut.tn xdut.tp dc 0 ac {pnoise_probe_ac}"]
    for number, (node, level) in enumerate(bias.get("holds", ())):
        if node in bias.get("held_at_ac", ()):
            lines.append(f"vpnoise_hold{number} {node} 0 {level:.6g}")
            continue
        # 1 kH leaves the node free at 1 MHz and above
        lines += [f"vpnoise_dchold{number} pnoise_dchold{number} 0 {level:.6g}",
                  f"lpnoise_dchold{number} pnoise_dchold{number} {node} 1k"]
    outputs = {}
    for index, source in enumerate(sources):
        kind, *args = source.density
        if kind == "node" and len(args) == 1:
            outputs[index] = f"v({args[0]})"
        elif kind == "node":
            gains = " ".join([f"{1 / len(args):.6g}"] * len(args))
            controls = " ".join(f"{node} 0" for node in args)
            lines.append(f"epnoise{index} pnoise_mean{index} 0 poly({len(args)}) {controls} 0 {gains}")
            outputs[index] = f"v(pnoise_mean{index})"
        elif kind == "sensor":
            outputs[index] = f"v(xdut.pnoise_i_{args[0]})"
        elif kind == "loop":
            held = [number for number, (node, _) in enumerate(bias.get("holds", ()))
                    if node == args[1] and node in bias.get("held_at_ac", ())]
            if len(held) != 1:
                raise PnoiseError(f"source {source.name}: {args[1]} is not held at 1 MHz in the noise run")
            lines += loop_elements(index, args[0], f"vpnoise_hold{held[0]}")
    lines += [f"vprobe_drain probe_vdd 0 {bias['drain']:.6g}",
              "vprobe_sense_tp probe_vdd probe_tp 0", "vprobe_sense_tn probe_vdd probe_tn 0",
              "hprobe_tp probe_itp 0 vprobe_sense_tp 1", "hprobe_tn probe_itn 0 vprobe_sense_tn 1",
              f"vprobe_gp probe_gp 0 dc {bias['gate']:.6g} ac 1",
              f"vprobe_gn probe_gn 0 dc {bias['gate']:.6g} ac 1",
              f"vprobe_tail probe_tail 0 {bias['tail']:.6g}",
              "xprobe probe_tp probe_tn probe_gp probe_gn probe_tail 0 vco_pair", ""]

    def noise(name, output, source, freq, spectrum):
        span = "$tank_f $tank_f_high" if freq == "tank" else f"{freq:.9g} {freq * 1.001:.9g}"
        return [f"noise {output} {source} lin 2 {span}", "setplot previous",
                f"let value = {spectrum}_spectrum[0]", f'echo "pnoise_density {name} $&value"',
                "destroy all"]

    # the device on tn takes gp
    sensed = {"gp": ("v(probe_itn)", "vprobe_gp"), "gn": ("v(probe_itp)", "vprobe_gn")}
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               "* pair off, tank alone",
               "alterparam pnoise_tail_v = {:.6g}".format(bias["off"]), "reset",
               f"ac lin 901 {0.7 * f0_hz:.6g} {1.3 * f0_hz:.6g}",
               "let zr = real(v(xdut.tp) - v(xdut.tn))", "let zi = imag(v(xdut.tp) - v(xdut.tn))",
               "wrdata pnoise_z.txt zr zi",
               "* tank densities at its own resonance, where Rp and Q are taken",
               "meas ac tank_res when zi = 0 fall = 1", "let tank_res_high = tank_res * 1.001",
               "set tank_f = $&tank_res", "set tank_f_high = $&tank_res_high", "destroy all"]
    control += noise("tank", "v(xdut.tp, xdut.tn)", "iprobe", "tank", "inoise")
    control += ["* pair on at the oscillation's mean tail voltage",
                "alterparam pnoise_tail_v = {:.6g}".format(bias["tail"]), "reset", "op"]
    for instance in sorted({source.density[1] for source in sources if source.density[0] == "sensor"}):
        control += [f"let value = abs(v(xdut.pnoise_i_{instance}))", f'echo "pnoise_bias tail_{instance} $&value"']
    control += ["destroy all"]
    control += noise("core", "v(xdut.tp, xdut.tn)", "iprobe", "tank", "inoise")
    sensors = sorted({source.density[1] for source in sources if source.density[0] == "sensor"})
    for instance in sensors:
        control += noise(f"tail2f0_{instance}", f"v(xdut.pnoise_i_{instance})", "iprobe", 2 * f0_hz, "onoise")
    for index, source in enumerate(sources):
        kind, *args = source.density
        if kind == "gate":
            output, driver = sensed[args[0]]
            control += noise(f"source{index}", output, driver, OFFSET_HZ, "inoise")[:-1]
            control += ["let value = onoise_spectrum[0] / inoise_spectrum[0]",
                        f'echo "pnoise_bias gm_{args[0]} $&value"', "destroy all"]
        elif kind == "loop":
            control += loop_control(index, args[0], OFFSET_HZ)
        else:
            control += noise(f"source{index}", outputs[index], "iprobe", OFFSET_HZ, "onoise")
    # the held tail's current for 1 V at 2f0, whose imaginary part is the node's capacitance
    omega = 4 * math.pi * f0_hz
    control += ["alterparam pnoise_probe_ac = 0", "alterparam pnoise_tail_ac = 1", "reset",
                f"ac lin 1 {2 * f0_hz:.9g} {2 * f0_hz:.9g}",
                f"let value = -imag(v(xdut.pnoise_i_hold)) / {omega:.9g}",
                'echo "pnoise_tailnode c $&value"', "destroy all"]
    lines += control + [".endc", ".end", ""]
    return "\n".join(lines)


def loop_elements(index, node, hold_source):
    """A test current into node and a sensor of the current in the source that holds the
    loop's output."""
    return [f"ipnoise_inject{index} {node} 0 dc 0 ac 1",
            f"hpnoise_loop{index} pnoise_loop{index} 0 {hold_source} 1"]


def loop_control(index, node, freq):
    """The held output's noise current referred to a voltage at node: its input-referred
    current (over the test current's gain) times node's impedance to the test current."""
    span = f"{freq:.9g} {freq * 1.001:.9g}"
    return [f"noise v(pnoise_loop{index}) ipnoise_inject{index} lin 2 {span}", "setplot previous",
            "let value = inoise_spectrum[0]", "set pnoise_referred = $&value", "destroy all",
            f"noise v({node}) ipnoise_inject{index} lin 2 {span}", "setplot previous",
            "let value = $pnoise_referred * onoise_spectrum[0] / inoise_spectrum[0]",
            f'echo "pnoise_density source{index} $&value"', "destroy all"]


def pair_devices(text):
    """The model instance of each pair device in the pair's netlist, by drain (tp, tn), as
    the cycle deck's copy xcycle names them."""
    match = re.search(r"(?ims)^\.subckt\s+vco_pair\s+(.*?)$(.*?)^\.ends\b", text)
    if not match:
        raise PnoiseError("the pair's netlist has no subcircuit vco_pair")
    ports = match[1].split()
    if ports[:5] != ["tp", "tn", "gp", "gn", "tail"]:
        raise PnoiseError(f"vco_pair has ports {' '.join(ports)}, not tp tn gp gn tail first")
    found = {}
    for line in match[2].splitlines():
        words = line.lower().split()
        if not words or words[0][0] not in "xm":
            continue
        drain, gate, source = words[1:4]
        for node in {drain, source} & {"tp", "tn"}:
            if {drain, source} != {node, "tail"} or gate != {"tp": "gn", "tn": "gp"}[node]:
                raise PnoiseError(f"pair device {words[0]} is not wired as a cross-coupled pair")
            path = f"m.xcycle.{words[0]}.m{words[5]}" if words[0][0] == "x" else f"m.xcycle.{words[0]}"
            if node in found:
                raise PnoiseError(f"the pair has two devices on {node}")
            found[node] = path
    if set(found) != {"tp", "tn"}:
        raise PnoiseError("the pair's netlist lacks a device on tp or tn")
    return found


def cycle_deck(cycle, devices, cells, f0_hz, band, vtune):
    """Each pair device's source conductance and drain noise near f0 at every sampled point
    of the period, on a copy of the pair with its terminals held."""
    header, pair = cells[0], cells[-1]
    lines = [f"pnoise: the pair over one period, band {band}, vtune {vtune:g} V",
             f'.include "{header}"', f'.include "{pair}"', "", "* HELD TERMINALS"]
    for drain in ("tp", "tn"):
        lines += [f"vcycle_{drain} cycle_v{drain} 0 dc 0", f"vsense_{drain} cycle_v{drain} cycle_{drain} 0",
                  f"hsense_{drain} cycle_i{drain} 0 vsense_{drain} 1"]
    lines += ["vcycle_gp cycle_gp 0 dc 0 ac 1", "vcycle_gn cycle_gn 0 dc 0 ac 1", "vcycle_tail cycle_tail 0 dc 0",
              "xcycle cycle_tp cycle_tn cycle_gp cycle_gn cycle_tail 0 vco_pair", ".control"]
    span = f"{f0_hz:.9g} {f0_hz * 1.001:.9g}"
    for k in range(len(cycle["tp"])):
        lines += [f"alter vcycle_{name} dc = {cycle[name][k]:.6g}" for name in ("tp", "tn", "gp", "gn", "tail")]
        lines.append("op")
        for drain, path in devices.items():
            lines += [f"let value = @{path}[gm] + @{path}[gmbs] + @{path}[gds]",
                      f'echo "pnoise_cycle {k} g_{drain} $&value"',
                      f"let value = @{path}[id]", f'echo "pnoise_cycle {k} i_{drain} $&value"']
        gates = {"tp": "vcycle_gn", "tn": "vcycle_gp"}
        for drain in devices:
            lines += [f"noise v(cycle_i{drain}) {gates[drain]} lin 2 {span}", "setplot previous",
                      "let value = onoise_spectrum[0]^2", f'echo "pnoise_cycle {k} s_{drain} $&value"',
                      "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def read_cycle(text, points):
    """The cycle deck's figures as arrays by name."""
    values = {}
    for index, name, value in re.findall(r"(?m)^pnoise_cycle (\d+) (\w+) (\S+)\s*$", text):
        try:
            values.setdefault(name, {})[int(index)] = float(value)
        except ValueError:
            raise PnoiseError(f"cycle figure {name} at point {index} is not a number: {value!r}") from None
    names = ("g_tp", "g_tn", "i_tp", "i_tn", "s_tp", "s_tn")
    for name in names:
        if sorted(values.get(name, {})) != list(range(points)):
            raise PnoiseError(f"the cycle deck printed {len(values.get(name, {}))} of {points} points of {name}")
    return {name: np.array([values[name][k] for k in range(points)]) for name in names}


def one_period(table, start, stop, points=CYCLE_POINTS):
    """The core's node voltages at equally spaced points of the last whole period that
    ends inside the window."""
    t = measure.column(table, "time")
    tank = measure.column(table, "tp") - measure.column(table, "tn")
    edges = measure.crossings(t, tank)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        raise MeasureError(f"no whole period from {start:g} to {stop:g} s")
    at = edges[-2] + (edges[-1] - edges[-2]) * np.arange(points) / points
    cycle = {name: np.interp(at, t, measure.column(table, name)) for name in ("tp", "tn", "gp", "gn", "tail")}
    cycle["tank"] = cycle["tp"] - cycle["tn"]
    cycle["period"] = float(edges[-1] - edges[-2])
    return cycle


def sensor_copy(text, sources):
    """Top level with the tail held at pnoise_tail_v and a current sensor on each sensed instance."""
    extra = ["vpnoise_hold pnoise_hold vss dc {pnoise_tail_v} ac {pnoise_tail_ac}",
             "vpnoise_sense_hold tail pnoise_hold 0", "hpnoise_hold pnoise_i_hold vss vpnoise_sense_hold 1"]
    for instance, net in sorted({source.density[1:] for source in sources if source.density[0] == "sensor"}):
        inner = f"pnoise_{instance}_{net}"
        text = reroute(text, instance, net, inner, [])
        extra += [f"vpnoise_sense_{instance} {inner} {net} 0",
                  f"hpnoise_{instance} pnoise_i_{instance} vss vpnoise_sense_{instance} 1"]
    match = top_subckt(text)
    lines = match[0].splitlines()
    lines[-1:-1] = extra
    return text[:match.start()] + "\n".join(lines) + text[match.end():]


# RUNNING

def run_ngspice(deck_text, workdir, name, outputs):
    workdir = Path(workdir)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    for output in outputs:
        (workdir / output).unlink(missing_ok=True)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    log, notes = workdir / f"{name}.log", workdir / f"{name}.err"
    # Notes on stderr (gmin stepping, for one) land inside half-written lines of stdout
    # when both go to one file, so the figures are read from stdout alone.
    try:
        with open(log, "w") as stream, open(notes, "w") as errors:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=workdir, env=env,
                                       stdin=subprocess.DEVNULL, stdout=stream, stderr=errors)
            # wait4 keeps this run's CPU time apart from the other bands'
            _, status, usage = os.wait4(process.pid, 0)
    except FileNotFoundError as error:
        raise PnoiseError("ngspice is not installed or not on PATH") from error
    process.returncode = returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[name, str(workdir)] = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")

    # ngspice in batch mode can return 0 after a parse error, so both logs are checked too
    failed = [line.strip() for line in (text + "\n" + notes.read_text(errors="replace")).splitlines()
              if SPICE_FAILURE.search(line)]
    if returncode != 0 or failed:
        detail = failed[0] if failed else f"exit status {returncode}"
        raise PnoiseError(f"ngspice failed on {deck}: {detail}")
    for output in outputs:
        if not (workdir / output).is_file():
            raise PnoiseError(f"ngspice wrote no {workdir / output}")
    return text


def read_densities(text, count, kind="density"):
    values = {}
    for name, value in re.findall(rf"(?m)^pnoise_{kind} (\S+) (\S+)\s*$", text):
        try:
            values[name] = float(value)
        except ValueError:
            raise PnoiseError(f"{kind} {name} is not a number: {value!r}") from None
    for name, value in values.items():
        if not (math.isfinite(value) and value >= 0):
            raise PnoiseError(f"{kind} {name} is {value!r}")
    if len(values) < count:
        raise PnoiseError(f"the noise run printed {len(values)} figures of kind {kind}, expected {count}")
    return values


# WAVEFORMS

def cycles(t, x):
    """Rising zero crossings, and each whole cycle's frequency."""
    edges = measure.crossings(t, x)
    if len(edges) < 2:
        raise MeasureError("the tank does not oscillate")
    return edges, 1.0 / np.diff(edges)


def cycle_means(t, y, edges):
    """Mean of y over each cycle between successive edges."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    area = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    at_edges = np.interp(edges, t, area)
    return np.diff(at_edges) / np.diff(edges)


def fit_steps(edges, values, windows, count, degree=DRIFT_DEGREE, min_cycles=MIN_CYCLES):
    """Half the difference between each source's positive and negative windows, and its
    standard error.

    values holds one figure per cycle between successive edges. Only whole cycles inside
    a window are used. A polynomial in time takes out the slow settling of the bias
    network, which would otherwise read as a step.
    """
    starts, stops = np.asarray(edges[:-1]), np.asarray(edges[1:])
    values = np.asarray(values, dtype=float)
    if len(values) != len(starts):
        raise MeasureError("one value per cycle is needed")
    rows, signs = [], []
    for window in windows:
        inside = np.nonzero((starts >= window.start) & (stops <= window.stop))[0]
        if len(inside) < min_cycles:
            raise MeasureError(f"{len(inside)} cycles in the window of {window.label} from "
                               f"{window.start:g} to {window.stop:g} s, need {min_cycles}")
        rows.append(inside)
        signs.append(np.full(len(inside), float(window.sign)))
        if window.index >= count:
            raise MeasureError(f"window {window.label} names source {window.index} of {count}")
    rows, signs = np.concatenate(rows), np.concatenate(signs)
    indices = np.concatenate([np.full(len(np.nonzero((starts >= w.start) & (stops <= w.stop))[0]), w.index)
                              for w in windows])
    middle = 0.5 * (starts[rows] + stops[rows])
    scaled = 2 * (middle - middle.min()) / (middle.max() - middle.min()) - 1
    drift = np.polynomial.legendre.legvander(scaled, degree)
    steps = np.zeros((len(rows), count))
    steps[np.arange(len(rows)), np.maximum(indices, 0)] = np.where(indices >= 0, signs, 0.0)
    design = np.hstack([drift, steps])
    if np.linalg.matrix_rank(design) < design.shape[1] or len(rows) <= design.shape[1]:
        raise MeasureError("the windows cannot separate the steps from the drift")
    solution, *_ = np.linalg.lstsq(design, values[rows], rcond=None)
    residual = values[rows] - design @ solution
    variance = residual @ residual / (len(rows) - design.shape[1])
    errors = np.sqrt(variance * np.diag(np.linalg.inv(design.T @ design)))
    return solution[degree + 1:], errors[degree + 1:]


def window_mean(t, x, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples from {start:g} to {stop:g} s")
    return float(np.trapezoid(x[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def window_amplitude(t, x, start, stop, settled_within=0.03):
    middles, amplitudes = measure.cycle_amplitude(t, x)
    window = amplitudes[(middles >= start) & (middles <= stop)]
    if len(window) < 8:
        raise MeasureError(f"{len(window)} cycles from {start:g} to {stop:g} s, need 8")
    half = len(window) // 2
    mean = window.mean()
    if abs(window[half:].mean() - window[:half].mean()) > settled_within * mean:
        raise MeasureError(f"amplitude still drifts from {start:g} to {stop:g} s")
    return float(mean)


def sensitivity(frequency_step, source_step):
    """Frequency shift per unit of a source from its fitted steps."""
    if not (math.isfinite(frequency_step) and math.isfinite(source_step)):
        raise MeasureError(f"non-finite step result {frequency_step!r}, {source_step!r}")
    if source_step == 0:
        raise MeasureError("the source did not move between its steps")
    return frequency_step / source_step


def analyse_tran(table, windows, sources):
    t = measure.column(table, "time")
    tank = measure.column(table, "tp") - measure.column(table, "tn")
    base = windows[0]
    edges, frequencies = cycles(t, tank)
    inside = (edges[:-1] >= base.start) & (edges[1:] <= base.stop)
    if np.count_nonzero(inside) < MIN_CYCLES:
        raise MeasureError(f"{np.count_nonzero(inside)} cycles in the first window, need {MIN_CYCLES}")
    result = {
        "f0": float(np.count_nonzero(inside) / (edges[1:][inside][-1] - edges[:-1][inside][0])),
        "amplitude": window_amplitude(t, tank, base.start, base.stop),
        "tail": window_mean(t, measure.column(table, "tail"), base.start, base.stop),
        "drain": window_mean(t, 0.5 * (measure.column(table, "tp") + measure.column(table, "tn")),
                             base.start, base.stop),
        "gate": window_mean(t, 0.5 * (measure.column(table, "gp") + measure.column(table, "gn")),
                            base.start, base.stop),
    }
    result["holds"] = [window_mean(t, measure.column(table, f"h{number}"), base.start, base.stop)
                       for number in range(sum(name.startswith("h") and name[1:].isdigit() for name in table))]
    frequency_steps, frequency_errors = fit_steps(edges, frequencies, windows, len(sources))
    result["kx"], result["kx_error"], result["moved"] = [], [], []
    for index, source in enumerate(sources):
        if source.kind == "charge":
            level = cycle_means(t, measure.column(table, f"x{index}"), edges)
            mine = [Window(w.label, 0 if w.index == index else -1, w.sign, w.start, w.stop)
                    for w in windows if w.index in (-1, index)]
            moved = float(fit_steps(edges, level, mine, 1)[0][0])
            if not 0.5e-3 < abs(moved) < 0.1:
                raise MeasureError(f"{source.name} moved by {moved:.3g} V in its windows, outside 0.5 mV "
                                   "to 0.1 V; check its nodes and pump current")
        else:
            moved = source.step
        result["kx"].append(sensitivity(frequency_steps[index], moved))
        result["kx_error"].append(abs(sensitivity(frequency_errors[index], moved)))
        result["moved"].append(moved)
    return result


def bounded(kx, error):
    """Kx itself where it stands out of the fit's noise, else its magnitude plus two
    standard errors, which can only overstate the term."""
    if abs(kx) >= SIGNIFICANT * error:
        return kx, False
    return abs(kx) + 2 * error, True


def analyse_ac(table):
    freq = measure.column(table, "frequency")
    z = measure.column(table, "zr") + 1j * measure.column(table, "zi")
    falling = np.nonzero((z.imag[:-1] > 0) & (z.imag[1:] <= 0))[0]
    if len(falling) != 1:
        raise MeasureError(f"{len(falling)} parallel resonances in the tank's impedance, expected 1")
    i = falling[0]
    share = z.imag[i] / (z.imag[i] - z.imag[i + 1])
    f_res = freq[i] + share * (freq[i + 1] - freq[i])
    rp = z.real[i] + share * (z.real[i + 1] - z.real[i])
    phase = np.unwrap(np.angle(z))
    slope = np.gradient(phase, freq)
    q = 0.5 * f_res * abs(slope[i] + share * (slope[i + 1] - slope[i]))
    if not (rp > 0 and q > 0):
        raise MeasureError(f"tank resonance at {f_res:g} Hz has Rp {rp:g} and Q {q:g}")
    return {"f_res": float(f_res), "rp": float(rp), "q": float(q)}


# ONE BAND

def stimulus_key(source):
    return source.kind, tuple(source.target), source.step, source.gap_s


def stimuli(sources):
    """One stimulus for the sources that step the same node the same way."""
    unique = {}
    for source in sources:
        unique.setdefault(stimulus_key(source), source)
    return list(unique.values())


def active_sources(circuit, top_text):
    cells = instances(top_text)
    used, skipped = [], []
    for source in circuit.sources:
        check_source(source)
        (used if not source.needs or source.needs.lower() in cells else skipped).append(source)
    return tuple(used), tuple(skipped)


def run_band(circuit, band, cells, workdir, temp_k):
    """The estimate at the fixed vtune and at the scan's steepest point, from one transient."""
    workdir = Path(workdir) / f"band{band}"
    workdir.mkdir(parents=True, exist_ok=True)
    top_text = circuit.top.read_text()
    sources, skipped = active_sources(circuit, top_text)

    steps = stimuli(sources)
    plan = record(circuit, steps)
    tran_top = workdir / "top_steps.spice"
    tran_top.write_text(series_copy(top_text, steps, plan.waves))
    log = run_ngspice(tran_deck(circuit, steps, band, cells, tran_top, plan), workdir, "pnoise_tran",
                      ["pnoise_tran.txt"])
    table = measure.read_table(workdir / "pnoise_tran.txt")
    scan = steepest(table, plan.scan)
    moved = re.findall(r"(?m)^pnoise_steepest (\S+)\s*$", log)
    if len(moved) != 1:
        raise PnoiseError("the transient did not report its move to the steepest point")
    scan["moved"] = float(moved[0])
    # the simulator's pick must be the steepest step or within 5% of it
    picked = [slope for (v0, *_), (v1, *_), slope in zip(plan.scan, plan.scan[1:], scan["slopes"])
              if abs((v0 + v1) / 2 - scan["moved"]) < 1e-6]
    if len(picked) != 1 or picked[0] < 0.95 * scan["kvco"]:
        raise PnoiseError(f"the transient moved vtune to {scan['moved']:g} V, but the scan is steepest "
                          f"at {scan['vtune']:g} V")

    devices = pair_devices(Path(cells[-1]).read_text())
    results = []
    for label, windows, vtune in (("fixed", plan.fixed, circuit.vtune_v), ("steepest", plan.steep, scan["moved"])):
        folder = workdir / label
        folder.mkdir(exist_ok=True)
        held = window_mean(measure.column(table, "time"), measure.column(table, "tune"),
                           windows[0].start, windows[0].stop)
        if abs(held - vtune) > 5e-3:
            raise PnoiseError(f"vtune is {held:.4f} V in the first window at {vtune:g} V")
        tran = analyse_tran(table, windows, steps)
        measured = {stimulus_key(step): index for index, step in enumerate(steps)}
        for key in ("kx", "kx_error", "moved"):
            tran[key] = [tran[key][measured[stimulus_key(source)]] for source in sources]

        # pair off with its sources at vdd
        bias = {"tail": tran["tail"], "drain": tran["drain"], "gate": tran["gate"],
                "off": float(os.environ.get("SIGNOFF_VDD", "1.8")),
                "holds": list(zip(circuit.holds, tran["holds"])), "held_at_ac": circuit.held_at_ac}
        if len(bias["holds"]) != len(circuit.holds):
            raise PnoiseError("the transient did not record every held node")
        noise_top = folder / "top_sensors.spice"
        noise_top.write_text(sensor_copy(top_text, sources))
        text = run_ngspice(noise_deck(bias, band, cells, noise_top, sources, tran["f0"], vtune), folder,
                           "pnoise_noise", ["pnoise_z.txt"])
        sensors = {source.density[1] for source in sources if source.density[0] == "sensor"}
        densities = read_densities(text, 2 + len(sensors) + len(sources))
        gates = sum(source.density[0] == "gate" for source in sources)
        densities["bias"] = read_densities(text, len(sensors) + gates, "bias")
        c_tail = read_densities(text, 1, "tailnode")["c"]
        tank = analyse_ac(measure.read_table(folder / "pnoise_z.txt"))

        # the pair over one period of the first window
        period = one_period(table, windows[0].start, windows[0].stop)
        text = run_ngspice(cycle_deck(period, devices, cells, tran["f0"], band, vtune), folder, "pnoise_cycle", [])
        cycle = read_cycle(text, CYCLE_POINTS)
        cycle["tank"] = period["tank"]
        tail_2f0 = sum(value ** 2 for name, value in densities.items() if name.startswith("tail2f0_"))
        factors = cycle_factors(cycle, c_tail, tran["f0"], tank["rp"], temp_k, tail_2f0)
        factors.update(c_tail=c_tail, peak_current=float(np.max(cycle["i_tp"] + cycle["i_tn"])),
                       peak_g=float(np.max(cycle["g_tp"] + cycle["g_tn"])))

        result = estimate(band, tran, tank, densities, sources, skipped, temp_k, factors)
        result["vtune"] = vtune
        results.append(result)
    results[-1]["scan"] = scan
    results[-1]["cpu"] = {f"{Path(folder).name}/{deck}" if Path(folder) != workdir else deck: seconds
                          for (deck, folder), seconds in CPU_SECONDS.items()
                          if Path(folder) == workdir or Path(folder).parent == workdir}
    return results


def estimate(band, tran, tank, densities, sources, skipped, temp_k, cycle):
    """Leeson's white term from the tank loss and the pair's and tail's noise over the
    simulated cycle, and the slow sources' term."""
    f0, amplitude, rp, q = tran["f0"], tran["amplitude"], tank["rp"], tank["q"]
    power = tank_power(amplitude, rp)
    f_tank = noise_factor(densities["tank"] ** 2, rp, temp_k)
    f_balance = noise_factor(densities["core"] ** 2, rp, temp_k) - f_tank
    factors = {"tank loss": f_tank, "pair": cycle["pair"], "tail near 2f0": cycle["tail"]}
    factor = sum(factors.values())
    white = leeson_dbc(factor, power, q, f0, OFFSET_HZ, temp_k)
    terms = [(name, value, leeson_dbc(value, power, q, f0, OFFSET_HZ, temp_k) if value > 0 else -math.inf)
             for name, value in factors.items()]

    rows = []
    for index, (source, measured, error) in enumerate(zip(sources, tran["kx"], tran["kx_error"])):
        density = densities[f"source{index}"] ** 2
        kx, bound = bounded(measured, error)
        rows.append((source, kx, error, bound, density, source_dbc(kx, density, OFFSET_HZ)))
    slow = power_sum_dbc([row[-1] for row in rows])
    total = power_sum_dbc([white, slow])
    return {"band": band, "f0": f0, "amplitude": amplitude, "tank": tank, "power": power,
            "factor": factor, "terms": terms, "f_balance": f_balance, "cycle": cycle,
            "white": white, "rows": rows, "slow": slow, "total": total, "skipped": skipped,
            "bias": {key: tran[key] for key in ("tail", "drain", "gate")}}


# REPORT

def share(value_dbc, total_dbc):
    return 100 * 10 ** ((value_dbc - total_dbc) / 10)


def report(result):
    band, total, vtune = result["band"], result["total"], result["vtune"]
    tank, cycle = result["tank"], result["cycle"]
    where = f"band {band}, vtune {vtune:g} V"
    lines = []
    if "scan" in result:
        scan = result["scan"]
        lines.append(f"band {band} vtune scan: " + ", ".join(
            f"{v:g} V {f / 1e9:.4f} GHz" for v, f in zip(scan["vtunes"], scan["frequencies"])))
        lines.append(f"kvco_mhz_v = {scan['kvco'] / 1e6:.1f}  * band {band}, vtune {scan['moved']:g} V, "
                     "steepest 0.2 V step of the scan, where the second estimate is taken")
    lines += [
        f"{where}: f0 {result['f0'] / 1e9:.4f} GHz, amplitude {result['amplitude']:.3f} V "
        f"peak differential, tank at {tank['f_res'] / 1e9:.4f} GHz with Rp {tank['rp']:.1f} ohm and Q {tank['q']:.2f}, "
        f"Ps {result['power'] * 1e3:.3f} mW",
        f"  bias in the oscillation: tail {result['bias']['tail']:.3f} V, drains {result['bias']['drain']:.3f} V, "
        f"gates {result['bias']['gate']:.3f} V; over the cycle the pair's source conductance peaks at "
        f"{cycle['peak_g'] * 1e3:.0f} mS and its current at {cycle['peak_current'] * 1e3:.2f} mA, tail node "
        f"{cycle['c_tail'] * 1e12:.2f} pF",
        f"  white term {result['white']:.1f} dBc/Hz ({share(result['white'], total):.0f}%), F {result['factor']:.2f}: "
        + ", ".join(f"{name} {value:.2f}" for name, value, _ in result["terms"])
        + f" (the pair at balance gave {result['f_balance']:.2f}, the tail converts {cycle['tail_share']:.3f} "
        "of its density against 0.25 when hard-switched)",
    ]
    for name, value, dbc in result["terms"]:
        lines.append(f"pn_term_dbc = {dbc:.1f}  * {where}, {name}, F {value:.2f} ({share(dbc, total):.0f}%)")
    lines.append(f"  low-frequency term {result['slow']:.1f} dBc/Hz ({share(result['slow'], total):.0f}%):")
    for source, kx, error, bound, density, dbc in result["rows"]:
        unit = "MHz/mA" if source.unit == "A" else "MHz/V"
        scale = 1e-9 if source.unit == "A" else 1e-6
        rt_unit, rt_scale = ("pA/rtHz", 1e12) if source.unit == "A" else ("nV/rtHz", 1e9)
        kind = "bound" if bound else "Kx"
        lines.append(f"pn_term_dbc = {dbc:.1f}  * {where}, {source.name}: {kind} {kx * scale:.3f} +/- "
                     f"{error * scale:.3f} {unit}, Sx {math.sqrt(density) * rt_scale:.3f} {rt_unit} "
                     f"({share(dbc, total):.0f}%)")
    for source in result["skipped"]:
        lines.append(f"    {source.name} not in this circuit (no {source.needs})")
    if "cpu" in result:
        lines.append(f"  band {band} ngspice CPU " + ", ".join(f"{deck} {seconds:.1f} s"
                                                          for deck, seconds in result["cpu"].items()))
    lines.append(f"pn_dbc = {total:.2f}  * {where}, estimate from .noise, the simulated cycle and tank loss")
    return "\n".join(lines)


# COMMAND LINE

def cell_files(root):
    names = [os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")]
    if not all(names):
        raise PnoiseError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and the cells")
    # The core's schematic parent goes behind the drawn core in SIGNOFF_NETLIST. The
    # pair's schematic gives its gate-referred noise, because the drawn core's flat
    # netlist does not hold the pair as a cell of its own.
    netlists = root / "build" / "netlist"
    paths = [Path(name).resolve() for name in names] + [netlists / "vco_core.spice", netlists / "vco_pair.spice"]
    for path in paths:
        if not path.is_file():
            raise PnoiseError(f"{path} does not exist")
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m redtankvco.pnoise")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("bench", help="simulate bands 0, 3 and 7 at the fixed vtune and at each band's "
                                "steepest point, and print pn_dbc")
    bench.add_argument("--root", required=True, help="the project's root, whose files are simulated")
    bench.add_argument("--dir", help="run folder (default $SIGNOFF_DIR, else build/pnoise)")
    bench.add_argument("--circuit", default=os.environ.get("REDTANKVCO_PNOISE_CIRCUIT"),
                       help="TOML file with another top level and source table")
    bench.add_argument("--jobs", type=int, default=int(os.environ.get("REDTANKVCO_PNOISE_JOBS", MAX_JOBS)),
                       help=f"bands simulated at once, at most {MAX_JOBS}")
    bench.add_argument("--bands", default=",".join(map(str, BANDS)))
    args = parser.parse_args(argv)

    try:
        root = project_root(args.root)
        circuit = load_circuit(root, args.circuit)
        cells = cell_files(root)
        workdir = Path(args.dir or os.environ.get("SIGNOFF_DIR") or "build/pnoise").resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        temp_k = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
        bands = [int(band) for band in args.bands.split(",")]
        print(f"pnoise: estimate from .noise, the simulated cycle and tank loss at {temp_k - 273.15:g} C, "
              f"top level {circuit.top}")
        with ThreadPoolExecutor(max_workers=min(max(1, args.jobs), MAX_JOBS)) as pool:
            jobs = [pool.submit(run_band, circuit, band, cells, workdir, temp_k) for band in bands]
            try:
                results = [job.result() for job in jobs]
            except BaseException:
                # bands not started yet are dropped; running ones finish
                for job in jobs:
                    job.cancel()
                raise
        for result in (result for band in results for result in band):
            print(report(result))
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    except (PnoiseError, MeasureError, OSError) as error:
        print(f"pnoise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
