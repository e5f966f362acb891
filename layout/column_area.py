"""Area of the whole column: its drawn leaf cells, counted through the netlist, and an allowance for the wiring between them."""

import re
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "otp_column"

# kit model: number of nodes, parameters with their defaults (None = required)
MOS = {"w": None, "l": None, "ng": 1}
KIT_DEVICES = {
    "sg13_lv_nmos": (4, MOS),
    "sg13_lv_pmos": (4, MOS),
    "sg13_hv_nmos": (4, MOS),
    "sg13_hv_pmos": (4, MOS),
    "rppd": (3, {"w": None, "l": None, "b": 0}),
    "cap_cmim": (2, {"w": None, "l": None}),
}
COUNTS = ("ng", "b")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


class Subcircuit:
    def __init__(self, name, ports):
        self.name, self.ports = name, ports
        self.devices = []       # (instance, model, parameters)
        self.instances = []     # (instance, subcircuit, node count)
        self.wire_loads = []    # plain R and C elements, estimates of wiring with no area of their own


# netlist reading

def number(text, where):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text, source):
    lines = []
    for number_of_line, raw in enumerate(text.split("\n"), 1):
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number_of_line}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((f"{source}:{number_of_line}", line))
    return lines


def kit_device(model, nodes, given, where):
    node_count, allowed = KIT_DEVICES[model]
    if len(nodes) != node_count:
        raise NetlistError(f"{where}: {model} takes {node_count} nodes, the line gives {len(nodes)}")
    unknown = set(given) - set(allowed)
    if unknown:
        raise NetlistError(f"{where}: {model} has no parameter {', '.join(sorted(unknown))} here")
    parameters = {}
    for name, default in allowed.items():
        if name not in given:
            if default is None:
                raise NetlistError(f"{where}: {model} needs {name}=")
            parameters[name] = default
        elif name in COUNTS:
            count = number(given[name], where)
            if count != int(count) or count < (1 if name == "ng" else 0):
                raise NetlistError(f"{where}: {name}={given[name]} is not a count")
            parameters[name] = int(count)
        else:
            parameters[name] = number(given[name], where)
            if parameters[name] <= 0:
                raise NetlistError(f"{where}: {name}={given[name]} is not a size")
    return parameters


def parse(text, source, subcircuits=None):
    """Adds the subcircuits of one netlist file to subcircuits, keyed by name."""
    subcircuits = {} if subcircuits is None else subcircuits
    current = None
    for where, line in logical_lines(text, source):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt with no name")
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word])
            if current.name in subcircuits:
                raise NetlistError(f"{where}: subcircuit {current.name} is defined twice")
            subcircuits[current.name] = current
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends with no .subckt")
            current = None
        elif words[0] == ".end":
            continue
        elif current is None:
            raise NetlistError(f"{where}: '{words[0]}' outside a subcircuit")
        elif words[0][0] == "x":
            split = next((index for index, word in enumerate(words) if "=" in word), len(words))
            positional, assignments = words[:split], words[split:]
            if len(positional) < 3 or any("=" not in word for word in assignments):
                raise NetlistError(f"{where}: garbled instance line")
            given = {}
            for word in assignments:
                name, value = word.split("=", 1)
                if not name or not value or name in given:
                    raise NetlistError(f"{where}: garbled parameter '{word}'")
                given[name] = value
            model, nodes = positional[-1], positional[1:-1]
            if model in KIT_DEVICES:
                current.devices.append((words[0], model, kit_device(model, nodes, given, where)))
            elif given:
                raise NetlistError(f"{where}: parameters on a subcircuit instance are not read here")
            else:
                current.instances.append((words[0], model, len(nodes)))
        elif words[0][0] in "rc" and len(words) == 4:
            number(words[3], where)
            current.wire_loads.append(words[0])
        else:
            raise NetlistError(f"{where}: element '{words[0]}' is not read here")
    if current is not None:
        raise NetlistError(f"{source}: subcircuit {current.name} has no .ends")
    return subcircuits


