import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "flow_figures.py"
CASE = ROOT / "tests" / "cases" / "flow_reports"


@pytest.fixture
def case(tmp_path):
    # The router's log is kept as .txt, and takes the name the flow gives it in the copy.
    shutil.copytree(CASE, tmp_path / "case")
    logs = tmp_path / "case" / "logs"
    (logs / "5_2_route.txt").rename(logs / "5_2_route.log")
    return tmp_path / "case"


def run(case):
    done = subprocess.run([sys.executable, str(SCRIPT), "--reports", str(case / "reports"), "--logs", str(case / "logs")],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def set_slack(case, corner, kind, value):
    path = case / "reports" / f"7_{corner}.rpt"
    path.write_text(re.sub(rf"^{kind}_slack_ns \S+$", f"{kind}_slack_ns {value}", path.read_text(), flags=re.MULTILINE))


def drc_entries(count):
    return "".join(f"  violation type: Short\n    srcs: net{k} net{k + 1}\n"
                   f"    bbox = ( 10, 20 ) - ( 10.5, 20.2 ) on Layer met1\n" for k in range(count))


# KNOWN ANSWERS
def test_known_case(case):
    code, figures, _ = run(case)
    assert code == 0
    assert figures == {
        "route_violations": 0,
        "antenna_violations": 0,
        "setup_slack_slow_ns": 0.4123,
        "hold_slack_slow_ns": 0.2051,
        "setup_slack_fast_ns": 5.1877,
        "hold_slack_fast_ns": 0.1302,
        "logic_power_mw": 0.2631,
        "logic_cells": 2104,
        "logic_area_um2": 19876.5,
    }


def test_negative_slack_passes_through_with_its_sign(case):
    set_slack(case, "slow", "setup", "-0.0250")
    set_slack(case, "fast", "hold", "-0.1100")
    code, figures, _ = run(case)
    assert code == 0
    assert figures["setup_slack_slow_ns"] == -0.025
    assert figures["hold_slack_fast_ns"] == -0.11


def test_power_in_milliwatts(case):
    edit(case / "reports" / "7_typical.rpt",
         "Total                  1.888000e-04   7.430000e-05   3.700000e-09   2.631037e-04 100.0%",
         "Total                  3.382791e-03 2.335743e-03 9.174714e-09 5.718543e-03 100.0%")
    code, figures, _ = run(case)
    assert code == 0
    assert figures["logic_power_mw"] == pytest.approx(5.7185, abs=1e-4)


# ROUTING COUNT
def test_last_router_count_is_taken(case):
    # 943, 452 and 0 in that order, so the last count is neither the first nor the largest
    edit(case / "logs" / "5_2_route.log", "Number of violations = 0.", "Number of violations = 3.")
    code, figures, _ = run(case)
    assert code == 0
    assert figures["route_violations"] == 3


@pytest.mark.parametrize("logged, entries", [(0, 2), (2, 0), (1, 4), (4, 1)])
def test_larger_of_log_and_report(case, logged, entries):
    edit(case / "logs" / "5_2_route.log", "Number of violations = 0.", f"Number of violations = {logged}.")
    (case / "reports" / "5_route_drc.rpt").write_text(drc_entries(entries))
    code, figures, _ = run(case)
    assert code == 0
    assert figures["route_violations"] == max(logged, entries)


def test_last_antenna_check_is_taken(case):
    edit(case / "logs" / "5_2_route.log", "Found 0 net violations.", "Found 1 net violations.")
    code, figures, _ = run(case)
    assert code == 0
    assert figures["antenna_violations"] == 1


# CORNERS KEPT APART
def test_corners_and_checks_are_not_swapped(case):
    set_slack(case, "slow", "setup", "0.1000")
    set_slack(case, "slow", "hold", "0.2000")
    set_slack(case, "fast", "setup", "0.3000")
    set_slack(case, "fast", "hold", "0.4000")
    code, figures, _ = run(case)
    assert code == 0
    assert [figures[name] for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns")] \
        == [0.1, 0.2, 0.3, 0.4]


# MISSING AND GARBLED INPUT
@pytest.mark.parametrize("path", ["logs/5_2_route.log", "reports/5_route_drc.rpt", "reports/7_slow.rpt",
                                  "reports/7_fast.rpt", "reports/7_typical.rpt"])
def test_missing_file_fails(case, path):
    (case / path).unlink()
    code, figures, error = run(case)
    assert code != 0
    assert figures == {}
    assert "missing" in error


@pytest.mark.parametrize("path, old, new", [
    ("logs/5_2_route.log", "[INFO DRT-0198] Complete detail routing.", "[INFO DRT-0195] Start 18th optimization iteration."),
    ("logs/5_2_route.log", "Number of violations = ", "Number of violations: "),
    ("logs/5_2_route.log", "[INFO ANT-0002] Found", "[INFO ANT-0002] Saw"),
    ("reports/7_slow.rpt", "setup_slack_ns 0.4123", "setup_slack_ns INF"),
    ("reports/7_fast.rpt", "hold_slack_ns 0.1302", "hold_slack_ns 1e+30"),
    ("reports/7_fast.rpt", "hold_slack_ns 0.1302", "hold slack 0.1302"),
    ("reports/7_slow.rpt", "setup_slack_ns 0.4123\n", "setup_slack_ns 0.4123\nsetup_slack_ns 0.5000\n"),
    ("reports/7_typical.rpt", "Total                  1.888000e-04", "Total                  9.888000e-04"),
    ("reports/7_typical.rpt", "== power\n", "== watts\n"),
    ("reports/7_typical.rpt", "logic_cells 2104\n", ""),
])
def test_garbled_input_fails(case, path, old, new):
    edit(case / path, old, new)
    code, figures, error = run(case)
    assert code != 0
    assert figures == {}
    assert error.startswith("error:")


def test_empty_report_fails(case):
    (case / "reports" / "7_slow.rpt").write_text("")
    code, figures, _ = run(case)
    assert code != 0
    assert figures == {}
