"""Figures of the transistor benches, from the waveforms their decks write.

Run as `python3 -m redtankvco.post BENCH` in the bench's run folder (or with
SIGNOFF_DIR set). Each figure is printed as `name = value`. Any run whose
figure cannot be measured is reported on standard error and makes the exit
status non-zero, after every other figure has been printed.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError

BANDS = range(8)
LIN_BANDS = (0, 7)
LIN_LEVELS = {"lin": [0.4, 0.6, 0.8, 1.0, 1.2, 1.4],
              "kvco": [0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4]}

# Each state of a stepped run is read over three windows of 50 cycles or more
# at its end, and the frequency is corrected for the trapezoidal rule. A
# state that settles with time constant LOOP_TAU still has q / (1 - q) of the
# change between windows SPACING apart to go, q = exp(-SPACING / LOOP_TAU).
# The boost current settles with 38 to 65 ns after an ibias step (aac at the
# four corners), and a bank switch turned off by a band change drifts the
# frequency with about 90 ns (tune at tt), both in runs/levers. LOOP_TAU is
# taken at 0.3 us to cover both with room.
WINDOW = 25e-9
SPACING = 40e-9
MIN_SETTLING = 60e-9
LOOP_TAU = 0.3e-6

# What the correction leaves of the time step's error at 10 ps, against a
# 1 ps run: 0.020% in band 0 at 0.3 V and 0.048% in band 7 at 1.5 V at tt
# (runs/timestep)
STEP_REMAINDER = 5e-4

# Below this peak differential amplitude the tank is taken as stopped, and
# the VCO's frequency as zero: a few tens of uV at the drains are the
# divider's own switching coupled back through the buffer, not the VCO.
MIN_OSCILLATION_V = 0.05

# main and startup judge the end of the record.
MAIN_WINDOW = 60e-9
STARTUP_FINAL_WINDOW = 200e-9

# The tail bench's final mirror gate is its mean over this last stretch.
TAIL_FINAL_WINDOW = 100e-9

# A bank switch's gate has this long to fall after its band bit rises.
OFF_SETTLE = 30e-9

# An off bank switch is restored once neither channel end dips under its gate
# at the swing's troughs, where it would otherwise conduct.
RELEASE_LEVEL = 0.0
RELEASE_HOLD = 10e-9

# aac compares the boost current just before the ibias step with its mean
# over the end of the record.
AAC_WINDOW = 100e-9


def level_label(level):
    return f"{level:.1f}"


class Figures:
    """Prints figures as they are made and remembers what could not be measured."""

    def __init__(self, out=sys.stdout, err=sys.stderr):
        self.out = out
        self.err = err
        self.failures = []

    def put(self, name, value, note=""):
        suffix = f"  * {note}" if note else ""
        print(f"{name} = {value:.6g}{suffix}", file=self.out)

    def fail(self, what, error):
        self.failures.append(what)
        print(f"error: {what}: {error}", file=self.err)


# STEPPED RUNS

class Reading:
    """Frequency and amplitude of one settled state, with what may still be left to settle."""

    def __init__(self, f_hz, f_residual_hz, step_error, amp_v, amp_residual_v):
        self.f_hz = f_hz
        self.f_residual_hz = f_residual_hz
        self.step_error = step_error
        self.amp_v = amp_v
        self.amp_residual_v = amp_residual_v

    @property
    def f_bound_hz(self):
        """How far the true settled frequency may lie from f_hz, time step included."""
        return self.f_residual_hz + STEP_REMAINDER * self.f_hz


def residual(second, third, spacing=SPACING, tau=LOOP_TAU):
    """What is left to settle after the later of two readings spacing apart.

    A decay with time constant tau covers 1 - q of what is left in each
    spacing, q = exp(-spacing / tau), so q / (1 - q) of the last change is
    still to come.
    """
    q = np.exp(-spacing / tau)
    return q / (1 - q) * abs(third - second)


def settled_reading(t, vd, end):
    """Reading of the state that ends at end, over three windows before it."""
    starts = [end - WINDOW - 2 * SPACING, end - WINDOW - SPACING, end - WINDOW]
    frequencies, amplitudes, errors = [], [], []
    for start in starts:
        f_hz, error = measure.corrected_frequency(t, vd, start, start + WINDOW)
        frequencies.append(f_hz)
        errors.append(error)
        amplitudes.append(measure.amplitude(t, vd, start, stop=start + WINDOW))
    return Reading(frequencies[-1], residual(*frequencies[1:]), errors[-1],
                   amplitudes[-1], residual(*amplitudes[1:]))


def stepped_points(table, column="state"):
    """The settled reading at each level of a stepped run.

    Returns a list of (level, Reading) in the order the levels were set.
    """
    t = table["time"]
    vd = measure.column(table, "vd")
    need = WINDOW + 2 * SPACING + MIN_SETTLING
    points = []
    for begin, end, level in measure.plateaus(t, measure.column(table, column)):
        if end - begin < need:
            raise MeasureError(f"level {level:.3g} held {(end - begin) * 1e9:.0f} ns, "
                               f"need {need * 1e9:.0f} ns")
        points.append((level, settled_reading(t, vd, end)))
    return points


def band_and_vtune(state):
    """The tune bench's state is vtune plus ten times the band code."""
    band = int(np.floor(state / 10 + 0.01))
    vtune = state - 10 * band
    if not (0 <= band <= 7 and 0.25 <= vtune <= 1.55):
        raise MeasureError(f"state {state:.4g} is no band and vtune")
    return band, vtune


