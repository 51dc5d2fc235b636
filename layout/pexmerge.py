"""Merge the fingers of an extracted core back into the schematic's devices, keeping every wiring capacitor.

Magic extracts each finger of a multi-finger device as a device of its own, which makes the whole-circuit
transients several times slower. Fingers on the same four nets with the same length and finger width are
summed into as many devices as the schematic has there, each with the schematic's finger count, so the
mismatch draws stay one a schematic instance. Junction areas and perimeters are the sums of the drawn ones.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+0-9.eE]+)([fpnum]?)$")


def value(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * UNITS[match[2]]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(text):
    """{name: (ports, [element lines])} of every subcircuit in a netlist."""
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            cells[current] = ([word.lower() for word in words[2:]], [])
        elif head == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(line)
    return cells


def device(line):
    """(name, [d, g, s, b], model, {parameter: text}) of a kit MOS line."""
    words = line.split()
    params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
    return words[0], [word.lower() for word in words[1:5]], words[5].lower(), params


def flatten(cells, top):
    """Kit devices of a schematic cell, nets named as the extraction names them (x1/n becomes x1_n)."""
    found = []

    def walk(cell, mapping, prefix):
        ports, lines = cells[cell]
        for line in lines:
            words = line.split()
            if not words[0].lower().startswith("x"):
                raise ValueError(f"{cell}: element {words[0]} is not a subcircuit instance")
            nodes = [word for word in words[1:] if "=" not in word]
            model, nets = nodes[-1].lower(), [net.lower() for net in nodes[:-1]]
            local = [mapping.get(net, f"{prefix}{net}") for net in nets]
            if model in cells:
                inner = dict(zip(cells[model][0], local))
                walk(model, inner, f"{prefix}{words[0].lower()}_")
            else:
                _, _, _, params = device(" ".join([words[0]] + local + [model] + [w for w in words[1:] if "=" in w]))
                found.append((f"{prefix}{words[0].lower()}", local, model, params))

    walk(top, {port: port for port in cells[top][0]}, "")
    return found


def key(model, nets, params):
    drain, gate, source, bulk = nets
    finger = value(params["w"]) / int(float(params.get("ng", "1")))
    return model, tuple(sorted((drain, source))), gate, bulk, round(value(params["l"]) * 1e9), round(finger * 1e9)


def fmt(number, unit):
    scale = {"p": 1e-12, "u": 1e-6}[unit]
    return f"{number / scale:.6g}{unit}"


def merge(schematic_text, extracted_text, top="core"):
    schematic = parse(schematic_text)
    extracted = parse(extracted_text)
    if top not in schematic or top not in extracted:
        raise ValueError(f"no subcircuit {top} in both netlists")
    ports, lines = extracted[top]
    fingers, others = defaultdict(list), []
    for line in lines:
        if line[0].lower() == "x" and "sg13_" in line.lower():
            name, nets, model, params = device(line)
            fingers[key(model, nets, params)].append((nets, params))
        else:
            others.append(line)
    wanted = defaultdict(list)
    for name, nets, model, params in flatten(schematic, top):
        wanted[key(model, nets, params)].append((name, nets, model, params))

    out = [f".subckt {top} " + " ".join(ports).upper()]
    for group, instances in sorted(wanted.items()):
        drawn = fingers.pop(group, [])
        needed = sum(int(float(p.get("ng", "1"))) * int(float(p.get("m", "1"))) for _, _, _, p in instances)
        if len(drawn) != needed:
            raise ValueError(f"{instances[0][0]} and its parallel devices: {needed} fingers in the schematic, "
                             f"{len(drawn)} drawn")
        for name, nets, model, params in instances:
            count = int(float(params.get("ng", "1")))
            copies = int(float(params.get("m", "1")))
            take, drawn = drawn[:count * copies], drawn[count * copies:]
            sums = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            for finger_nets, finger in take:
                flip = finger_nets[0] != nets[0]
                for side, other in (("ad", "as"), ("pd", "ps")):
                    sums[side] += value(finger[other if flip else side])
                    sums[other] += value(finger[side if flip else other])
            for side in sums:
                sums[side] /= copies
            width = value(take[0][1]["w"]) * count
            extra = f" m={copies}" if copies > 1 else ""
            out.append(f"{name.upper()} {' '.join(nets)} {model} w={fmt(width, 'u')} l={params['l']} ng={count}{extra} "
                       f"ad={fmt(sums['ad'], 'p')} as={fmt(sums['as'], 'p')} pd={fmt(sums['pd'], 'u')} "
                       f"ps={fmt(sums['ps'], 'u')} pre_layout=0")
    # fingers that the schematic does not have are drawn dummies: one device a group
    for index, (group, drawn) in enumerate(sorted(fingers.items())):
        nets, first = drawn[0]
        if len({nets[0], nets[1], nets[2]}) != 1:
            raise ValueError(f"drawn devices on {nets} are not in the schematic and are not shorted dummies")
        total = {side: sum(value(params[side]) for _, params in drawn) for side in ("ad", "as", "pd", "ps")}
        out.append(f"XDUMMY{index} {' '.join(nets)} {group[0]} w={fmt(value(first['w']) * len(drawn), 'u')} "
                   f"l={first['l']} ng={len(drawn)} ad={fmt(total['ad'], 'p')} as={fmt(total['as'], 'p')} "
                   f"pd={fmt(total['pd'], 'u')} ps={fmt(total['ps'], 'u')} pre_layout=0")
    out += others
    out.append(f".ends {top}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("output")
    parser.add_argument("schematic", nargs="+")
    args = parser.parse_args(argv)
    schematic = "\n".join(Path(path).read_text() for path in args.schematic)
    text = merge(schematic, Path(args.extracted).read_text())
    Path(args.output).write_text(f"* core, Magic's extraction with its fingers merged by layout/pexmerge.py\n{text}")
    devices = sum(1 for line in text.splitlines() if line.startswith("X"))
    print(f"wrote {args.output}: {devices} devices")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        print(f"pexmerge: {error}", file=sys.stderr)
        sys.exit(1)
