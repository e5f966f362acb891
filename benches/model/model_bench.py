"""Model bench: block runs give the model's parameters, then the model's trips against the transistors'."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "model"
MODEL_SOURCES = [ROOT / "model" / "otp_column_model.sv", ROOT / "model" / "model_trips.sv"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
# Each ngspice run is bounded by its own time-out, so a stalled run fails instead of hanging the bench.
RUN_LIMIT_S = 600


class BenchError(Exception):
    pass


def figures(text, names):
    """The named 'name = number' lines of a run's output; each must appear and be a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            try:
                value = float(match[2])
            except ValueError:
                raise BenchError(f"{match[1]} is not a number: {match[2]!r}") from None
            if not math.isfinite(value):
                raise BenchError(f"{match[1]} is not finite: {match[2]!r}")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("missing from the run's output: " + ", ".join(missing))
    return found


def straight_line(low_ohm, low_ua, high_ohm, high_ua):
    """Drive (V) and path (Ohm) of I = V / (R_path + R) through two points of the cell path."""
    if not (high_ohm > low_ohm > 0 and low_ua > high_ua > 0):
        raise BenchError(f"cell path points out of order: {low_ohm} Ohm {low_ua} uA, {high_ohm} Ohm {high_ua} uA")
    drive_v = (high_ohm - low_ohm) / (1e6 / high_ua - 1e6 / low_ua)
    path_ohm = drive_v * 1e6 / low_ua - low_ohm
    return drive_v, path_ohm


def error_pct(model_kohm, transistor_kohm):
    if transistor_kohm <= 0:
        raise BenchError(f"transistor trip must be positive, not {transistor_kohm}")
    return 100.0 * abs(model_kohm - transistor_kohm) / transistor_kohm


