#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# stress.py    Terminal voltages of every sg13_hv device against its limit
# ------------------------------------------------------------------------------
"""Voltage-stress scan of one ngspice raw file over the devices of a run folder.

Run as ``python3 benches/stress.py RAW RUN_SP CELLS_SPICE [--scope INSTANCE ...]
[--prefix NAME]``; prints ``NAME_ratio = R`` and ``NAME_volts = V``.
"""

import argparse
import itertools
import re
import sys

import numpy as np

OXIDE_LIMIT = 3.6
WELL_LIMIT = 10.8
GROUND = "0"

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
ISOLBOX = "isolbox"
LOW_VOLTAGE = "sg13_lv_"

MOS_TERMINALS = ("d", "g", "s", "b")
ISOLBOX_TERMINALS = ("isosub", "nwell", "bn")
DEPTH_LIMIT = 50


class DataError(Exception):
    pass


# ---------------------------------------------------------------- netlists

def logical_lines(path):
    """Lines of a SPICE file in lower case, continuations joined, comments and control blocks dropped."""
    try:
        with open(path) as handle:
            raw = handle.read().lower().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"cannot read {path}: {error}") from None
    lines, control = [], False
    for number, text in enumerate(raw, start=1):
        text = re.split(r";|\s\$", text, maxsplit=1)[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith(".control"):
            control = True
            continue
        if stripped.startswith(".endc"):
            control = False
            continue
        if control:
            continue
        if stripped.startswith("+"):
            if not lines:
                raise DataError(f"{path}:{number}: continuation without a line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def words(text):
    """Whitespace-separated words, with key = value joined and braced expressions kept whole."""
    text = re.sub(r"\s*=\s*", "=", text)
    found, depth, current = [], 0, ""
    for char in text:
        if char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
        if char.isspace() and depth == 0:
            if current:
                found.append(current)
            current = ""
        else:
            current += char
    if depth != 0:
        raise DataError(f"unbalanced brackets in '{text}'")
    if current:
        found.append(current)
    return found


def read_netlist(paths):
    """Subcircuits by name as (ports, instance lines), the top level's instance lines, and global nets."""
    subcircuits, top, global_nets = {}, [], {GROUND, "gnd"}
    for path in paths:
        inside = None
        for number, text in logical_lines(path):
            place = f"{path}:{number}"
            tokens = words(text)
            keyword = tokens[0]
            if keyword == ".subckt":
                if inside is not None:
                    raise DataError(f"{place}: .subckt inside {inside}")
                if len(tokens) < 2:
                    raise DataError(f"{place}: .subckt without a name")
                ports = []
                for token in tokens[2:]:
                    if "=" in token or token == "params:":
                        break
                    ports.append(token)
                inside = tokens[1]
                if inside in subcircuits:
                    raise DataError(f"{place}: subcircuit {inside} defined twice")
                subcircuits[inside] = (ports, [])
            elif keyword == ".ends":
                if inside is None:
                    raise DataError(f"{place}: .ends outside a subcircuit")
                inside = None
            elif keyword == ".global":
                global_nets.update(tokens[1:])
            elif keyword == ".end":
                break
            elif keyword.startswith("x"):
                instance = (place, tokens)
                (subcircuits[inside][1] if inside is not None else top).append(instance)
        if inside is not None:
            raise DataError(f"{path}: subcircuit {inside} has no .ends")
    return subcircuits, top, global_nets


def split_instance(place, tokens):
    """Name, nodes and model of an instance line, parameters dropped."""
    positional = [token for token in tokens[1:] if "=" not in token]
    if len(positional) < 2:
        raise DataError(f"{place}: instance {tokens[0]} has no nodes or no model")
    return tokens[0], positional[:-1], positional[-1]


def expand(subcircuits, top, global_nets):
    """Every leaf instance as (path, model, nodes), with nodes named as ngspice saves them."""
    leaves = []

    def walk(lines, prefix, mapping, depth):
        if depth > DEPTH_LIMIT:
            raise DataError(f"hierarchy deeper than {DEPTH_LIMIT} at {prefix}, is a subcircuit recursive?")

        def net(node):
            if node in global_nets:
                return GROUND if node == "gnd" else node
            if node in mapping:
                return mapping[node]
            return prefix + node

        for place, tokens in lines:
            name, nodes, model = split_instance(place, tokens)
            actual = [net(node) for node in nodes]
            if model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(actual):
                    raise DataError(f"{place}: {name} has {len(actual)} nodes, {model} has {len(ports)} ports")
                walk(body, f"{prefix}{name}.", dict(zip(ports, actual)), depth + 1)
            else:
                leaves.append((prefix + name, model, actual, place))

    walk(top, "", {}, 0)
    return leaves


# ---------------------------------------------------------------- limits

def checks_of(path, model, nodes, place):
    """(path, pair, node, node, limit) of every terminal pair that the stress rule bounds."""
    if model in (NMOS, PMOS):
        if len(nodes) != len(MOS_TERMINALS):
            raise DataError(f"{place}: {path} has {len(nodes)} terminals, a MOS device has 4")
        terminals = dict(zip(MOS_TERMINALS, nodes))
        found = [(path, f"{a}-{b}", terminals[a], terminals[b], OXIDE_LIMIT)
                 for a, b in itertools.combinations(MOS_TERMINALS, 2)]
        # An NMOS body on the substrate is covered by its own pairs.
        if model == PMOS:
            found.append((path, "b-substrate", terminals["b"], GROUND, WELL_LIMIT))
        return found
    if model == ISOLBOX:
        if len(nodes) != len(ISOLBOX_TERMINALS):
            raise DataError(f"{place}: {path} has {len(nodes)} terminals, an isolbox has 3")
        terminals = dict(zip(ISOLBOX_TERMINALS, nodes))
        return [(path, "isosub-nwell", terminals["isosub"], terminals["nwell"], OXIDE_LIMIT),
                (path, "nwell-bn", terminals["nwell"], terminals["bn"], WELL_LIMIT)]
    return []


def in_scope(path, scopes):
    return not scopes or any(path == scope or path.startswith(scope + ".") for scope in scopes)


# ---------------------------------------------------------------- raw files

def read_raw(path):
    """(name, type) of every variable and the points as rows, from an ngspice raw file of one real plot."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error}") from None

    header, position = {}, 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise DataError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line in ("Binary:", "Values:"):
            form = line
            break
        if line == "Variables:":
            header["variables"] = []
            continue
        if "variables" in header and line.startswith(("\t", " ")):
            fields = line.split()
            if len(fields) < 3:
                raise DataError(f"{path}: variable line '{line.strip()}' is garbled")
            header["variables"].append((fields[1].lower(), fields[2].lower()))
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise DataError(f"{path}: header line '{line}' is garbled")
        header[key.strip().lower()] = value.strip()

    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise DataError(f"{path}: no variable or point count in the header") from None
    flags = header.get("flags", "").lower().split()
    if "real" not in flags or "complex" in flags:
        raise DataError(f"{path}: flags '{header.get('flags', '')}', only real data is read")
    variables = header.get("variables", [])
    if count < 1 or len(variables) != count:
        raise DataError(f"{path}: {len(variables)} variables listed for a count of {count}")
    if points < 1:
        raise DataError(f"{path}: no points")

    if form == "Binary:":
        size = count * points * 8
        body = data[position:position + size]
        if len(body) != size:
            raise DataError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
        rest = data[position + size:]
        values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        text = data[position:].decode("latin-1")
        rest_at = text.find("Title:")
        rest = text[rest_at:].encode() if rest_at >= 0 else b""
        fields = (text[:rest_at] if rest_at >= 0 else text).split()
        if len(fields) != points * (count + 1):
            raise DataError(f"{path}: {len(fields)} values for {points} points of {count} variables and an index")
        try:
            table = np.array(fields, dtype=float).reshape(points, count + 1)
        except ValueError:
            raise DataError(f"{path}: the values are not all numbers") from None
        if not np.array_equal(table[:, 0], np.arange(points)):
            raise DataError(f"{path}: point indices out of order")
        values = table[:, 1:]
    if rest.strip():
        raise DataError(f"{path}: data after the first plot")
    if not np.all(np.isfinite(values)):
        raise DataError(f"{path}: a value is not finite")

    vectors = {name: values[:, k] for k, (name, _) in enumerate(variables)}
    if len(vectors) != count:
        raise DataError(f"{path}: a variable name appears twice")
    return variables, values


def node_voltages(variables, values):
    """Saved node voltages by node name, from v(node) or a bare name of type voltage."""
    nodes = {}
    for k, (name, kind) in enumerate(variables):
        match = re.fullmatch(r"v\(([^,()]+)\)", name)
        if match:
            nodes[match.group(1)] = values[:, k]
        elif kind == "voltage" and "(" not in name:
            nodes.setdefault(name, values[:, k])
    return nodes


# ---------------------------------------------------------------- scan

def scan(raw_path, netlist_paths, scopes=()):
    """The worst terminal pair over every scoped device and instant, and the devices left out."""
    subcircuits, top, global_nets = read_netlist(netlist_paths)
    leaves = [leaf for leaf in expand(subcircuits, top, global_nets) if in_scope(leaf[0], scopes)]
    if scopes and not leaves:
        raise DataError(f"no device under {', '.join(scopes)}")

    checks, low_voltage, unruled = [], 0, {}
    for path, model, nodes, place in leaves:
        found = checks_of(path, model, nodes, place)
        if found:
            checks += found
        elif model.startswith(LOW_VOLTAGE):
            low_voltage += 1
        else:
            unruled[model] = unruled.get(model, 0) + 1
    if not checks:
        raise DataError("no sg13_hv device or isolbox to scan")

    variables, values = read_raw(raw_path)
    scale_name, scale = variables[0][0], values[:, 0]
    voltages = node_voltages(variables, values)
    zero = np.zeros_like(scale)
    needed = sorted({node for check in checks for node in check[2:4]} - {GROUND})
    missing = [node for node in needed if node not in voltages]
    if missing:
        shown = ", ".join(missing[:8]) + (" and more" if len(missing) > 8 else "")
        raise DataError(f"{raw_path} lacks {len(missing)} node(s) that the scan needs: {shown}")

    worst = None
    for path, pair, first, second, limit in checks:
        difference = voltages.get(first, zero) - voltages.get(second, zero)
        index = int(np.argmax(np.abs(difference)))
        ratio = abs(difference[index]) / limit
        if worst is None or ratio > worst["ratio"]:
            worst = {"ratio": ratio, "volts": abs(difference[index]), "signed": difference[index],
                     "device": path, "pair": pair, "limit": limit, "at": scale[index]}
    worst.update(scale=scale_name, devices=len({check[0] for check in checks}),
                 low_voltage=low_voltage, unruled=unruled)
    return worst


def main(arguments):
    parser = argparse.ArgumentParser(prog="stress.py", description="Voltage stress of every sg13_hv device in a run.")
    parser.add_argument("raw")
    parser.add_argument("run_sp")
    parser.add_argument("cells_spice")
    parser.add_argument("--scope", action="append", default=[], help="instance path to scan, repeatable")
    parser.add_argument("--prefix", default="stress")
    options = parser.parse_args(arguments)
    if not re.fullmatch(r"[a-z][a-z0-9_]*", options.prefix):
        print(f"error: prefix '{options.prefix}' is not a lower-case figure name", file=sys.stderr)
        return 2
    try:
        worst = scan(options.raw, [options.run_sp, options.cells_spice], [scope.lower() for scope in options.scope])
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{options.prefix}_ratio = {worst['ratio']:.6g}")
    print(f"{options.prefix}_volts = {worst['volts']:.6g}")
    print(f"worst: {worst['device']} {worst['pair']} at {worst['signed']:+.4g} V against {worst['limit']:g} V, "
          f"{worst['scale']} {worst['at']:.6g}")
    unruled = ", ".join(f"{model} {count}" for model, count in sorted(worst["unruled"].items())) or "none"
    print(f"scanned {worst['devices']} devices; left out {worst['low_voltage']} sg13_lv devices "
          f"and kit cells without a stress rule ({unruled})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
