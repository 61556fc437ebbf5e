"""Impulse-sensitivity check of the pnoise bench's white terms, band 3 at vtune 0.9 V.

python3 runs/pnoise/isf_check.py decks RUN FOLDER writes the two decks into FOLDER from
the pnoise run folder RUN (signoff's spec/pnoise/CORNER). Run each with ngspice there,
with SPICE_USERINIT_DIR set to signoff's spice folder, then
python3 runs/pnoise/isf_check.py analyse RUN FOLDER prints the check.
"""
import json
import math
import sys
from pathlib import Path

import numpy as np

from redtankvco import measure, pnoise

BAND, BITS, VTUNE = 3, (1, 1, 0), 0.9
F0, TEMP_C = 2.3741e9, 27                       # the bench's band 3 at tt
START, SPACING = 1.0e-6, 12e-9
CURRENT, WIDTH = 3e-3, 15e-12                   # 45 fC in each impulse
ROOT = Path(__file__).resolve().parents[2]


def pulses(times):
    points = ["0 0"]
    for t in times:
        points += [f"{t:.7g} 0", f"{t + 5e-12:.7g} {CURRENT:g}", f"{t + 15e-12:.7g} {CURRENT:g}",
                   f"{t + 20e-12:.7g} 0"]
    return "pwl(" + " ".join(points) + ")"


def deck(run, folder, name, injections, period):
    """One transient with impulses at equally spaced phases, one injection after another."""
    times, lines, offset = {}, [], START
    for label, nodes, count in injections:
        times[label] = [offset + k * SPACING + k * period / count for k in range(count)]
        offset += count * SPACING
        lines.append(f"iisf_{label} {nodes} {pulses(times[label])}")
    top = folder / "isf_top.spice"
    top.write_text((ROOT / "spice" / "redtankvco.spice").read_text() + pnoise.DIVIDER_LOAD)
    includes = [run / "header.spice", top, run / "cells.spice", ROOT / "build/netlist/vco_core.spice",
                ROOT / "build/netlist/vco_pair.spice", ROOT / "benches/fixture.inc", ROOT / "benches/bands.inc"]
    text = [f"pnoise impulse check: {', '.join(label for label, *_ in injections)}, band {BAND}, vtune {VTUNE} V",
            *[f'.include "{path}"' for path in includes],
            ".param divider_step=1e-09", ".param band0_v={} band1_v={} band2_v={}".format(*BITS),
            f"vtune_source vtune_drive 0 {VTUNE}", *lines, ".save v(xdut.tp) v(xdut.tn) v(xdut.tail)",
            ".control", "set wr_singlescale", "set wr_vecnames", f"tran 10p {times[label][-1] + SPACING:.7g} 0.95u 10p",
            "let tp = v(xdut.tp)", "let tn = v(xdut.tn)", "let tail = v(xdut.tail)",
            f"wrdata {name}.txt tp tn tail", ".endc", ".end", ""]
    (folder / f"{name}.sp").write_text("\n".join(text))
    (folder / f"{name}.json").write_text(json.dumps(times))


def sensitivities(path, times):
    """Phase (from the tank's rising crossing) and phase step per coulomb of each impulse."""
    table = measure.read_table(path)
    tank = measure.column(table, "tp") - measure.column(table, "tn")
    rows = pnoise.phase_steps(measure.column(table, "time"), tank, np.asarray(times) + 10e-12)
    rows[:, 1] /= CURRENT * WIDTH
    return rows[np.argsort(rows[:, 0])]


def analyse(run, folder):
    tank = sensitivities(folder / "isf16.txt", json.loads((folder / "isf16.json").read_text())["tank"])
    times = json.loads((folder / "isf48.json").read_text())
    pair = sensitivities(folder / "isf48.txt", times["pair"])
    tail = sensitivities(folder / "isf48.txt", times["tail"])
    noise = (run / f"band{BAND}" / "fixed" / "pnoise_noise.log").read_text()
    densities = pnoise.read_densities(noise, 1)
    tail_density = sum(value ** 2 for name, value in densities.items() if name.startswith("tail2f0_"))
    tank_table = measure.read_table(run / f"band{BAND}" / "fixed" / "pnoise_z.txt")
    rp = pnoise.analyse_ac(tank_table)["rp"]
    cycle = pnoise.read_cycle((run / f"band{BAND}" / "fixed" / "pnoise_cycle.log").read_text(), pnoise.CYCLE_POINTS)
    grid = 2 * math.pi * np.arange(pnoise.CYCLE_POINTS) / pnoise.CYCLE_POINTS
    temp_k = 273.15 + TEMP_C

    # the device on tn repeats the one on tp half a period later
    phases = pair[:, 0]
    s_tp = np.interp(phases, grid, cycle["s_tp"], period=2 * math.pi)
    s_tn = np.interp(phases, grid, cycle["s_tn"], period=2 * math.pi)
    gamma_tn = np.interp(phases - math.pi, phases, pair[:, 1], period=2 * math.pi)
    tank2 = float(np.mean(np.interp(phases, tank[:, 0], tank[:, 1], period=2 * math.pi) ** 2))
    loss = 4 * pnoise.BOLTZMANN * temp_k / rp
    f_pair = (np.var(pair[:, 1] * np.sqrt(s_tp)) + np.var(gamma_tn * np.sqrt(s_tn))) / tank2 / loss
    share = np.var(tail[:, 1]) / tank2
    print(f"band {BAND}, vtune {VTUNE} V: tank's sensitivity peaks at {np.max(np.abs(tank[:, 1])):.3g} rad/C "
          f"({len(tank)} phases); pair and tail at {len(pair)} phases")
    print(f"pair F {f_pair:.2f}, tail passes {share:.3f} of its density, tail F {tail_density * share / loss:.2f}")


if __name__ == "__main__":
    command, run, folder = sys.argv[1], Path(sys.argv[2]).resolve(), Path(sys.argv[3]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if command == "decks":
        deck(run, folder, "isf16", [("tank", "xdut.tn xdut.tp", 16)], 1 / F0)
        deck(run, folder, "isf48", [("pair", "xdut.tp xdut.tail", 48), ("tail", "0 xdut.tail", 48)], 1 / F0)
    else:
        analyse(run, folder)