def deck(folder, name, body, parameters=None, includes=()):
    """Writes a deck that takes the corner's header and netlist, then the block's own body."""
    lines = [f"Model bench block run: {name}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".param {key}={value:.6g}" for key, value in (parameters or {}).items()]
    lines += [f".include {BENCH / body}", ".end", ""]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path


def ngspice(folder, path):
    log = folder / f"{path.stem}.log"
    try:
        run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                             timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{path.name} ran past {RUN_LIMIT_S} s") from None
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{path.name} failed (exit {run.returncode}), see {log}")
    for bad in ("Error", "error:", "doAnalyses", "Timestep too small", "simulation(s) aborted"):
        if bad in run.stdout or bad in run.stderr:
            raise BenchError(f"{path.name}: '{bad}' in its output, see {log}")
    return run.stdout


def load_at(level_mv, points):
    """bl's load (Ohm) at a bl level (mV), linear in the level between two (bl mV, cell uA) points."""
    (first_mv, first_ua), (second_mv, second_ua) = points
    if not (first_mv > 0 and second_mv > 0 and first_ua > 0 and second_ua > 0 and first_mv != second_mv):
        raise BenchError(f"bl load points unusable: {first_mv} mV {first_ua} uA, {second_mv} mV {second_ua} uA")
    first_ohm = first_mv * 1e3 / first_ua
    second_ohm = second_mv * 1e3 / second_ua
    return first_ohm + (second_ohm - first_ohm) * (level_mv - first_mv) / (second_mv - first_mv)


def blank_center_ohm(rbl_mv, points, drive_v, path_ohm):
    """The fuse whose cell current puts bl at rbl's level, where the blank-margin offset search is centred."""
    return drive_v * 1e6 / (rbl_mv * 1e3 / load_at(rbl_mv, points)) - path_ohm


def blank_parameters(reference_ua, rbl_mv, points, offset_mv):
    """Blank-margin load, ratio and offset; bl's load is taken at its level at the trip, rbl's plus the offset."""
    if not (reference_ua > 0 and rbl_mv > 0):
        raise BenchError(f"blank-margin reference unusable: {reference_ua} uA at {rbl_mv} mV")
    load_ohm = load_at(rbl_mv + offset_mv, points)
    return {"blank_load_ohm": load_ohm, "blank_reference_ua": reference_ua,
            "blank_load_ratio": load_ohm / (rbl_mv * 1e3 / reference_ua), "blank_offset_mv": offset_mv}


def cell_path(folder):
    """Drive, path and bl load of each range; the blank-margin load is left to the caller, as its points."""
    names = [f"{kind}_{range_name}_{point}_{unit}" for range_name in ("normal", "margin", "blank")
             for point in ("low", "high") for kind, unit in (("fuse", "ohm"), ("cell", "ua"), ("bl", "mv"))]
    found = figures(ngspice(folder, deck(folder, "cell_path", "cell_path.spice",
                                         includes=[ROOT / "benches" / "antifuse.spice"])), names)
    result = {}
    for range_name in ("normal", "margin", "blank"):
        low, high = ((found[f"fuse_{range_name}_{point}_ohm"], found[f"cell_{range_name}_{point}_ua"])
                     for point in ("low", "high"))
        drive_v, path_ohm = straight_line(*low, *high)
        result.update({f"{range_name}_drive_v": drive_v, f"{range_name}_path_ohm": path_ohm})
        if range_name != "blank":
            # load at the current nearest the trip: the bitline level over the cell current
            result[f"{range_name}_load_ohm"] = (found[f"bl_{range_name}_low_mv"] * 1e3
                                                / found[f"cell_{range_name}_low_ua"])
    blank_points = [(found[f"bl_blank_{point}_mv"], found[f"cell_blank_{point}_ua"]) for point in ("low", "high")]
    return result, blank_points


def reference(folder):
    names = [f"{kind}_{range_name}_{unit}" for range_name in ("normal", "margin", "blank")
             for kind, unit in (("reference", "ua"), ("rbl", "mv"))]
    return figures(ngspice(folder, deck(folder, "reference", "reference.spice")), names)


def sense_offset(folder, common_v, load_ohm):
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    found = figures(ngspice(folder, deck(folder, "sense_offset", "sense_offset.spice",
                                         {"common": common_v, "load": load_ohm}, includes=[stdcells])),
                    ["offset_mv", "offset_at_limit"])
    if found["offset_at_limit"] != 0:
        raise BenchError(f"latch offset {found['offset_mv']} mV lies at the end of the search")
    return found["offset_mv"]


def blank_offset(folder, center_ohm, tail_v):
    """Latch offset of the blank-margin range; the selected fuse is searched from 0.5 to 2 times center_ohm."""
    if not center_ohm > 0:
        raise BenchError(f"blank-margin fuse must be positive, not {center_ohm} Ohm")
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    parameters = {"fuse_low": 0.5 * center_ohm, "fuse_high": 2 * center_ohm, "steps": 9, "tail": tail_v}
    found = figures(ngspice(folder, deck(folder, "blank_offset", "blank_offset.spice", parameters,
                                         includes=[stdcells, ROOT / "benches" / "antifuse.spice"])),
                    ["blank_offset_mv", "read_one", "read_zero"])
    if found["read_one"] != 1 or found["read_zero"] != 1:
        raise BenchError(f"blank-margin latch offset lies outside a fuse of 0.5 to 2 times {center_ohm:.4g} Ohm")
    return found["blank_offset_mv"]


def margin_trip(folder):
    includes = [ROOT / "cells" / "otp_column.spice", ROOT / "benches" / "antifuse.spice",
                ROOT / "benches" / "row0_read.spice"]
    found = figures(ngspice(folder, deck(folder, "margin_trip", "margin_trip.spice", includes=includes)),
                    ["transistor_margin_trip_kohm", "sense_ns", "access_ns", "read_one", "read_zero"])
    if found["read_one"] != 1 or found["read_zero"] != 1:
        raise BenchError("the margin trip lies outside the bisection's bracket of 7 to 20 kOhm")
    return found


def blank_margin_trip(folder):
    includes = [ROOT / "cells" / "otp_column.spice", ROOT / "benches" / "antifuse.spice",
                ROOT / "benches" / "row0_read.spice"]
    found = figures(ngspice(folder, deck(folder, "blank_margin_trip", "blank_margin_trip.spice",
                                         includes=includes)),
                    ["transistor_blank_margin_trip_kohm", "blank_sense_ns", "blank_access_ns", "tail_v",
                     "read_one", "read_zero"])
    if found["read_one"] != 1 or found["read_zero"] != 1:
        raise BenchError("the blank-margin trip lies outside the bisection's bracket of 150 kOhm to 1.5 MOhm")
    return found


def write_parameters(path, parameters, corner):
    lines = [f"# model parameters at {corner}, written by benches/model/model_bench.py from its block runs"]
    lines += [f"{name} {value:.6g}" for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n")


def model_trips(folder):
    """The model's trips from folder/model.params, which model_trips.sv reads from its working folder."""
    program = folder / "model_trips.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(source) for source in MODEL_SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("iverilog failed: " + build.stderr.strip())
    run = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True,
                         timeout=RUN_LIMIT_S)
    (folder / "model_trips.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError("the model failed: " + (run.stdout + run.stderr).strip())
    return figures(run.stdout, ["model_margin_trip_kohm", "model_normal_trip_kohm", "model_blank_margin_trip_kohm"])


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")

    # block runs
    parameters, blank_points = cell_path(folder)
    legs = reference(folder)
    parameters["normal_reference_ua"] = legs["reference_normal_ua"]
    parameters["margin_reference_ua"] = legs["reference_margin_ua"]
    parameters["offset_mv"] = sense_offset(folder, legs["rbl_margin_mv"] / 1000, parameters["margin_load_ohm"])
    # A blank cell leaks as the bench anti-fuse does, 1 uA tanh(V / 0.1 V), so its scale is no block figure.
    parameters["leak_ua"] = 1.0

    # transistors, which also time the model's reads
    transistors = margin_trip(folder)
    parameters["sense_ns"] = transistors["sense_ns"]
    parameters["access_ns"] = transistors["access_ns"]
    blank = blank_margin_trip(folder)

    # blank-margin range, whose latch starts from the tail level of the column's reads
    center_ohm = blank_center_ohm(legs["rbl_blank_mv"], blank_points, parameters["blank_drive_v"],
                                  parameters["blank_path_ohm"])
    offset_mv = blank_offset(folder, center_ohm, blank["tail_v"])
    parameters.update(blank_parameters(legs["reference_blank_ua"], legs["rbl_blank_mv"], blank_points, offset_mv))
    parameters["blank_sense_ns"] = blank["blank_sense_ns"]
    parameters["blank_access_ns"] = blank["blank_access_ns"]

    # model
    write_parameters(folder / "model.params", parameters, corner)
    model = model_trips(folder)

    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    print(f"model_margin_trip_kohm = {model['model_margin_trip_kohm']:.4f}")
    print(f"model_normal_trip_kohm = {model['model_normal_trip_kohm']:.4f}")
    print(f"model_blank_margin_trip_kohm = {model['model_blank_margin_trip_kohm']:.4f}")
    print(f"transistor_margin_trip_kohm = {transistors['transistor_margin_trip_kohm']:.4f}")
    print(f"transistor_blank_margin_trip_kohm = {blank['transistor_blank_margin_trip_kohm']:.4f}")
    error = error_pct(model["model_margin_trip_kohm"], transistors["transistor_margin_trip_kohm"])
    print(f"margin_trip_error_pct = {error:.3f}")
    error = error_pct(model["model_blank_margin_trip_kohm"], blank["transistor_blank_margin_trip_kohm"])
    print(f"blank_margin_trip_error_pct = {error:.3f}")
    print(f"blank_tail_v = {blank['tail_v']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError) as problem:
        print(f"model bench: {problem}", file=sys.stderr)
        sys.exit(1)
