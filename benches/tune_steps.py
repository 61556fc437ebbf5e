#!/usr/bin/env python3
"""Writes the band and vtune sequences of the tune, lin and kvco benches (benches/*_steps.inc)."""

from pathlib import Path

SETTLE = 1100e-9      # from t = 0, en rises at 20 ns
BAND_POINT = 300e-9   # after a band change or a step across the whole range
STEP_POINT = 180e-9   # after a step of 0.2 V or less within a band
EDGE = 1e-9

# tune holds every band at both ends of the range, zigzag, so that each band
# change keeps vtune where it was. lin and kvco run band 7 down the range from
# en, then band 0 up it, in one run. Band 7 comes first because a switch that
# turns off takes some hundreds of ns to release its channel, while the step
# from 7 to 0 only turns switches on.
TUNE = []
for band in range(8):
    TUNE += [(band, vtune) for vtune in ((0.3, 1.5) if band % 2 == 0 else (1.5, 0.3))]


def sweep(step):
    count = round(1.0 / step)
    up = [round(0.4 + step * k, 3) for k in range(count + 1)]
    return [(7, vtune) for vtune in reversed(up)] + [(0, vtune) for vtune in up]


LIN = sweep(0.2)
KVCO = sweep(0.1)


def hold(states, index):
    (band, vtune), (last_band, last_vtune) = states[index], states[index - 1]
    if band == last_band and abs(vtune - last_vtune) < 0.25:
        return STEP_POINT
    return BAND_POINT


def starts(states):
    """Start time of each state after the first."""
    times = [SETTLE]
    for index in range(1, len(states) - 1):
        times.append(times[-1] + hold(states, index))
    return times


def stop_time(states):
    return starts(states)[-1] + hold(states, len(states) - 1)


def pwl(name, states, values):
    """A PWL source line, wrapped with continuation lines."""
    points = [(0.0, values[0])]
    for index, start in enumerate(starts(states), start=1):
        points += [(start, values[index - 1]), (start + EDGE, values[index])]
    lines = [f"{name} pwl("]
    for time, value in points:
        item = f"{time:.4g} {value} "
        if len(lines[-1]) + len(item) > 90:
            lines.append("+ ")
        lines[-1] += item
    lines[-1] = lines[-1].rstrip() + ")"
    return "\n".join(lines)


def write(bench, states):
    lines = [
        f"* Band and vtune sequence of the {bench} bench, written by benches/tune_steps.py.",
        f".csparam steps_stop={stop_time(states):.4g}",
        pwl("vtune vtune_drive 0", states, [vtune for _, vtune in states]),
    ]
    for bit in range(3):
        levels = [f"{{vdd*{(band >> bit) & 1}}}" for band, _ in states]
        lines.append(pwl(f"vband{bit} band{bit}_drive 0", states, levels))
    Path(__file__).with_name(f"{bench}_steps.inc").write_text("\n".join(lines) + "\n")


def main():
    write("tune", TUNE)
    write("lin", LIN)
    write("kvco", KVCO)


if __name__ == "__main__":
    main()
