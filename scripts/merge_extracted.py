#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge_extracted.py    parallel fingers of an extracted netlist merged
# ---------------------------------------------------------------------------

import argparse
import re
import sys

SIZES = ("w", "as", "ad", "ps", "pd")


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

def number(text):
    """A SPICE number with an engineering suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}[match.group(2)]
    return float(match.group(1)) * scale


def read(path, cell):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    if any(line.startswith("+") for line in lines):
        raise NetlistError(f"{path} has continuation lines, which this merge does not read")
    starts = [index for index, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{cell}\s", line)]
    if len(starts) != 1:
        raise NetlistError(f"{path} holds {len(starts)} subcircuits {cell}, not one")
    ends = [index for index in range(starts[0], len(lines)) if re.match(r"(?i)^\.ends\b", lines[index])]
    if not ends:
        raise NetlistError(f"{path}: the subcircuit {cell} has no .ends")
    return lines[:starts[0] + 1], lines[starts[0] + 1:ends[0]], lines[ends[0]:]


def device(line):
    """Terminals, model and parameters of an X line with four terminals."""
    words = line.split()
    if len(words) < 6 or any("=" in word for word in words[1:6]):
        raise NetlistError(f"the device line {line!r} does not have four terminals and a model")
    parameters = {}
    for word in words[6:]:
        name, _, value = word.partition("=")
        if not value:
            raise NetlistError(f"the device line {line!r} has a word {word!r} that is no parameter")
        parameters[name.lower()] = value
    for name in ("w", "l"):
        if name not in parameters:
            raise NetlistError(f"the device line {line!r} has no {name}")
    return words[0], words[1:5], words[5], parameters


# ---------------------------------------------------------------------------
# Merge
# ---------------------------------------------------------------------------
# Devices with the same model, gate, bulk, length and pair of source and
# drain nets are one device of as many fingers. A device whose source and
# drain are swapped against the first of its group has its source and drain
# areas swapped. A device with every terminal on one net is a shorted dummy
# and is left out. Capacitors are summed over each pair of nets.

def merge(body):
    groups, order, capacitors, others = {}, [], {}, []
    for line in body:
        if not line.strip() or line.startswith("*"):
            continue
        kind = line[0].upper()
        if kind == "X":
            name, (drain, gate, source, bulk), model, parameters = device(line)
            if len({drain, gate, source, bulk}) == 1:
                continue
            key = (model, gate, bulk, parameters["l"], frozenset((drain, source)),
                   tuple(sorted((k, v) for k, v in parameters.items() if k not in SIZES + ("ng",))))
            sizes = {size: number(parameters.get(size, "0")) for size in SIZES}
            fingers = int(round(number(parameters.get("ng", "1"))))
            if key not in groups:
                groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate, "bulk": bulk,
                               "model": model, "parameters": parameters, "ng": 0, "devices": 0,
                               **{size: 0.0 for size in SIZES}}
                order.append(key)
            group = groups[key]
            if drain != group["drain"]:
                sizes["as"], sizes["ad"] = sizes["ad"], sizes["as"]
                sizes["ps"], sizes["pd"] = sizes["pd"], sizes["ps"]
            for size in SIZES:
                group[size] += sizes[size]
            group["ng"] += fingers
            group["devices"] += 1
        elif kind == "C":
            words = line.split()
            if len(words) != 4:
                raise NetlistError(f"the capacitor line {line!r} is not 'name node node value'")
            pair = tuple(sorted(words[1:3]))
            capacitors[pair] = capacitors.get(pair, 0.0) + number(words[3])
        else:
            others.append(line)

    lines = []
    for index, key in enumerate(order):
        group = groups[key]
        fixed = " ".join(f"{k}={v}" for k, v in group["parameters"].items() if k not in SIZES + ("ng", "l"))
        lines.append(
            f"XM{index} {group['drain']} {group['gate']} {group['source']} {group['bulk']} {group['model']} "
            f"w={group['w']:.6g} l={group['parameters']['l']} ng={group['ng']} "
            f"as={group['as']:.6g} ad={group['ad']:.6g} ps={group['ps']:.6g} pd={group['pd']:.6g} {fixed}".rstrip())
    for index, (pair, value) in enumerate(sorted(capacitors.items())):
        if pair[0] != pair[1]:
            lines.append(f"CM{index} {pair[0]} {pair[1]} {value:.6g}")
    return lines + others, sum(groups[key]["devices"] for key in order), len(order)


def main():
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted cell")
    parser.add_argument("netlist", help="the extraction, one flat subcircuit")
    parser.add_argument("cell")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    try:
        head, body, tail = read(arguments.netlist, arguments.cell)
        merged, devices, kept = merge(body)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    if not kept:
        print(f"error: {arguments.netlist} holds no device of {arguments.cell}", file=sys.stderr)
        sys.exit(1)
    note = [f"* generated by scripts/merge_extracted.py from {arguments.netlist}: "
            f"{devices} devices merged into {kept}, wiring capacitance summed per pair of nets"]
    with open(arguments.out, "w") as handle:
        handle.write("\n".join(note + head + merged + tail) + "\n")
    print(f"{arguments.cell}: {devices} devices merged into {kept}")


if __name__ == "__main__":
    main()
