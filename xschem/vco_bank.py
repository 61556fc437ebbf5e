#!/usr/bin/env python3
"""Writes vco_bank.sch, the three binary bits of the band bank."""

from pathlib import Path

UNIT_MIM_UM = 13.5          # side of the LSB's MIM, one a side
UNIT_SWITCH_UM = 60         # switch width for the LSB, 8 fingers
DECOUPLING_MIM_UM = 16      # switch gate decoupling for the LSB
GATE_RESISTOR_L_UM = 5      # res_high_po_0p35, about 5 kohm
BIAS_RESISTOR_L_UM = 50     # res_high_po_0p35, about 46 kohm
FIXED_MIM_UM = (17.3, 17.3) # each of the two fixed MIMs, bottom plates on opposite ends

MOS_TAIL = """mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X
}}"""


def label(x, y, name, net):
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{name} sig_type=std_logic lab={net}}}"


def mos(kind, x, y, name, length, width, fingers, drain, gate, source, body):
    symbol = "nfet_01v8" if kind == "n" else "pfet_01v8"
    # The pfet symbol has its source on top.
    top, bottom = (drain, source) if kind == "n" else (source, drain)
    lines = [f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name}",
             f"L={length}", f"W={width}", f"nf={fingers}",
             MOS_TAIL.format(model=symbol)]
    lines += [label(x + 20, y - 30, name + "t", top),
              label(x - 20, y, name + "g", gate),
              label(x + 20, y + 30, name + "s", bottom),
              label(x + 20, y, name + "b", body)]
    return lines


def mim(x, y, name, side, multiplier, top, bottom):
    return [f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
            f"W={side} L={side} MF={multiplier} spiceprefix=X}}",
            label(x, y - 30, name + "t", top),
            label(x, y + 30, name + "b", bottom)]


def bottom_plate(x, y, name, width, length, multiplier, node):
    value = (f"'{multiplier} * (12.4e-18 * {width} * {length}"
             f" + 41e-18 * 2 * ({width} + {length}))'")
    return [f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} value=\"{value}\" m=1}}",
            label(x, y - 30, name + "p", node),
            label(x, y + 30, name + "m", "vss")]


def resistor(x, y, name, length, plus, minus):
    return [f"C {{sky130_fd_pr/res_high_po_0p35.sym}} {x} {y} 0 0 {{name={name} L={length} "
            "model=res_high_po_0p35 spiceprefix=X mult=1}",
            label(x, y - 30, name + "p", plus),
            label(x, y + 30, name + "m", minus),
            label(x - 20, y, name + "b", "vss")]


def text(x, y, words, size=0.3):
    return f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}"


def bit(index):
    scale = 2 ** index
    x = 400 * index
    a, b, sw, hold = f"a{index}", f"b{index}", f"sw{index}", f"q{index}"
    drive = f"inv{index}"
    lines = []

    # band inverter on the switch rail, output decoupled
    lines += mos("p", x, 0, f"MP{index}", 0.15, 8, 2, drive, f"band{index}", "vsw", "vsw")
    lines += mos("n", x, 150, f"MN{index}", 0.15, 4, 1, drive, f"band{index}", "vss", "vss")
    lines += resistor(x + 150, 0, f"RG{index}", GATE_RESISTOR_L_UM, drive, sw)
    lines += mim(x + 150, 150, f"CD{index}", DECOUPLING_MIM_UM, scale, sw, "vss")

    # switched MIM pair
    lines += mim(x, 300, f"CA{index}", UNIT_MIM_UM, scale, "tp", a)
    lines += mim(x + 100, 300, f"CB{index}", UNIT_MIM_UM, scale, "tn", b)
    lines += bottom_plate(x + 200, 300, f"CPA{index}", UNIT_MIM_UM, UNIT_MIM_UM, scale, a)
    lines += bottom_plate(x + 300, 300, f"CPB{index}", UNIT_MIM_UM, UNIT_MIM_UM, scale, b)
    lines += mos("n", x, 450, f"MS{index}", 0.15, UNIT_SWITCH_UM * scale, 8 * scale, a, sw, b, "vss")

    # channel bias: vmid while off, vss while on, with no DC load on vmid
    lines += mos("n", x, 600, f"MQV{index}", 0.15, 1, 1, "vmid", f"band{index}", hold, "vss")
    lines += mos("n", x, 750, f"MQN{index}", 0.15, 1, 1, hold, sw, "vss", "vss")
    lines += resistor(x, 900, f"RA{index}", BIAS_RESISTOR_L_UM, a, hold)
    lines += resistor(x + 100, 900, f"RB{index}", BIAS_RESISTOR_L_UM, b, hold)
    return lines


def schematic():
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines += [
        text(-380, -300, "Binary MIM bank. Band code 0 switches every pair in, which gives the lowest band", 0.4),
        text(-380, -270, f"Unit MIM {UNIT_MIM_UM} um square a side: LSB near 0.47 of the varactor swing"),
        text(-380, -250, f"Switch {UNIT_SWITCH_UM} um a unit at L 0.15 um: Q of the switched LSB near 50"),
        text(-380, -230, "Inverters run from vsw (about 1.54 V) to keep the switch gates below vdd, since an on channel dips about 0.15 V below ground with the swing"),
        text(-380, -210, "CD0 to CD2 hold the switch gates against the ripple coupled through the switch's own capacitance"),
        text(-380, -190, "RG0 to RG2 keep that ripple off the inverters, whose gates sit at the band pins (vdd)"),
        text(-380, -170, "MQV and MQN put the off channel at vmid and the on channel at vss through RA and RB, so vmid carries no DC load"),
        text(-380, -150, "CPA, CPB, CPF: estimated met3 bottom plate to substrate (12.4 aF/um2, 41 aF/um of edge); the drawn core has the real plates, so its LVS netlist leaves these out"),
        text(-380, -130, "CF1 and CF2: fixed part of the tank, sized with the drawn core's wiring, bottom plates on opposite ends to keep the tank symmetric"),
        text(-380, -110, "MQV is an nfet on the band pin: a pfet on sw has only vmid of gate drive, which left it in weak inversion at ff_cold and the off channel below ground for microseconds"),
    ]
    for index in range(3):
        lines += bit(index)

    width, length = FIXED_MIM_UM
    lines += [f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} 1300 300 0 0 {{name=CF1 model=cap_mim_m3_1 "
              f"W={width} L={length} MF=1 spiceprefix=X}}",
              label(1300, 270, "CF1t", "tp"), label(1300, 330, "CF1b", "tn"),
              f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} 1400 300 0 0 {{name=CF2 model=cap_mim_m3_1 "
              f"W={width} L={length} MF=1 spiceprefix=X}}",
              label(1400, 270, "CF2t", "tn"), label(1400, 330, "CF2b", "tp")]
    lines += bottom_plate(1500, 300, "CPF1", width, length, 1, "tn")
    lines += bottom_plate(1600, 300, "CPF2", width, length, 1, "tp")

    for number, port in enumerate(["tp", "tn", "band0", "band1", "band2", "vmid", "vsw", "vss"], 1):
        lines.append(f"C {{devices/iopin.sym}} -380 {-100 + 20 * number} 0 0 {{name=p{number} lab={port}}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_suffix(".sch").write_text(schematic())
