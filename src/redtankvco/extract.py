"""Magic's flat extraction of the drawn core with its identical transistor fingers merged.

Magic writes every finger as a transistor of its own, which makes the drawn core
about seven times slower in ngspice than the schematic. Fingers with the same
model, nets (drain and source either way round) and every parameter equal are
written back as one finger with m set to their count, so ngspice evaluates the
model once for the group and multiplies it. Each finger keeps its own areas,
perimeters and BSIM4 body-resistance network, exactly as Magic wrote it, and
mult is set with m so that a mismatch draw has the sigma of the whole group.
Fingers are not written as one device with nf: the kit's body resistances are
fixed per instance, so such a device would put 50 ohm behind the junctions of
all its fingers, which damps a common-mode oscillation of the core near 19 GHz
that the fingers themselves show.
Every other line, the wiring capacitors included, is copied unchanged.

    python3 -m redtankvco.extract MAGIC_NETLIST OUT
"""

import re
import sys
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
AREAS = ("ad", "as", "pd", "ps")
# drain-side and source-side parameters, exchanged when a finger is turned round
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "nrd": "nrs", "nrs": "nrd", "sa": "sb", "sb": "sa"}
MULTIPLIERS = ("nf", "m", "mult")


class ExtractError(Exception):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise ExtractError(f"not a number: {text!r}")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parse_transistor(line):
    """(name, [d, g, s, b], model, params) of a MOS line, or None for any other line."""
    fields = line.split()
    if not is_transistor(line):
        return None
    params = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals:
            raise ExtractError(f"unparsed field {field!r} in: {line.strip()}")
        params[key.lower()] = number(value)
    for key in ("w", "l") + AREAS:
        if key not in params:
            raise ExtractError(f"no {key} in: {line.strip()}")
    if any(params.get(key, 1) != 1 for key in MULTIPLIERS):
        raise ExtractError(f"already merged: {line.strip()}")
    return fields[0], fields[1:5], fields[5], params


def is_transistor(line):
    fields = line.split()
    return len(fields) > 5 and fields[0][0] in "Xx" and "fet" in fields[5]


def turned(params):
    return {SWAPPED.get(key, key): value for key, value in params.items()}


def merge(lines):
    """The netlist's lines with identical fingers merged, in the order of first appearance."""
    groups = {}
    out = []
    for line in lines:
        device = parse_transistor(line)
        if device is None:
            out.append(line)
            continue
        name, (drain, gate, source, body), model, params = device
        params = {key: value for key, value in params.items() if key not in MULTIPLIERS}
        if source < drain:
            drain, source = source, drain
            params = turned(params)
        key = (model, drain, gate, source, body,
               tuple(sorted((param, float(f"{value:.6g}")) for param, value in params.items())))
        if key not in groups:
            groups[key] = {"name": name, "count": 0}
            out.append(key)
        groups[key]["count"] += 1
    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        model, drain, gate, source, body, params = item
        group = groups[item]
        values = " ".join(f"{param}={value:.6g}" for param, value in params)
        count = group["count"]
        text.append(f"{group['name']} {drain} {gate} {source} {body} {model} {values} m={count} mult={count}\n")
    return text


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        lines = source.read_text().splitlines(keepends=True)
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise ExtractError(f"{source}: no .subckt")
        if any(line.startswith("+") for line in lines):
            raise ExtractError(f"{source}: continuation lines are not read")
        merged = merge(lines)
    except (OSError, ExtractError) as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    target.write_text("".join(merged))
    before = sum(parse_transistor(line) is not None for line in lines)
    after = sum(1 for line in merged if is_transistor(line))
    print(f"extract: {before} transistor fingers written as {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