def stress_values(path):
    """Largest gate voltage of each device:terminal pair from a bench's stress file.

    Each line is "device:terminal value".
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected a name and a value")
        try:
            value = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not np.isfinite(value):
            raise MeasureError(f"{path}:{number}: non-finite value")
        values[fields[0]] = value
    return values


def read_stress(path):
    """The (name, value) of the worst device in a bench's stress file."""
    return measure.largest(stress_values(path))


def overlap_percent(lower, upper, inward=0.0):
    """Overlap of bands k and k+1 over the wider span; each is (f at 0.3 V, f at 1.5 V).

    inward is taken off the overlap, in the unit of the frequencies.
    """
    span = max(lower[1] - lower[0], upper[1] - upper[0])
    if span <= 0:
        raise MeasureError(f"band spans {lower} and {upper} do not rise with vtune")
    return 100 * (lower[1] - upper[0] - inward) / span


def half_swing_edges(t, x, edge="rise"):
    """Times at which x passes halfway between its lowest and highest values."""
    return measure.crossings(t, x - 0.5 * (x.min() + x.max()), edge=edge)


def single_rise(t, x, name):
    """The time of the one rising edge of a stepped or switched signal."""
    rises = half_swing_edges(t, x)
    if len(rises) != 1:
        raise MeasureError(f"{name} rises {len(rises)} times, need once")
    return rises[0]


def step_overshoot(t, x, step_at, window):
    """Overshoot of a step response as a share of its change, in percent.

    The level before is the mean over window before step_at, the final level
    the mean over the last window of the record. The final window must be
    settled, and the change must stand clear of what is left in it.
    """
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    before = (t >= step_at - window) & (t < step_at)
    final = t >= t[-1] - window
    if t[0] > step_at - window or t[-1] - window < step_at or not before.any():
        raise MeasureError(f"record {t[0]:g} to {t[-1]:g} s does not hold a window each side of the step")
    start, end = x[before].mean(), x[final].mean()
    change = end - start
    tail = x[final]
    half = len(tail) // 2
    drift = abs(tail[half:].mean() - tail[:half].mean())
    if change == 0 or drift > 0.1 * abs(change):
        raise MeasureError(f"change {change:.3g} not settled: drift {drift:.3g} over the last {window:g} s")
    after = x[t >= step_at]
    extreme = after.max() if change > 0 else after.min()
    return max(0.0, 100 * (extreme - end) / change), start, end


