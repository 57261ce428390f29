import math

import numpy as np
import pytest

from sunline.measure import (MeasureError, charge_to_first_spike, falling_edges, leakage_current, mean_between, linearity_error_pct, rate, read_columns, rising_edges,
                             read_figures, sigma_pct, smallest_gap, spice_number, spread_pct, straight_line_fit, worst_relative_error_pct)


def pulse_train(frequency, width, start, stop, step=1e-9, high=1.2):
    time = np.arange(0, stop, step)
    phase = (time - start) % (1 / frequency)
    value = np.where((time >= start) & (phase < width), high, 0.0)
    return time, value


# RATES

def test_rate_of_known_pulse_train():
    time, value = pulse_train(46e3, 150e-9, 3e-6, 300e-6)
    assert rate(time, value, 0.6) == pytest.approx(46e3, rel=1e-4)


def test_rate_ignores_the_interval_before_the_first_edge():
    # the first edge comes late, as after a reset; counting from t = 0 would read 25 % low
    time, value = pulse_train(10e3, 1e-6, 50e-6, 450e-6, step=1e-8)
    assert rate(time, value, 0.6) == pytest.approx(10e3, rel=1e-4)


def test_rising_edges_not_falling():
    time, value = pulse_train(1e6, 200e-9, 100e-9, 3e-6)
    edges = rising_edges(time, value, 0.6)
    assert edges[:3] == pytest.approx([100e-9, 1.1e-6, 2.1e-6], abs=2e-9)



def test_falling_edges_not_rising():
    time, value = pulse_train(1e6, 200e-9, 100e-9, 3e-6)
    edges = falling_edges(time, value, 0.6)
    assert edges[:3] == pytest.approx([300e-9, 1.3e-6, 2.3e-6], abs=2e-9)


def test_charge_to_the_first_spike_after_the_release():
    # an edge before the release belongs to the last frame and is passed over
    assert charge_to_first_spike(2e-9, 40e-6, [10e-6, 260e-6, 700e-6]) == pytest.approx(440e-15, rel=1e-9)


@pytest.mark.parametrize("current, edges", [(1e-9, [10e-6, 30e-6]), (0, [100e-6]), (-1e-9, [100e-6])])
def test_charge_to_the_first_spike_refuses_bad_cases(current, edges):
    with pytest.raises(MeasureError):
        charge_to_first_spike(current, 40e-6, edges)

def test_rate_needs_two_edges():
    time, value = pulse_train(1e3, 1e-6, 10e-6, 500e-6)
    with pytest.raises(MeasureError):
        rate(time, value, 0.6)


def test_rate_limited_to_periods():
    time = np.arange(0, 100e-6, 1e-9)
    # ten periods of 5 us, then faster ones of 2 us
    edges = list(np.arange(1e-6, 51e-6, 5e-6)) + list(np.arange(53e-6, 99e-6, 2e-6))
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + 0.5e-6)] = 1.2
    assert rate(time, value, 0.6, periods=9) == pytest.approx(200e3, rel=1e-3)


# LINEARITY

def test_fit_recovers_gain_and_offset_signs():
    current = np.geomspace(50e-12, 20e-9, 8)
    gain, offset = straight_line_fit(current, 2.3e12 * current - 4.0)
    assert gain == pytest.approx(2.3e12, rel=1e-9)
    assert offset == pytest.approx(-4.0, rel=1e-6)


def test_linearity_of_a_straight_line_is_zero():
    current = np.geomspace(50e-12, 20e-9, 8)
    assert linearity_error_pct(current, 2.3e12 * current + 10) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("measured", [[1.05, 0.98, 1.0], [1.0, 0.98, 1.05], [0.93, 1.02, 1.0], [1.0, 1.02, 0.93]])
def test_worst_relative_error_in_either_order_and_sign(measured):
    expected = 7.0 if 0.93 in measured else 5.0
    assert worst_relative_error_pct(measured, [1.0, 1.0, 1.0]) == pytest.approx(expected)


def test_linearity_catches_a_bent_middle():
    current = np.geomspace(50e-12, 20e-9, 8)
    rates = 2.3e12 * current
    rates[4] *= 1.05
    assert 3.0 < linearity_error_pct(current, rates) < 5.0


def test_linearity_compression_of_dead_time():
    # a 0.5 us dead time at 20 nA: 2.3 % compression at 46 kHz, about half of it after the fit
    current = np.geomspace(50e-12, 20e-9, 8)
    ideal = current / (1.1e-12 * 0.4)
    rates = 1 / (1 / ideal + 0.5e-6)
    error = linearity_error_pct(current, rates)
    assert 0.8 < error < 2.3


