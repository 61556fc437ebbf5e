#!/usr/bin/env python3
"""Writes benches/stress.inc, the gate stress list and its measuring loop."""

from pathlib import Path

CORE = "xdut.xcore"
NETS = {
    "tp": "xdut.tp", "tn": "xdut.tn", "gp": "xdut.gp", "gn": "xdut.gn",
    "tail": "xdut.tail", "vbg": "xdut.vbg", "vmid": "xdut.vmid", "vsw": "xdut.vsw",
    "vgp_lo": f"{CORE}.xvar_vgp_lo", "vgn_lo": f"{CORE}.xvar_vgn_lo",
    "vgp_hi": f"{CORE}.xvar_vgp_hi", "vgn_hi": f"{CORE}.xvar_vgn_hi",
    "ng": "xdut.xtail.ng", "vpk": "xdut.xamp.vpk", "vrep": "xdut.xamp.vrep",
    "vctl": "xdut.xamp.vctl", "src": "xdut.xbuffer.src",
    "vtune": "vtune", "vdd": "vdd", "outp": "outp", "outn": "outn", "0": "0",
}
for bit in range(3):
    # Nets inside the drawn core carry the extracted names (xbank_a0 for xbank.a0).
    for name in ("a", "b", "q", "inv", "sw"):
        NETS[f"{name}{bit}"] = f"{CORE}.xbank_{name}{bit}"
    NETS[f"band{bit}"] = f"band{bit}"
    NETS[f"band{bit}_n"] = f"xdut.xtail.band{bit}_n"
    NETS[f"d{bit}"] = f"xdut.xtail.d{bit}"


def bank_bit(bit):
    sw, band, band_n = f"sw{bit}", f"band{bit}", f"band{bit}_n"
    return [
        (f"bank.ms{bit}", sw, [f"a{bit}", f"b{bit}", "0"]),
        (f"bank.mqv{bit}", band, [f"q{bit}", "vmid", "0"]),
        (f"bank.mqn{bit}", sw, [f"q{bit}", "0"]),
        (f"bank.inverter{bit}", band, [f"inv{bit}", "vsw", "0"]),
        (f"tail.switch{bit}", band_n, ["tail", f"d{bit}", "0"]),
        (f"tail.inverter{bit}", band, [band_n, "vsw", "0"]),
    ]


# Every 1.8 V device that sees the tank swing or its ripple: its gate, and the
# terminals it is judged against (0 is vss, where the gate's own level counts).
DEVICES = [
    ("pair.m1", "gn", ["tp", "tail", "0"]),
    ("pair.m2", "gp", ["tn", "tail", "0"]),
    ("varactor.mlp", "vgp_lo", ["vtune", "0"]),
    ("varactor.mln", "vgn_lo", ["vtune", "0"]),
    ("varactor.mhp", "vgp_hi", ["vtune"]),
    ("varactor.mhn", "vgn_hi", ["vtune"]),
    *bank_bit(0), *bank_bit(1), *bank_bit(2),
    ("tail.m4", "ng", ["tail", "0"]),
    ("amplitude.m3", "gp", ["vdd", "vpk", "0"]),
    ("amplitude.m4", "gn", ["vdd", "vpk", "0"]),
    ("amplitude.m6", "vbg", ["vdd", "vrep", "0"]),
    ("amplitude.m16", "vctl", ["tail", "0"]),
    ("buffer.m1", "gp", ["outn", "src", "0"]),
    ("buffer.m2", "gn", ["outp", "src", "0"]),
]

LOOP = """
* largest gate voltage of each device over the whole record
let index = 1
while index <= $#stress_labels
  set label = $stress_labels[$&index]
  set gate = $stress_gates[$&index]
  set other = $stress_others[$&index]
  if $other eq 0
    let peak = vecmax(abs(v($gate)))
  else
    let peak = vecmax(abs(v($gate) - v($other)))
  end
  echo "$label $&peak" >> stress.txt
  let index = index + 1
end"""


def pairs():
    """(label, gate net, other net) of every judged pair, in list order."""
    return [(f"{device}:{other}", NETS[gate], NETS[other])
            for device, gate, others in DEVICES for other in others]


def wrapped(head, words, width=90):
    lines = [head]
    for word in words:
        if len(lines[-1]) + len(word) + 1 > width:
            lines.append("+")
        lines[-1] += " " + word
    return lines


def main():
    judged = pairs()
    nodes = []
    for _, gate, other in judged:
        for net in (gate, other):
            if net != "0" and net not in nodes:
                nodes.append(net)
    lines = [
        "* Gate stress list and its measuring loop, written by benches/stress.py.",
        "* Included after the bench's own .control block: its block runs once the",
        "* transient is done and appends the peak of each pair to stress.txt.",
    ]
    lines += wrapped(".save", [f"v({net})" for net in nodes])
    lines.append(".control")
    for name, column in (("labels", 0), ("gates", 1), ("others", 2)):
        words = ["("] + [item[column] for item in judged] + [")"]
        lines += wrapped(f"set stress_{name} =", words)
    lines += LOOP.splitlines()
    lines.append(".endc")
    Path(__file__).with_name("stress.inc").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
