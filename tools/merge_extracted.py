#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into devices with m, and drop shorted dummies."""

import argparse
import re
from collections import defaultdict


def read_card(line):
    words = line.split()
    nets, params = [], {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key] = value
        else:
            nets.append(word)
    return words[0], nets, params


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text}")
    return float(match[1]) * scale.get(match[2], 1.0)


def merge(lines):
    head, devices, others = [], defaultdict(list), []
    for line in lines:
        if line.startswith("X"):
            name, nets, params = read_card(line)
            if len(nets) != 5:
                raise ValueError(f"{name} is not a four-terminal device: {line.strip()}")
            drain, gate, source, bulk, model = nets
            if drain == gate == source == bulk:
                continue
            extra = tuple(sorted((k, v) for k, v in params.items() if k not in ("w", "l", "ad", "as", "pd", "ps")))
            key = (model, gate, bulk, tuple(sorted((drain, source))), params["w"], params["l"], extra)
            devices[key].append((drain, source, params))
        elif line.startswith(".ends"):
            others.append(line)
        elif others or line.startswith("C") or line.startswith("R"):
            others.append(line)
        else:
            head.append(line)
    cards = []
    for index, ((model, gate, bulk, (one, two), w, l, extra), fingers) in enumerate(sorted(devices.items())):
        area, perimeter = defaultdict(float), defaultdict(float)
        for drain, source, params in fingers:
            area[drain] += value(params["ad"])
            perimeter[drain] += value(params["pd"])
            area[source] += value(params["as"])
            perimeter[source] += value(params["ps"])
        n = len(fingers)
        cards.append(
            f"Xm{index} {one} {gate} {two} {bulk} {model} w={w} l={l} m={n} "
            f"ad={area[one] / n:.6g} pd={perimeter[one] / n:.6g} as={area[two] / n:.6g} ps={perimeter[two] / n:.6g}"
            + "".join(f" {k}={v}" for k, v in extra) + "\n"
        )
    return head + cards + others, sum(len(f) for f in devices.values()), len(cards)


def rename(line, name):
    words = line.split(" ")
    if words[0] in (".subckt", ".ends"):
        words[1] = name if words[0] == ".subckt" else name + "\n"
        return " ".join(words)
    return line


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--name", help="subcircuit name of the merged view")
    args = parser.parse_args()
    with open(args.source) as handle:
        lines = handle.readlines()
    if not any(line.startswith(".subckt") for line in lines):
        raise SystemExit(f"{args.source} holds no subcircuit")
    merged, fingers, devices = merge(lines)
    if args.name:
        merged = [rename(line, args.name) for line in merged]
    with open(args.target, "w") as handle:
        handle.write(f"* {args.name or 'subcircuit'} merged from {args.source}\n")
        handle.writelines(line for line in merged if not line.startswith("*"))
    print(f"{args.target}: {fingers} fingers merged into {devices} devices")


if __name__ == "__main__":
    main()