def test_linearity_refuses_bad_rates():
    with pytest.raises(MeasureError):
        linearity_error_pct([1e-9, 2e-9, 3e-9], [1e3, float("nan"), 3e3])
    with pytest.raises(MeasureError):
        linearity_error_pct([1e-9, 2e-9], [1e3, 2e3])


# SPREAD

def test_sigma_of_known_values():
    assert sigma_pct([99, 101, 99, 101]) == pytest.approx(100 * math.sqrt(4 / 3) / 100, rel=1e-9)


def test_sigma_refuses_one_value():
    with pytest.raises(MeasureError):
        sigma_pct([1.0])


def test_spread_of_known_values():
    assert spread_pct([100, 101, 99.5, 100.5]) == pytest.approx(100 * 1.5 / 100.25, rel=1e-9)


@pytest.mark.parametrize("place", [0, 3, 7])
def test_spread_of_one_pixel_off_by_half_a_percent(place):
    rates = np.full(8, 2300.0)
    rates[place] *= 0.995
    assert spread_pct(rates) == pytest.approx(0.5, abs=1e-3)


def test_spread_in_either_order():
    assert spread_pct([99.0, 100.0, 102.0]) == pytest.approx(spread_pct([102.0, 100.0, 99.0]))
    assert spread_pct([102.0, 99.0, 100.0]) == pytest.approx(100 * 3 / (301 / 3), rel=1e-9)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")], [1.0, -1.0], [0.0, 0.0]])
def test_spread_refuses_bad_rates(values):
    with pytest.raises(MeasureError):
        spread_pct(values)


def test_smallest_gap_of_unsorted_times():
    assert smallest_gap([40e-6, 10e-6, 100e-6, 37e-6]) == pytest.approx(3e-6)


def test_smallest_gap_of_a_common_firing_is_zero():
    assert smallest_gap([10e-6, 20e-6, 10e-6]) == 0


@pytest.mark.parametrize("times", [[1e-6], [], [1e-6, float("inf")]])
def test_smallest_gap_refuses_bad_times(times):
    with pytest.raises(MeasureError):
        smallest_gap(times)


# LEAKAGE

@pytest.mark.parametrize("leak", [5e-12, -5e-12])
def test_leakage_from_two_slopes_keeps_its_sign(leak):
    capacitance, test = 1.1e-12, 1e-9
    time = np.linspace(0, 1e-3, 2001)
    stop = 200e-6
    lit = 1.2 - (test + leak) * np.minimum(time, stop) / capacitance
    value = lit - leak * np.maximum(time - stop, 0) / capacitance
    found = leakage_current(time, value, (0, stop), (stop, 1e-3), test)
    assert found == pytest.approx(leak, rel=1e-6)


def test_leakage_refuses_a_missing_test_current():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasureError):
        leakage_current(time, np.full_like(time, 1.0), (0, 5e-4), (5e-4, 1e-3), 1e-9)


# FILES

def test_read_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0 0.1 0 1.0\n 1e-9 0.2 1e-9 1.1\n")
    columns = read_columns(path, ["a", "b"])
    assert list(columns["b"][1]) == [1.0, 1.1]


@pytest.mark.parametrize("text", ["", "0 0.1 0\n", "0 0.1 0 x\n", "0 nan 0 1\n", "1 0 1 0\n0 0 0 0\n"])
def test_read_columns_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_columns(path, ["a", "b"])


def test_read_columns_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "none.txt", ["a"])


def test_read_figures(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("gap_us = 29.99\nrate0_hz = 2247.1\nspread_pct = 0.000219964\n")
    assert read_figures(path) == {"gap_us": 29.99, "rate0_hz": 2247.1, "spread_pct": 0.000219964}


@pytest.mark.parametrize("text", ["", "spread_pct = fast\n", "spread_pct = 0.1\nspread_pct = 0.2\n", "Traceback (most recent call last):\n"])
def test_read_figures_refuses_garbled_logs(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_figures(path)


def test_read_figures_refuses_a_missing_log(tmp_path):
    with pytest.raises(MeasureError):
        read_figures(tmp_path / "none.log")


def test_spice_numbers():
    assert spice_number("2.5n") == pytest.approx(2.5e-9)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("33.4m") == pytest.approx(33.4e-3)
    with pytest.raises(MeasureError):
        spice_number("fast")


# AVERAGES

def test_mean_of_a_pulse_train_is_its_duty():
    time, value = pulse_train(1e6, 250e-9, 0, 10e-6, step=1e-9, high=1.0)
    assert mean_between(time, value, 1e-6, 9e-6) == pytest.approx(0.25, abs=2e-3)


def test_mean_of_a_ramp_between_two_times():
    time = np.linspace(0, 1, 101)
    assert mean_between(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


def test_mean_refuses_a_window_outside_the_samples():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        mean_between(time, time, 0.5, 2.0)
    with pytest.raises(MeasureError):
        mean_between(time, time, 0.6, 0.4)
