import argparse
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf

PORTS = ("p1", "p2", "s1", "s2")
Z0 = 50.0
FREQ_HZ = 2.45e9
SWEEP = (1e9, 5e9, 401)                 # start, stop, points: 10 MHz steps
FREQ_TOLERANCE_HZ = 1.0
MODEL = Path(__file__).resolve().parents[2] / "spice" / "xfmr.spice"
DECK = "xfmr_z.sp"
WAVES = "xfmr_ports.txt"
TOUCHSTONE = "xfmr.s4p"


class XfmrError(RuntimeError):
    pass


# DECK

def port_node(copy, port):
    return f"c{copy}_{port}"


def deck_text(includes, temp=None):
    lines = ["* transformer Z-parameter sweep, 50 ohm ports, one copy per driven port"]
    lines += [f".include {path}" for path in includes]
    if temp is not None:
        lines.append(f".temp {temp}")

    probes = []
    for copy in range(1, len(PORTS) + 1):
        lines.append("")
        for index, port in enumerate(PORTS, start=1):
            node = port_node(copy, port)
            probes.append(f"v({node})")
            if index == copy:
                lines.append(f"Vdrv{copy} drv{copy} 0 dc 0 ac 1")
                lines.append(f"Rsrc{copy} drv{copy} {node} {Z0:g}")
            else:
                lines.append(f"Rterm{copy}_{port} {node} 0 {Z0:g}")
        p1, p2, s1, s2 = (port_node(copy, port) for port in PORTS)
        lines.append(f"Xdut{copy} {p1} {p2} 0 {s1} {s2} 0 0 xfmr")

    start, stop, points = SWEEP
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin {points} {start:g} {stop:g}",
        f"wrdata {WAVES} " + " ".join(probes),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def model_includes():
    """Header and cell netlist from signoff, or the model in the source tree."""
    names = [os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")]
    if not names[1]:
        names = [names[0], str(MODEL)]
    includes = [Path(name) for name in names if name]
    for path in includes:
        if not path.is_file():
            raise XfmrError(f"model file {path} does not exist")
    return includes


def run_ngspice(workdir, temp=None):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / DECK
    waves = workdir / WAVES
    deck.write_text(deck_text([p.resolve() for p in model_includes()], temp))
    if waves.exists():
        waves.unlink()

    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=workdir, env=env,
                                capture_output=True, text=True, timeout=300)
    except FileNotFoundError as error:
        raise XfmrError("ngspice is not installed or not on PATH") from error
    (workdir / "xfmr_z.log").write_text(result.stdout + result.stderr)

    # ngspice in batch mode can return 0 after a parse error, so the log is checked too
    failed = [line.strip() for line in (result.stdout + result.stderr).splitlines()
              if line.strip().lower().startswith("error") or "fatal" in line.lower()]
    if result.returncode != 0 or failed:
        detail = failed[0] if failed else f"exit status {result.returncode}"
        raise XfmrError(f"ngspice failed on {deck}: {detail}")
    if not waves.is_file():
        raise XfmrError(f"ngspice wrote no {waves}")
    return read_waves(waves)


def read_waves(path):
    """Network from the port voltages that the deck writes."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise XfmrError(f"{path}: unreadable port voltages ({error})") from error
    count = len(PORTS)
    if data.shape[1] != 1 + 2 * count * count or data.shape[0] < 2:
        raise XfmrError(f"{path}: expected {1 + 2 * count * count} columns, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise XfmrError(f"{path}: non-finite value in the port voltages")

    freq = data[:, 0]
    volts = data[:, 1::2] + 1j * data[:, 2::2]
    volts = volts.reshape(len(freq), count, count)     # [f, driven copy, port]

    # b = 2 v / vs - a with a 1 V source behind Z0
    s = 2.0 * np.transpose(volts, (0, 2, 1)) - np.eye(count)
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=Z0,
                           name="xfmr")
    return network


# FILES

def read_network(path):
    path = Path(path)
    if not path.is_file():
        raise XfmrError(f"data file {path} does not exist")
    try:
        network = skrf.Network(str(path))
    except Exception as error:          # skrf raises many types on a bad file
        raise XfmrError(f"{path}: not a readable Touchstone file ({error})") from error
    if network.nports != len(PORTS):
        raise XfmrError(f"{path}: {network.nports} ports, expected {len(PORTS)} ({', '.join(PORTS)})")
    return network


def write_network(network, path):
    path = Path(path)
    network.write_touchstone(filename=path.stem, dir=path.parent, form="ri",
                             format_spec_A="{:.12e}", format_spec_B="{:.12e}",
                             format_spec_freq="{:.12e}")
    return path


# FIGURES

def z_at(network, freq_hz):
    freq = network.frequency.f
    index = int(np.argmin(np.abs(freq - freq_hz)))
    if abs(freq[index] - freq_hz) > FREQ_TOLERANCE_HZ:
        raise XfmrError(f"no point at {freq_hz / 1e9:g} GHz in the data "
                        f"({freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz)")
    point = network[index:index + 1]
    if not np.all(np.isfinite(point.s)):
        raise XfmrError(f"non-finite value in the data at {freq_hz / 1e9:g} GHz")
    try:
        z = point.z[0]
    except np.linalg.LinAlgError as error:
        raise XfmrError(f"no Z-parameters at {freq_hz / 1e9:g} GHz ({error})") from error
    if not np.all(np.isfinite(z)):
        raise XfmrError(f"non-finite Z-parameter at {freq_hz / 1e9:g} GHz")
    return z


def two_port(z_matrix, freq_hz, name):
    frequency = skrf.Frequency.from_f([freq_hz], unit="Hz")
    return skrf.Network.from_z(z_matrix[np.newaxis], frequency=frequency, name=name)


def mixed_mode(z):
    """Differential two-port, port 1 p1 to p2, port 2 s1 to s2."""
    a = np.array([[1, -1, 0, 0], [0, 0, 1, -1]], dtype=float)
    return a @ z @ a.T


def inductance_q(z_port, omega):
    """Eqs. (8) to (11) on one port impedance."""
    if not z_port.imag > 0:
        raise XfmrError(f"port is not inductive (Z = {z_port:.4g}), above self-resonance")
    if not z_port.real > 0:
        raise XfmrError(f"port has no loss (Z = {z_port:.4g}), Q is undefined")
    return z_port.imag / omega, z_port.imag / z_port.real


def differential(z_pair, omega):
    """Eqs. (13) to (15) on the two-port of one winding's ends."""
    zd = z_pair[0, 0] + z_pair[1, 1] - z_pair[0, 1] - z_pair[1, 0]
    return inductance_q(zd, omega)