# BENCHES

def modes(folder, figures):
    """en off and on, then the band steps while running, each judged at the end of its stretch."""
    try:
        table = measure.read_table(folder / "modes.txt")
        t = table["time"]
        vd = measure.column(table, "vd")
        en = measure.column(table, "v(en)")
        edges = half_swing_edges(t, en)
        falls = half_swing_edges(t, en, edge="fall")
        if len(edges) != 2 or len(falls) != 1:
            raise MeasureError(f"en rises {len(edges)} and falls {len(falls)} times, need 2 and 1")
        stretches = measure.plateaus(t, measure.column(table, "band"), tolerance=1e-3)
        vmid = measure.column(table, "vmid")
    except MeasureError as error:
        figures.fail("modes run", error)
        return
    ends = [("before en falls", falls[0])]
    for number, (_, end, level) in enumerate(stretches):
        came_from = "after en rises again" if number == 0 else f"from band {round(stretches[number - 1][2])}"
        ends.append((f"band {round(level)}, {came_from}", end))
    finals = {}
    for label, end in ends:
        try:
            finals[label] = measure.amplitude(t, vd, end - MAIN_WINDOW, stop=end)
        except MeasureError as error:
            figures.fail(f"modes at {label}", error)
            continue
        figures.put("amp_v", finals[label], label)
    again = ends[1][0]
    if again in finals:
        try:
            before_change = t <= stretches[0][1]
            restart = measure.time_to_fraction(t[before_change], vd[before_change], edges[1],
                                               finals[again])
            figures.put("t90_us", restart * 1e6, "after en rises again")
        except MeasureError as error:
            figures.fail("restart", error)
    figures.put("vmid_min_v", vmid.min(), "whole record")
    figures.put("vmid_max_v", vmid.max(), "whole record")
    for bit in range(3):
        try:
            signals = [measure.column(table, f"{name}{bit}") for name in ("bit", "sw", "a", "b")]
            drive = off_switch_drive(t, *signals)
        except MeasureError as error:
            figures.fail(f"bank switch {bit} while off", error)
            continue
        figures.put("off_vgs_v", drive, f"bank switch {bit}, gate over its lower channel end while off")
        try:
            release = switch_release(t, *signals)
        except MeasureError as error:
            figures.fail(f"bank switch {bit} release", error)
            continue
        figures.put("release_ns", release * 1e9,
                    f"bank switch {bit}, longest from its turn-off until no channel end dips under its gate")
    try:
        stress = stress_values(folder / "stress.txt")
        worst = measure.largest(stress)
        pair = measure.largest({name: value for name, value in stress.items() if name.startswith("pair.")})
    except MeasureError as error:
        figures.fail("modes stress", error)
        return
    figures.put("vgate_v", worst[1], f"whole record, {worst[0]}")
    figures.put("vgate_pair_v", pair[1], f"whole record, {pair[0]}")


def off_stretches(t, bit):
    """(start, end) of each stretch in which a band bit holds its bank switch off."""
    if bit.max() - bit.min() < 0.5:
        raise MeasureError("the band bit never switches")
    rises = half_swing_edges(t, bit)
    falls = half_swing_edges(t, bit, edge="fall")
    result = []
    for rise in rises:
        later = falls[falls > rise]
        result.append((rise, later[0] if len(later) else t[-1]))
    return result


def off_switch_drive(t, bit, gate, a, b, settle=OFF_SETTLE):
    """Largest gate voltage over the lower of a bank switch's channel ends, while its band bit is high.

    The bit turns the switch off, and each stretch is judged once its gate has
    had settle to fall.
    """
    t, bit = np.asarray(t, dtype=float), np.asarray(bit, dtype=float)
    off = np.zeros(len(t), dtype=bool)
    for rise, end in off_stretches(t, bit):
        off |= (t >= rise + settle) & (t <= end)
    if not off.any():
        raise MeasureError("the band bit never holds the switch off")
    return float(np.max(gate[off] - np.minimum(a[off], b[off])))


