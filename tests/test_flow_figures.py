import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import flow_figures  # noqa: E402

CASES = Path(__file__).parent / "cases" / "flow"
SCRIPT = ROOT / "flow" / "flow_figures.py"


def run_folder(tmp_path, *overlays, remove=()):
    """The clean run's reports with the files of some cases laid over them; logs and reports share a folder."""
    folder = tmp_path / "run"
    shutil.copytree(CASES / "clean", folder)
    for case in overlays:
        for path in (CASES / case).iterdir():
            shutil.copy(path, folder / path.name)
    for name in remove:
        (folder / name).unlink()
    return folder


def edit_metrics(folder, name, change):
    path = folder / name
    metrics = json.loads(path.read_text())
    change(metrics)
    path.write_text(json.dumps(metrics))


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), str(folder)],
                          capture_output=True, text=True, check=False)


def test_known_figures(tmp_path):
    done = run_script(run_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        "route_violations = 0",
        "setup_slack_ns = 13.6663",
        "hold_slack_ns = 0.1042",
        "cell_count = 427",
        "core_area_um2 = 15747.2",
    ]


def test_violations_are_counted(tmp_path):
    folder = run_folder(tmp_path, "violations")
    assert flow_figures.route_violations(folder, folder) == 2


# the slow corner binds setup and the fast one hold in one case, the other way round in the other
@pytest.mark.parametrize("case, setup, hold", [
    (None, 13.6663, 0.1042),
    ("swapped", 12.5, -0.0312),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_corner_in_either_order(tmp_path, case, setup, hold, reverse):
    folder = run_folder(tmp_path, *([case] if case else []))
    report = folder / "6_corner_slack.rpt"
    lines = report.read_text().splitlines()
    report.write_text("\n".join(reversed(lines) if reverse else lines) + "\n")
    assert flow_figures.worst_slacks(folder) == {"setup": setup, "hold": hold}


def test_physical_cells_are_left_out_of_the_count(tmp_path):
    folder = run_folder(tmp_path)
    edit_metrics(folder, "6_report.json",
                 lambda metrics: metrics.update({"finish__design__instance__count__class:tap_cell": 30}))
    assert flow_figures.cell_count_and_area(folder) == (427, 15747.2)


@pytest.mark.parametrize("name", ["5_2_route.json", "5_route_drc.rpt", "6_report.json", "6_corner_slack.rpt"])
def test_missing_report_fails(tmp_path, name):
    done = run_script(run_folder(tmp_path, remove=[name]))
    assert done.returncode != 0
    assert name in done.stderr
    assert done.stdout == ""


def test_garbled_slack_fails(tmp_path):
    done = run_script(run_folder(tmp_path, "garbled"))
    assert done.returncode != 0
    assert "0.1O42" in done.stderr


@pytest.mark.parametrize("value", ["1e+39", "nan", "-"])
def test_untimed_slack_fails(tmp_path, value):
    folder = run_folder(tmp_path)
    report = folder / "6_corner_slack.rpt"
    report.write_text(report.read_text().replace("slow setup 13.6663", f"slow setup {value}"))
    with pytest.raises(flow_figures.FigureError):
        flow_figures.worst_slacks(folder)


@pytest.mark.parametrize("key, value", [
    ("finish__design__core__area", "n/a"),
    ("finish__design__instance__count__class:sequential_cell", 72.5),
])
def test_garbled_metric_fails(tmp_path, key, value):
    folder = run_folder(tmp_path)
    edit_metrics(folder, "6_report.json", lambda metrics: metrics.update({key: value}))
    assert run_script(folder).returncode != 0


def test_missing_corner_fails(tmp_path):
    done = run_script(run_folder(tmp_path, "no_fast_hold"))
    assert done.returncode != 0
    assert "fast hold" in done.stderr


@pytest.mark.parametrize("name, key", [
    ("5_2_route.json", "detailedroute__route__drc_errors"),
    ("6_report.json", "finish__design__core__area"),
])
def test_missing_metric_fails(tmp_path, name, key):
    folder = run_folder(tmp_path)
    edit_metrics(folder, name, lambda metrics: metrics.pop(key))
    done = run_script(folder)
    assert done.returncode != 0
    assert key in done.stderr


def test_router_and_report_disagreeing_fails(tmp_path):
    folder = run_folder(tmp_path)
    shutil.copy(CASES / "violations" / "5_route_drc.rpt", folder)
    with pytest.raises(flow_figures.FigureError):
        flow_figures.route_violations(folder, folder)


def test_corner_given_twice_fails(tmp_path):
    folder = run_folder(tmp_path)
    report = folder / "6_corner_slack.rpt"
    report.write_text(report.read_text() + "fast hold 0.2000\n")
    with pytest.raises(flow_figures.FigureError):
        flow_figures.worst_slacks(folder)