def coupling(z):
    """Eq. (12) with the sign of Im(Z12) kept."""
    product = z[0, 1].imag * z[1, 0].imag
    if product < 0:
        raise XfmrError("Im(Z12) and Im(Z21) differ in sign, network is not reciprocal")
    return math.copysign(math.sqrt(product / (z[0, 0].imag * z[1, 1].imag)), z[0, 1].imag)


def insertion_loss_db(z):
    """Minimum insertion loss from x of eq. (22), in dB of loss.

    Eq. (21) as printed takes sqrt(x^2 - 1), which is imaginary for any transformer with
    x < 1. The same bound from eq. (16) of a reciprocal two-port, whose Rollett factor
    is 1 + 2x, is 1 + 2x + 2 sqrt(x^2 + x), and that form is used.
    """
    z12 = 0.5 * (z[0, 1] + z[1, 0])
    x = (z[0, 0].real * z[1, 1].real - z12.real ** 2) / abs(z12) ** 2
    if not x >= 0:
        raise XfmrError(f"x = {x:.4g} of eq. (22) is negative, network is not passive")
    return 10.0 * math.log10(1.0 + 2.0 * x + 2.0 * math.sqrt(x * x + x))


def figures(network, freq_hz=FREQ_HZ):
    z = z_at(network, freq_hz)
    omega = 2.0 * math.pi * freq_hz

    primary = two_port(z[np.ix_([0, 1], [0, 1])], freq_hz, "primary").z[0]
    secondary = two_port(z[np.ix_([2, 3], [2, 3])], freq_hz, "secondary").z[0]
    diff = two_port(mixed_mode(z), freq_hz, "differential").z[0]

    ld, qd = differential(primary, omega)
    lsd, qsd = differential(secondary, omega)
    lp, qp = inductance_q(diff[0, 0], omega)
    ls, qs = inductance_q(diff[1, 1], omega)

    values = {
        "ld_nh": ld * 1e9,
        "qd": qd,
        "k": coupling(diff),
        "lp_nh": lp * 1e9,
        "qp": qp,
        "ls_nh": ls * 1e9,
        "qs": qs,
        "lsd_nh": lsd * 1e9,
        "qsd": qsd,
        "ilmin_db": insertion_loss_db(diff),
    }
    return {name: float(value) for name, value in values.items()}


def report(values):
    for name, value in values.items():
        if not math.isfinite(value):
            raise XfmrError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m redtankvco.xfmr")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("bench", help="simulate the model and print its figures")
    bench.add_argument("--dir", help="run folder (default $SIGNOFF_DIR, else build/xfmr)")
    bench.add_argument("--temp", type=float, help="simulation temperature in C")
    saved = commands.add_parser("file", help="figures from a 4-port Touchstone file")
    saved.add_argument("path")
    for command in (bench, saved):
        command.add_argument("--ghz", type=float, default=FREQ_HZ / 1e9,
                             help="frequency of the figures")
    args = parser.parse_args(argv)

    try:
        if args.command == "bench":
            workdir = Path(args.dir or os.environ.get("SIGNOFF_DIR") or "build/xfmr")
            network = run_ngspice(workdir, args.temp)
            write_network(network, workdir / TOUCHSTONE)
        else:
            network = read_network(args.path)
        report(figures(network, args.ghz * 1e9))
        if args.command == "bench":
            used = resource.getrusage(resource.RUSAGE_CHILDREN)
            print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    except XfmrError as error:
        print(f"xfmr: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
