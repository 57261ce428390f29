import math

import numpy as np
import pytest

from sunline import jitter
from sunline import pixel_model as model
from sunline.measure import MeasureError, read_columns

GRID = np.logspace(0, 9, 181)       # 1 Hz to 1 GHz at 20 points a decade, as the noise deck sweeps


# NOISE SOURCES

def test_shot_noise_of_a_known_charge():
    # 1e6 electrons: 1 / sqrt(N) = 0.1 %
    assert jitter.shot_fraction(1e6 * jitter.ELEMENTARY_CHARGE) == pytest.approx(1e-3, rel=1e-9)
    assert jitter.shot_fraction(4e6 * jitter.ELEMENTARY_CHARGE) == pytest.approx(0.5e-3, rel=1e-9)


def test_ktc_of_a_known_capacitor():
    # 1 pF at 300 K: sqrt(4.142e-21 / 1e-12) = 64.36 uV
    assert jitter.ktc_voltage(1e-12, 300 - 273.15) == pytest.approx(64.36e-6, rel=1e-3)
    assert jitter.ktc_voltage(4e-12, 300 - 273.15) == pytest.approx(32.18e-6, rel=1e-3)


def test_white_noise_of_known_density_over_a_known_band():
    # 100 nV/rtHz from 1 kHz to 1 MHz: 100e-9 * sqrt(999e3) = 99.95 uV
    density = np.full(GRID.size, 100e-9)
    assert math.sqrt(jitter.band_power(GRID, density, 1e3, 1e6)) == pytest.approx(99.95e-6, rel=1e-6)


def test_flicker_noise_integrates_to_a_logarithm():
    # 1 uV/rtHz at 1 Hz falling as 1/f in power: 1e-12 * ln(1e4) from 10 Hz to 100 kHz
    density = 1e-6 / np.sqrt(GRID)
    assert jitter.band_power(GRID, density, 10, 1e5) == pytest.approx(1e-12 * math.log(1e4), rel=1e-9)


def test_band_outside_the_spectrum_fails():
    density = np.full(GRID.size, 100e-9)
    with pytest.raises(MeasureError):
        jitter.band_power(GRID, density, 0.5, 1e6)
    with pytest.raises(MeasureError):
        jitter.band_power(GRID, density, 1e3, 2e9)


def one_pole(gain, input_density, pole):
    output = gain * input_density / np.sqrt(1 + (GRID / pole) ** 2)
    return output, np.full(GRID.size, input_density)


def test_comparator_noise_of_a_one_pole_amplifier():
    # 100 nV/rtHz at the input, a gain of 25 and a pole at 1 MHz: referred to the input, the
    # output noise from 100 Hz up is 100 nV * sqrt(1 MHz * (atan(1000) - atan(1e-4))) = 125.3 uV
    output, inputs = one_pole(25, 100e-9, 1e6)
    rms, gain = jitter.comparator_noise(GRID, output, inputs, 100)
    expected = 100e-9 * math.sqrt(1e6 * (math.atan(1e9 / 1e6) - math.atan(100 / 1e6)))
    assert gain == pytest.approx(25, rel=1e-6)
    assert rms == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(125.3e-6, rel=1e-3)


def test_comparator_noise_needs_the_whole_bandwidth():
    output, inputs = one_pole(25, 100e-9, 1e9)
    with pytest.raises(MeasureError):
        jitter.comparator_noise(GRID, output, inputs, 100)


def test_comparator_noise_needs_the_band_start():
    output, inputs = one_pole(25, 100e-9, 1e6)
    with pytest.raises(MeasureError):
        jitter.comparator_noise(GRID[20:], output[20:], inputs[20:], 5)


def test_garbled_noise_output_fails(tmp_path):
    output, inputs = one_pole(25, 100e-9, 1e6)
    rows = [f"{f:.6e} {o:.6e} {f:.6e} {i:.6e}" for f, o, i in zip(GRID, output, inputs)]
    good = tmp_path / "spectrum.txt"
    good.write_text("\n".join(rows) + "\n")
    assert read_columns(good, ["output", "input"])["output"][1][0] == pytest.approx(25e-7)

    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(rows[:50] + [rows[50].rsplit(" ", 1)[0]] + rows[51:]) + "\n")
    with pytest.raises(MeasureError):
        read_columns(cut, ["output", "input"])
    words = tmp_path / "words.txt"
    words.write_text("\n".join(rows[:50] + [rows[50].replace("e-", "x-", 1)] + rows[51:]) + "\n")
    with pytest.raises(MeasureError):
        read_columns(words, ["output", "input"])
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "missing.txt", ["output", "input"])

    broken = output.copy()
    broken[40] = math.nan
    with pytest.raises(MeasureError):
        jitter.comparator_noise(GRID, broken, inputs, 100)
    broken[40] = 0.0
    with pytest.raises(MeasureError):
        jitter.comparator_noise(GRID, broken, inputs, 100)


def test_failed_ngspice_lines_are_caught():
    for line in ("doAnalyses: Too many iterations without convergence\nnoise simulation(s) aborted",
                 "Error: no such vector onoise_spectrum",
                 "Unknown model type psp103va - ignored",
                 "Error: The operating point could not be simulated successfully."):
        assert jitter.SPICE_FAILURE.search(line)
    assert not jitter.SPICE_FAILURE.search("Using SPARSE 1.3 as Direct Linear Solver\nNo. of Data Rows : 181")


# PERIOD JITTER

