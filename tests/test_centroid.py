import math

import numpy as np
import pytest

from sunline import budget, centroid
from sunline import pixel_model as model
from sunline.measure import MeasureError

IDEAL = [model.PixelParameters(capacitance=1e-12, swing=0.4, vdd=1.2)] * 8


def gaussian(centre, sigma=1.5):
    return np.exp(-(np.arange(8) - centre) ** 2 / (2 * sigma ** 2))


# ESTIMATORS

def test_centred_spot_on_ideal_pixels_gives_no_error():
    assert centroid.locate(3.5, IDEAL) == pytest.approx(3.5, abs=1e-12)
    assert centroid.log_parabola_centre(gaussian(3.5)) == pytest.approx(3.5, abs=1e-12)


def test_log_parabola_finds_a_gaussian_anywhere():
    for centre in (0.2, 1.5, 2.37, 4.81, 6.9):
        assert centroid.log_parabola_centre(gaussian(centre)) == pytest.approx(centre, abs=1e-9)


def test_centre_of_mass_is_pulled_to_the_middle_at_the_ends():
    # The line's end cuts the spot's tail: 0.27 pitch towards the middle at 1.5, none at 3.5.
    assert centroid.centre_of_mass(gaussian(1.5)) - 1.5 == pytest.approx(0.265, abs=0.005)
    assert centroid.centre_of_mass(gaussian(5.5)) - 5.5 == pytest.approx(-0.265, abs=0.005)
    assert centroid.centre_of_mass(gaussian(3.5)) == pytest.approx(3.5, abs=1e-12)


def test_scan_of_ideal_pixels_separates_the_estimators():
    log_parabola = centroid.worst_error(centroid.scan(IDEAL), centroid.CENTRES)
    plain = centroid.worst_error(centroid.scan(IDEAL, centroid.centre_of_mass), centroid.CENTRES)
    assert log_parabola < 0.005
    assert plain == pytest.approx(0.265, abs=0.01)


def test_worst_error_in_both_orders():
    assert centroid.worst_error([1.6, 2.7], [1.5, 3.0]) == pytest.approx(0.3)
    assert centroid.worst_error([2.7, 1.6], [3.0, 1.5]) == pytest.approx(0.3)
    assert centroid.worst_error([1.2, 2.05], [1.5, 2.0]) == pytest.approx(0.3)


# READOUT

def test_quantisation_of_a_known_time():
    assert centroid.quantise([1.23e-6], 50e-9)[0] == pytest.approx(1.25e-6, rel=1e-12)
    assert centroid.quantise([1.25e-6], 50e-9)[0] == pytest.approx(1.25e-6, rel=1e-12)
    assert centroid.quantise([1.2501e-6], 50e-9)[0] == pytest.approx(1.30e-6, rel=1e-12)
    assert centroid.quantise([23e-6], 1e-6)[0] == pytest.approx(23e-6, rel=1e-12)


def test_first_spike_time_of_a_known_pixel():
    # 1 pF over 0.4 V at 20 nA: 20 us, and the comparator's lag on top
    assert centroid.first_spike_times([20e-9], IDEAL[:1])[0] == pytest.approx(20e-6, rel=1e-12)
    lagging = model.PixelParameters(capacitance=1e-12, swing=0.4, vdd=1.2, lag=80e-9, rail=5e-3)
    extra = model.comparator_lag(20e-9 / 1e-12, 80e-9, 5e-3)
    assert extra > 10e-9
    assert centroid.first_spike_times([20e-9], [lagging])[0] == pytest.approx(20e-6 + extra, rel=1e-12)


def test_reset_error_grows_with_the_current_through_the_switch():
    # 1 Mohm at 20 nA leaves pd 20 mV below vdd, so the swing is 0.38 V: 19 us
    resistive = model.PixelParameters(capacitance=1e-12, swing=0.4, vdd=1.2, reset_resistance=1e6)
    assert centroid.first_spike_times([20e-9], [resistive])[0] == pytest.approx(19e-6, rel=1e-9)


def test_spot_currents_peak_under_the_centre():
    currents = centroid.spot_currents(3.0)
    assert currents[3] == pytest.approx(centroid.PEAK_CURRENT, rel=1e-12)
    assert currents[2] == pytest.approx(currents[4], rel=1e-12)
    # a narrow aperture samples the Gaussian
    assert centroid.spot_currents(3.0, aperture=1e-4)[5] == pytest.approx(20e-9 * math.exp(-4 / 4.5), rel=1e-6)


# MISMATCH

def test_mismatch_draw_is_fixed_by_its_seed():
    p = IDEAL[0]
    first = centroid.mismatched_pixels(p, 3e-3, 1e-15)
    second = centroid.mismatched_pixels(p, 3e-3, 1e-15)
    assert [q.offset for q in first] == [q.offset for q in second]
    assert len({q.offset for q in first}) == 8
    assert [q.offset for q in centroid.mismatched_pixels(p, 3e-3, 1e-15, seed=2)] != [q.offset for q in first]
    wide = centroid.mismatched_pixels(p, 3e-3, 0.0, pixels=4000)
    assert np.std([q.offset for q in wide]) == pytest.approx(3e-3, rel=0.05)
    assert all(q.capacitance == p.capacitance for q in wide)


def test_offset_moves_the_located_centre_its_own_way():
    # A pixel whose comparator trips later reads dimmer, so the spot moves away from it.
    shifted = list(IDEAL)
    shifted[4] = model.PixelParameters(capacitance=1e-12, swing=0.4, vdd=1.2, offset=4e-3)
    assert centroid.locate(3.5, shifted) < 3.5 - 0.005


# GARBLED INPUTS

def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(MeasureError):
        centroid.intensities([1e-6, math.nan, 2e-6])
    with pytest.raises(MeasureError):
        centroid.intensities([1e-6, -2e-6, 3e-6])
    with pytest.raises(MeasureError):
        centroid.intensities([1e-6, 2e-6])
    with pytest.raises(MeasureError):
        centroid.quantise([1e-6, math.inf])
    with pytest.raises(MeasureError):
        centroid.log_parabola_centre(np.ones(8))
    with pytest.raises(MeasureError):
        centroid.log_parabola_centre([1.0, 0.0, 2.0, 1.0])
    with pytest.raises(MeasureError):
        centroid.first_spike_times([1e-9] * 7, IDEAL)
    with pytest.raises(MeasureError):
        centroid.first_spike_times([1e-9] * 7 + [0.0], IDEAL)
    with pytest.raises(MeasureError):
        centroid.worst_error([1.0, math.nan], [1.0, 2.0])
    with pytest.raises(MeasureError):
        centroid.worst_error([1.0], [1.0, 2.0])

    netlist = tmp_path / "pixel.spice"
    netlist.write_text("XM1 mirror pd tail vss sg13_lv_nmos w=2.5u l=wide ng=2 m=1\n")
    with pytest.raises(MeasureError):
        budget.read_netlist(netlist)
    netlist.write_text("XM1 mirror pd tail vss sg13_lv_nmos w=2.5u l=1.5u ng=2 m=1\n")
    with pytest.raises(MeasureError):
        budget.pixel_devices(budget.read_netlist(netlist), netlist)
