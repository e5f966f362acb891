"""Datasheet pictures of the column, drawn from the output folder of a sign-off run."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

IMAGES = Path(__file__).resolve().parent / "images"
DRAWN = ("sense_amp", "precharge", "reference", "vpp_clamp", "vpp_switch", "wl_shifter", "bitcell")
WIDTH_INCHES = 8.0
DPI = 100
STYLE = {
    "font.family": "DejaVu Sans",
    "font.size": 8.5,
    "axes.titlesize": 9.5,
    "axes.labelsize": 8.5,
    "axes.grid": True,
    "grid.color": "#d0d0d0",
    "grid.linewidth": 0.5,
    "lines.linewidth": 1.1,
    "legend.fontsize": 7.5,
    "legend.frameon": False,
    "figure.facecolor": "white",
    "savefig.facecolor": "white",
    "path.simplify": True,
}
# a figure differs from the run's own log by at most this fraction, or the rerun is not that run
RERUN_TOLERANCE = 1e-3


class PlotError(Exception):
    pass


# run folders and their decks

def column_spec(output):
    spec = output / "otp_column" / "spec"
    if not spec.is_dir():
        raise PlotError(f"{spec} is missing: no sign-off output of the column in {output}")
    return spec


def run_folder(output, bench, where):
    folder = column_spec(output) / bench / where
    for name in ("run.sp", "cells.spice"):
        if not (folder / name).is_file():
            raise PlotError(f"run folder {folder} has no {name}")
    return folder


def netlist_kind(folder):
    text = (folder / "cells.spice").read_text()
    extracted = [block for block in DRAWN if re.search(rf"(?m)^\* {block}, extracted\b", text)]
    if len(extracted) == len(DRAWN):
        return f"the {len(DRAWN)} drawn cells extracted, the logic cells as schematics"
    if extracted:
        return f"schematic with {', '.join(extracted)} extracted, the other drawn blocks as schematics"
    return "schematic, no block extracted"


def corner_conditions(folder):
    first = (folder / "run.sp").read_text().split("\n", 1)[0]
    match = re.match(r"\* run at ([^,]+), ([^,]+), ([^,]+)", first)
    if not match:
        raise PlotError(f"{folder / 'run.sp'} does not begin with its corner line ('* run at ...')")
    return ", ".join(match.groups())


def relative(output, folder):
    return folder.relative_to(output).as_posix()


def printed_figures(text):
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", text):
        figures[name] = float(value)
    return figures


# rerun of a deck with its waveforms written out

def rerun(output, folder, vectors, scratch):
    spice = output / "otp_column" / "spice"
    if not (spice / ".spiceinit").is_file():
        raise PlotError(f"{spice} has no .spiceinit, so the kit's models cannot be loaded")
    if shutil.which("ngspice") is None:
        raise PlotError("ngspice is not on the PATH")

    copy = scratch / folder.parent.name / folder.name
    shutil.copytree(folder, copy)
    for path in [copy, *copy.iterdir()]:
        path.chmod(path.stat().st_mode | 0o200)

    deck = (copy / "run.sp").read_text()
    control = deck.find("\n.control")
    tran = re.compile(r"(?m)^tran\s.*$").search(deck, control if control >= 0 else len(deck))
    if control < 0 or tran is None:
        raise PlotError(f"{folder / 'run.sp'} has no tran line in a .control block")
    names = " ".join(vectors)
    deck = (deck[:tran.start()] + f"save {names}\n" + tran.group(0)
            + f"\nset wr_singlescale\nset wr_vecnames\nwrdata waves.txt {names}" + deck[tran.end():])
    (copy / "run.sp").write_text(deck)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spice.resolve()))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=copy, env=environment,
                            capture_output=True, text=True)
    (copy / "rerun.log").write_text(result.stdout + result.stderr)
    errors = [line for line in result.stderr.splitlines() if line.startswith("Error")]
    if result.returncode != 0 or not (copy / "waves.txt").is_file():
        detail = "; ".join(errors[:3]) or f"exit code {result.returncode}"
        raise PlotError(f"rerun of {folder / 'run.sp'} wrote no waveforms ({detail})")

    # The picture must show the run that was signed off, so its printed figures must come back.
    own = printed_figures((folder / "run.log").read_text()) if (folder / "run.log").is_file() else {}
    again = printed_figures(result.stdout)
    if not own:
        raise PlotError(f"{folder / 'run.log'} is missing or prints no figure to compare the rerun with")
    for name, value in own.items():
        if name not in again or abs(again[name] - value) > RERUN_TOLERANCE * abs(value) + 1e-12:
            raise PlotError(f"rerun of {folder} gives {name} = {again.get(name)}, the run's own log {value}")
    return read_waves(copy / "waves.txt", vectors)


def read_waves(path, vectors):
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header != ["time", *(vector.lower() for vector in vectors)]:
        raise PlotError(f"{path}: columns {header} do not match the vectors asked for, {vectors}")
    columns = [[] for _ in header]
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise PlotError(f"{path} line {number}: {len(fields)} fields, {len(header)} expected")
        for column, field in zip(columns, fields):
            column.append(float(field))
    if len(columns[0]) < 10:
        raise PlotError(f"{path} holds {len(columns[0])} time points")
    return {"time": columns[0], **dict(zip(vectors, columns[1:]))}


# figure frame

def figure(rows, height, title):
    plt.rcdefaults()
    plt.rcParams.update(STYLE)
    fig, axes = plt.subplots(rows, 1, figsize=(WIDTH_INCHES, height), sharex=True, squeeze=False)
    fig.suptitle(title, fontsize=10.5)
    return fig, axes[:, 0]


def save(fig, name, footnote):
    fig.text(0.01, 0.01, footnote, fontsize=6.5, color="#404040", va="bottom", ha="left", wrap=True)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    IMAGES.mkdir(parents=True, exist_ok=True)
    target = IMAGES / name
    # no Software or date key in the file, so a rerun writes the same bytes
    fig.savefig(target, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    return target


def rerun_footnote(output, folder):
    return (f"Made by doc/plots.py by rerunning the sign-off run's own deck ({relative(output, folder)}/run.sp) "
            f"with its waveforms written out.\nNetlist: {netlist_kind(folder)}. "
            f"Corner {folder.name.split('_vdd_')[0]} ({corner_conditions(folder)}).")


# read at ss_cold

READ_VECTORS = ["v(rd)", "v(xcolumn.sae)", "v(dout)", "v(xcolumn.wlb)", "v(xcolumn.bl)", "v(xcolumn.rbl)",
                "v(margin)"]


def fuse_labels(folder, rows):
    labels = {}
    for row, value in re.findall(r"(?m)^xfuse(\d+)\s+\S+\s+\S+\s+antifuse\s+r=(\S+)", (folder / "run.sp").read_text()):
        labels[int(row)] = "blank" if value.lower() in ("1e12", "1t") else value.replace("k", " kOhm")
    missing = [row for row in rows if row not in labels]
    if missing:
        raise PlotError(f"{folder / 'run.sp'} has no antifuse line for rows {missing}")
    return labels


def plot_read(output, folder, waves):
    time = [t * 1e9 for t in waves["time"]]
    fuses = fuse_labels(folder, range(4))

    fig, (logic, boost, bitlines) = figure(3, 6.4, "Four reads of the column at ss_cold")
    logic.plot(time, waves["v(rd)"], color="#1f4e9c", label="rd")
    logic.plot(time, waves["v(xcolumn.sae)"], color="#d07000", label="sae")
    logic.plot(time, waves["v(dout)"], color="#2a8a2a", label="dout", linewidth=1.6)
    logic.set_ylabel("V")
    logic.set_ylim(-0.1, 1.75)
    logic.legend(loc="center left", bbox_to_anchor=(0.01, 0.45))
    boost.plot(time, waves["v(xcolumn.wlb)"], color="#7a2a9a", label="wlb")
    boost.set_ylabel("V")
    boost.legend(loc="lower right")
    bitlines.plot(time, [v * 1e3 for v in waves["v(xcolumn.bl)"]], color="#b02020", label="bl")
    bitlines.plot(time, [v * 1e3 for v in waves["v(xcolumn.rbl)"]], color="#404040", label="rbl")
    bitlines.set_ylabel("mV")
    bitlines.set_xlabel("time (ns)")
    bitlines.legend(loc="upper right", ncol=2)

    # one label per rd edge: its row, the fuse on it and the range pin at that moment
    half = 0.5 * max(waves["v(rd)"])
    edges = [i for i in range(1, len(time)) if waves["v(rd)"][i - 1] < half <= waves["v(rd)"][i]]
    if len(edges) != 4:
        raise PlotError(f"the rerun of {folder} shows {len(edges)} rd edges, 4 expected")
    for row, index in enumerate(edges):
        ranged = "margin" if waves["v(margin)"][index] > half else "normal"
        logic.annotate(f"row {row}: {fuses[row]}, {ranged}", (time[index], 1.0),
                       xycoords=("data", "axes fraction"), xytext=(2, -3), textcoords="offset points",
                       va="top", fontsize=7.5)
    return save(fig, "read_ss_cold.png", rerun_footnote(output, folder))


# trip points against corner

def values(output):
    path = column_spec(output) / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value", "unit"} <= set(rows[0]):
        raise PlotError(f"{path} has no row, where, value and unit columns")
    return rows, path


def row_values(rows, name, path):
    found = []
    for entry in rows:
        if entry["row"] == name:
            try:
                found.append((entry["where"], float(entry["value"])))
            except ValueError:
                raise PlotError(f"{path}: {name} at {entry['where']} has no number ({entry['value']!r})")
    if not found:
        raise PlotError(f"{path} has no figure of row {name}")
    return found


def plot_trips(output):
    rows, path = values(output)
    margin = row_values(rows, "trip_margin", path)
    normal = row_values(rows, "trip_normal", path)
    corners = [where for where, _ in margin]
    if [where for where, _ in normal] != corners:
        raise PlotError(f"{path}: trip_margin and trip_normal are not given at the same corners")
    folders = [run_folder(output, "trip", corner) for corner in corners]
    kinds = {netlist_kind(folder) for folder in folders}
    ticks = [f"{corner}\n{corner_conditions(folder)}" for corner, folder in zip(corners, folders)]

    fig, (upper, lower) = figure(2, 5.6, "Trip points of the column against corner, untrimmed")
    places = range(len(corners))
    panels = [(upper, margin, (8, 13), "trip_margin (kOhm)", (6.5, 14.5)),
              (lower, normal, (60, 150), "trip_normal (kOhm)", (40, 170))]
    for axis, figures, (low, high), label, limits in panels:
        axis.axhline(low, color="#b02020", linestyle="--", linewidth=0.9)
        axis.axhline(high, color="#b02020", linestyle="--", linewidth=0.9, label=f"row limits {low} and {high}")
        axis.plot(places, [value for _, value in figures], "o", color="#1f4e9c", label="sign-off figure")
        for place, (_, value) in zip(places, figures):
            axis.annotate(f"{value:.4g}", (place, value), xytext=(7, -3), textcoords="offset points", fontsize=7.5)
        axis.set_ylabel(label)
        axis.set_ylim(*limits)
        axis.set_xlim(-0.5, len(corners) - 0.3)
    upper.axhspan(9, 11, color="#2a8a2a", alpha=0.15, linewidth=0, label="stretch 9 to 11")
    upper.legend(loc="upper left", ncol=3)
    lower.legend(loc="upper left", ncol=2)
    lower.set_xticks(list(places), ticks)

    footnote = (f"Made by doc/plots.py from the sign-off run's own values ({relative(output, path)}, rows "
                f"trip_margin and trip_normal).\nNetlist: {' / '.join(sorted(kinds))}. "
                f"Corners as named under the axis.")
    return save(fig, "trips.png", footnote)


# pulse on VPP with the chip unpowered

PULSE_CELLS = [f"i(vsense{row})" for row in range(16)]
PULSE_VECTORS = ["v(vpp)", "v(xcolumn.vpp_col)", "v(xcolumn.en_hv)", *PULSE_CELLS]


def pulse_folder(output):
    rows, path = values(output)
    where, _ = max(row_values(rows, "pulse_cell_current", path), key=lambda pair: pair[1])
    match = re.fullmatch(r"(\S+) vdd=(\S+)", where)
    if not match:
        raise PlotError(f"{path}: pulse_cell_current at '{where}' names no held vdd")
    corner, held = match.groups()
    return run_folder(output, "pulse", f"{corner}_vdd_{held}")


def plot_pulse(output, folder, waves):
    corner, held = folder.name.split("_vdd_")
    time = [t * 1e9 for t in waves["time"]]
    largest = max(PULSE_CELLS, key=lambda name: max(abs(i) for i in waves[name]))
    row = int(re.search(r"\d+", largest).group(0))

    fig, (pad, cell) = figure(2, 5.2, f"Pulse of 3.3 V on VPP, chip unpowered, VDD held at {held} V, {corner}")
    pad.plot(time, waves["v(vpp)"], color="#1f4e9c", label="vpp (pad)")
    pad.plot(time, waves["v(xcolumn.vpp_col)"], color="#b02020", label="vpp_col")
    pad.plot(time, waves["v(xcolumn.en_hv)"], color="#d07000", label="en_hv")
    pad.set_ylabel("V")
    pad.legend(loc="upper right")
    cell.plot(time, [i * 1e9 for i in waves[largest]], color="#2a8a2a", label=f"cell {row}, the largest of 16")
    cell.set_ylabel("cell current (nA)")
    cell.set_xlabel("time (ns)")
    cell.legend(loc="upper right")
    return save(fig, "pulse.png", rerun_footnote(output, folder))


# program ramp at fs_hot

PROGRAM_VECTORS = ["v(vpp)", "v(xcolumn.vpp_col)", "i(vload_sense)", "v(prog)"]


def plot_program(output, folder, waves):
    time = [t * 1e6 for t in waves["time"]]
    drop = [(pad - column) * 1e3 for pad, column in zip(waves["v(vpp)"], waves["v(xcolumn.vpp_col)"])]

    fig, (ramp, loss, load) = figure(3, 6.4, "Program mode at fs_hot: 20 us ramp of VPP, 4 mA load on vpp_col")
    ramp.plot(time, waves["v(vpp)"], color="#1f4e9c", label="vpp (pad)")
    ramp.plot(time, waves["v(xcolumn.vpp_col)"], color="#b02020", label="vpp_col")
    ramp.plot(time, waves["v(prog)"], color="#808080", linewidth=0.9, label="prog")
    ramp.set_ylabel("V")
    ramp.legend(loc="upper left")
    loss.plot(time, drop, color="#7a2a9a", label="vpp - vpp_col")
    loss.set_ylim(0, 200)
    loss.set_ylabel("drop (mV)")
    loss.legend(loc="upper right")
    load.plot(time, [i * 1e3 for i in waves["i(vload_sense)"]], color="#2a8a2a", label="load current")
    load.set_ylabel("load (mA)")
    load.set_xlabel("time (us)")
    load.legend(loc="lower right")

    # drop at the moment the bench measures it, prog low and VPP settled
    at = min(range(len(time)), key=lambda index: abs(time[index] - 23.9))
    loss.annotate(f"{drop[at]:.1f} mV at {waves['i(vload_sense)'][at] * 1e3:.2f} mA", (time[at], drop[at]),
                  xytext=(-120, 25), textcoords="offset points", fontsize=7.5,
                  arrowprops={"arrowstyle": "->", "linewidth": 0.7})
    return save(fig, "program_ramp.png", rerun_footnote(output, folder))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default="build/signoff", type=Path,
                        help="output folder of a sign-off run (default build/signoff)")
    output = parser.parse_args(argv).output.resolve()
    try:
        with tempfile.TemporaryDirectory(prefix="otp_plots_") as scratch:
            scratch = Path(scratch)
            waveforms = [(plot_read, run_folder(output, "read_cells", "ss_cold"), READ_VECTORS),
                         (plot_pulse, pulse_folder(output), PULSE_VECTORS),
                         (plot_program, run_folder(output, "program", "fs_hot"), PROGRAM_VECTORS)]
            # two ngspice runs at a time, one thread each; matplotlib draws in this thread only
            with ThreadPoolExecutor(max_workers=2) as pool:
                jobs = [pool.submit(rerun, output, folder, vectors, scratch) for _, folder, vectors in waveforms]
                targets = [plot_trips(output)]
                for (draw, folder, _), job in zip(waveforms, jobs):
                    targets.append(draw(output, folder, job.result()))
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for target in targets:
        print(f"{target.relative_to(IMAGES.parent.parent)}  {math.ceil(target.stat().st_size / 1024)} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
