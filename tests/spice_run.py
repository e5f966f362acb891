"""Runs a deck in ngspice for the measurement tests and reads back the figures that it prints."""

import re
import shutil
import subprocess

import pytest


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
