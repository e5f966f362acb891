"""Runs a deck in ngspice for the measurement tests and reads back the figures that it prints."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]


def run_deck(folder, deck, timeout=120):
    """Writes deck as run.sp in folder, runs it in batch mode there and returns its numeric figures and log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return figures, result.stdout + result.stderr


def bench_deck(bench, replace=(), params=None, vdd=1.2):
    """The deck benches/BENCH with each (old, new) text of replace swapped, vdd set below its title and params
    set ahead of its .control section."""
    deck = (ROOT / "benches" / bench).read_text()
    for old, new in replace:
        if old not in deck:
            pytest.fail(f"benches/{bench} holds no '{old.strip()}'")
        deck = deck.replace(old, new)
    overrides = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    title, body = deck.split("\n", 1)
    return f"{title}\n.param vdd={vdd}\n{body.replace('.control', overrides + '.control', 1)}"
