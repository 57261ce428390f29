import math

import numpy as np
import pytest

from sunline import model_bench as bench
from sunline import pixel_model as model
from sunline.measure import MeasureError

VDD = 1.2


def charge_current(capacitance, leakage):
    """The source current of the charge ramps: C dV/dt taken from pd, less the leakage it feeds."""
    time = np.linspace(25e-6, 274e-6, 24901)
    slope = np.where((time > 30e-6) & (time < 50e-6), -0.39 / 20e-6, 0.0)
    slope = np.where((time > 52e-6) & (time < 72e-6), 0.39 / 20e-6, slope)
    return time, -capacitance * slope - leakage


def test_capacitance_of_known_ramps():
    time, current = charge_current(1.1e-12, 3e-12)
    assert bench.pd_capacitance(time, current, 0.39 / 20e-6) == pytest.approx(1.1e-12, rel=1e-6)


def test_capacitance_with_swapped_ramps_fails():
    time, current = charge_current(1.1e-12, 0.0)
    with pytest.raises(MeasureError):
        bench.pd_capacitance(time, -current, 0.39 / 20e-6)


def test_stair_gives_the_discharging_current():
    time, current = charge_current(1.1e-12, 3e-12)
    levels = bench.stair_leakage(time, current)
    assert [below for below, _ in levels] == [0.39, 0.3, 0.2, 0.1, 0.03]
    assert all(value == pytest.approx(3e-12) for _, value in levels)


def ramp(slope, delay, start=30e-6):
    """pd falling from vref + 25 mV at slope, and req rising delay after the crossing."""
    time = np.linspace(start - 1e-6, start + 0.1 / slope, 20001)
    pd = np.where(time < start, 0.825, 0.825 - slope * (time - start))
    crossing = start + 0.025 / slope
    req = np.where(time > crossing + delay, VDD, 0.0)
    return time, pd, req


def test_ramp_delay_and_slope():
    time, pd, req = ramp(1e3, 150e-9)
    delay, slope = bench.ramp_delay(time, pd, req, 0.8, VDD / 2, 29e-6)
    assert delay == pytest.approx(150e-9, abs=2e-9)
    assert slope == pytest.approx(1e3, rel=1e-3)


def test_trip_above_vref_gives_a_negative_delay():
    time, pd, req = ramp(1e3, -2e-6)
    delay, _ = bench.ramp_delay(time, pd, req, 0.8, VDD / 2, 29e-6)
    assert delay == pytest.approx(-2e-6, abs=2e-9)


def test_req_before_the_ramp_line_fails():
    time, pd, req = ramp(1e3, -20e-6)
    with pytest.raises(MeasureError):
        bench.ramp_delay(time, pd, req, 0.8, VDD / 2, 29e-6)


def test_one_shot_of_a_known_pulse():
    time = np.linspace(0, 10e-6, 100001)
    req = np.where((time > 2e-6) & (time < 2.25e-6), VDD, 0.0)
    gate = np.where((time > 2.01e-6) & (time < 2.21e-6), 0.0, VDD)
    # pd starts 3 mV above vdd at the gate's rise and falls at 10 mV/us after it
    pd = np.where(time < 2.21e-6, VDD, VDD + 3e-3 - 1e4 * (time - 2.21e-6))
    duration, edge, start = bench.one_shot(time, pd, req, gate, VDD / 2, 1e-6)
    assert duration == pytest.approx(200e-9, abs=1e-9)
    assert edge == pytest.approx(10e-9, abs=1e-9)
    assert start == pytest.approx(VDD + 3e-3, abs=1e-5)


def test_compose_makes_includes_absolute(tmp_path):
    body = tmp_path / "body.sp"
    body.write_text("* body\n.include spice/photodiode.spice\nR1 a 0 1k\n")
    deck = bench.compose(body, "/h.spice", "/n.spice", "/kit")
    lines = deck.splitlines()
    assert lines[0].startswith("sunline model")
    assert f".include {bench.ROOT / 'spice/photodiode.spice'}" in lines
    assert lines[-1] == ".end"


def test_garbled_block_file_fails(tmp_path, monkeypatch):
    (tmp_path / "charge.txt").write_text("0 1.2 0 0.8\nnot numbers\n")
    (tmp_path / "blocks.txt").write_text("0 1.2 0 0.8\n")
    monkeypatch.setattr(bench, "simulate", lambda folder, body, outputs: None)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(MeasureError):
        bench.block_run(tmp_path)


def test_simulate_needs_the_signoff_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError):
        bench.simulate(tmp_path, bench.BLOCKS, ["blocks.txt"])


def test_ideal_pixel_follows_the_rate_law():
    p = model.PixelParameters(capacitance=1.1e-12, swing=0.4)
    assert model.rate(1e-9, p) == pytest.approx(1e-9 / (1.1e-12 * 0.4), rel=1e-12)


def test_known_dead_time_gives_a_known_error():
    p = model.PixelParameters(capacitance=1.1e-12, swing=0.4, one_shot=500e-9)
    ideal = 20e-9 / (1.1e-12 * 0.4)
    assert model.rate(20e-9, p) / ideal - 1 == pytest.approx(1 / (1 + ideal * 500e-9) - 1, rel=1e-9)


def test_reset_resistance_adds_to_the_swing():
    p = model.PixelParameters(capacitance=1e-12, swing=0.4, reset_error=0.0, reset_resistance=1e5)
    # 20 nA through 100 kOhm starts pd 2 mV low, so the swing is 398 mV
    assert model.rate(20e-9, p) == pytest.approx(20e-9 / (1e-12 * 0.398), rel=1e-9)
    assert math.isclose(model.rate(20e-9, model.at_current(20e-9, p)), model.rate(20e-9, p))


# VIEWS

CELLS = """* The cells of bench model
* reference, extracted by Magic
.subckt reference vdd vss nbias pbias ibias bias_en
.ends
* pixel
.subckt pixel vdd vss vref nbias pbias pd rst req
.ends
* sg13g2_buf_1
.subckt sg13g2_buf_1 X A VDD VSS
.ends
"""


def test_views_name_each_cell_as_simulated(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    assert bench.simulated_views(netlist) == "reference extracted by Magic, pixel from its schematic"


def test_views_of_two_extractions(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS.replace("* pixel\n", "* pixel, extracted by Magic\n"))
    assert bench.simulated_views(netlist) == "reference extracted by Magic, pixel extracted by Magic"


def test_views_of_a_netlist_without_cells_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench model\n* sg13g2_buf_1\n")
    with pytest.raises(MeasureError):
        bench.simulated_views(netlist)
