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
TUNE_VOLTAGES = ("0.3", "1.5")
LIN_VOLTAGES = ("0.4", "0.6", "0.8", "1.0", "1.2", "1.4")
LIN_BANDS = (0, 7)

# Frequency and amplitude are taken after the envelope has settled.
SETTLED_FROM = 60e-9
MAIN_SETTLED_FROM = 60e-9


def node(name):
    return f"v(xdut.{name})"


# Every 1.8 V device that sees the tank swing: its gate and the nodes of its
# drain, source and body. "0" is vss, the body of every device listed.
STRESSED_DEVICES = {
    "pair.m1": ("gn", ("tp", "tail", "0")),
    "pair.m2": ("gp", ("tn", "tail", "0")),
    "varactor.m1": ("xcore.xvar.vgp", ("vtune",)),
    "varactor.m2": ("xcore.xvar.vgn", ("vtune",)),
    **{
        f"bank.ms{bit}": (f"xcore.xbank.sw{bit}", (f"xcore.xbank.a{bit}", f"xcore.xbank.b{bit}", "0"))
        for bit in range(3)
    },
    "buffer.m1": ("gp", ("outn", "xbuffer.src", "0")),
    "buffer.m2": ("gn", ("outp", "xbuffer.src", "0")),
}


def voltage(table, name):
    if name == "0":
        return np.zeros_like(table["time"])
    if name in ("vtune", "outp", "outn"):
        return measure.column(table, f"v({name})")
    return measure.column(table, node(name))


def tank(table):
    return table["time"], voltage(table, "tp") - voltage(table, "tn")


def gate_stress(table):
    """Largest gate to drain, source or body voltage over every listed device."""
    stress = {}
    for device, (gate, others) in STRESSED_DEVICES.items():
        gate_voltage = voltage(table, gate)
        for other in others:
            stress[f"{device}:{other}"] = measure.peak_difference(gate_voltage, voltage(table, other))
    return measure.largest(stress)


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


def tank_run(folder, figures, name):
    """Frequency, amplitude and gate stress of one settled run, or None."""
    try:
        table = measure.read_table(folder / name)
        t, vd = tank(table)
        result = {
            "f_ghz": measure.frequency(t, vd, SETTLED_FROM) / 1e9,
            "amp_v": measure.amplitude(t, vd, SETTLED_FROM),
            "stress": gate_stress(table),
        }
    except MeasureError as error:
        figures.fail(name, error)
        return None
    return result


def overlap_percent(lower, upper):
    """Overlap of bands k and k+1 over the wider span; each is (f at 0.3 V, f at 1.5 V)."""
    span = max(lower[1] - lower[0], upper[1] - upper[0])
    if span <= 0:
        raise MeasureError(f"band spans {lower} and {upper} do not rise with vtune")
    return 100 * (lower[1] - upper[0]) / span


# BENCHES

def tune(folder, figures):
    frequency = {}
    for band in BANDS:
        for vtune in TUNE_VOLTAGES:
            run = tank_run(folder, figures, f"tune_b{band}_v{vtune}.txt")
            if run is None:
                continue
            frequency[band, vtune] = run["f_ghz"]
            label = f"band {band}, vtune {vtune} V"
            figures.put("f_ghz", run["f_ghz"], label)
            figures.put("amp_v", run["amp_v"], label)
            figures.put("vgate_v", run["stress"][1], f"{label}, {run['stress'][0]}")

    if (0, "0.3") in frequency:
        figures.put("f_low_ghz", frequency[0, "0.3"])
    if (7, "1.5") in frequency:
        figures.put("f_high_ghz", frequency[7, "1.5"])
    for band in BANDS[:-1]:
        keys = [(band, "0.3"), (band, "1.5"), (band + 1, "0.3"), (band + 1, "1.5")]
        if not all(key in frequency for key in keys):
            figures.fail(f"overlap of bands {band} and {band + 1}", "a run is missing")
            continue
        lower = (frequency[keys[0]], frequency[keys[1]])
        upper = (frequency[keys[2]], frequency[keys[3]])
        try:
            figures.put("overlap_pct", overlap_percent(lower, upper), f"bands {band} and {band + 1}")
        except MeasureError as error:
            figures.fail(f"overlap of bands {band} and {band + 1}", error)