def switch_release(t, bit, gate, a, b, level=RELEASE_LEVEL, hold=RELEASE_HOLD):
    """Longest time from a bank switch's turn-off until its channel ends stay above its gate.

    Each stretch in which the band bit is high is timed from the bit's rise to
    the last sample at which the gate stands more than level over the lower
    channel end. A switch over that level within hold of the stretch's end has
    no release time.
    """
    t = np.asarray(t, dtype=float)
    gate, a, b = (np.asarray(x, dtype=float) for x in (gate, a, b))
    if not (len(t) == len(bit) == len(gate) == len(a) == len(b)):
        raise MeasureError("signals differ in length")
    drive = gate - np.minimum(a, b)
    longest = 0.0
    for rise, end in off_stretches(t, np.asarray(bit, dtype=float)):
        inside = (t >= rise) & (t <= end)
        if inside.sum() < 2:
            raise MeasureError(f"the stretch off from {rise:g} s holds no samples")
        times, over = t[inside], drive[inside] > level
        if not over.any():
            continue
        last = times[np.nonzero(over)[0][-1]]
        if end - last < hold:
            final = drive[inside][times >= end - hold].max()
            raise MeasureError(f"still {final:.3g} V over its channel end "
                               f"within {hold * 1e9:.0f} ns of the stretch's end, "
                               f"{(end - rise) * 1e9:.0f} ns after turning off")
        longest = max(longest, last - rise)
    return longest


def tune(folder, figures):
    try:
        points = stepped_points(measure.read_table(folder / "tune.txt"))
        stress = read_stress(folder / "stress.txt")
    except MeasureError as error:
        figures.fail("tune run", error)
        return
    readings = {}
    for state, reading in points:
        try:
            band, vtune = band_and_vtune(state)
        except MeasureError as error:
            figures.fail("tune run", error)
            continue
        put_reading(figures, reading, f"band {band}, vtune {level_label(vtune)} V")
        readings[band, level_label(vtune)] = reading
    figures.put("vgate_v", stress[1], f"whole record, {stress[0]}")

    # The band ends count what may still be left to settle against the rows:
    # f_low upwards, f_high downwards, and each overlap inwards.
    ends = {}
    for band in BANDS:
        if (band, "0.3") in readings and (band, "1.5") in readings:
            ends[band] = (readings[band, "0.3"], readings[band, "1.5"])
    if 0 in ends:
        low = ends[0][0]
        figures.put("f_low_ghz", (low.f_hz + low.f_bound_hz) / 1e9, "band 0 at 0.3 V, plus its residual")
    else:
        figures.fail("f_low_ghz", "band 0 is missing")
    if 7 in ends:
        high = ends[7][1]
        figures.put("f_high_ghz", (high.f_hz - high.f_bound_hz) / 1e9, "band 7 at 1.5 V, less its residual")
    else:
        figures.fail("f_high_ghz", "band 7 is missing")
    for band in BANDS[:-1]:
        if band not in ends or band + 1 not in ends:
            figures.fail(f"overlap of bands {band} and {band + 1}", "a run is missing")
            continue
        (bottom, top), (next_bottom, next_top) = ends[band], ends[band + 1]
        lower, upper = (bottom.f_hz, top.f_hz), (next_bottom.f_hz, next_top.f_hz)
        try:
            figures.put("overlap_pct", overlap_percent(lower, upper, top.f_bound_hz + next_bottom.f_bound_hz),
                        f"bands {band} and {band + 1}, residuals counted inwards")
        except MeasureError as error:
            figures.fail(f"overlap of bands {band} and {band + 1}", error)


def stress(folder, figures):
    try:
        worst = read_stress(folder / "stress.txt")
    except MeasureError as error:
        figures.fail("stress run", error)
        return
    figures.put("vgate_v", worst[1], f"band 7, vtune 1.0 V, whole record, {worst[0]}")


