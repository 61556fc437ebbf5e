#!/usr/bin/env python3
"""Writes benches/tune_steps.inc, the band and vtune sequence of the tune bench."""

from pathlib import Path

SETTLE = 1100e-9      # from t = 0, en rises at 20 ns
LONG_POINT = 230e-9   # 200 ns to settle, then a 30 ns window
SHORT_POINT = 140e-9  # after a 0.2 V step of vtune within a band
EDGE = 1e-9
SWEEP = [0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5]

# Bands 0 and 7 sweep the whole range, because gate stress peaks mid-tune; the
# bands between zigzag so that each band change keeps vtune where it was.
STATES = [(0, vtune) for vtune in SWEEP]
for band in range(1, 7):
    ends = (1.5, 0.3) if band % 2 else (0.3, 1.5)
    STATES += [(band, vtune) for vtune in ends]
STATES += [(7, vtune) for vtune in reversed(SWEEP)]


# A 0.2 V step of vtune settles to 0.01% in frequency and 1.5% in amplitude
# within 110 ns at every corner. A band change, or a step across the whole
# range, moves the amplitude loop further and takes about 200 ns (runs/ci,
# tune).
def hold(index):
    (band, vtune), (last_band, last_vtune) = STATES[index], STATES[index - 1]
    if band == last_band and abs(vtune - last_vtune) < 0.25:
        return SHORT_POINT
    return LONG_POINT


def starts():
    """Start time of each state after the first."""
    times = [SETTLE]
    for index in range(1, len(STATES) - 1):
        times.append(times[-1] + hold(index))
    return times


def stop_time():
    return starts()[-1] + hold(len(STATES) - 1)


def pwl(name, values):
    """A PWL source line, wrapped with continuation lines."""
    points = [(0.0, values[0])]
    for index, start in enumerate(starts(), start=1):
        points += [(start, values[index - 1]), (start + EDGE, values[index])]
    lines = [f"{name} pwl("]
    for time, value in points:
        item = f"{time:.4g} {value} "
        if len(lines[-1]) + len(item) > 90:
            lines.append("+ ")
        lines[-1] += item
    lines[-1] = lines[-1].rstrip() + ")"
    return "\n".join(lines)


def main():
    stop = stop_time()
    lines = [
        "* Band and vtune sequence of the tune bench, written by benches/tune_steps.py.",
        f".csparam tune_stop={stop:.4g}",
        pwl("vtune vtune_drive 0", [vtune for _, vtune in STATES]),
    ]
    for bit in range(3):
        levels = [f"{{vdd*{(band >> bit) & 1}}}" for band, _ in STATES]
        lines.append(pwl(f"vband{bit} band{bit}_drive 0", levels))
    Path(__file__).with_name("tune_steps.inc").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
