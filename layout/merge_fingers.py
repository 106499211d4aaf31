#!/usr/bin/env python3
"""Merge the fingers of each extracted MOS back into one multi-finger device.

Magic writes every finger of a device as a transistor of its own, so the drawn OTA alone becomes
326 BSIM4 instances where its schematic has 13, and a transient spends most of its time loading
them. Fingers that share gate, body, model, width and length and sit between the same two nets are
written here as one device with nf fingers and the summed width, and the drain and source areas and
perimeters of each net are summed over the fingers. Capacitors and every other line pass unchanged.

With the cell's schematic netlist as a second argument, a merged device that matches exactly one
schematic device (model, gate, body, drain and source nets, length, and total width within the 1 %
that LVS allows, since drawn fingers sit on the manufacturing grid) takes its name,
so that a bench can probe it as on the schematic (@m.xdut.xm1...).

usage: merge_fingers.py EXTRACTED.spice [SCHEMATIC.spice] > MERGED.spice
"""

import sys
from collections import OrderedDict


def parse_params(tokens):
    params = OrderedDict()
    for token in tokens:
        key, value = token.split("=", 1)
        params[key.lower()] = value
    return params


def schematic_names(path):
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    names = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 6 or fields[0][0] not in "Xx" or "fet" not in fields[5]:
            continue
        drain, gate, source, body, model = fields[1:6]
        params = {}
        for token in fields[6:]:
            if "=" in token:
                key, value = token.split("=", 1)
                params[key.lower()] = value
        first, second = sorted([drain, source])
        key = (model, gate, body, first, second, float(params["l"]))
        names.setdefault(key, []).append((float(params["w"]), fields[0], drain))
    return names


def schematic_match(names, key, width):
    found = [(name, drain) for total, name, drain in names.get(key, [])
             if abs(total - width) <= 0.01 * total]
    return found[0] if len(found) == 1 else None


def merge(lines, names=None):
    groups = OrderedDict()
    out = []
    for line in lines:
        fields = line.split()
        is_mos = (len(fields) > 6 and fields[0][0] in "Xx" and "fet" in fields[5]
                  and "=" not in fields[5])
        if not is_mos:
            out.append(("line", line))
            continue
        drain, gate, source, body, model = fields[1:6]
        params = parse_params(fields[6:])
        if set(params) - {"ad", "as", "pd", "ps", "w", "l"}:
            raise SystemExit(f"unexpected device parameters: {line.strip()}")
        first, second = sorted([drain, source])
        key = (model, gate, body, first, second, params["w"], params["l"])
        if key not in groups:
            groups[key] = {"name": fields[0], "fingers": 0,
                           "area": {first: 0.0, second: 0.0}, "perimeter": {first: 0.0, second: 0.0}}
            out.append(("device", key))
        group = groups[key]
        group["fingers"] += 1
        group["area"][drain] += float(params["ad"])
        group["perimeter"][drain] += float(params["pd"])
        group["area"][source] += float(params["as"])
        group["perimeter"][source] += float(params["ps"])

    result = []
    for kind, item in out:
        if kind == "line":
            result.append(item)
            continue
        model, gate, body, first, second, width, length = item
        group = groups[item]
        fingers = group["fingers"]
        total = float(width) * fingers
        share = 0.5 if first == second else 1.0
        name = group["name"]
        if names:
            match = schematic_match(names, (model, gate, body, first, second, float(length)), total)
            if match:
                name = match[0]
                if match[1] == second:
                    first, second = second, first
        result.append(
            f"{name} {first} {gate} {second} {body} {model}"
            f" ad={share * group['area'][first]:.6g} pd={share * group['perimeter'][first]:.6g}"
            f" as={share * group['area'][second]:.6g} ps={share * group['perimeter'][second]:.6g}"
            f" w={total:.6g} l={length} nf={fingers}\n")
    return result


def main():
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    names = schematic_names(sys.argv[2]) if len(sys.argv) == 3 else None
    with open(sys.argv[1]) as handle:
        lines = handle.readlines()
    if any(line.startswith("+") for line in lines):
        raise SystemExit("continuation lines are not handled")
    sys.stdout.writelines(merge(lines, names))


if __name__ == "__main__":
    main()