def test_period_jitter_of_an_ideal_pixel():
    # Every part is independent of the current: sqrt(2) sigma / dV, sqrt(kT/C) / dV and
    # sqrt(q / (C dV)), as fractions of the period.
    p = model.PixelParameters(capacitance=1e-12, swing=0.4, vdd=1.2)
    result = jitter.period_jitter(50e-12, p, 200e-6, 300 - 273.15)
    assert result.period == pytest.approx(8e-3, rel=1e-12)
    assert result.comparator == pytest.approx(math.sqrt(2) * 200e-6 / 0.4, rel=1e-9)
    assert result.ktc == pytest.approx(64.36e-6 / 0.4, rel=1e-3)
    assert result.shot == pytest.approx(math.sqrt(jitter.ELEMENTARY_CHARGE / 0.4e-12), rel=1e-9)
    assert result.rms == pytest.approx(math.sqrt(result.comparator ** 2 + result.ktc ** 2 + result.shot ** 2))
    assert jitter.period_jitter(1e-9, p, 200e-6, 300 - 273.15).comparator == pytest.approx(result.comparator, rel=1e-9)


def test_reset_error_at_the_current_shortens_the_period():
    # 100 Mohm at 50 pA leaves pd 5 mV below vdd: the period is 1 pF * 0.395 V / 50 pA
    p = model.PixelParameters(capacitance=1e-12, swing=0.4, vdd=1.2, reset_resistance=1e8)
    result = jitter.period_jitter(50e-12, p, 200e-6, 27)
    assert result.period == pytest.approx(7.9e-3, rel=1e-9)
    assert result.shot == pytest.approx(math.sqrt(jitter.ELEMENTARY_CHARGE / 0.395e-12), rel=1e-9)


def test_dead_time_shrinks_the_jitter_share():
    # 1 ms of dead time after 4 ms of integration: every part falls to four fifths of its share
    p = model.PixelParameters(capacitance=1e-12, swing=0.4, vdd=1.2)
    plain = jitter.period_jitter(100e-12, p, 200e-6, 27)
    slow = jitter.period_jitter(100e-12, model.PixelParameters(capacitance=1e-12, swing=0.4, vdd=1.2, one_shot=1e-3), 200e-6, 27)
    assert slow.period == pytest.approx(5e-3, rel=1e-9)
    for name in ("comparator", "ktc", "shot"):
        assert getattr(slow, name) == pytest.approx(0.8 * getattr(plain, name), rel=1e-9)


# DECK

def test_noise_deck_sets_the_trip_point_and_includes_the_corner():
    deck = "title line\n.param trip_above_vref = 3m\nVpd pd 0 dc {vdd - 0.4 + trip_above_vref} ac 1\n.end\n"
    text = jitter.noise_deck(deck, "header.spice", "cells.spice", 2.5e-3)
    lines = text.splitlines()
    assert lines[:3] == ["title line", '.include "header.spice"', '.include "cells.spice"']
    assert ".param trip_above_vref = 0.0025" in lines


def test_noise_deck_without_its_trip_point_fails():
    with pytest.raises(MeasureError):
        jitter.noise_deck("title\nVpd pd 0 dc 0.8 ac 1\n.end\n", "header.spice", "cells.spice", 3e-3)


# OPERATING POINT FROM A TRANSIENT

RAW = """Title: bias
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tvdd\tvoltage
\t2\tv(xdut.net3)\tvoltage
\t3\tv(n.xref.xm1.n#int)\tvoltage
\t4\tvsupply#branch\tcurrent
Values:
 0\t9.990000000000000e-05
\t1.200000000000000e+00
\t4.100000000000000e-01
\t3.000000000000000e-01
\t-1.000000000000000e-06
 1\t1.000000000000000e-04
\t1.200000000000000e+00
\t4.200000000000000e-01
\t3.100000000000000e-01
\t-1.100000000000000e-06
"""


def test_last_point_gives_the_circuit_nodes():
    assert jitter.last_node_voltages(RAW) == {"vdd": 1.2, "xdut.net3": 0.42}


def test_raw_file_cut_in_a_point_fails():
    with pytest.raises(MeasureError):
        jitter.last_node_voltages(RAW.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(MeasureError):
        jitter.last_node_voltages("Title: bias\nValues:\n")


def test_bias_deck_swaps_the_control_block_and_nodesets_precede_it():
    deck = "title\nV1 a 0 dc 1 pwl(0 0 1u 1)\n.control\nnoise v(a) V1 dec 1 1 10\n.endc\n.end\n"
    bias = jitter.bias_deck(deck)
    assert "noise" not in bias and "write bias.raw" in bias and bias.endswith(".endc\n.end\n")
    text = jitter.with_nodesets(deck, {"a": 0.5})
    assert text.index(".nodeset v(a)=0.5") < text.index(".control")
    with pytest.raises(MeasureError):
        jitter.bias_deck("title\nV1 a 0 1\n.end\n")


def test_bias_of_the_noise_run_is_held_against_the_transient():
    voltages = {"nbias": 0.2783, "pbias": 0.6508}
    jitter.check_bias("v(nbias) = 2.783164e-01\nv(pbias) = 6.508054e-01\n", voltages)
    with pytest.raises(MeasureError):
        jitter.check_bias("v(nbias) = 1.0e-03\nv(pbias) = 6.508054e-01\n", voltages)
    with pytest.raises(MeasureError):
        jitter.check_bias("v(pbias) = 6.508054e-01\n", voltages)
