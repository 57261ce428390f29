import math
import re
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from sunline import budget
from sunline import pixel_model as model
from sunline.measure import MeasureError

CASE = Path(__file__).parent / "cases" / "budget_run"
CURRENTS = [50e-12 * 400 ** (index / 7) for index in range(8)]
CURRENTS_OF_CASE = [50e-12, 117.7e-12, 277.0e-12, 651.8e-12, 1.534e-9, 3.611e-9, 8.498e-9, 20e-9]


def pixel(**changes):
    return replace(model.PixelParameters(capacitance=1.1e-12, swing=0.4, vdd=1.2), **changes)


# RATE LAW

def test_ideal_pixel_follows_the_rate_law():
    for current in (50e-12, 1e-9, 20e-9):
        assert model.rate(current, pixel()) == pytest.approx(current / (1.1e-12 * 0.4), rel=1e-12)
    assert model.ideal_rate(20e-9, 1.1e-12, 0.4) == pytest.approx(45454.5, rel=1e-5)


def test_known_dead_time_gives_known_compression():
    # 400 ns at 45.45 kHz: f = f0 / (1 + f0 t_d), 1.786 % below the ideal rate
    compressed = model.rate(20e-9, pixel(one_shot=300e-9, reset_edge=100e-9))
    assert compressed == pytest.approx(1 / (22e-6 + 400e-9), rel=1e-9)
    assert 1 - compressed / model.ideal_rate(20e-9, 1.1e-12, 0.4) == pytest.approx(0.017857, rel=1e-3)


def test_reset_error_and_trip_point_act_on_the_swing_with_their_signs():
    # pd starting 4 mV above vdd, and a trip 2 mV below vref, both lengthen the swing
    assert model.effective_swing(pixel(reset_error=-4e-3, trip_offset=2e-3)) == pytest.approx(0.406)
    assert model.rate(1e-9, pixel(reset_error=-4e-3)) < model.rate(1e-9, pixel())
    assert model.rate(1e-9, pixel(trip_offset=-4e-3)) > model.rate(1e-9, pixel())


def test_comparator_lag_limits():
    lag, rail = 600e-9, 1e-3
    assert model.comparator_lag(1.0, lag, rail) == pytest.approx(lag, rel=1e-6)              # slow ramp
    fast = 1e7
    theta = rail / fast
    assert model.comparator_lag(fast, lag, rail) == pytest.approx(math.sqrt(2 * lag * theta) - theta, rel=0.02)
    assert model.comparator_delay(1e3, -0.5e-3, lag, rail) == pytest.approx(-0.5e-3 / 1e3 + model.comparator_lag(1e3, lag, rail))


def test_comparator_fit_recovers_its_parameters():
    trip_offset, lag, rail = -0.62e-3, 670e-9, 0.98e-3
    slopes = [18.19e3, 0.909e3, 0.182e3]
    delays = [model.comparator_delay(slope, trip_offset, lag, rail) for slope in slopes]
    assert delays[0] == pytest.approx(200e-9, rel=0.01)
    fitted = model.fit_comparator(slopes, delays)
    assert fitted == pytest.approx((trip_offset, lag, rail), rel=1e-6)


def test_comparator_fit_needs_three_slopes():
    with pytest.raises(MeasureError):
        model.fit_comparator([18e3, 0.9e3], [200e-9, -65e-9])
    with pytest.raises(MeasureError):
        model.fit_comparator([18e3, 0.9e3, 0.9e3], [200e-9, -65e-9, -65e-9])


# LEAKAGE

def test_leakage_signs():
    switch = pixel(switch_leakage=5e-12, thermal_voltage=0.0296)
    gate = pixel(gate_leakage=5e-12)
    assert model.leakage_current(1.0, switch) == pytest.approx(-5e-12, rel=1e-3)
    assert model.leakage_current(1.2, switch) == 0
    assert model.leakage_current(1.0, gate) == pytest.approx(5e-12)
    assert model.rate(50e-12, switch) < model.rate(50e-12, pixel()) < model.rate(50e-12, gate)


def test_constant_leakage_is_an_offset_that_the_fit_removes():
    leaky = pixel(gate_leakage=5e-12)
    assert model.rate(50e-12, leaky) == pytest.approx(55e-12 / (1.1e-12 * 0.4), rel=1e-9)
    residuals = model.linearity_residuals(CURRENTS, model.rates(CURRENTS, leaky))
    assert np.max(np.abs(residuals)) < 1e-9


