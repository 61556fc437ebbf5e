"""Series inductance and resistance of the drawn core's tank trunks, and the wires around them.

Magic extracts capacitance only, so each tank trunk (tp, tn) of the drawn core is one
node. The trunks are read from the drawing (Magic's .mag of vco_core): their width,
spacing and length, and where each block's via4 meets them. The blocks' capacitances
come from an AC run of the extracted core in the tank, with each block fed through a
0 V source of its own. Each trunk section k gets its differential inductance L_k and
resistance R_k, and a_k, the share of the whole tank capacitance (primary-referred)
fed through it. The tank then sees L_eff = sum L_k a_k^2 and R_eff = sum R_k a_k^2,
which a single element at the core's port carries as L_eff / a_port^2 and
R_eff / a_port^2, since only the core's share a_port passes the port. The lumped
element is checked against the resonance of the ladder of the sections. The same
module gives the leads', gate rails' and centre-tap route's values, and reads the
cmode bench's record for common-mode lines near 19 GHz.

    python3 -m redtankvco.trunk bench --root .      (a signoff command bench)
    python3 -m redtankvco.trunk geometry build/layout/vco_core.mag
    python3 -m redtankvco.trunk wires
    python3 -m redtankvco.trunk spectrum cmode.txt  (the cmode bench's post)
"""

import argparse
import math
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from redtankvco import pnoise

MET5_THICKNESS_UM = 1.26
MET5_TC = (3.5e-3, -7.5e-7)             # tc1, tc2 about 30 C, as core_leads
MET1_TC = (3.179e-3, 3.094e-7)
TNOM_C = 30.0
RM5 = {"low": 0.02339, "typical": 0.0285, "high": 0.03361}
RM1 = {"low": 0.111, "typical": 0.125, "high": 0.139}

# blocks in the order they meet the trunk from the port, as layout/vco_core.tcl draws them
BLOCKS = ("pair", "cf", "bank2", "bank1", "bank0", "varactor_lo", "varactor_hi")
WIRE = "wire"
STATES = ((0, 0.3), (7, 1.5))
TAIL_MA = 7.0
LADDER_PIECES_PER_UM = 4
TEMPERATURES = (("low", -40.0), ("typical", 27.0), ("high", -40.0), ("high", 85.0))


class TrunkError(Exception):
    pass


# GROVER

def positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise TrunkError(f"{name} must be a positive length, got {value!r}")


def self_nh(length_um, width_um, thickness_um=MET5_THICKNESS_UM):
    """Partial self inductance of a strip, L = 2 l [ln(2 l / (w + t)) + 0.5] nH, l in cm."""
    positive(length_um=length_um, width_um=width_um, thickness_um=thickness_um)
    length = length_um * 1e-4
    return 2 * length * (math.log(2 * length / ((width_um + thickness_um) * 1e-4)) + 0.5)


def mutual_nh(length_um, distance_um):
    """Mutual inductance of two parallel strips, M = 2 l [ln(2 l / d) - 1 + d / l] nH."""
    positive(length_um=length_um, distance_um=distance_um)
    length = length_um * 1e-4
    distance = distance_um * 1e-4
    return 2 * length * (math.log(2 * length / distance) - 1 + distance / length)


def differential_nh(length_um, width_um, distance_um, thickness_um=MET5_THICKNESS_UM):
    """Loop inductance of a pair of strips carrying opposite currents, 2 (L - M)."""
    return 2 * (self_nh(length_um, width_um, thickness_um) - mutual_nh(length_um, distance_um))


def sheet_at(sheet, temp_c, tc=MET5_TC):
    dt = temp_c - TNOM_C
    return sheet * (1 + tc[0] * dt + tc[1] * dt * dt)


# DRAWING

@dataclass(frozen=True)
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    def touches(self, other):
        return self.x1 <= other.x2 and other.x1 <= self.x2 and self.y1 <= other.y2 and other.y1 <= self.y2


def read_magic(path):
    """Tiles by layer and port labels of a Magic .mag file, in um."""
    path = Path(path)
    if not path.is_file():
        raise TrunkError(f"{path} does not exist (make layout)")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].strip() != "magic":
        raise TrunkError(f"{path} is not a Magic layout")
    lambda_um = None
    scale = (1, 1)
    layers = {}
    labels = {}
    layer = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "tech":
                if fields[1] != "sky130A":
                    raise TrunkError(f"{path}: technology {fields[1]} is not sky130A")
                lambda_um = 0.01
            elif fields[0] == "magscale":
                scale = (int(fields[1]), int(fields[2]))
            elif fields[0] == "<<":
                layer = fields[1]
            elif fields[0] == "rect" and layer:
                layers.setdefault(layer, []).append(tuple(int(value) for value in fields[1:5]))
            elif fields[0] == "rlabel":
                labels[fields[7]] = (fields[1], tuple(int(value) for value in fields[2:6]))
        except (IndexError, ValueError) as error:
            raise TrunkError(f"{path}:{number}: unreadable line {line.strip()!r}") from error
    if lambda_um is None:
        raise TrunkError(f"{path} names no technology")
    unit = lambda_um * scale[0] / scale[1]
    tiles = {name: [Rect(*(value * unit for value in box)) for box in boxes] for name, boxes in layers.items()}
    ports = {name: (layer_name, Rect(*(value * unit for value in box))) for name, (layer_name, box) in labels.items()}
    return tiles, ports


@dataclass
class Trunk:
    port: str
    x1: float
    x2: float
    top: float
    bottom: float
    spans: list                          # (start, end) of each block's via4, um from the port
    net: list                            # metal5 and via4 tiles of the net
    strap: list                          # metal4 tiles joined to the first block's via4

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def length(self):
        return self.top - self.bottom

    @property
    def centre(self):
        return (self.x1 + self.x2) / 2


