import subprocess

import pytest

from benchctl import ROOT

SCRIPT = ROOT / "flow" / "run_flow.sh"
BASE = "sky130hd/legramp_ctrl/base"
COLUMN = "sky130hd/legramp_column/base"

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0199]   Number of violations = 1.
[INFO DRT-0199]   Number of violations = {last}.
"""
VIOLATION = "violation type: Short\n    srcs: net1 net2\n    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
CORNERS = """activity_pins = 43
ports = 44
setup_slack_slow_ns = 36.6642
hold_slack_slow_ns = 0.7993
setup_slack_fast_ns = 38.9119
hold_slack_fast_ns = -0.0870
power_slow_uw = 98.1640
power_fast_uw = 158.2900
cell_area_um2 = 4200.5
"""
COLUMN_CORNERS = """activity_pins = 21
ports = 21
setup_slack_slow_ns = 40.1
hold_slack_slow_ns = 0.5
setup_slack_fast_ns = 44.2
hold_slack_fast_ns = 0.2
power_slow_uw = 0.1040
power_fast_uw = 0.2510
cell_area_um2 = 212.7
"""


def write_run(work, last=0, reported=0, corners=CORNERS, column_corners=COLUMN_CORNERS):
    (work / "logs" / BASE).mkdir(parents=True)
    (work / "reports" / BASE).mkdir(parents=True)
    (work / "logs" / BASE / "5_2_route.log").write_text(ROUTE_LOG.format(last=last))
    (work / "reports" / BASE / "5_route_drc.rpt").write_text(VIOLATION * reported)
    (work / "reports" / BASE / "legramp_corners.rpt").write_text(corners)
    column = work / "column" / "reports" / COLUMN
    column.mkdir(parents=True)
    (column / "legramp_corners.rpt").write_text(column_corners)
    return work


def read(work):
    result = subprocess.run(["bash", str(SCRIPT), "--reports-only", str(work)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_prints_every_figure(tmp_path):
    status, figures = read(write_run(tmp_path))
    assert status == 0
    assert figures == {
        "route_violations": 0,
        "setup_slack_slow_ns": 36.6642,
        "hold_slack_slow_ns": 0.7993,
        "setup_slack_fast_ns": 38.9119,
        "hold_slack_fast_ns": -0.087,
        "power_slow_uw": 98.164,
        "power_fast_uw": 158.29,
        "cell_area_um2": 4200.5,
        "power_column_slow_uw": 0.104,
        "power_shared_slow_uw": 98.06,
        "power_column_fast_uw": 0.251,
        "power_shared_fast_uw": 158.039,
        "column_logic_power_uw": 0.251,
        "column_cell_area_um2": 212.7,
    }


@pytest.mark.parametrize("slow, fast, worst", [("0.3000", "0.2000", 0.3), ("0.2000", "0.3000", 0.3)])
def test_column_power_is_the_worse_corner(tmp_path, slow, fast, worst):
    column = COLUMN_CORNERS.replace("0.1040", slow).replace("0.2510", fast)
    status, figures = read(write_run(tmp_path, column_corners=column))
    assert status == 0
    assert figures["column_logic_power_uw"] == worst


@pytest.mark.parametrize("column_corners", [
    "",
    "power_slow_uw = 61.889\n",
    "power_slow_uw = 1\npower_slow_uw = 2\npower_fast_uw = 3\n",
    COLUMN_CORNERS.replace("activity_pins = 21\n", ""),
    COLUMN_CORNERS.replace("activity_pins = 21", "activity_pins = 0"),
    COLUMN_CORNERS.replace("activity_pins = 21", "activity_pins = 20"),
    COLUMN_CORNERS.replace("cell_area_um2 = 212.7\n", ""),
])
def test_column_figures_missing_repeated_or_unannotated_fail(tmp_path, column_corners):
    status, figures = read(write_run(tmp_path, column_corners=column_corners))
    assert status != 0
    assert "column_logic_power_uw" not in figures


def test_controller_without_activity_fails(tmp_path):
    work = write_run(tmp_path, corners=CORNERS.replace("activity_pins = 43", "activity_pins = 0"))
    status, figures = read(work)
    assert status != 0
    assert "column_logic_power_uw" not in figures


@pytest.mark.parametrize("last, reported, expected", [(3, 1, 3), (0, 2, 2)])
def test_takes_the_larger_violation_count(tmp_path, last, reported, expected):
    status, figures = read(write_run(tmp_path, last, reported))
    assert status == 0
    assert figures["route_violations"] == expected


def test_missing_route_log_fails(tmp_path):
    work = write_run(tmp_path)
    (work / "logs" / BASE / "5_2_route.log").unlink()
    status, figures = read(work)
    assert status != 0
    assert figures == {}


def test_route_log_without_count_fails(tmp_path):
    work = write_run(tmp_path)
    (work / "logs" / BASE / "5_2_route.log").write_text("[INFO DRT-0198] Complete detail routing.\n")
    assert read(work)[0] != 0


def test_missing_route_report_fails(tmp_path):
    work = write_run(tmp_path)
    (work / "reports" / BASE / "5_route_drc.rpt").unlink()
    assert read(work)[0] != 0


def test_missing_corner_report_fails(tmp_path):
    work = write_run(tmp_path)
    (work / "reports" / BASE / "legramp_corners.rpt").unlink()
    status, figures = read(work)
    assert status != 0
    assert "setup_slack_slow_ns" not in figures


@pytest.mark.parametrize("corners", [
    CORNERS.replace("hold_slack_fast_ns = -0.0870\n", ""),
    CORNERS.replace("-0.0870", "nan"),
    CORNERS.replace("36.6642", "36.66.42"),
    CORNERS.replace("power_fast_uw = 158.290", "power_fast_uw ="),
    CORNERS + "setup_slack_slow_ns = 1.0\n",
])
def test_missing_or_garbled_figure_fails(tmp_path, corners):
    assert read(write_run(tmp_path, corners=corners))[0] != 0