def kvco_ratio(voltages, frequencies):
    """Largest over smallest local KVCO; a flat or falling step fails."""
    slopes = np.diff(frequencies) / np.diff(voltages)
    if len(slopes) < 2:
        raise MeasureError("need three or more tuning points")
    if np.any(slopes <= 0):
        raise MeasureError(f"local KVCO not positive: {np.round(slopes, 1)}")
    return slopes.max() / slopes.min(), slopes


def lin(folder, figures):
    for band in LIN_BANDS:
        frequencies = []
        for vtune in LIN_VOLTAGES:
            run = tank_run(folder, figures, f"lin_b{band}_v{vtune}.txt")
            if run is None:
                break
            frequencies.append(run["f_ghz"] * 1e3)
        else:
            try:
                ratio, slopes = kvco_ratio([float(v) for v in LIN_VOLTAGES], frequencies)
            except MeasureError as error:
                figures.fail(f"kvco of band {band}", error)
                continue
            for start, slope in zip(LIN_VOLTAGES, slopes):
                figures.put("kvco_mhz_per_v", slope, f"band {band} from {start} V")
            figures.put("kvco_ratio", ratio, f"band {band}")


def startup(folder, figures):
    for vtune in TUNE_VOLTAGES:
        label = f"band 0, vtune {vtune} V"
        try:
            reference = measure.read_table(folder / f"startup_ref_v{vtune}.txt")
            final = measure.amplitude(*tank(reference), SETTLED_FROM)
            table = measure.read_table(folder / f"startup_v{vtune}.txt")
            t, vd = tank(table)
            enable = measure.crossings(t, measure.column(table, "v(en)") - 0.5 * table["v(en)"].max())
            if len(enable) != 1:
                raise MeasureError(f"en crosses half supply {len(enable)} times")
            t90 = measure.time_to_fraction(t, vd, enable[0], final)
        except MeasureError as error:
            figures.fail(f"start-up at {label}", error)
            continue
        figures.put("t90_us", t90 * 1e6, label)
        figures.put("final_amp_v", final, f"{label}, from the run started at the operating point")


def tail(folder, figures):
    for band in (0, 7):
        label = f"band {band}"
        try:
            table = measure.read_table(folder / f"tail_b{band}.txt")
            t = table["time"]
            en = measure.column(table, "v(en)")
            enable = measure.crossings(t, en - 0.5 * en.max())
            if len(enable) != 1:
                raise MeasureError(f"en crosses half supply {len(enable)} times")
            settle = measure.settle_time(t, measure.column(table, "tailgate"), enable[0])
        except MeasureError as error:
            figures.fail(f"tail settling in {label}", error)
            continue
        figures.put("settle_us", settle * 1e6, label)


def main(folder, figures):
    for band, vtune in ((0, "0.3"), (7, "1.5")):
        label = f"band {band}, vtune {vtune} V"
        name = f"main_b{band}_v{vtune}.txt"
        try:
            table = measure.read_table(folder / name)
            t, vd = tank(table)
            vco = measure.frequency(t, vd, MAIN_SETTLED_FROM)
            divided = measure.column(table, "v(q2p)") - measure.column(table, "v(q2n)")
            divider = measure.frequency(t, divided, MAIN_SETTLED_FROM, min_cycles=25)
            amp = measure.amplitude(t, vd, MAIN_SETTLED_FROM)
            window = t >= MAIN_SETTLED_FROM
            current = -np.trapezoid(table["i(vsupply)"][window], t[window]) / (t[window][-1] - t[window][0])
        except MeasureError as error:
            figures.fail(name, error)
            continue
        figures.put("div_ratio", vco / divider, label)
        figures.put("idd_ma", current * 1e3, label)
        figures.put("f_ghz", vco / 1e9, label)
        figures.put("amp_v", amp, label)


BENCHES = {"tune": tune, "lin": lin, "startup": startup, "tail": tail, "main": main}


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