def put_reading(figures, reading, label):
    figures.put("f_ghz", reading.f_hz / 1e9, label)
    figures.put("f_settle_pct", 100 * reading.f_residual_hz / reading.f_hz, f"{label}, left to settle")
    figures.put("f_step_pct", 100 * reading.step_error, f"{label}, trapezoidal correction")
    figures.put("amp_v", reading.amp_v, label)
    figures.put("amp_settle_pct", 100 * reading.amp_residual_v / reading.amp_v, f"{label}, left to settle")


def kvco_ratio(voltages, frequencies):
    """Largest over smallest local KVCO; a flat or falling step fails."""
    slopes = np.diff(frequencies) / np.diff(voltages)
    if len(slopes) < 2:
        raise MeasureError("need three or more tuning points")
    if np.any(slopes <= 0):
        raise MeasureError(f"local KVCO not positive: {np.round(slopes, 1)}")
    return slopes.max() / slopes.min(), slopes


def lin(folder, figures, bench="lin"):
    """KVCO ratio of bands 0 and 7 from one stepped run."""
    try:
        points = stepped_points(measure.read_table(folder / "steps.txt"))
        stress = read_stress(folder / "stress.txt")
    except MeasureError as error:
        figures.fail(f"{bench} run", error)
        return
    figures.put("vgate_v", stress[1], f"whole record, {stress[0]}")
    by_band = {band: [] for band in LIN_BANDS}
    for state, reading in points:
        try:
            band, vtune = band_and_vtune(state)
            if band not in by_band:
                raise MeasureError(f"band {band} is not one of {LIN_BANDS}")
        except MeasureError as error:
            figures.fail(f"{bench} run", error)
            return
        put_reading(figures, reading, f"band {band}, vtune {level_label(vtune)} V")
        by_band[band].append((vtune, reading))
    for band, rows in by_band.items():
        rows.sort(key=lambda row: row[0])
        try:
            levels = [round(vtune, 3) for vtune, _ in rows]
            if levels != LIN_LEVELS[bench]:
                raise MeasureError(f"levels {levels} are not {LIN_LEVELS[bench]}")
            voltages = [vtune for vtune, _ in rows]
            ratio, slopes = kvco_ratio(voltages, [reading.f_hz / 1e6 for _, reading in rows])
        except MeasureError as error:
            figures.fail(f"kvco of band {band}", error)
            continue
        for (vtune, _), slope in zip(rows, slopes):
            figures.put("kvco_mhz_per_v", slope, f"band {band} from {level_label(vtune)} V")
        # what the residuals could do to the ratio, each step taken at its worst
        bounds = [reading.f_residual_hz / 1e6 for _, reading in rows]
        steps = np.diff(voltages)
        widest = (slopes + (np.array(bounds[1:]) + bounds[:-1]) / steps).max()
        narrowest = (slopes - (np.array(bounds[1:]) + bounds[:-1]) / steps).min()
        figures.put("kvco_ratio", ratio, f"band {band}")
        if narrowest > 0:
            figures.put("kvco_ratio_bound", widest / narrowest, f"band {band}, residuals counted outwards")
        else:
            figures.fail(f"kvco bound of band {band}", "a residual exceeds its step")


def kvco(folder, figures):
    lin(folder, figures, bench="kvco")


def startup(folder, figures):
    for vtune in ("0.3", "1.5"):
        label = f"band 0, vtune {vtune} V"
        try:
            table = measure.read_table(folder / f"startup_v{vtune}.txt")
            t = table["time"]
            vd = measure.column(table, "vd")
            final = measure.amplitude(t, vd, t[-1] - STARTUP_FINAL_WINDOW)
            enable = single_rise(t, measure.column(table, "v(en)"), "en")
            t90 = measure.time_to_fraction(t, vd, enable, final)
        except MeasureError as error:
            figures.fail(f"start-up at {label}", error)
            continue
        figures.put("t90_us", t90 * 1e6, label)
        figures.put("final_amp_v", final, f"{label}, over the last {STARTUP_FINAL_WINDOW * 1e9:.0f} ns")