def covered(tiles, x1, x2, y1, y2):
    spans = sorted((tile.x1, tile.x2) for tile in tiles if tile.y1 <= y1 and tile.y2 >= y2
                   and tile.x2 > x1 and tile.x1 < x2)
    reach = x1
    for left, right in spans:
        if left > reach + 1e-9:
            return False
        reach = max(reach, right)
    return reach >= x2 - 1e-9


def find_trunk(tiles, ports, port):
    if port not in ports:
        raise TrunkError(f"the drawing has no port {port}")
    layer, label = ports[port]
    if layer != "metal5":
        raise TrunkError(f"port {port} is on {layer}, not metal5")
    metal = tiles.get("metal5", []) + tiles.get("via4", [])
    if not metal:
        raise TrunkError("the drawing has no metal5")

    # the trunk runs down from the port as long as metal5 covers its full width
    top = label.y2
    bottom = top
    levels = sorted({y for tile in metal for y in (tile.y1, tile.y2) if y < top}, reverse=True)
    for level in levels:
        if not covered(metal, label.x1, label.x2, level, bottom):
            break
        bottom = level
    if label.x2 <= label.x1 or top - bottom < 2 * (label.x2 - label.x1):
        raise TrunkError(f"port {port} has no trunk of metal5 below it")

    # its net on metal5, then every via4 down from it
    body = Rect(label.x1, bottom, label.x2, top)
    net = [tile for tile in metal if tile.touches(body)]
    rest = [tile for tile in metal if tile not in net]
    grown = True
    while grown:
        grown = False
        for tile in list(rest):
            if any(tile.touches(member) for member in net):
                net.append(tile)
                rest.remove(tile)
                grown = True
    vias = sorted((tile for tile in tiles.get("via4", []) if tile in net), key=lambda tile: -tile.y2)
    spans = []
    for via in vias:
        start, end = top - via.y2, top - via.y1
        if spans and start <= spans[-1][1] + 1e-9:
            spans[-1] = (spans[-1][0], max(spans[-1][1], end))
        else:
            spans.append((start, end))
    for start, end in spans:
        if start < -1e-9 or end > top - bottom + 1e-9:
            raise TrunkError(f"port {port}: a via4 at {start:.2f} to {end:.2f} um lies off the trunk")
    first = [via for via in vias if top - via.y2 >= spans[0][0] - 1e-9 and top - via.y1 <= spans[0][1] + 1e-9] \
        if spans else []
    # Magic keeps each via as a tile of its own, so the strap's met4 runs through via3 and via4
    low, high = top - spans[0][1], top - spans[0][0]
    strap = [tile for name in ("metal4", "via3", "via4") for tile in tiles.get(name, [])
             if tile.y1 <= high and tile.y2 >= low] if first else []
    return Trunk(port, label.x1, label.x2, top, bottom, spans, net, strap)


def extent(tiles, y, centre):
    """x extent of the tiles' union at height y around the x of centre, or None."""
    intervals = sorted((tile.x1, tile.x2) for tile in tiles if tile.y1 < y < tile.y2)
    merged = []
    for left, right in intervals:
        if merged and left <= merged[-1][1] + 1e-9:
            merged[-1][1] = max(merged[-1][1], right)
        else:
            merged.append([left, right])
    for left, right in merged:
        if left - 1e-9 <= centre <= right + 1e-9:
            return left, right
    return None


def trunk_pair(path):
    tiles, ports = read_magic(path)
    pair = [find_trunk(tiles, ports, port) for port in ("tp", "tn")]
    for trunk in pair:
        if len(trunk.spans) != len(BLOCKS):
            raise TrunkError(f"trunk {trunk.port} meets {len(trunk.spans)} blocks, expected {len(BLOCKS)} "
                             f"({', '.join(BLOCKS)})")
    tp, tn = pair
    if abs(tp.width - tn.width) > 0.01 or abs(tp.length - tn.length) > 0.01:
        raise TrunkError("trunks tp and tn differ in width or length")
    for (a, b), (c, d) in zip(tp.spans, tn.spans):
        if abs(a - c) > 0.5 or abs(b - d) > 0.5:
            raise TrunkError("trunks tp and tn meet their blocks at different places")
    return tp, tn


# CONDUCTOR OF EACH SECTION

MET4_THICKNESS_UM = 0.845
MET4_TO_MET5_UM = 1.56                  # centre to centre of the two layers
RM4_OVER_RM5 = 0.047 / 0.0285
STRAP_HZ = 2.45e9


def loop_per_um(width_um, thickness_um, distance_um):
    """Loop inductance of a long pair of strips, Grover's 2 (L - M) / l as l grows:
    4 [ln(d / (w + t)) + 1.5] nH/cm, in nH/um."""
    positive(width_um=width_um, thickness_um=thickness_um, distance_um=distance_um)
    return 4e-4 * (math.log(distance_um / (width_um + thickness_um)) + 1.5)


