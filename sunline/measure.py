"""Measurements on sunline simulations: spike rates, the linearity fit and the spread of a line."""

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or a record that can't give the figure asked for."""


# WAVEFORMS

def read_columns(path, names):
    """Read an ngspice wrdata file of (time, value) column pairs into {name: (time, value)}.

    wrdata writes a time column before every vector, so a file of n vectors has 2 n columns.
    """
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"no waveform file {path}: {error.strerror}") from None
    rows = [row for row in rows if not re.match(r"[A-Za-z]", row[0])]  # an optional header line
    if not rows:
        raise MeasureError(f"{path} holds no samples")
    width = 2 * len(names)
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: every line needs {width} columns for {len(names)} vectors")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    columns = {}
    for index, name in enumerate(names):
        time, value = table[:, 2 * index], table[:, 2 * index + 1]
        if np.any(np.diff(time) < 0):
            raise MeasureError(f"{path}: time runs backwards in the column of {name}")
        columns[name] = (time, value)
    return columns


def rising_edges(time, value, threshold):
    """Times at which value rises through threshold, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("a waveform needs matching time and value arrays of two or more samples")
    below = value < threshold
    crossings = np.nonzero(below[:-1] & ~below[1:])[0]
    start, end = time[crossings], time[crossings + 1]
    low, high = value[crossings], value[crossings + 1]
    return start + (threshold - low) * (end - start) / (high - low)


def falling_edges(time, value, threshold):
    """Times at which value falls through threshold, by linear interpolation."""
    return rising_edges(time, -np.asarray(value, float), -threshold)


def charge_to_first_spike(current, release, edges):
    """Photocharge that a pixel at a constant current collects from its release to its first spike."""
    edges = np.asarray(edges, float)
    later = edges[edges > release]
    if later.size == 0:
        raise MeasureError(f"no spike after the release at {release:g} s")
    if not current > 0:
        raise MeasureError("a charge to the first spike needs a positive current")
    return current * float(later[0] - release)


def rate(time, value, threshold, periods=None):
    """Mean rate over the whole periods after the first edge.

    The first edge ends an interval that began at the release of reset, not at a spike, so it
    starts the count and is never a period of its own. periods bounds how many are averaged.
    """
    edges = rising_edges(time, value, threshold)
    if periods is not None:
        edges = edges[:periods + 1]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} rising edge(s) through {threshold:g}: a rate needs two")
    return (edges.size - 1) / (edges[-1] - edges[0])


# LINEARITY

def straight_line_fit(current, rate_hz):
    """Gain and offset of rate = gain * current + offset, fitted by least squares on relative error."""
    current, rate_hz = np.asarray(current, float), np.asarray(rate_hz, float)
    if current.shape != rate_hz.shape or current.size < 3:
        raise MeasureError("a straight-line fit needs three or more (current, rate) pairs")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(rate_hz))) or np.any(rate_hz <= 0):
        raise MeasureError("every rate must be a positive, finite number")
    weight = 1 / rate_hz
    design = np.column_stack([current * weight, weight])
    (gain, offset), *_ = np.linalg.lstsq(design, np.ones_like(rate_hz), rcond=None)
    return gain, offset


def linearity_error_pct(current, rate_hz):
    """Worst |rate / fit - 1| in percent, with the fit of straight_line_fit."""
    gain, offset = straight_line_fit(current, rate_hz)
    return worst_relative_error_pct(rate_hz, gain * np.asarray(current, float) + offset)


def worst_relative_error_pct(measured, reference):
    """Largest |measured / reference - 1| in percent."""
    measured, reference = np.asarray(measured, float), np.asarray(reference, float)
    if measured.shape != reference.shape or measured.size == 0 or np.any(reference <= 0):
        raise MeasureError("a relative error needs matching, positive references")
    return 100 * float(np.max(np.abs(measured / reference - 1)))


def mean_between(time, value, start, stop):
    """Time average of a sampled waveform from start to stop, by the trapezoid rule."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError(f"no samples cover {start:g} s to {stop:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


# SPREAD

def sigma_pct(values):
    """Sample standard deviation over the mean, in percent."""
    values = np.asarray(values, float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("a spread needs two or more finite values")
    mean = values.mean()
    if mean == 0:
        raise MeasureError("the values have a mean of zero")
    return 100 * float(values.std(ddof=1) / abs(mean))


def spread_pct(values):
    """Range over the mean, (max - min) / mean, in percent."""
    values = np.asarray(values, float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("a spread needs two or more finite values")
    mean = values.mean()
    if mean <= 0:
        raise MeasureError("a spread of rates needs a positive mean")
    return 100 * float((values.max() - values.min()) / mean)


def smallest_gap(times):
    """Shortest interval between any two of the given times, in any order."""
    times = np.sort(np.asarray(times, float))
    if times.size < 2 or not np.all(np.isfinite(times)):
        raise MeasureError("a gap needs two or more finite times")
    return float(np.min(np.diff(times)))


def format_figure(name, value):
    """A line that the sign-off reads as a figure."""
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    return f"{name} = {value:.6g}"


def read_figures(path):
    """Figures printed as "name = number" lines, one each, as a post script writes them."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"no log {path}: {error.strerror}") from None
    figures = {}
    for line in lines:
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{path}: {name} = {word} is not a number") from None
        if name in figures:
            raise MeasureError(f"{path} prints {name} twice")
        figures[name] = value
    if not figures:
        raise MeasureError(f"{path} holds no figure")
    return figures


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(word):
    """The value of a SPICE number such as 2.5n or 1meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*", word.strip().lower())
    if not match:
        raise MeasureError(f"{word!r} is not a SPICE number")
    return float(match[1]) * SCALES[match[2]]


# LEAKAGE

def slope(time, value, window):
    """Least-squares slope of value against time inside window (start, stop)."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three samples from {window[0]:g} s to {window[1]:g} s")
    return float(np.polyfit(time[inside], value[inside], 1)[0])


def leakage_current(time, value, lit, dark, test_current):
    """Net current discharging a node, from its slope with a known test current and with none.

    With C dV/dt = -(I_test + I_leak) in the lit window and -I_leak in the dark one, the node's
    capacitance drops out: I_leak = I_test * s_dark / (s_lit - s_dark). A positive result
    discharges the node, as photocurrent does; a negative one charges it towards vdd.
    """
    lit_slope, dark_slope = slope(time, value, lit), slope(time, value, dark)
    if not lit_slope < 0 or dark_slope - lit_slope <= 0.5 * abs(lit_slope):
        raise MeasureError("the test current does not dominate the lit slope, so it can't calibrate the node")
    return test_current * dark_slope / (lit_slope - dark_slope)