def tail(folder, figures):
    label = "band 0, vtune 0.3 V"
    try:
        table = measure.read_table(folder / "tail_b0.txt")
        t = table["time"]
        vd = measure.column(table, "vd")
        gate = measure.column(table, "tailgate")
        enable = single_rise(t, measure.column(table, "v(en)"), "en")
        period = 1 / measure.frequency(t, vd, t[-1] - TAIL_FINAL_WINDOW)
        grid, averaged = measure.period_average(t, gate, period)
        final = averaged[grid >= grid[-1] - TAIL_FINAL_WINDOW].mean()
        settle = measure.settle_time(grid, averaged, enable, final=final)
        late = t >= t[-1] - TAIL_FINAL_WINDOW
        ripple = gate[late].max() - gate[late].min()
    except MeasureError as error:
        figures.fail(f"tail settling in {label}", error)
        return
    figures.put("settle_us", settle * 1e6, f"{label}, mirror gate averaged over whole tank cycles")
    figures.put("ripple_mv", ripple * 1e3, f"{label}, peak to peak on the mirror gate, settled")
    figures.put("gate_v", final, label)


def main(folder, figures):
    try:
        table = measure.read_table(folder / "main.txt")
        t = table["time"]
        vd = measure.column(table, "vd")
        stretches = measure.plateaus(t, measure.column(table, "state"))
    except MeasureError as error:
        figures.fail("main run", error)
        return
    need = WINDOW + 2 * SPACING + MIN_SETTLING
    for begin, end, state in stretches:
        label = "state {:.4g}".format(state)
        try:
            band, vtune = band_and_vtune(state)
            label = f"band {band}, vtune {level_label(vtune)} V"
            if end - begin < need:
                raise MeasureError(f"held {(end - begin) * 1e9:.0f} ns, need {need * 1e9:.0f} ns")
            reading = settled_reading(t, vd, end)
            start = end - MAIN_WINDOW
            vco = measure.frequency(t, vd, start, stop=end)
            divider = measure.frequency(t, measure.column(table, "vq"), start, min_cycles=25, stop=end)
            supply, vq = measure.column(table, "i(vsupply)"), measure.column(table, "vq")
            currents = [window_current(t, supply, vq, stop - MAIN_WINDOW, stop)
                        for stop in (end - SPACING, end)]
        except MeasureError as error:
            figures.fail(f"main at {label}", error)
            continue
        if reading.amp_v < MIN_OSCILLATION_V:
            figures.put("div_ratio", 0.0, f"{label}, tank stopped at {reading.amp_v:.3g} V")
        else:
            figures.put("div_ratio", vco / divider, label)
        figures.put("idd_ma", currents[-1] * 1e3, label)
        figures.put("idd_settle_pct", 100 * residual(*currents) / currents[-1], f"{label}, left to settle")
        put_reading(figures, reading, label)


def window_current(t, supply, clock, start, stop):
    """Mean current drawn from the supply source over the whole clock cycles between start and stop."""
    edges = measure.crossings(t, clock)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        raise MeasureError(f"no whole clock cycle from {start:g} to {stop:g} s")
    window = (t >= edges[0]) & (t <= edges[-1])
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"no supply samples from {edges[0]:g} to {edges[-1]:g} s")
    return -np.trapezoid(supply[window], t[window]) / (t[window][-1] - t[window][0])