def log_gmd(first, second, points=24):
    """ln of the geometric mean distance between two rectangular cross-sections
    (x1, z1, x2, z2), by midpoint sums."""
    def grid(box):
        x1, z1, x2, z2 = box
        xs = x1 + (np.arange(points) + 0.5) * (x2 - x1) / points
        zs = z1 + (np.arange(max(2, points // 4)) + 0.5) * (z2 - z1) / max(2, points // 4)
        return np.array([(x, z) for x in xs for z in zs])
    a, b = grid(first), grid(second)
    distance = np.hypot(a[:, None, 0] - b[None, :, 0], a[:, None, 1] - b[None, :, 1])
    return float(np.mean(np.log(np.maximum(distance, 1e-9))))


@dataclass
class Profile:
    start: float
    end: float
    width: float                         # met5 of one side
    distance: float                      # centre to centre of tp and tn
    strap_width: float = 0.0             # met4 under it, joined along the whole section
    strap_distance: float = 0.0


def conductor(profile, scale):
    """nH and met5 squares per um of one section. Over a met4 strap the two loops share
    the current by their impedances at the tank frequency (R and L per um are of the
    same size there), with the loops' mutual from the cross-sections' mean distances."""
    main = loop_per_um(profile.width, MET5_THICKNESS_UM, profile.distance)
    if not profile.strap_width:
        return scale * main, 1 / profile.width
    positive(strap_width=profile.strap_width, strap_distance=profile.strap_distance)
    half, strap_half = profile.distance / 2, profile.strap_distance / 2
    top = (MET4_TO_MET5_UM - MET5_THICKNESS_UM / 2, MET4_TO_MET5_UM + MET5_THICKNESS_UM / 2)
    bottom = (-MET4_THICKNESS_UM / 2, MET4_THICKNESS_UM / 2)
    a_plus = (-half - profile.width / 2, top[0], -half + profile.width / 2, top[1])
    a_minus = (half - profile.width / 2, top[0], half + profile.width / 2, top[1])
    b_plus = (-strap_half - profile.strap_width / 2, bottom[0], -strap_half + profile.strap_width / 2, bottom[1])
    b_minus = (strap_half - profile.strap_width / 2, bottom[0], strap_half + profile.strap_width / 2, bottom[1])
    loop_a = 4e-4 * (log_gmd(a_plus, a_minus) - log_gmd(a_plus, a_plus))
    loop_b = 4e-4 * (log_gmd(b_plus, b_minus) - log_gmd(b_plus, b_plus))
    mutual = 4e-4 * (log_gmd(a_plus, b_minus) - log_gmd(a_plus, b_plus))
    omega = 2 * math.pi * STRAP_HZ
    sheet = RM5["typical"]
    z_a = 2 * sheet / profile.width + 1j * omega * loop_a * 1e-9
    z_b = 2 * sheet * RM4_OVER_RM5 / profile.strap_width + 1j * omega * loop_b * 1e-9
    z_m = 1j * omega * mutual * 1e-9
    z = (z_a * z_b - z_m * z_m) / (z_a + z_b - 2 * z_m)
    # the numerical loop A against Grover's keeps the end correction of the plain trunk
    return scale * (z.imag / omega * 1e9) * main / loop_a, z.real / (2 * sheet)


def profiles(trunk):
    """The conductor of every section between block edges, read at its middle: the union
    of the net's met5 (a block's plate strap widens it), and over the first block its
    met4 strap."""
    tp, tn = trunk
    edges = sorted({0.0, tp.length, *(edge for span in tp.spans for edge in span)})
    out = []
    for start, end in zip(edges, edges[1:]):
        if end - start < 1e-6:
            continue
        y = tp.top - (start + end) / 2
        sides = [extent(side.net, y, side.centre) for side in trunk]
        if None in sides:
            raise TrunkError(f"no met5 across the trunk at {(start + end) / 2:.2f} um")
        (a1, a2), (b1, b2) = sides
        profile = Profile(start, end, a2 - a1, (b1 + b2) / 2 - (a1 + a2) / 2)
        if end <= tp.spans[0][1] + 1e-9 and start >= tp.spans[0][0] - 1e-9:
            straps = [extent(side.strap, y, side.centre) for side in trunk]
            if None not in straps:
                (c1, c2), (d1, d2) = straps
                profile.strap_width = c2 - c1
                profile.strap_distance = (d1 + d2) / 2 - (c1 + c2) / 2
        out.append(profile)
    return out


# WEIGHTING

def fed(position, spans, caps, wire, length):
    """Capacitance beyond a point of the trunk, each block spread evenly over its span and
    the trunk's own wiring capacitance over the whole length."""
    total = wire * max(0.0, length - position) / length
    for (start, end), cap in zip(spans, caps):
        if position <= start:
            total += cap
        elif position < end:
            total += cap * (end - position) / (end - start)
    return total


@dataclass
class Section:
    start: float
    end: float
    l_nh: float                          # differential
    squares: float                       # met5 squares of one side
    share: float                         # rms share of the tank capacitance fed through it
    grover_self_nh: float                # plain 8 um trunk, the section alone
    grover_mutual_nh: float


def scale_of(trunk):
    """Grover's whole trunk over the long-line loop formula: the ends' correction, applied
    to every section so that a plain section gets the whole trunk's nH per um."""
    tp, tn = trunk
    distance = tn.centre - tp.centre
    return (differential_nh(tp.length, tp.width, distance) / tp.length
            / loop_per_um(tp.width, MET5_THICKNESS_UM, distance))


def sections(spans, caps, wire, tank, length, parts, scale, plain=(8.0, 20.0)):
    """Sections with their L, squares and share a_k. Grover's formulas on a section alone
    leave out its mutuals with the rest of its line, which for sections shorter than the
    spacing is most of it, so L_k comes from the loop inductance per length."""
    for name, value in (("tank capacitance", tank), ("trunk length", length)):
        if not value > 0:
            raise TrunkError(f"{name} must be positive")
    if len(spans) != len(caps):
        raise TrunkError(f"{len(spans)} spans for {len(caps)} block capacitances")
    if any(cap < 0 for cap in caps) or wire < 0:
        raise TrunkError("a block capacitance is negative")
    core = fed(0.0, spans, caps, wire, length)
    if core > tank * (1 + 1e-9):
        raise TrunkError(f"core capacitance {core:.4g} exceeds the whole tank's {tank:.4g}")
    out = []
    for part in parts:
        a0 = fed(part.start, spans, caps, wire, length) / tank
        a1 = fed(part.end, spans, caps, wire, length) / tank
        share = math.sqrt((a0 * a0 + a0 * a1 + a1 * a1) / 3)
        piece = part.end - part.start
        per_um, squares = conductor(part, scale)
        out.append(Section(part.start, part.end, per_um * piece, squares * piece, share,
                           self_nh(piece, plain[0]), mutual_nh(piece, plain[1])))
    return out


def lumped(parts, a_port):
    l_eff = sum(part.l_nh * part.share ** 2 for part in parts)
    squares_eff = sum(part.squares * part.share ** 2 for part in parts)
    return {"l_eff_nh": l_eff, "squares_eff": squares_eff, "a_port": a_port,
            "l_port_nh": l_eff / a_port ** 2, "squares_port": squares_eff / a_port ** 2}


# LADDER

def ladder_admittance(omega, spans, caps, wire, length, parts, scale, rsheet, pieces_per_um):
    """Differential input admittance of the trunk pair with its blocks, from the far end."""
    admittance = 0j
    for part in reversed(parts):
        per_um, squares = conductor(part, scale)
        count = max(1, int(round((part.end - part.start) * pieces_per_um)))
        step = (part.end - part.start) / count
        series = 2 * rsheet * squares * step + 1j * omega * per_um * 1e-9 * step
        for index in range(count, 0, -1):
            far, near = part.start + index * step, part.start + (index - 1) * step
            cap = fed(near, spans, caps, wire, length) - fed(far, spans, caps, wire, length)
            # the piece's capacitance hangs at its middle, half beyond the series element
            admittance += 1j * omega * cap / 2
            admittance = admittance / (1 + series * admittance)
            admittance += 1j * omega * cap / 2
    return admittance


def resonance(susceptance, omega0):
    """Zero of a rising susceptance between 0.7 and 1.05 omega0, by bisection."""
    low, high = 0.7 * omega0, 1.05 * omega0
    if not (susceptance(low) < 0 < susceptance(high)):
        raise TrunkError("no resonance within -30% to +5% of the tank's own")
    for _ in range(80):
        middle = (low + high) / 2
        if susceptance(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def ladder_check(spans, caps, wire, tank, f0, length, parts, scale, rsheet, l_port_nh, r_port_ohm,
                 pieces_per_um=LADDER_PIECES_PER_UM):
    """Resonance of the ladder of the sections against the lumped element at the port.
    Outside the core the tank is an inductor and a capacitor resonating at f0 with it."""
    omega0 = 2 * math.pi * f0
    core = fed(0.0, spans, caps, wire, length)
    external = tank - core
    inductor = 1 / (omega0 ** 2 * tank)

    def outside(omega):
        return omega * external - 1 / (omega * inductor)

    def with_ladder(omega, sheet=0.0):
        return ladder_admittance(omega, spans, caps, wire, length, parts, scale, sheet, pieces_per_um)

    def with_port(omega, l_h, r_ohm=0.0):
        core_y = 1j * omega * core
        return core_y / (1 + (r_ohm + 1j * omega * l_h) * core_y)

    def port_resonance(l_nh):
        return resonance(lambda omega: with_port(omega, l_nh * 1e-9).imag + outside(omega), omega0) / (2 * math.pi)

    f_ladder = resonance(lambda omega: with_ladder(omega).imag + outside(omega), omega0) / (2 * math.pi)
    f_lumped = port_resonance(l_port_nh)
    total_nh = sum(conductor(part, scale)[0] * (part.end - part.start) for part in parts)
    f_sum = port_resonance(total_nh)
    # added tank loss as a parallel conductance at each one's resonance
    g_ladder = with_ladder(2 * math.pi * f_ladder, rsheet).real
    g_lumped = with_port(2 * math.pi * f_lumped, l_port_nh * 1e-9, r_port_ohm).real
    return {"f0_ghz": f0 / 1e9, "f_ladder_ghz": f_ladder / 1e9, "f_lumped_ghz": f_lumped / 1e9,
            "total_nh": total_nh, "f_sum_ghz": f_sum / 1e9, "g_ladder_ms": g_ladder * 1e3,
            "g_lumped_ms": g_lumped * 1e3, "port_resonance_ghz": lambda l_nh: port_resonance(l_nh) / 1e9}


# EXTRACTED CORE

def block_of(nodes, model):
    others = [node for node in nodes if node not in ("tp", "tn")]
    for node in others:
        bank = re.fullmatch(r"xbank_[a-z]+(\d)", node)
        if bank:
            return f"bank{bank.group(1)}"
        if node.startswith("xvar_") and node.endswith(("_lo", "_hi")):
            return "varactor_" + node[-2:]
        if node in ("gp", "gn", "tail"):
            return "pair"
    if not others and model and "cap_mim" in model:
        return "cf"
    return WIRE


def core_text(netlist_text, name="vco_core"):
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends\b[^\n]*", netlist_text, re.M | re.S | re.I)
    if not match:
        raise TrunkError(f"the netlist holds no subcircuit {name}")
    return match.group(0)


def split_core(text):
    """The extracted core with every element on tp or tn moved to a port of its block,
    tp_BLOCK and tn_BLOCK, so that a deck can feed each block through a source of its own."""
    joined = re.sub(r"\n\+", " ", text)
    lines = joined.splitlines()
    header = lines[0].split()
    ports = header[2:]
    if "tp" not in ports or "tn" not in ports:
        raise TrunkError("the core has no ports tp and tn")
    names = list(BLOCKS) + [WIRE]
    found = set()
    body = []
    for line in lines[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            body.append(line)
            continue
        kind = fields[0][0].upper()
        positional = [field for field in fields if "=" not in field]
        if kind == "X":
            count, model = len(positional) - 2, positional[-1]
        elif kind in "CRL":
            count, model = 2, None
        else:
            raise TrunkError(f"unexpected element in the core: {line.strip()}")
        nodes = fields[1:1 + count]
        if "tp" in nodes or "tn" in nodes:
            block = block_of(nodes, model)
            found.add(block)
            nodes = [f"{node}_{block}" if node in ("tp", "tn") else node for node in nodes]
            fields = fields[:1] + nodes + fields[1 + count:]
        body.append(" ".join(fields))
    missing = [name for name in BLOCKS if name not in found]
    if missing:
        raise TrunkError(f"the core has no elements of {', '.join(missing)} on tp or tn")
    block_ports = [f"{side}_{name}" for name in names for side in ("tp", "tn")]
    new_ports = [port for port in ports if port not in ("tp", "tn")] + block_ports
    return "\n".join([".subckt vco_core_blocks " + " ".join(new_ports), *body, ".ends"]), new_ports


def ac_deck(header, top, cells, blocks_file, ports, band, vtune_v, output):
    names = list(BLOCKS) + [WIRE]
    connect = {"vtune": "vtune", "vlo": "vlo", "vhi": "vhi", "vmid": "vmid", "vsw": "vsw", "gp": "gp",
               "gn": "gn", "tail": "tail", "band0": "band0", "band1": "band1", "band2": "band2", "vss": "0"}
    nodes = [connect.get(port, port) for port in ports]
    lines = [f"trunk: block capacitances of the drawn core in the tank, band {band} at vtune {vtune_v} V",
             f'.include "{header}"', f'.include "{top}"', f'.include "{cells}"', f'.include "{blocks_file}"',
             "", "* SUPPLIES AND BIAS",
             "* Ideal biases and tail current, as in the tank bench: a block bench for the estimate.",
             "vsupply vdd 0 {vdd}", "vbg vbg_drive 0 1.15", "rbg vbg_drive vbg 1k",
             "vlo vlo_drive 0 1.05", "rlo vlo_drive vlo 1k", "vhi vhi_drive 0 1.5", "rhi vhi_drive vhi 1k",
             "vmid vmid_drive 0 0.8", "rmid vmid_drive vmid 1k", "vsw vsw_drive 0 1.6",
             "rsw vsw_drive vsw 1k", f"itail tail 0 {TAIL_MA:g}m",
             f"vband band_drive 0 {{{1 if band else 0} * vdd}}",
             "rband0 band_drive band0 1k", "rband1 band_drive band1 1k", "rband2 band_drive band2 1k",
             f"vtune vtune_drive 0 {vtune_v:g}", "rtune vtune_drive vtune 1k", "ctune vtune 0 10p",
             "", "* TANK", "xcore " + " ".join(nodes) + " vco_core_blocks"]
    for name in names:
        lines += [f"vtp_{name} tp tp_{name} 0", f"vtn_{name} tn tn_{name} 0"]
    lines += ["xxfmr p1 p2 vdd s1 s2 vbg 0 xfmr rsheet={rm5}",
              "xleads tp tn gp gn p1 p2 s1 s2 tail 0 core_leads rsheet={rm5}",
              "iprobe tn tp dc 0 ac 1", "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "ac lin 2001 1.5g 3.5g",
              "let zr = real(v(tp) - v(tn))", "let zi = imag(v(tp) - v(tn))"]
    vectors = ["zr", "zi"]
    for name in names:
        lines += [f"let {name}_r = real(i(vtp_{name}) - i(vtn_{name})) / 2",
                  f"let {name}_i = imag(i(vtp_{name}) - i(vtn_{name})) / 2"]
        vectors += [f"{name}_r", f"{name}_i"]
    lines += [f"wrdata {output} " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_ac(path):
    path = Path(path)
    if not path.is_file():
        raise TrunkError(f"{path} does not exist")
    rows = path.read_text().splitlines()
    if len(rows) < 10:
        raise TrunkError(f"{path} holds no AC sweep")
    names = rows[0].split()
    try:
        data = np.array([[float(value) for value in row.split()] for row in rows[1:]])
    except ValueError as error:
        raise TrunkError(f"{path}: unreadable number") from error
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise TrunkError(f"{path}: rows do not match the header")
    return {name: data[:, index] for index, name in enumerate(names)}


def capacitances(columns):
    """Resonance of the whole tank, its capacitance (half the susceptance slope there) and
    each block's capacitance, from the admittance seen across tp and tn."""
    frequency = columns["frequency"]
    for name in ["zr", "zi"] + [f"{block}_{part}" for block in list(BLOCKS) + [WIRE] for part in "ri"]:
        if name not in columns:
            raise TrunkError(f"the AC data has no column {name}")
    z = columns["zr"] + 1j * columns["zi"]
    susceptance = (1 / z).imag
    omega = 2 * math.pi * frequency
    crossings = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if len(crossings) != 1:
        raise TrunkError(f"{len(crossings)} resonances in the sweep, expected one")
    index = crossings[0]
    fraction = -susceptance[index] / (susceptance[index + 1] - susceptance[index])
    f0 = frequency[index] + fraction * (frequency[index + 1] - frequency[index])
    slope = np.gradient(susceptance, omega)
    tank = 0.5 * np.interp(f0, frequency, slope)
    voltage = z

    def block_cap(name):
        current = columns[f"{name}_r"] + 1j * columns[f"{name}_i"]
        return float(np.interp(f0, frequency, (current / voltage).imag / omega))

    caps = [block_cap(name) for name in BLOCKS]
    return f0, tank, caps, block_cap(WIRE)


# WIRES OUTSIDE THE TRUNKS

# Leads: 50 um of met5 on each line, 20 um wide on the drains with 10 um between them and
# 10 um wide on the gates with 10 um between them. The centre-tap route: 450 um of 5 um
# met5 from the bias cell round the transformer to its secondary's centre tap.
DRAIN_LEAD = (50.0, 20.0, 30.0)
GATE_LEAD = (50.0, 10.0, 20.0)
TAP_ROUTE = (450.0, 5.0)

# Gate rail of each pair device in layout/vco_core.tcl: met1 and met2 strapped by via1,
# 0.47 um wide (gate_rail, 0.19 to 0.66 um off the fingers), along the whole row of
# 135 strips (0.12 + 135 x 0.17 + 134 x 0.26 um), fed from its north end through a
# 3.0 um riser (pair_top -7.0 um to the stack at -4.0 um).
RAIL_WIDTH_UM = 0.47
RAIL_LENGTH_UM = 0.12 + 135 * 0.17 + 134 * (0.15 + 0.11)
RISER_UM = 3.0


def wires():
    values = {}
    for name, (length, width, distance) in (("drain_lead", DRAIN_LEAD), ("gate_lead", GATE_LEAD)):
        values[f"{name}_self_nh"] = self_nh(length, width)
        values[f"{name}_mutual_nh"] = mutual_nh(length, distance)
        values[f"{name}_squares"] = length / width
    values["tap_route_nh"] = self_nh(*TAP_ROUTE)
    values["tap_route_squares"] = TAP_ROUTE[0] / TAP_ROUTE[1]
    # rail fed from one end with the gates spread evenly along it: R/3
    values["gate_rail_squares"] = (RAIL_LENGTH_UM / RAIL_WIDTH_UM / 3 + RISER_UM / RAIL_WIDTH_UM) / 2
    values["gate_rail_length_um"] = RAIL_LENGTH_UM
    return values


def wires_report():
    values = wires()
    lines = ["WIRES OUTSIDE THE TRUNKS (Grover, met5 1.26 um thick)"]
    for name, (length, width, distance) in (("drain_lead", DRAIN_LEAD), ("gate_lead", GATE_LEAD)):
        own, mutual = values[f"{name}_self_nh"], values[f"{name}_mutual_nh"]
        lines.append(f"{name.replace('_', ' ')} {length:g} x {width:g} um, centres {distance:g} um apart: L = {own:.5f} nH, "
                     f"M = {mutual:.5f} nH, K = {mutual / own:.4f}, 2 (L - M) = {2 * (own - mutual):.5f} nH, "
                     f"{values[f'{name}_squares']:.2f} squares a side")
    lines.append(f"centre-tap route {TAP_ROUTE[0]:g} x {TAP_ROUTE[1]:g} um met5: "
                 f"L = {values['tap_route_nh']:.4f} nH, {values['tap_route_squares']:.1f} squares, "
                 + ", ".join(f"{sheet * values['tap_route_squares']:.2f} ohm at rm5 {corner}"
                             for corner, sheet in RM5.items()))
    lines.append(f"gate rail {values['gate_rail_length_um']:.2f} x {RAIL_WIDTH_UM} um met1 + met2, fed from one "
                 f"end (R/3) with a {RISER_UM:g} um riser: {values['gate_rail_squares']:.2f} squares of met1, "
                 + ", ".join(f"{sheet_at(RM1[corner], temp, MET1_TC) * values['gate_rail_squares']:.2f} ohm at "
                             f"rm1 {corner}, {temp:g} C" for corner, temp in TEMPERATURES))
    return "\n".join(lines)


# REPORT

def estimate(trunk, caps, wire, tank, f0):
    tp, tn = trunk
    shapes = profiles(trunk)
    scale = scale_of(trunk)
    parts = sections(tp.spans, caps, wire, tank, tp.length, shapes, scale, (tp.width, tn.centre - tp.centre))
    core = fed(0.0, tp.spans, caps, wire, tp.length)
    result = lumped(parts, core / tank)
    result["parts"] = parts
    result["core_f"] = core
    result["ladder"] = ladder_check(tp.spans, caps, wire, tank, f0, tp.length, shapes, scale,
                                    RM5["typical"], result["l_port_nh"],
                                    2 * RM5["typical"] * result["squares_port"])
    return result


def report(trunk, states):
    tp, tn = trunk
    distance = tn.centre - tp.centre
    whole_self = self_nh(tp.length, tp.width)
    whole_mutual = mutual_nh(tp.length, distance)
    lines = ["TRUNKS (from the drawing)",
             f"tp x {tp.x1:.2f} to {tp.x2:.2f} um, tn x {tn.x1:.2f} to {tn.x2:.2f} um: width {tp.width:.2f} um, "
             f"centres {distance:.2f} um apart, length {tp.length:.2f} um (y {tp.top:.2f} to {tp.bottom:.2f})",
             f"whole trunk: L = {whole_self:.4f} nH, M = {whole_mutual:.4f} nH, 2 (L - M) = "
             f"{2 * (whole_self - whole_mutual):.4f} nH, {tp.length / tp.width:.2f} squares a side",
             "block spans (via4 onto the trunk, um from the port):"]
    lines += [f"  {name:12s} {start:7.2f} to {end:7.2f}" for name, (start, end) in zip(BLOCKS, tp.spans)]
    scale = scale_of(trunk)
    lines += [f"section conductors (met5 width and tp to tn centres; met4 strap; loop nH/mm at Grover's "
              f"end correction {scale:.4f}; met5 squares/um a side):"]
    for number, shape in enumerate(profiles(trunk)):
        per_um, squares = conductor(shape, scale)
        strap = (f"met4 {shape.strap_width:.2f} um, {shape.strap_distance:.2f} um apart" if shape.strap_width
                 else "no strap")
        lines.append(f"  {number:2d} {shape.start:7.2f} to {shape.end:7.2f} um: met5 {shape.width:6.2f} um, "
                     f"{shape.distance:6.2f} um apart, {strap}: {per_um * 1e3:.4f} nH/mm, {squares:.4f} sq/um")
    figures = []
    carried = None
    for (band, vtune_v), (f0, tank, caps, wire, result) in states.items():
        parts = result["parts"]
        ladder = result["ladder"]
        lines += ["", f"BAND {band} AT VTUNE {vtune_v} V (tail {TAIL_MA:g} mA, tank resonance {f0 / 1e9:.4f} GHz)",
                  f"whole tank {tank * 1e12:.4f} pF, core through the trunks {result['core_f'] * 1e12:.4f} pF, "
                  f"a_port {result['a_port']:.4f}",
                  "block capacitances (pF, differential): "
                  + ", ".join(f"{name} {cap * 1e12:.4f}" for name, cap in zip(BLOCKS, caps))
                  + f", trunk wiring {wire * 1e12:.4f}",
                  "section  from um    to um   L_k nH  Grover L nH  Grover M nH  R_k ohm (rm5 typ, diff)    a_k"]
        for number, part in enumerate(parts):
            lines.append(f"{number:7d} {part.start:8.2f} {part.end:8.2f} {part.l_nh:8.5f} {part.grover_self_nh:12.5f}"
                         f" {part.grover_mutual_nh:12.5f} {2 * part.squares * RM5['typical']:24.4f} {part.share:6.4f}")
        sectionwise = sum(2 * (part.grover_self_nh - part.grover_mutual_nh) * part.share ** 2 for part in parts)
        lines += [f"L_eff, the sum of L_k a_k^2: {result['l_eff_nh']:.4f} nH "
                  f"(Grover on each section alone: {sectionwise:.4f} nH)",
                  f"R_eff, the sum of R_k a_k^2: {2 * result['squares_eff'] * RM5['typical']:.4f} ohm at rm5 typical "
                  f"({result['squares_eff']:.3f} squares a side)",
                  f"at the port: L_eff / a_port^2 = {result['l_port_nh']:.4f} nH differential, "
                  f"{result['l_port_nh'] / 2:.4f} nH a side; R_eff / a_port^2 = {result['squares_port']:.3f} "
                  "squares a side, " + ", ".join(f"{sheet * result['squares_port']:.3f} ohm at rm5 {corner}"
                                                   for corner, sheet in RM5.items()),
                  "R_eff / a_port^2 with the met5 tempco: " + ", ".join(
                      f"{sheet_at(RM5[corner], temp) * result['squares_port']:.3f} ohm at rm5 {corner}, {temp:g} C"
                      for corner, temp in TEMPERATURES),
                  f"first order, -L_eff / (2 L_tank): {-result['l_eff_nh'] * 1e-9 * (2 * math.pi * f0) ** 2 * tank / 2 * 100:.3f} %",
                  f"ladder {ladder['f_ladder_ghz']:.5f} GHz, lumped at the port {ladder['f_lumped_ghz']:.5f} GHz, "
                  f"without the trunks {ladder['f0_ghz']:.5f} GHz: shift {100 * (ladder['f_ladder_ghz'] / ladder['f0_ghz'] - 1):.3f} % "
                  f"against {100 * (ladder['f_lumped_ghz'] / ladder['f0_ghz'] - 1):.3f} %, lumped off by "
                  f"{100 * (ladder['f_lumped_ghz'] / ladder['f_ladder_ghz'] - 1):+.3f} %",
                  f"the sections' {ladder['total_nh']:.4f} nH all lumped at the port: "
                  f"{100 * (ladder['f_sum_ghz'] / ladder['f0_ghz'] - 1):.3f} %",
                  f"added loss conductance at rm5 typical: ladder {ladder['g_ladder_ms']:.4f} mS, lumped "
                  f"{ladder['g_lumped_ms']:.4f} mS"]
        figures += [f"l_eff_nh = {result['l_eff_nh']:.4f}  * band {band}, vtune {vtune_v} V",
                    f"l_port_nh = {result['l_port_nh']:.4f}  * band {band}, differential at the port",
                    f"squares_port = {result['squares_port']:.3f}  * band {band}, met5 a side at the port",
                    f"ladder_shift_pct = {100 * (ladder['f_ladder_ghz'] / ladder['f0_ghz'] - 1):.3f}  * band {band}",
                    f"lumped_error_pct = {100 * (ladder['f_lumped_ghz'] / ladder['f_ladder_ghz'] - 1):.3f}  * band {band}"]
        if band == 7:
            carried = result["l_port_nh"]
    if carried is not None:
        lines += ["", f"CARRIED: band 7's {carried:.4f} nH at the port in every band"]
        for (band, vtune_v), (f0, tank, caps, wire, result) in states.items():
            ladder = result["ladder"]
            f_carried = ladder["port_resonance_ghz"](carried)
            lines.append(f"band {band}: {f_carried:.5f} GHz with the carried element against {ladder['f_ladder_ghz']:.5f} "
                         f"GHz on the ladder ({100 * (f_carried / ladder['f_ladder_ghz'] - 1):+.3f} %)")
    return "\n".join(lines + [""] + figures)


# COMMON MODE

CMODE_SIGNALS = ("gate_cm", "drain_cm", "tail", "vbg")
CMODE_WINDOWS = ((0, 0.7e-6, 1.1e-6), (7, 1.7e-6, 2.1e-6))   # band, from, to: the settled end of each state
CMODE_BAND_HZ = (12e9, 30e9)
HARMONIC_HZ = 50e6


def line_spectrum(t, x, start, stop, step=2.5e-12):
    """Amplitude of each sine in x between start and stop (Hann window, uniform resampling)."""
    if stop - start < 100 * step or t[0] > start or t[-1] < stop:
        raise TrunkError(f"the record does not cover {start:g} to {stop:g} s")
    grid = np.arange(start, stop, step)
    samples = np.interp(grid, t, x)
    samples = samples - samples.mean()
    window = np.hanning(len(grid))
    amplitude = 2 * np.abs(np.fft.rfft(samples * window)) / window.sum()
    return np.fft.rfftfreq(len(grid), step), amplitude


def strongest(frequency, amplitude, low, high, f0, harmonic):
    """Largest line between low and high, either on a harmonic of f0 or off every one."""
    band = (frequency >= low) & (frequency <= high)
    distance = np.abs(frequency - f0 * np.round(frequency / f0))
    chosen = band & ((distance <= HARMONIC_HZ) if harmonic else (distance > HARMONIC_HZ))
    if not np.any(chosen):
        raise TrunkError("no spectrum lines in the band")
    index = np.flatnonzero(chosen)[np.argmax(amplitude[chosen])]
    return frequency[index], amplitude[index]


def cmode(path):
    from redtankvco import measure
    try:
        table = measure.read_table(path)
        t = table["time"]
        differential = measure.column(table, "vd")
        signals = {name: measure.column(table, name) for name in CMODE_SIGNALS}
    except measure.MeasureError as error:
        raise TrunkError(str(error)) from error
    lines = []
    for band, start, stop in CMODE_WINDOWS:
        try:
            f0 = measure.frequency(t, differential, start, stop=stop)
            # the amplitude is context only here, so a loop still settling does not stop the check
            amp = measure.amplitude(t, differential, start, settled_within=0.1, stop=stop)
        except measure.MeasureError as error:
            raise TrunkError(f"band {band}: {error}") from error
        lines.append(f"f0_ghz = {f0 / 1e9:.4f}  * band {band}, {start * 1e6:g} to {stop * 1e6:g} us, "
                     f"differential amplitude {amp:.3f} V")
        for name, values in signals.items():
            frequency, amplitude = line_spectrum(t, values, start, stop)
            second = amplitude[np.argmin(np.abs(frequency - 2 * f0))]
            f_off, a_off = strongest(frequency, amplitude, *CMODE_BAND_HZ, f0, harmonic=False)
            f_on, a_on = strongest(frequency, amplitude, *CMODE_BAND_HZ, f0, harmonic=True)
            lines.append(f"{name}_offharmonic_mv = {a_off * 1e3:.4f}  * band {band}, largest line off the "
                         f"harmonics in 12 to 30 GHz, at {f_off / 1e9:.2f} GHz; harmonic {a_on * 1e3:.3f} mV at "
                         f"{f_on / 1e9:.2f} GHz; 2f0 {second * 1e3:.2f} mV")
    return "\n".join(lines)


# COMMAND LINE

def bench(root, workdir, magic):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise TrunkError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and the cells")
    trunk = trunk_pair(magic)
    blocks, ports = split_core(core_text(Path(netlist).read_text()))
    blocks_file = workdir / "vco_core_blocks.spice"
    blocks_file.write_text(blocks + "\n")
    states = {}
    for band, vtune_v in STATES:
        name = f"trunk_band{band}"
        deck = ac_deck(Path(header).resolve(), root / "spice" / "redtankvco.spice", Path(netlist).resolve(),
                       blocks_file, ports, band, vtune_v, f"{name}.txt")
        pnoise.run_ngspice(deck, workdir, name, [f"{name}.txt"])
        f0, tank, caps, wire = capacitances(read_ac(workdir / f"{name}.txt"))
        states[band, vtune_v] = (f0, tank, caps, wire, estimate(trunk, caps, wire, tank, f0))
    return report(trunk, states)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m redtankvco.trunk")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("bench", help="AC runs of the tank and the trunk estimate")
    run.add_argument("--root", required=True)
    run.add_argument("--dir", help="run folder (default $SIGNOFF_DIR, else build/trunk)")
    run.add_argument("--layout", default="build/layout/vco_core.mag")
    geometry = commands.add_parser("geometry", help="the trunks and block spans of the drawing")
    geometry.add_argument("layout")
    commands.add_parser("wires", help="leads, gate rails and the centre-tap route")
    spectrum = commands.add_parser("spectrum", help="common-mode lines of the cmode bench's record")
    spectrum.add_argument("record", help="cmode.txt, in $SIGNOFF_DIR when relative")
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            root = Path(args.root).resolve()
            workdir = Path(args.dir or os.environ.get("SIGNOFF_DIR") or "build/trunk").resolve()
            workdir.mkdir(parents=True, exist_ok=True)
            print(f"trunk: estimate at {os.environ.get('SIGNOFF_TEMP', '27')} C")
            print(bench(root, workdir, root / args.layout))
            print(wires_report())
            used = resource.getrusage(resource.RUSAGE_CHILDREN)
            print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
        elif args.command == "geometry":
            tp, tn = trunk_pair(args.layout)
            for side in (tp, tn):
                print(f"{side.port}: x {side.x1:.2f} to {side.x2:.2f} um, y {side.top:.2f} to {side.bottom:.2f} um, "
                      "blocks at " + ", ".join(f"{name} {start:.2f} to {end:.2f}"
                                               for name, (start, end) in zip(BLOCKS, side.spans)))
        elif args.command == "spectrum":
            record = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.record
            print(cmode(record))
        else:
            print(wires_report())
    except (TrunkError, pnoise.PnoiseError, OSError) as error:
        print(f"trunk: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
