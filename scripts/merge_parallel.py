#!/usr/bin/env python3
"""Merge parallel device copies in a netlist that Magic extracted.

Magic writes every finger of a multi-finger transistor, and every unit of a capacitor array, as a
device of its own. The channel benches then simulate 257 transistors of the preamplifier where
the schematic has 41, and 64 hold capacitor units whose 55 mOhm series resistors stop gmin
stepping. This script writes the same circuit in the schematic's form:

- transistors of one model and one finger size whose gate, bulk and source/drain pair agree
  become one device with w = N * w, ng = N and the sum of their junction areas and perimeters,
  each summed on its own side (a finger drawn with drain and source swapped adds its AS to AD);
- capacitors of one model and size between the same two nets become one device with m = N.

Wire capacitances between two signal nets below --ground-below are moved to ground: each net
keeps the whole value to the block's ground net, summed into one capacitor a net. Magic gives
one capacitor for each pair of nets that couple at all, over 3,000 in the preamplifier, and the
sparse matrix they make slowed the gain bench about ninefold. Below 0.1 fF they hold about 1% of
the capacitance; a 3.3 V edge through 0.1 fF moves 0.33 fC. Everything else (resistors, larger
wire capacitances, floating-net resistors) is copied unchanged.
"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
CAP_MODELS = {"cap_cmim"}
SIDE_PARAMS = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise NetlistError(f"unreadable number {text!r}")
    return float(match.group(1)) * SI.get(match.group(2) or "", 1.0)


def number(x):
    return f"{x:.6g}"


def parse_device(line):
    """Name, nodes, model and parameters of an X line whose model is the last bare word."""
    words = line.split()
    params = {}
    bare = []
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            params[key.lower()] = text
        else:
            if params:
                raise NetlistError(f"a bare word after the parameters: {line}")
            bare.append(word)
    if len(bare) < 2:
        raise NetlistError(f"no model in: {line}")
    return words[0], bare[:-1], bare[-1], params


WIRE_CAP = re.compile(r"(C\w+)\s+(\S+)\s+(\S+)\s+(\S+)$")


def ground_small(lines, threshold, ground):
    """Wire capacitors under threshold between two nets other than ground, moved to ground."""
    out = []
    grounded = {}
    moved = 0
    for line in lines:
        if line.lower().startswith(".ends"):
            out += [f"Cg{k} {net} {ground} {number(c)}" for k, (net, c) in enumerate(grounded.items())]
            grounded = {}
        match = WIRE_CAP.match(line)
        if match:
            a, b, c = match.group(2), match.group(3), value(match.group(4))
            if c < threshold and ground not in (a, b) and a != b:
                for net in (a, b):
                    grounded[net] = grounded.get(net, 0.0) + c
                moved += 1
                continue
        out.append(line)
    return out, moved


def merge(lines):
    """The merged netlist as a list of lines, and counts of what was merged."""
    out = []
    groups = {}        # key -> index into out, holding a dict for the merged device
    counts = {"mos_in": 0, "mos_out": 0, "cap_in": 0, "cap_out": 0}
    for raw in lines:
        line = raw.rstrip("\n")
        if line.startswith("+"):
            raise NetlistError("continuation lines are not expected in Magic's netlist")
        if not line[:1].lower() == "x":
            out.append(line)
            continue
        name, nodes, model, params = parse_device(line)
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise NetlistError(f"a transistor needs four nodes: {line}")
            if "ng" in params or "m" in params:
                raise NetlistError(f"already merged: {line}")
            d, g, s, b = nodes
            fixed = tuple(sorted((k, v) for k, v in params.items() if k not in SIDE_PARAMS))
            key = ("mos", model, g, b, frozenset((d, s)), fixed)
            counts["mos_in"] += 1
            if key not in groups:
                groups[key] = len(out)
                out.append({"kind": "mos", "name": name, "d": d, "g": g, "s": s, "b": b,
                            "model": model, "params": dict(params), "n": 1,
                            "side": {k: value(params.get(k, "0")) for k in SIDE_PARAMS}})
                counts["mos_out"] += 1
            else:
                merged = out[groups[key]]
                merged["n"] += 1
                swapped = d != merged["d"]
                for k in SIDE_PARAMS:
                    target = SIDE_PARAMS[k] if swapped else k
                    merged["side"][target] += value(params.get(k, "0"))
        elif model in CAP_MODELS:
            if len(nodes) != 2:
                raise NetlistError(f"a capacitor needs two nodes: {line}")
            if "m" in params:
                raise NetlistError(f"already merged: {line}")
            key = ("cap", model, tuple(nodes), tuple(sorted(params.items())))
            counts["cap_in"] += 1
            if key not in groups:
                groups[key] = len(out)
                out.append({"kind": "cap", "name": name, "nodes": nodes, "model": model,
                            "params": dict(params), "n": 1})
                counts["cap_out"] += 1
            else:
                out[groups[key]]["n"] += 1
        else:
            out.append(line)
    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
        elif item["kind"] == "mos":
            params = dict(item["params"])
            n = item["n"]
            width = value(params["w"])
            params["w"] = number(width * n)
            if n > 1:
                params["ng"] = str(n)
            for k in SIDE_PARAMS:
                params[k] = number(item["side"][k])
            words = [item["name"], item["d"], item["g"], item["s"], item["b"], item["model"]]
            words += [f"{k}={v}" for k, v in params.items()]
            text.append(" ".join(words))
        else:
            words = [item["name"], *item["nodes"], item["model"]]
            words += [f"{k}={v}" for k, v in item["params"].items()]
            if item["n"] > 1:
                words.append(f"m={item['n']}")
            text.append(" ".join(words))
    return text, counts


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path, help="netlist written by Magic's extraction")
    parser.add_argument("target", type=Path)
    parser.add_argument("--ground-below", type=float, default=0.0, metavar="FARAD",
                        help="wire capacitances under this value go to the ground net")
    parser.add_argument("--ground", default="VSS", help="the block's ground net (default VSS)")
    args = parser.parse_args(argv)
    try:
        lines = args.source.read_text().splitlines()
        merged, counts = merge(lines)
        merged, moved = ground_small(merged, args.ground_below, args.ground)
    except (OSError, NetlistError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1
    if counts["mos_in"] == 0:
        print(f"merge_parallel: no transistor in {args.source}", file=sys.stderr)
        return 1
    header = [f"* Generated by scripts/merge_parallel.py from {args.source}: parallel transistor fingers",
              "* and capacitor units merged, wire capacitances under "
              f"{args.ground_below:g} F moved to {args.ground}; do not edit."]
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text("\n".join(header + merged) + "\n")
    print(f"{args.target}: {counts['mos_in']} transistors into {counts['mos_out']}, "
          f"{counts['cap_in']} capacitors into {counts['cap_out']}, "
          f"{moved} wire capacitances moved to {args.ground}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