def test_leakage_fit_recovers_switch_and_gate():
    levels = np.linspace(0.036, 0.33, 8)
    thermal = model.thermal_voltage(70)
    net = (model.gate_leakage_current(1.2 - levels, 1.2, 3e-12, 2.5)
           + model.switch_leakage_current(1.2 - levels, 1.2, 4e-12, thermal))
    switch, gate, slope, misfit = model.fit_leakage(levels, net, thermal, gate_slopes=[1.0, 2.5, 10.0])
    assert (switch, gate, slope) == pytest.approx((4e-12, 3e-12, 2.5), rel=1e-6)
    assert misfit < 1e-18


# LINEARITY FIT

def test_fit_of_a_known_curve_gives_a_known_error():
    # Relative errors e_i chosen so that e_i / (x_i (1 + e_i)^2) runs as u (1, -2, 1): the
    # weighted normal equations then hold for the line f = k x itself, which is the best fit,
    # so the residuals are exactly e_i.
    x = np.array([1.0, 2.0, 3.0])
    u = 0.004 * np.array([1, -2, 1])
    a = u * x
    errors = ((1 - 2 * a) - np.sqrt((1 - 2 * a) ** 2 - 4 * a * a)) / (2 * a)
    rates = 2.3e3 * x * (1 + errors)
    residuals = model.linearity_residuals(x * 1e-9, rates)
    assert residuals == pytest.approx(errors, rel=1e-6)
    assert errors == pytest.approx([0.004033, -0.015508, 0.012296], rel=1e-3)
    assert np.max(np.abs(residuals)) == pytest.approx(0.015508, rel=1e-3)


def test_dead_time_residual_after_the_fit():
    # a constant 400 ns on 0.44 pC: 1.79 % compression at 20 nA, 1.23 % after the fit
    residuals = model.linearity_residuals(CURRENTS, model.rates(CURRENTS, pixel(one_shot=400e-9)))
    assert residuals[-1] == pytest.approx(-0.01232, abs=2e-4)
    assert np.argmax(np.abs(residuals)) == 7


def test_residuals_at_other_currents_use_the_same_line():
    curve = pixel(one_shot=400e-9)
    over_fit, at = model.term_residuals(CURRENTS, curve, [CURRENTS[0], 1e-9, CURRENTS[-1]])
    assert at[0] == pytest.approx(over_fit[0], abs=1e-12)
    assert at[2] == pytest.approx(over_fit[-1], abs=1e-12)
    assert over_fit[3] < at[1] < over_fit[4] or over_fit[4] < at[1] < over_fit[3]


# SPREAD

def test_known_offset_gives_known_sigma():
    # 4 mV on a 0.4 V swing is 1 % of the rate, less the dead time's share of the period
    assert model.relative_sigma(1e-9, pixel(), "offset", 4e-3) == pytest.approx(0.01, rel=1e-3)
    slow = pixel(one_shot=44e-6)
    assert model.relative_sigma(1e-9, slow, "offset", 4e-3) == pytest.approx(0.01 * 440 / 484, rel=1e-3)
    assert model.rate(1e-9, pixel(offset=4e-3)) < model.rate(1e-9, pixel())


def test_offset_sigma_of_the_ota():
    assert model.ota_offset_sigma([2e-3, 2e-3], [1e-3, 1e-3], [], [], 1.0, 0.035) == pytest.approx(math.sqrt(10) * 1e-3)
    assert model.ota_offset_sigma([2e-3, 2e-3], [1e-3, 1e-3], [], [], 2.0, 0.035) == pytest.approx(4e-3)
    assert model.ota_offset_sigma([0, 0], [0, 0], [0.01], [], 1.0, 0.035) == pytest.approx(0.35e-3)


def test_kit_matching_figures():
    # 3.9 mV um on 2.5 um x 1.5 um, and 1 % um on a 26 um square cmim
    assert model.threshold_sigma(model.LV_NMOS_THRESHOLD_MATCHING, 2.5e-6, 1.5e-6) == pytest.approx(2.014e-3, rel=1e-3)
    assert model.cmim_sigma(26e-6, 26e-6) == pytest.approx(0.01 / 26)
    assert model.cmim_capacitance(26e-6, 26e-6) == pytest.approx(1.0182e-12, rel=1e-4)


