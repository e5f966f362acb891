"""Counts the column bench's correct bits against the fuses that its deck places."""

import os
import re
import sys
from pathlib import Path

# A programmed cell of up to this resistance reads as 1 in the normal range.
NORMAL_PROGRAMMED_MAX = 30e3
# In the margin range a 5 kOhm cell reads as 1 and a 30 kOhm cell as 0.
MARGIN_PROGRAMMED_MAX = 5e3
MARGIN_BLANK_MIN = 30e3
# The blank-margin range trips near 350 kOhm, so every cell that reads 1 in the normal range reads 1 there.
# A fuse at or above this resistance is a blank cell.
BLANK_MIN = 1e9

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FUSE = re.compile(r"^x\S*?fuse_([a-z]+)(\d+)\s+\S+\s+\S+\s+antifuse\b(.*)$", re.I | re.M)
BIT = re.compile(r"^\s*(done|data|weak|leaky)_([a-z]+?)(\d*)\s*=\s*(\S+)\s*$", re.M)


class BenchError(Exception):
    pass


def spice_number(word):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", word.strip().lower())
    if not match:
        raise BenchError(f"not a number: {word!r}")
    return float(match[1]) * SUFFIXES.get(match[2] or "", 1.0)


def fuses(netlist):
    """{pattern: {row: resistance}} of every antifuse instance named fuse_<pattern><row>."""
    found = {}
    for pattern, row, rest in FUSE.findall(netlist):
        values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", rest))
        if "r" not in values:
            raise BenchError(f"fuse {pattern}{row} has no resistance")
        found.setdefault(pattern.lower(), {})[int(row)] = spice_number(values["r"])
    if not found:
        raise BenchError("the deck places no fuse")
    return found


def expected(resistance):
    """(normal, margin, blank margin) reading of a cell, as the specification states it."""
    if resistance >= BLANK_MIN:
        return 0, 0, 0
    if resistance > NORMAL_PROGRAMMED_MAX:
        raise BenchError(f"a {resistance:g} Ohm cell has no specified reading")
    if resistance <= MARGIN_PROGRAMMED_MAX:
        return 1, 1, 1
    if resistance >= MARGIN_BLANK_MIN:
        return 1, 0, 1
    raise BenchError(f"a {resistance:g} Ohm cell has no specified margin reading")


def bits(log):
    """{(kind, pattern, row): 0 or 1} of the result lines that the deck printed."""
    found = {}
    for kind, pattern, row, value in BIT.findall(log):
        number = spice_number(value)
        if number not in (0.0, 1.0):
            raise BenchError(f"{kind}_{pattern}{row} = {value} is not a bit")
        found[(kind, pattern.lower(), int(row) if row else None)] = int(number)
    return found


def count(netlist, log):
    """(correct bits, correct leaky flags, patterns done) over every pattern. The bits are the normal bits,
    the margin bits and the weak flags."""
    placed, read = fuses(netlist), bits(log)
    correct = leaky_correct = done = 0
    for pattern, cells in sorted(placed.items()):
        if sorted(cells) != list(range(16)):
            raise BenchError(f"pattern {pattern} does not place rows 0 to 15")
        if ("done", pattern, None) not in read:
            raise BenchError(f"no done flag for pattern {pattern}")
        done += read[("done", pattern, None)]
        for row, resistance in cells.items():
            try:
                data, weak, leaky = (read[(kind, pattern, row)] for kind in ("data", "weak", "leaky"))
            except KeyError as missing:
                raise BenchError(f"no result for {missing.args[0]}") from None
            normal, margin, blank = expected(resistance)
            correct += (data == normal) + (data ^ weak == margin) + (weak == normal ^ margin)
            leaky_correct += leaky == normal ^ blank
    return correct, leaky_correct, done


def table(netlist, log):
    """Lines of bits written against bits read, a row of the column each."""
    placed, read = fuses(netlist), bits(log)
    lines = ["pattern row fuse_ohm  normal read  margin read  weak read  leaky read"]
    for pattern, cells in sorted(placed.items()):
        for row, resistance in sorted(cells.items()):
            normal, margin, blank = expected(resistance)
            data, weak, leaky = (read.get((kind, pattern, row), "?") for kind in ("data", "weak", "leaky"))
            margin_read = data ^ weak if "?" not in (data, weak) else "?"
            lines.append(f"{pattern:>7} {row:>3} {resistance:>8.3g}  {normal:>6} {data:>4}  {margin:>6} {margin_read:>4}"
                         f"  {normal ^ margin:>4} {weak:>4}  {normal ^ blank:>5} {leaky:>4}")
    return lines


def main(argv):
    folder = Path(argv[2] if len(argv) > 2 and argv[1] == "--table" else os.environ.get("SIGNOFF_DIR", "."))
    try:
        netlist, log = (folder / "run.sp").read_text(), (folder / "run.log").read_text()
        if len(argv) > 1 and argv[1] == "--table":
            print("\n".join(table(netlist, log)))
        correct, leaky_correct, done = count(netlist, log)
    except (OSError, BenchError) as error:
        print(f"column_bits: {error}", file=sys.stderr)
        return 1
    print(f"bits_correct = {correct}")
    print(f"leaky_correct = {leaky_correct}")
    print(f"patterns_done = {done}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
