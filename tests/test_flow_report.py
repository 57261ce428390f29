import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "flow_report.py"
CASES = ROOT / "tests" / "cases"
STAGE = Path("ihp-sg13g2/readout/base")


def make_run(tmp_path, case):
    """Lay a case's reports out as the flow's work folder."""
    logs = tmp_path / "logs" / STAGE
    results = tmp_path / "results" / STAGE
    logs.mkdir(parents=True)
    results.mkdir(parents=True)
    for name in ("5_2_route.json", "6_report.json", "6_report.log"):
        shutil.copy(CASES / case / name, logs / name)
    shutil.copy(CASES / case / "6_final.sdc", results / "6_final.sdc")
    return tmp_path


def report(run):
    return subprocess.run([sys.executable, str(SCRIPT), str(run)], capture_output=True, text=True)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# KNOWN ANSWERS
def test_clean_run(tmp_path):
    result = report(make_run(tmp_path, "flow_clean"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "violations = 0",
        "setup_slack_ns = 39.1542",
        "hold_slack_ns = 0.1098",
    ]


def test_drc_and_antenna_violations_add_up_and_slacks_keep_their_sign(tmp_path):
    result = report(make_run(tmp_path, "flow_violations"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "violations = 5",
        "setup_slack_ns = -1.2345",
        "hold_slack_ns = -0.0213",
    ]


# MISSING OR GARBLED REPORTS
def test_truncated_timing_report_fails(tmp_path):
    result = report(make_run(tmp_path, "flow_garbled"))
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("path", [
    "logs/ihp-sg13g2/readout/base/5_2_route.json",
    "logs/ihp-sg13g2/readout/base/6_report.json",
    "logs/ihp-sg13g2/readout/base/6_report.log",
    "results/ihp-sg13g2/readout/base/6_final.sdc",
])
def test_missing_report_fails(tmp_path, path):
    run = make_run(tmp_path, "flow_clean")
    (run / path).unlink()
    result = report(run)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("old, new", [
    ('"finish__timing__hold__ws": 0.109842', '"finish__timing__hold_ws": 0.109842'),
    ('"finish__timing__hold__ws": 0.109842', '"finish__timing__hold__ws": null'),
    ('"finish__timing__hold__ws": 0.109842', '"finish__timing__hold__ws": "0.109842"'),
    ('"finish__timing__setup__ws": 39.1542', '"finish__timing__setup__ws": NaN'),
    ('"finish__timing__setup__ws": 39.1542', '"finish__timing__setup__ws": 1e+30'),
])
def test_unreadable_slack_fails(tmp_path, old, new):
    run = make_run(tmp_path, "flow_clean")
    edit(run / "logs" / STAGE / "6_report.json", old, new)
    result = report(run)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("old, new", [
    ('"detailedroute__route__drc_errors": 0,', ''),
    ('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 0.5'),
    ('"detailedroute__antenna__violating__nets": 0', '"detailedroute__antenna__violating__nets": -1'),
    ('"detailedroute__antenna__violating__nets": 0', '"detailedroute__antenna__violating__nets": "none"'),
])
def test_unreadable_violation_count_fails(tmp_path, old, new):
    run = make_run(tmp_path, "flow_clean")
    edit(run / "logs" / STAGE / "5_2_route.json", old, new)
    result = report(run)
    assert result.returncode != 0
    assert result.stdout == ""


# CORNERS AND DERATE
def test_a_run_without_the_fast_corner_fails(tmp_path):
    run = make_run(tmp_path, "flow_clean")
    edit(run / "logs" / STAGE / "6_report.log", "read_liberty -corner fast", "read_liberty")
    assert report(run).returncode != 0


@pytest.mark.parametrize("old, new", [
    ("set_timing_derate -late 1.0500\n", ""),
    ("set_timing_derate -late 1.0500", "set_timing_derate -late 1.1000"),
    ("set_timing_derate -early 0.9500", "set_timing_derate -early 1.0500"),
])
def test_a_run_without_the_derate_fails(tmp_path, old, new):
    run = make_run(tmp_path, "flow_clean")
    edit(run / "results" / STAGE / "6_final.sdc", old, new)
    assert report(run).returncode != 0