def decay_time(t, x, start, final):
    """Time constant of a settling tail after start.

    A straight line is fitted to ln|x - final| over the stretch after the
    largest excursion from final, from 60% of it down to 10%.
    """
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    after = t >= start
    times, excursion = t[after], np.abs(x[after] - final)
    if len(times) < 2:
        raise MeasureError(f"no samples after {start:g} s")
    peak = int(np.argmax(excursion))
    largest = excursion[peak]
    tail = np.arange(peak, len(times))
    below = np.nonzero(excursion[tail] < 0.1 * largest)[0]
    if len(below) == 0:
        raise MeasureError("the excursion never falls to 10% of its largest")
    tail = tail[:below[0]]
    tail = tail[excursion[tail] <= 0.6 * largest]
    if len(tail) < 5:
        raise MeasureError(f"{len(tail)} samples from 60% to 10% of the excursion, need 5")
    slope = np.polyfit(times[tail], np.log(excursion[tail]), 1)[0]
    if slope >= 0:
        raise MeasureError("the excursion does not decay")
    return -1 / slope


def aac(folder, figures):
    label = "band 0, vtune 0.9 V, 10% step of ibias"
    try:
        table = measure.read_table(folder / "aac_b0.txt")
        t = table["time"]
        vd = measure.column(table, "vd")
        reference = measure.column(table, "iref")
        step_at = single_rise(t, reference, "ibias")
        if not reference[-1] > reference[0]:
            raise MeasureError("ibias ends no higher than it starts")
        period = 1 / measure.frequency(t, vd, step_at - AAC_WINDOW, stop=step_at)
        grid, boost = measure.period_average(t, measure.column(table, "iboost"), period)
        overshoot, before, after = step_overshoot(grid, boost, step_at, AAC_WINDOW)
        amp = measure.amplitude(t, vd, step_at - AAC_WINDOW, stop=step_at)
        final_amp = measure.amplitude(t, vd, t[-1] - AAC_WINDOW)
        tau = decay_time(grid, boost, step_at, after)
    except MeasureError as error:
        figures.fail(f"aac at {label}", error)
        return
    figures.put("overshoot_pct", overshoot, f"{label}, boost current averaged over whole tank cycles")
    figures.put("boost_ma", before * 1e3, f"{label}, before the step")
    figures.put("boost_step_ma", (after - before) * 1e3, label)
    figures.put("amp_v", amp, f"{label}, settled before the step")
    figures.put("amp_after_v", final_amp, f"{label}, at the end of the record")
    figures.put("loop_tau_us", tau * 1e6, f"{label}, boost current's decay to its final value")


def timestep(folder, figures):
    """Frequency at 1 and 10 ps, raw and corrected, and what the correction leaves at 10 ps."""
    for band, vtune in ((0, "0.3"), (7, "1.5")):
        label = f"band {band}, vtune {vtune} V"
        corrected = {}
        try:
            for step in (1, 10):
                table = measure.read_table(folder / f"timestep_b{band}_{step}ps.txt")
                t, vd = table["time"], measure.column(table, "vd")
                f_hz, error = measure.corrected_frequency(t, vd, t[0], t[-1])
                corrected[step] = f_hz
                figures.put("f_raw_ghz", f_hz * (1 - error) / 1e9, f"{label}, {step} ps")
                figures.put("f_ghz", f_hz / 1e9, f"{label}, {step} ps, corrected")
        except MeasureError as error:
            figures.fail(f"timestep at {label}", error)
            continue
        figures.put("remainder_pct", 100 * (corrected[10] / corrected[1] - 1), f"{label}, 10 ps against 1 ps")


BENCHES = {"tune": tune, "lin": lin, "kvco": kvco, "stress": stress, "startup": startup, "tail": tail, "main": main, "aac": aac, "modes": modes, "timestep": timestep}


def run(bench, folder, out=sys.stdout, err=sys.stderr):
    if bench not in BENCHES:
        print(f"error: unknown bench {bench!r}; one of {', '.join(BENCHES)}", file=err)
        return 2
    figures = Figures(out, err)
    BENCHES[bench](Path(folder), figures)
    if figures.failures:
        print(f"error: {len(figures.failures)} measurement(s) failed", file=err)
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: python3 -m redtankvco.post BENCH", file=sys.stderr)
        sys.exit(2)
    sys.exit(run(sys.argv[1], os.environ.get("SIGNOFF_DIR", ".")))
