#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_fingers.py    Extracted netlist with parallel fingers merged
# ------------------------------------------------------------------------------
"""Magic writes every finger of a multi-finger transistor as its own device,
and keeps the array's dummy units, whose four terminals all sit on vss. Both
multiply the simulation time and change no current. This script writes the
same netlist with each group of parallel fingers as one device of ng fingers,
as the schematic has it, and without the fully shorted dummies. Every
capacitor and every other line is kept as Magic wrote it.

    python3 benches/merge_fingers.py EXTRACTED.spice MERGED.spice
"""

import re
import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
AREAS = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"not a value: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_device(line):
    """(name, drain, gate, source, bulk, model, parameters) of a MOS line."""
    words = line.split()
    if len(words) < 6:
        raise NetlistError(f"short device line: {line.strip()}")
    name, drain, gate, source, bulk, model = words[:6]
    parameters = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep or not value:
            raise NetlistError(f"bad parameter {word} in {name}")
        parameters[key.lower()] = value
    for key in ("w", "l") + AREAS:
        if key not in parameters:
            raise NetlistError(f"{name} has no {key}")
        number(parameters[key])
    return name, drain, gate, source, bulk, model, parameters


def merge(lines):
    """Lines of the merged netlist, and the counts of fingers and dummies removed."""
    output, groups, order = [], {}, []
    dropped = 0
    for line in lines:
        words = line.split()
        if not words or not words[0][0] in "xX" or len(words) < 6 or words[5] not in MOS_MODELS:
            output.append(line.rstrip("\n"))
            continue
        name, drain, gate, source, bulk, model, parameters = parse_device(line)
        if drain == gate == source == bulk:
            dropped += 1
            continue
        if "ng" in parameters or "m" in parameters:
            raise NetlistError(f"{name} already has ng or m")
        key = (model, gate, bulk, frozenset((drain, source)), parameters["w"], parameters["l"],
               tuple(sorted((k, v) for k, v in parameters.items() if k not in ("w", "l") + AREAS)))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": 0,
                           "area": {}, "perimeter": {}}
            order.append(key)
            output.append(key)
        group = groups[key]
        group["fingers"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + number(parameters[area])
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + number(parameters[perimeter])

    merged = []
    for item in output:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        group = groups[item]
        model, gate, bulk, _, width, length, others = item
        drain, source = group["drain"], group["source"]
        fingers = group["fingers"]
        # A finger whose drain and source are one net carries both areas on it.
        share = 2 if drain == source else 1
        words = [group["name"], drain, gate, source, bulk, model,
                 f"ad={group['area'][drain] / share:.6g}", f"pd={group['perimeter'][drain] / share:.6g}",
                 f"as={group['area'][source] / share:.6g}", f"ps={group['perimeter'][source] / share:.6g}",
                 f"w={number(width) * fingers:.6g}", f"l={length}"]
        if fingers > 1:
            words.append(f"ng={fingers}")
        words += [f"{key}={value}" for key, value in others]
        merged.append(" ".join(words))
    removed = sum(groups[key]["fingers"] - 1 for key in order)
    return merged, removed, dropped


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        with open(arguments[0]) as handle:
            lines = handle.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{arguments[0]}: no subcircuit")
        if any(line.startswith("+") for line in lines):
            raise NetlistError(f"{arguments[0]}: continuation lines are not read")
        merged, removed, dropped = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(arguments[1], "w") as handle:
        handle.write(f"* {arguments[1]}: written by benches/merge_fingers.py from {arguments[0]}\n")
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {arguments[1]}: {removed} fingers merged, {dropped} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