def test_capacitor_sigma_moves_the_rate_one_for_one():
    assert model.relative_sigma(1e-9, pixel(), "capacitance", 1.1e-15) == pytest.approx(1e-3, rel=1e-3)


def test_expected_sample_sigma_factor():
    assert model.expected_sample_sigma_factor(8) == pytest.approx(0.9650, abs=1e-4)
    assert model.expected_sample_sigma_factor(2) == pytest.approx(math.sqrt(2 / math.pi))


# GENERATOR ON A MADE-UP RUN

def copy_case(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    return run


def test_generator_reads_the_case_in_si_units(tmp_path):
    made = budget.build_budget(CASE, CASE / "pixel.spice")
    tt = made.corners[0]
    assert tt.parameters.capacitance == pytest.approx(1.1e-12)
    assert tt.parameters.one_shot == pytest.approx(180e-9)
    assert tt.parameters.reset_edge == pytest.approx(20e-9)
    assert tt.parameters.reset_error == pytest.approx(-4e-3)
    assert tt.parameters.vdd == pytest.approx(1.2)
    assert made.corners[1].parameters.vdd == pytest.approx(1.08)
    assert made.corners[1].integrator_capacitance == pytest.approx(1.1 * tt.integrator_capacitance)
    assert tt.fit_currents[0] == pytest.approx(50e-12) and tt.fit_currents[-1] == pytest.approx(20e-9)
    assert made.samples == [0.7, 0.9, 0.8]
    # 10 fA at 27 C, doubling every 8 C, at 70 C
    assert made.corners[2].dark_current == pytest.approx(10e-15 * 2 ** (43 / 8))
    assert tt.dark_current == pytest.approx(10e-15)
    # the case's bench rates are those of a constant 400 ns dead time on 1.1 pF and 0.4 V
    assert budget.bench_residuals(tt)[-1] == pytest.approx(-0.01232, abs=2e-4)
    assert made.linearity_rows["tt"] == pytest.approx(1.23164)


def test_generator_writes_the_document(tmp_path):
    out = tmp_path / "budget.md"
    assert budget.main(["--run", str(CASE), "--netlist", str(CASE / "pixel.spice"), "--out", str(out)]) == 0
    text = out.read_text()
    assert "generated by `make budget`" in text
    assert "| tt | linearity.error_pct |" in text


@pytest.mark.parametrize("log, old, new", [
    ("pixel/tt/run.log", "tos_ns = 180", "tos_ns = 1.8.0"),
    ("pixel/ss_cold/run.log", "tcmp_mid_ns = -65\n", ""),
    ("linearity/ff_hot/post.log", "rate3_hz", "rate_3_hz"),
    ("leakage/tt_temp_70/post.log", "pixel5_pa = -1.07", "pixel5_pa = nan"),
    ("values.csv", "mean of 3 samples\",0.8", "mean of 3 samples\",x"),
])
def test_generator_fails_on_a_garbled_or_missing_figure(tmp_path, capsys, log, old, new):
    run = copy_case(tmp_path)
    path = run / "spec" / log
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    out = tmp_path / "budget.md"
    assert budget.main(["--run", str(run), "--netlist", str(run / "pixel.spice"), "--out", str(out)]) == 1
    assert "budget:" in capsys.readouterr().err
    assert not out.exists()


def test_generator_fails_without_a_run(tmp_path):
    assert budget.main(["--run", str(tmp_path / "none"), "--netlist", str(CASE / "pixel.spice"),
                        "--out", str(tmp_path / "budget.md")]) == 1


def test_figures_skip_measure_lines_and_reject_two_values(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("t_cross             =  2.8e-05\ncpd_ff = 1099.4\nnote = not read\n")
    figures = budget.read_figures(log)
    assert budget.figure(figures, "cpd_ff", log) == 1099.4
    assert "t_cross" not in figures
    with pytest.raises(MeasureError):
        budget.figure(figures, "note", log)
    log.write_text("cpd_ff = 1099.4\ncpd_ff = 1000\n")
    with pytest.raises(MeasureError):
        budget.figure(budget.read_figures(log), "cpd_ff", log)


def rewrite(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_a_sigma_far_from_the_bench_is_explained_by_the_offset_it_implies(tmp_path):
    run = copy_case(tmp_path)
    rewrite(run / "spec" / "values.csv", "mean of 3 samples\",0.8", "mean of 3 samples\",2.0")
    for sample, sigma in zip((1, 2, 3), ("1.9", "2.1", "2.0")):
        rewrite(run / "spec" / "mismatch" / f"tt_sample_{sample}" / "post.log", "sigma_pct = ", f"sigma_pct = {sigma}\n#")
    made = budget.build_budget(run, run / "pixel.spice")
    found = budget.comparisons(made)
    sigma = next(item for item in found if item.what.startswith("mismatch"))
    assert not sigma.agrees
    text = " ".join(budget.explanations(made, found))
    # 2.0 % over c4 = 0.965, on a 0.4 V swing less the dead time's share: about 8.3 mV
    implied = float(re.search(r"implies a comparator offset sigma of ([\d.]+) mV", text)[1])
    assert implied == pytest.approx(8.3, abs=0.2)


def test_a_bench_dead_time_far_from_the_pixel_bench_is_named(tmp_path):
    run = copy_case(tmp_path)
    for corner in ("tt", "ss_cold", "ff_hot"):
        post = run / "spec" / "linearity" / corner / "post.log"
        rates = [current / (1.1e-12 * 0.4 + current * 1.2e-6) for current in CURRENTS_OF_CASE]
        post.write_text("".join(f"rate{index}_hz = {value:.6g}\n" for index, value in enumerate(rates)) + "error_pct = 3.5\n")
    rewrite(run / "spec" / "values.csv", "linearity,tt,1.23164", "linearity,tt,3.5")
    made = budget.build_budget(run, run / "pixel.spice")
    found = budget.comparisons(made)
    item = next(item for item in found if item.corner == "tt" and item.what == "linearity.error_pct")
    assert not item.agrees
    text = budget.explain_linearity(made, item, made.corners[0])
    bench_dead, model_dead = (float(value) for value in re.search(r"holds (\d+) ns of dead time .* against (\d+) ns", text).groups())
    # 1200 ns less the longer swing of the case's pixel: 1.1 pF (4 mV - 0.61 mV) / 20 nA = 186 ns
    assert bench_dead == pytest.approx(1014, abs=3)
    assert model_dead == pytest.approx(434, abs=5)
    assert "steps at most 100 ns" in text


def test_the_run_names_the_cells_it_simulated_as_extracted(tmp_path):
    for bench in ("pixel", "linearity", "leakage", "mismatch"):
        (tmp_path / "spec" / bench / "tt").mkdir(parents=True)
        (tmp_path / "spec" / bench / "tt" / "cells.spice").write_text("* reference\n.subckt reference vdd\n.ends\n")
    assert budget.netlist_kind(tmp_path) == "schematic netlists"
    (tmp_path / "spec" / "leakage" / "tt" / "cells.spice").write_text("* pixel_array, extracted by Magic\n")
    assert budget.netlist_kind(tmp_path) == "extracted pixel_array, with the other cells on their schematic netlists"
    (tmp_path / "spec" / "linearity" / "tt" / "cells.spice").write_text("* pixel, extracted by Magic\n* reference, extracted by Magic\n")
    assert budget.netlist_kind(tmp_path) == ("extracted pixel, pixel_array and reference, "
                                             "with the other cells on their schematic netlists")
    (tmp_path / "spec" / "pixel" / "tt" / "cells.spice").unlink()
    with pytest.raises(budget.BudgetError, match="no cells.spice"):
        budget.netlist_kind(tmp_path)


def test_provenance_reads_the_recorded_commit(tmp_path):
    run = tmp_path / "build" / "signoff" / "sunline"
    shutil.copytree(CASE / "spec", run / "spec")
    (tmp_path / "build" / "commit.txt").write_text("abc1234 .ci/run\n")
    assert budget.run_provenance(run)[1:] == ("abc1234", ".ci/run")


@pytest.mark.parametrize("record", [None, "abc1234\n"])
def test_provenance_without_a_full_record_fails(tmp_path, record):
    run = tmp_path / "build" / "signoff" / "sunline"
    shutil.copytree(CASE / "spec", run / "spec")
    if record is not None:
        (tmp_path / "build" / "commit.txt").write_text(record)
    with pytest.raises(budget.BudgetError):
        budget.run_provenance(run)
