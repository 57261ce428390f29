import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("corners_report", Path(__file__).parent.parent / "benches" / "corners_report.py")
report = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(report)

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "timeout"
figure = "timeout.period_ms"
min = 0.7
max = 1.3
unit = "ms"
"""

CROSSINGS = """
include = "limits.toml"

[[corner]]
name = "ff_low"
process = "ff"
vdd = 1.08
temp = 70
res = "bcs"
cap = "bcs"
hbt = "bcs"
"""


def project(tmp_path, logs, values):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "crossings.toml").write_text(CROSSINGS)
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    for corner, log in logs.items():
        (spec / "timeout" / corner).mkdir(parents=True)
        (spec / "timeout" / corner / "run.log").write_text(log)
        (spec / "timeout" / corner / "cells.spice").write_text("* The cells of bench timeout\n.subckt timer vdd\n.ends\n")
    rows = "".join(f"timeout,{corner},{value},ms,schematic\n" for corner, value in values.items())
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + rows)
    return tmp_path


@pytest.fixture(autouse=True)
def fixed_commit(monkeypatch):
    monkeypatch.setattr(report, "commit", lambda root: "0000000")


# CORNERS

def test_corners_of_the_configuration_and_its_include(tmp_path):
    project(tmp_path, {}, {})
    assert report.corner_names("crossings.toml", tmp_path) == ["tt", "ff_low"]


# FIGURES

def test_figures_and_a_missed_row(tmp_path):
    root = project(tmp_path,
                   {"tt": "Doing analysis at TEMP = 27\ntmo_rise1 = 9.8e-04\nperiod_ms = 0.96\n",
                    "ff_low": "tmo_rise1 =  6.6e-04 from= 1e-05\nperiod_ms = 0.64\n"},
                   {"tt": 0.96, "ff_low": 0.64})
    text, missed = report.write("crossings.toml", "run", ["timeout"], "make crossings", root)
    assert missed == [("timeout", "ff_low", 0.64)]
    assert "| timeout | 0.7 to 1.3 ms | 0.96 | **0.64** (missed) | ff_low (-8.6 %) | schematic |" in text
    assert "| tmo_rise1 |  | 0.00098 | 0.00066 |" in text
    assert "| ff_low | ff | 1.08 | 70 | bcs | crossing |" in text
    assert "commit 0000000" in text


def test_a_figure_missing_at_one_corner_fails(tmp_path):
    root = project(tmp_path, {"tt": "tmo_rise1 = 1e-3\nperiod_ms = 0.96\n", "ff_low": "period_ms = 0.78\n"},
                   {"tt": 0.96, "ff_low": 0.78})
    with pytest.raises(report.ReportError, match="no tmo_rise1 at ff_low"):
        report.write("crossings.toml", "run", ["timeout"], "make crossings", root)


def test_a_run_without_a_value_fails(tmp_path):
    root = project(tmp_path, {"tt": "period_ms = 0.96\n", "ff_low": "period_ms = 0.78\n"}, {"tt": 0.96})
    with pytest.raises(report.ReportError, match="0 values at ff_low"):
        report.write("crossings.toml", "run", ["timeout"], "make crossings", root)


def test_a_blank_figure_fails(tmp_path):
    root = project(tmp_path, {"tt": "period_ms = 0.96\nperiod2_ms = \n", "ff_low": "period_ms = 0.78\n"},
                   {"tt": 0.96, "ff_low": 0.78})
    with pytest.raises(report.ReportError, match="period2_ms has no value"):
        report.write("crossings.toml", "run", ["timeout"], "make crossings", root)


def test_a_bench_without_a_row_fails(tmp_path):
    root = project(tmp_path, {"tt": "period_ms = 0.96\n"}, {"tt": 0.96})
    with pytest.raises(report.ReportError, match="no row judges bench settling"):
        report.write("crossings.toml", "run", ["settling"], "make crossings", root)


def test_the_netlist_column_names_extracted_cells(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "cells.spice").write_text("* pixel_array, extracted by Magic\n.subckt pixel_array vdd\n.ends\n* timer\n")
    assert report.netlist_of(folder) == "extracted pixel_array, the rest schematic"
    (folder / "cells.spice").write_text("* timer\n.subckt timer vdd\n.ends\n")
    assert report.netlist_of(folder) == "schematic"
    (folder / "cells.spice").unlink()
    with pytest.raises(report.ReportError, match="cells.spice is missing"):
        report.netlist_of(folder)


def test_a_row_of_named_corners_is_not_judged_elsewhere(tmp_path):
    root = project(tmp_path,
                   {"tt": "period_ms = 0.96\n", "ff_low": "period_ms = 0.64\n"},
                   {"tt": 0.96, "ff_low": 0.64})
    limits = (root / "limits.toml").read_text().replace('unit = "ms"\n', 'unit = "ms"\ncorners = ["tt"]\n')
    (root / "limits.toml").write_text(limits)
    text, missed = report.write("crossings.toml", "run", ["timeout"], "make crossings", root)
    assert missed == []
    assert "| timeout | 0.7 to 1.3 ms | 0.96 | (0.64) | tt (26.2 %) | schematic |" in text