def read_cells(folder):
    subcircuits = {}
    files = sorted(Path(folder).glob("*.spice"))
    if not files:
        raise NetlistError(f"{folder} holds no .spice file")
    for path in files:
        parse(path.read_text(), path.name, subcircuits)
    return subcircuits


def block_counts(subcircuits, top):
    """Instances of every subcircuit below top, at every level, as a Counter."""
    counts = Counter()

    def visit(name, path):
        if name not in subcircuits:
            raise NetlistError(f"subcircuit {name} (in {' / '.join(path)}) is defined nowhere")
        if name in path:
            raise NetlistError(f"subcircuit {name} contains itself")
        for instance, child, nodes in subcircuits[name].instances:
            if child in subcircuits and len(subcircuits[child].ports) != nodes:
                raise NetlistError(f"{name}.{instance}: {nodes} nodes for the {len(subcircuits[child].ports)} "
                                   f"ports of {child}")
            counts[child] += 1
            visit(child, path + [name])

    visit(top, [])
    return counts


# areas

# Top-level wiring between the cells, as a share of their summed area. The column has no floorplan of its
# own yet (it is placed with the array around it), so this is a planning allowance, not a drawn figure.
WIRING_ALLOWANCE = 0.20


def drawn_area(gds, block):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    tops = [cell for cell in layout.top_cells()]
    if [cell.name for cell in tops] != [block]:
        raise NetlistError(f"{gds}: top cells {[cell.name for cell in tops]}, expected {block} alone")
    return tops[0].dbbox().area()


def column_area(subcircuits, top, drawn):
    """Rows (block, count, area each) of every leaf cell below top, largest total first, and the cells' sum."""
    counts = block_counts(subcircuits, top)
    blocks = [name for name in counts if subcircuits[name].devices]
    for name in blocks:
        if subcircuits[name].instances:
            raise NetlistError(f"block {name} holds devices and subcircuits; only leaf cells are counted")
    undrawn = sorted(name for name in blocks if name not in drawn)
    if undrawn:
        raise NetlistError(f"leaf cells with no layout: {', '.join(undrawn)}")
    for name in drawn:
        if name not in counts:
            raise NetlistError(f"drawn cell {name} is not instantiated in {top}")
        if drawn[name] <= 0:
            raise NetlistError(f"drawn cell {name} has no area")
    rows = sorted(((name, counts[name], drawn[name]) for name in blocks), key=lambda row: -row[1] * row[2])
    return rows, sum(count * each for _, count, each in rows)


def drawn_blocks():
    with (ROOT / "signoff" / f"{TOP}.toml").open("rb") as handle:
        configuration = tomllib.load(handle)
    names = [cell["name"] for cell in configuration.get("cell", []) if "layout" in cell]
    if not names:
        raise NetlistError(f"signoff/{TOP}.toml names no drawn cell")
    return names


def main():
    try:
        names = drawn_blocks()
        if any(not (ROOT / "build" / "layout" / f"{name}.gds").is_file() for name in names):
            if subprocess.run(["make", "layout"], cwd=ROOT).returncode != 0:
                raise NetlistError("make layout failed")
        drawn = {name: drawn_area(ROOT / "build" / "layout" / f"{name}.gds", name) for name in names}
        rows, cells = column_area(read_cells(ROOT / "cells"), TOP, drawn)
    except (NetlistError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"column_area: {error}", file=sys.stderr)
        return 1

    print(f"Area of the column {TOP} (um2)")
    print(f"{'cell':18} {'count':>5} {'each':>9} {'total':>9}")
    for name, count, each in rows:
        print(f"{name:18} {count:5d} {each:9.1f} {count * each:9.1f}")
    allowance = WIRING_ALLOWANCE * cells
    print(f"{'cells':18} {'':5} {'':9} {cells:9.1f}")
    print(f"{'wiring allowance':18} {'':5} {'':9} {allowance:9.1f}  {WIRING_ALLOWANCE:.0%} of the cells")
    print(f"{'column':18} {'':5} {'':9} {cells + allowance:9.1f}")
    print()
    print("each: bounding box of the cell's GDS. Not counted: the anti-fuses, a bench model with no layout.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
