"""Merges the parallel MOS fingers of an extracted netlist into one device each, keeping every capacitor.

With the schematic given, a kit device other than a MOS that has exactly one counterpart of the same model
on the same nets in the schematic also takes its schematic name, so that a bench can reach its inner nodes
(a cmim's node 1, behind its series resistance) in both netlists.
"""

import argparse
import re
import sys
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "as", "ad", "ps", "pd", "ng")


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parse_device(line):
    """Name, drain, gate, source, bulk, model and parameters of one MOS line."""
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        raise NetlistError(f"not a MOS line: {line}")
    parameters = {}
    for field in fields[6:]:
        key, separator, text = field.partition("=")
        if not separator:
            raise NetlistError(f"parameter without a value: {field} in {line}")
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"no {key} in {line}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], parameters


def merge(lines):
    """The netlist's lines with each group of parallel fingers as one device of ng fingers."""
    groups = {}
    output = []
    for line in lines:
        if not is_device(line):
            output.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = parse_device(line)
        # Fingers drawn with drain and source swapped are the same device turned round.
        key = (model, gate, bulk, frozenset((drain, source)), round(value(parameters["l"]) * 1e12))
        if key not in groups:
            groups[key] = []
            output.append(key)
        groups[key].append((name, drain, source, parameters))
    return [line if isinstance(line, str) else merged_line(line, groups[line]) for line in output]


def is_device(line):
    fields = line.split()
    return len(fields) > 5 and fields[0][0] in "Xx" and fields[5] in MOS_MODELS


def terminals(fields):
    """Nets and model of an instance line: the model is the last field that is not a parameter."""
    positional = [index for index, field in enumerate(fields) if "=" not in field]
    last = positional[-1]
    return fields[1:last], fields[last]


def counterparts(lines):
    """Instance names of non-MOS subcircuit devices, keyed by model and nets, for the keys that occur once."""
    found = {}
    for line in lines:
        fields = line.split()
        if len(fields) < 3 or fields[0][0] not in "xX" or "=" in fields[1]:
            continue
        nets, model = terminals(fields)
        if model in MOS_MODELS or not nets:
            continue
        found.setdefault((model, frozenset(nets)), []).append(fields[0])
    return {key: names[0] for key, names in found.items() if len(names) == 1}


def renamed(lines, schematic_lines):
    """Extracted lines with each uniquely matched non-MOS device under its schematic name."""
    schematic = counterparts(schematic_lines)
    extracted = counterparts(lines)
    names = {extracted[key]: schematic[key] for key in extracted.keys() & schematic.keys()}
    result = []
    for line in lines:
        fields = line.split()
        if fields and fields[0] in names:
            line = " ".join([names[fields[0]]] + fields[1:])
        result.append(line)
    return result


def merged_line(key, fingers):
    model, gate, bulk = key[0], key[1], key[2]
    name, drain, source, first = fingers[0]
    totals = dict.fromkeys(SUMMED, 0.0)
    for _, finger_drain, _, parameters in fingers:
        turned = finger_drain != drain
        totals["w"] += value(parameters["w"])
        totals["ng"] += value(parameters.get("ng", "1"))
        for own, other in (("as", "ad"), ("ps", "pd"), ("ad", "as"), ("pd", "ps")):
            totals[own] += value(parameters.get(other if turned else own, "0"))
    kept = {key: text for key, text in first.items() if key not in SUMMED}
    parameters = " ".join(f"{key}={text}" for key, text in kept.items() if key != "l")
    sizes = (f"w={totals['w']:.6g} l={first['l']} ng={int(round(totals['ng']))} as={totals['as']:.6g} "
             f"ad={totals['ad']:.6g} ps={totals['ps']:.6g} pd={totals['pd']:.6g}")
    return f"{name} {drain} {gate} {source} {bulk} {model} {sizes} {parameters}".rstrip()


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--schematic", type=Path, help="the cell's schematic, for the names of its kit devices")
    options = parser.parse_args(arguments)
    lines = options.netlist.read_text().splitlines()
    if options.schematic:
        lines = renamed(lines, options.schematic.read_text().splitlines())
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{options.netlist} holds no subcircuit")
    merged = merge(lines)
    options.output.parent.mkdir(parents=True, exist_ok=True)
    header = f"* Generated by layout/merge_fingers.py from {options.netlist}; do not edit."
    options.output.write_text("\n".join([header] + merged) + "\n")
    fingers = sum(map(is_device, lines))
    print(f"{options.output}: {fingers} MOS fingers as {sum(map(is_device, merged))} devices")


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError) as error:
        sys.exit(f"merge_fingers: {error}")
