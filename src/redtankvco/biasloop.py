"""Loop gain of the bias cell's bandgap regulator by Tian's method.

Run as `python3 -m redtankvco.biasloop bench` from the project root, with
SIGNOFF_HEADER and SIGNOFF_NETLIST set. The loop is broken between the
resistor from vreg (RU) and the reference node ref, which every global loop
of the cell passes, with a series voltage and a shunt current injected in two
AC runs so that the loading on both sides is kept (Tian et al., "Striving for
small-signal stability", IEEE Circuits and Devices Magazine, 2001).
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

DECK = Path("benches/biasloop.sp")
CELL = "vco_bias"
BREAK_FROM, BREAK_AT = "vreg", "ref"
BROKEN = "ref_drive"

# The rail must sit at its regulated value, or the AC run linearised the
# zero-current state of the bandgap core.
VREG_RANGE = (1.45, 1.62)


class LoopError(Exception):
    pass


# LOOP GAIN

def tian_loop_gain(v_return, v_forward, probe_current):
    """T from the two injections.

    v_return and v_forward are the voltages on the driving and the loaded side
    of the series source in the voltage run; probe_current is the current
    through that source, from the driving side to the loaded side, in the run
    with a unit current pushed into the loaded side.
    """
    v_return = np.asarray(v_return, dtype=complex)
    v_forward = np.asarray(v_forward, dtype=complex)
    probe_current = np.asarray(probe_current, dtype=complex)
    if np.any(v_forward == 0) or np.any(probe_current == -1):
        raise LoopError("an injection run gave a zero denominator")
    voltage_ratio = -v_return / v_forward
    current_ratio = -probe_current / (probe_current + 1)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margins(freq, gain):
    """Unity-gain frequency, phase margin in degrees and DC gain in dB of a
    negative-feedback loop gain sampled on a rising frequency axis."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 3 or freq.size != gain.size or np.any(np.diff(freq) <= 0):
        raise LoopError("the frequency axis is too short or not rising")
    if gain[0].real <= 0 or abs(gain[0]) <= 1:
        raise LoopError(f"the loop gain at {freq[0]:g} Hz is {gain[0]:.3g}, not a negative-feedback gain above 1")
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise LoopError("the loop gain never falls below 1")
    k = below[0]

    # interpolate on log frequency and log magnitude
    x0, x1 = np.log(freq[k - 1]), np.log(freq[k])
    y0, y1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    share = y0 / (y0 - y1)
    ugf = float(np.exp(x0 + share * (x1 - x0)))
    phase = np.unwrap(np.angle(gain))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    pm = float(180.0 + np.degrees(phase_at))
    return ugf, pm, float(20 * np.log10(magnitude[0]))


# DATA

def read_wrdata(path, columns):
    """The frequency and the complex vectors of an ngspice wrdata file of an AC run."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path} does not exist")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise LoopError(f"{path} is not a wrdata table: {error}") from error
    if data.shape[0] < 3 or data.shape[1] != 3 * columns:
        raise LoopError(f"{path} has {data.shape[1]} columns, not {3 * columns}")
    freq = data[:, 0]
    vectors = [data[:, 3 * i + 1] + 1j * data[:, 3 * i + 2] for i in range(columns)]
    return freq, vectors


# NETLIST

def break_loop(netlist):
    """The cells with vco_bias's RU moved from ref onto ref_drive."""
    match = re.search(rf"(?ims)^\.subckt\s+{CELL}\b.*?^\.ends\b", netlist)
    if not match:
        raise LoopError(f"the netlist has no {CELL} subcircuit")
    lines = match.group(0).split("\n")
    hits = []
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 3 and words[0][0] in "xXrR" and {words[1], words[2]} == {BREAK_FROM, BREAK_AT}:
            hits.append(index)
    if len(hits) != 1:
        raise LoopError(f"{len(hits)} devices join {BREAK_FROM} and {BREAK_AT} in {CELL}, not one")
    words = lines[hits[0]].split(" ")
    position = 1 if words[1] == BREAK_AT else 2
    words[position] = BROKEN
    lines[hits[0]] = " ".join(words)
    return netlist[:match.start()] + "\n".join(lines) + netlist[match.end():]


# RUNNING

def run(workdir, header, netlist):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    cells = workdir / "biasloop_cells.spice"
    cells.write_text(break_loop(Path(netlist).read_text()))
    lines = DECK.read_text().replace("$ROOT", str(Path.cwd())).split("\n")
    deck = "\n".join([lines[0], f'.include "{header}"', f'.include "{cells}"', *lines[1:]])
    (workdir / "biasloop.sp").write_text(deck)
    for name in ("biasloop_voltage.txt", "biasloop_current.txt"):
        (workdir / name).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "biasloop.sp"], cwd=workdir, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (workdir / "biasloop.log").write_text(log)
    failed = [line for line in log.split("\n") if re.search(r"(?i)\berror\b|failed|singular", line)]
    if result.returncode != 0 or failed:
        raise LoopError(f"ngspice failed: {failed[0] if failed else result.returncode}")
    vreg = re.search(r"(?m)^vreg_v = (\S+)", log)
    cpu = re.search(r"(?m)^cpu_s = (\S+)", log)
    if not vreg:
        raise LoopError("the deck printed no vreg_v")
    return float(vreg.group(1)), float(cpu.group(1)) if cpu else float("nan")


def figures(workdir):
    freq, (v_return, v_forward) = read_wrdata(Path(workdir) / "biasloop_voltage.txt", 2)
    freq_i, (probe_current,) = read_wrdata(Path(workdir) / "biasloop_current.txt", 1)
    if freq.shape != freq_i.shape or not np.allclose(freq, freq_i):
        raise LoopError("the two injection runs have different frequency axes")
    return margins(freq, tian_loop_gain(v_return, v_forward, probe_current))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m redtankvco.biasloop")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("bench", help="print the regulator's phase margin and unity-gain frequency")
    bench.add_argument("--dir", help="run folder (default $SIGNOFF_DIR, else build/biasloop)")
    args = parser.parse_args(argv)
    try:
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise LoopError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and the cells")
        workdir = Path(args.dir or os.environ.get("SIGNOFF_DIR") or "build/biasloop").resolve()
        vreg, cpu = run(workdir, Path(header).resolve(), Path(netlist).resolve())
        if not VREG_RANGE[0] <= vreg <= VREG_RANGE[1]:
            raise LoopError(f"the operating point has vreg at {vreg:.3f} V, outside {VREG_RANGE}")
        ugf, pm, dc_gain = figures(workdir)
    except LoopError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"vreg_v = {vreg:.4f}")
    print(f"dc_gain_db = {dc_gain:.2f}")
    print(f"ugf_mhz = {ugf / 1e6:.4g}")
    print(f"pm_deg = {pm:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
