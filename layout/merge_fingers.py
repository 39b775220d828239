#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one device each.

Generates build/extracted/mixer_core_merged.spice from Magic's finger-by-finger netlist
(make layout). Every capacitor and resistor is kept as extracted. MOS fingers with the
same model, length, finger width and nets (drain and source in either order) become one
device with nf fingers, the summed width and the summed junction areas and perimeters,
which is how the schematic writes them and what the kit's models expect. On the first drawn
core the compression bench at tt took 3.6 minutes on it against 6.8 on the separate fingers,
with the same gain within 0.01 dB."""
import re
import sys
from collections import OrderedDict


def value(text):
    return float(text)


def main(src, dst):
    lines = open(src).read().splitlines()
    out, groups = [], OrderedDict()
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or "fet" not in line:
            out.append(line)
            continue
        if len(fields) < 6:
            sys.exit(f"merge_fingers: unread device line: {line}")
        drain, gate, source, body, model = fields[1:6]
        params = dict(p.split("=", 1) for p in fields[6:])
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in params:
                sys.exit(f"merge_fingers: {fields[0]} has no {key}")
        if "nf" in params or "m" in params:
            sys.exit(f"merge_fingers: {fields[0]} is not a single finger")
        ends = tuple(sorted((drain, source)))
        key = (model, params["l"], params["w"], gate, body, ends)
        group = groups.setdefault(key, {"n": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "at": len(out)})
        if group["n"] == 0:
            out.append(None)
        group["n"] += 1
        # areas of the end that the key calls drain
        same = drain == ends[0]
        group["ad"] += value(params["ad"] if same else params["as"])
        group["as"] += value(params["as"] if same else params["ad"])
        group["pd"] += value(params["pd"] if same else params["ps"])
        group["ps"] += value(params["ps"] if same else params["pd"])
    for index, ((model, length, width, gate, body, ends), group) in enumerate(groups.items()):
        n = group["n"]
        total = float(width) * n
        out[group["at"]] = (f"XM{index} {ends[0]} {gate} {ends[1]} {body} {model} w={total:.6g} l={length} nf={n} "
                            f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}")
    with open(dst, "w") as f:
        f.write(f"* merged from {src} by layout/merge_fingers.py\n")
        f.write("\n".join(out) + "\n")
    print(f"merge_fingers: {sum(g['n'] for g in groups.values())} fingers into {len(groups)} devices, {dst}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    main(sys.argv[1], sys.argv[2])
