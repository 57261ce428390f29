"""Spot centre on the pixel line from first-spike times, on the pixel model."""

import math
from dataclasses import replace

import numpy as np

from sunline import pixel_model as model
from sunline.measure import MeasureError

PIXELS = 8
CLOCK = 50e-9                       # s, the readout's clock period
SPOT_SIGMA = 1.5                    # pitch
APERTURE = 10 / 39.2                # pitch, the 10 um photodiode in the drawn unit's 39.2 um
SEED = 1

# The spot's peak sits at the top of the linearity range. The three brightest pixels then fire
# within about 40 us, where one clock step is at most 0.25 % of a time.
PEAK_CURRENT = 20e-9                # A

CENTRES = np.round(np.arange(15, 56) / 10, 1)      # pitch, 1.5 to 5.5 in steps of 0.1


# SCENE

def spot_currents(centre, peak=PEAK_CURRENT, sigma=SPOT_SIGMA, aperture=APERTURE, pixels=PIXELS):
    """Photocurrent of each pixel under a Gaussian spot: the image over the photodiode's width.

    The peak is the current of a pixel with the spot centred on it.
    """
    if not (peak > 0 and sigma > 0 and aperture > 0):
        raise MeasureError("a spot needs a positive peak, sigma and aperture")
    scale = sigma * math.sqrt(2)
    distance = np.arange(pixels) - centre
    share = np.array([math.erf((d + aperture / 2) / scale) - math.erf((d - aperture / 2) / scale) for d in distance])
    return peak * share / (2 * math.erf(aperture / 2 / scale))


def mismatched_pixels(p, offset_sigma, capacitance_sigma, seed=SEED, pixels=PIXELS):
    """One fixed-seed draw of comparator offset and C_int for each pixel of the line."""
    if not (offset_sigma >= 0 and capacitance_sigma >= 0):
        raise MeasureError("mismatch sigmas must be zero or more")
    generator = np.random.default_rng(seed)
    offsets = generator.normal(0.0, offset_sigma, pixels)
    capacitances = generator.normal(0.0, capacitance_sigma, pixels)
    return [replace(p, offset=float(offset), capacitance=p.capacitance + float(capacitance))
            for offset, capacitance in zip(offsets, capacitances)]


# READOUT

def first_spike_times(currents, pixels):
    """Time from the global reset to each pixel's first req: its integration and the comparator's lag."""
    currents = np.asarray(currents, float)
    if currents.shape != (len(pixels),):
        raise MeasureError("one photocurrent is needed for each pixel")
    times = []
    for current, p in zip(currents, pixels):
        if not current > 0:
            raise MeasureError("every pixel needs a positive photocurrent to fire")
        p = model.at_current(current, p)
        times.append(model.integration_time(current, p) + model.comparator_lag(model.trip_slope(current, p), p.lag, p.rail))
    return np.array(times)


def quantise(times, clock=CLOCK):
    """The first clock edge at or after each time, as the readout's synchroniser sees req."""
    times = np.asarray(times, float)
    if not (np.all(np.isfinite(times)) and np.all(times > 0)) or not clock > 0:
        raise MeasureError("spike times must be positive and finite, and the clock period positive")
    return np.ceil(times / clock - 1e-9) * clock


def intensities(times):
    """Relative intensity of each pixel, the inverse of its first-spike time."""
    times = np.asarray(times, float)
    if times.ndim != 1 or times.size < 3 or not (np.all(np.isfinite(times)) and np.all(times > 0)):
        raise MeasureError("intensities need three or more positive, finite spike times")
    return 1 / times


# ESTIMATORS

def log_parabola_centre(intensity):
    """Vertex of the parabola through the logarithms of the brightest pixel and its two neighbours.

    The log of a Gaussian is a parabola, so the vertex is unbiased wherever the spot lies. A
    brightest pixel at an end of the line takes the three pixels nearest that end.
    """
    intensity = np.asarray(intensity, float)
    if intensity.ndim != 1 or intensity.size < 3 or not (np.all(np.isfinite(intensity)) and np.all(intensity > 0)):
        raise MeasureError("the log-parabola needs three or more positive, finite intensities")
    middle = min(max(int(np.argmax(intensity)), 1), intensity.size - 2)
    left, centre, right = np.log(intensity[middle - 1:middle + 2])
    curvature = left - 2 * centre + right
    if not curvature < 0:
        raise MeasureError("the brightest three pixels do not form a peak")
    return middle + (left - right) / (2 * curvature)


def centre_of_mass(intensity):
    intensity = np.asarray(intensity, float)
    if intensity.ndim != 1 or intensity.size < 2 or not (np.all(np.isfinite(intensity)) and np.all(intensity >= 0)):
        raise MeasureError("a centre of mass needs two or more finite intensities of zero or more")
    if intensity.sum() <= 0:
        raise MeasureError("a centre of mass needs some light")
    return float(np.sum(np.arange(intensity.size) * intensity) / intensity.sum())


def worst_error(estimates, truths):
    """Largest absolute difference between located and true centres."""
    estimates, truths = np.asarray(estimates, float), np.asarray(truths, float)
    if estimates.shape != truths.shape or estimates.size == 0 or not np.all(np.isfinite(estimates)):
        raise MeasureError("every true centre needs one finite estimate")
    return float(np.max(np.abs(estimates - truths)))


# SCAN

def locate(centre, pixels, estimator=log_parabola_centre, peak=PEAK_CURRENT, clock=CLOCK):
    """The located centre of a spot at centre, from the line's quantised first-spike times."""
    times = quantise(first_spike_times(spot_currents(centre, peak, pixels=len(pixels)), pixels), clock)
    return estimator(intensities(times))


def scan(pixels, estimator=log_parabola_centre, centres=CENTRES, peak=PEAK_CURRENT, clock=CLOCK):
    """Located centres for each true centre."""
    return np.array([locate(centre, pixels, estimator, peak, clock) for centre in centres])
