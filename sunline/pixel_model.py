"""Rate law of the sunline pixel with its error terms."""

import math
from dataclasses import dataclass, replace

import numpy as np

from sunline.measure import MeasureError, straight_line_fit

BOLTZMANN_OVER_CHARGE = 8.617333e-5     # V/K
OXIDE_PERMITTIVITY = 3.453e-11          # F/m

# KIT FIGURES
# Threshold and current-factor mismatch of one device are its coefficient over the square root
# of its gate area, as the PDK's ngspice MOS models apply them (mismatch parameters of the
# low-voltage and high-voltage MOS libraries), following the matching law of the SG13G2 Process
# Specification, Rev. 1.2, appendix A.am (MOS Transistor Matching Coefficient k).
LV_NMOS_THRESHOLD_MATCHING = 3.9e-3 * 1e-6     # V m
LV_PMOS_THRESHOLD_MATCHING = 2.2e-3 * 1e-6     # V m
HV_PMOS_THRESHOLD_MATCHING = 4.5e-3 * 1e-6     # V m
LV_NMOS_CURRENT_MATCHING = 0.005 * 1e-6        # m
LV_PMOS_CURRENT_MATCHING = 0.0033 * 1e-6       # m
LV_WIDTH_MISMATCH = 4e-9                       # m, not scaled with area
LV_LENGTH_MISMATCH = 2e-9                      # m, not scaled with area

# The PDK's ngspice capacitor models, section cmim: the relative sigma of one cap_cmim is 1 %
# over the square root of its area in um^2. The Process Specification, section 2.12 (MIM
# Capacitor), names the matching coefficient KCMIM but gives no value in Rev. 1.2.
CMIM_MATCHING = 0.01 * 1e-6                    # m
CMIM_AREA_CAPACITANCE = 1.5e-3                 # F/m^2, CMIMA, section 2.12
CMIM_PERIMETER_CAPACITANCE = 40e-12            # F/m, CMIMP, section 2.12

# Process Specification, section 2.16 (Layer Thickness Values), TGOX1NW, and section 2.1
# (NMOS), sub-threshold slope SSN013.
HV_PMOS_OXIDE = 7.3e-9                         # m
NMOS_SUBTHRESHOLD_SLOPE = 82e-3                # V per decade


# PARAMETERS

@dataclass(frozen=True)
class PixelParameters:
    capacitance: float              # whole pd capacitance, F
    swing: float = 0.4              # vdd - vref, V
    vdd: float = 1.2                # V
    reset_error: float = 0.0        # pd's start below vdd after a reset, V
    reset_resistance: float = 0.0   # rise of the reset error with photocurrent, V/A
    trip_offset: float = 0.0        # comparator's static trip point below vref, V
    offset: float = 0.0             # random comparator offset of one pixel, same sense, V
    one_shot: float = 0.0           # t_os, s
    reset_edge: float = 0.0         # dead time beyond t_cmp and t_os, s
    lag: float = 0.0                # OTA lag on a slow ramp, C_o / g_o, s
    rail: float = 0.0               # input-referred span from leaving the rail to the trip point, V
    switch_leakage: float = 0.0     # reset switch's channel and drain, charging pd towards vdd, A
    gate_leakage: float = 0.0       # M1's gate tunnelling at pd = vdd, discharging pd, A
    gate_slope: float = math.inf    # pd drop below vdd per e-fold fall of the gate current, V
    thermal_voltage: float = 0.0257  # kT/q at the leakage's temperature, V


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_CHARGE * (celsius + 273.15)


# RATE LAW

def ideal_rate(current, capacitance, swing):
    """f = I / (C dV)."""
    return current / (capacitance * swing)


def effective_swing(p):
    """Voltage that pd integrates from its start after a reset to the comparator's trip point."""
    return p.swing - p.reset_error + p.trip_offset + p.offset


def comparator_lag(slope, lag, rail):
    """Delay from the static trip point to the trip, for pd falling at slope (V/s).

    The OTA's output sits at its rail until pd is rail above the trip point, and then follows
    its static curve through one pole of time constant lag. With theta = rail / slope the trip
    comes s after leaving the rail, where s - theta = lag (1 - exp(-s / lag)): lag itself on a
    slow ramp, and sqrt(2 lag theta) - theta, an integrator's delay, on a fast one.
    """
    if slope <= 0:
        raise MeasureError("the comparator's delay needs a falling pd")
    if lag <= 0 or rail <= 0:
        return 0.0
    theta = rail / slope
    low, high = theta, theta + lag
    for _ in range(200):
        middle = 0.5 * (low + high)
        if middle - theta - lag * (1 - math.exp(-middle / lag)) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high) - theta


def comparator_delay(slope, trip_offset, lag, rail):
    """Delay from pd crossing vref to req, as the pixel bench measures it (t_cmp)."""
    return trip_offset / slope + comparator_lag(slope, lag, rail)


def dead_time(slope, p):
    """Time of a period that does not integrate: t_os, the reset edge and the OTA's lag.

    The static trip offset is left out, because it acts on the swing instead.
    """
    return p.one_shot + p.reset_edge + comparator_lag(slope, p.lag, p.rail)


def switch_leakage_current(v_pd, vdd, switch_leakage, thermal_voltage):
    """Subthreshold and junction current of the reset switch, negative as it charges pd."""
    return -switch_leakage * (1 - np.exp(-(vdd - np.asarray(v_pd, float)) / thermal_voltage))


def gate_leakage_current(v_pd, vdd, gate_leakage, gate_slope):
    """Gate tunnelling of the input device, positive as it discharges pd."""
    return gate_leakage * np.exp(-(vdd - np.asarray(v_pd, float)) / gate_slope)


def leakage_current(v_pd, p):
    """Net leakage that discharges pd, in the sense of photocurrent."""
    return (gate_leakage_current(v_pd, p.vdd, p.gate_leakage, p.gate_slope)
            + switch_leakage_current(v_pd, p.vdd, p.switch_leakage, p.thermal_voltage))


def integration_time(current, p):
    """Time for pd to fall from its start to the trip point: the integral of C dv / (I + I_leak)."""
    swing = effective_swing(p)
    if swing <= 0:
        raise MeasureError("the pixel's start lies below its trip point")
    if p.switch_leakage == 0 and p.gate_leakage == 0:
        return p.capacitance * swing / current
    start = p.vdd - p.reset_error
    nodes, weights = np.polynomial.legendre.leggauss(48)
    v_pd = start - swing * (nodes + 1) / 2
    total = current + leakage_current(v_pd, p)
    if np.any(total <= 0):
        raise MeasureError(f"leakage holds pd above its trip point at {current:g} A")
    return float(p.capacitance * swing / 2 * np.sum(weights / total))


def trip_slope(current, p):
    v_trip = p.vdd - p.swing - p.trip_offset - p.offset
    return (current + float(leakage_current(v_trip, p))) / p.capacitance


def period(current, p):
    return integration_time(current, p) + dead_time(trip_slope(current, p), p)


def at_current(current, p):
    """p with the reset error that the photocurrent adds through the switch's resistance."""
    if p.reset_resistance == 0:
        return p
    return replace(p, reset_error=p.reset_error + p.reset_resistance * current, reset_resistance=0.0)


def rate(current, p):
    """f = 1 / (C (dV + errors) / (I + I_leak) + t_d)."""
    if current <= 0:
        raise MeasureError("a rate needs a positive photocurrent")
    return 1 / period(current, at_current(current, p))


def rates(currents, p):
    return np.array([rate(current, p) for current in currents])


# LINEARITY

def linearity_residuals(currents, rate_hz, at=None):
    """rate / fit - 1 at each current (or at the currents in at, by the same fitted line).

    The line is that of the linearity row: gain and offset by least squares on relative error.
    """
    gain, offset = straight_line_fit(currents, rate_hz)
    if at is None:
        return np.asarray(rate_hz, float) / (gain * np.asarray(currents, float) + offset) - 1
    at_currents, at_rates = at
    return np.asarray(at_rates, float) / (gain * np.asarray(at_currents, float) + offset) - 1


def term_residuals(currents, p, at_currents):
    """Residuals of the model p over the fit currents and at at_currents, fitted over currents."""
    fit_rates = rates(currents, p)
    return (linearity_residuals(currents, fit_rates),
            linearity_residuals(currents, fit_rates, at=(at_currents, rates(at_currents, p))))


# SPREAD

def threshold_sigma(matching, width, length, multiplier=1):
    return matching / math.sqrt(multiplier * width * length)


def current_factor_sigma(matching, width, length, multiplier=1):
    """Relative sigma of a device's current factor: mobility, width and length."""
    return math.sqrt((matching / math.sqrt(multiplier * width * length)) ** 2
                     + (LV_WIDTH_MISMATCH / width) ** 2 + (LV_LENGTH_MISMATCH / length) ** 2)


def ota_offset_sigma(pair_thresholds, load_thresholds, pair_factors, load_factors, load_gm_ratio, slope_voltage):
    """Input-referred offset sigma of a five-transistor OTA in weak inversion.

    Each input device adds its threshold; each load adds its threshold times gm_load / gm_pair.
    A current-factor error dI/I is referred to the input through I / gm = n Ut (slope_voltage).
    """
    variance = sum(sigma ** 2 for sigma in pair_thresholds)
    variance += load_gm_ratio ** 2 * sum(sigma ** 2 for sigma in load_thresholds)
    variance += slope_voltage ** 2 * sum(sigma ** 2 for sigma in list(pair_factors) + list(load_factors))
    return math.sqrt(variance)


def cmim_sigma(width, length):
    """Relative sigma of one cap_cmim."""
    return CMIM_MATCHING / math.sqrt(width * length)


def cmim_capacitance(width, length, corner_scale=1.0):
    return corner_scale * (CMIM_AREA_CAPACITANCE * width * length + CMIM_PERIMETER_CAPACITANCE * 2 * (width + length))


def switch_charge_sigma(width, length, oxide, threshold_sigma_value):
    """Sigma of the reset switch's channel charge at turn-off, all of it taken onto pd (a bound)."""
    return width * length * OXIDE_PERMITTIVITY / oxide * threshold_sigma_value


def relative_sigma(current, p, field, sigma):
    """Relative rate sigma at current from a sigma of one parameter, by central difference."""
    value = getattr(p, field)
    high = rate(current, replace(p, **{field: value + sigma}))
    low = rate(current, replace(p, **{field: value - sigma}))
    return abs(high - low) / (2 * rate(current, p))


def expected_sample_sigma_factor(count):
    """c4: the mean of a sample standard deviation of count normal values, over sigma."""
    return math.sqrt(2 / (count - 1)) * math.exp(math.lgamma(count / 2) - math.lgamma((count - 1) / 2))


# PARAMETERS FROM FIGURES

def fit_comparator(slopes, delays):
    """trip_offset, lag and rail from t_cmp at three slopes (V/s, s), solved exactly.

    The two slow slopes see mostly lag + trip_offset / slope, the fast one the integrator's
    delay, which starts the search.
    """
    slopes, delays = np.asarray(slopes, float), np.asarray(delays, float)
    if slopes.shape != (3,) or delays.shape != (3,) or not np.all(np.isfinite(slopes)) or not np.all(np.isfinite(delays)):
        raise MeasureError("the comparator's fit needs finite delays at exactly three slopes")
    if np.any(slopes <= 0) or len(set(slopes)) != 3:
        raise MeasureError("the comparator's fit needs three different, positive slopes")
    order = np.argsort(slopes)
    slopes, delays = slopes[order], delays[order]

    def residual(x):
        trip_offset, log_lag, log_rail = x
        return np.array([comparator_delay(s, trip_offset, math.exp(log_lag), math.exp(log_rail)) - d
                         for s, d in zip(slopes, delays)])

    trip_offset = (delays[1] - delays[0]) / (1 / slopes[1] - 1 / slopes[0])
    lag = max(delays[0] - trip_offset / slopes[0], 1e-9)
    fast = max(delays[2] - trip_offset / slopes[2], 1e-3 * lag)
    theta = min(fast ** 2 / (2 * lag), 10 * lag)
    x = np.array([trip_offset, math.log(lag), math.log(theta * slopes[2])])
    scale = np.array([1e-3, 1.0, 1.0])
    for _ in range(100):
        error = residual(x)
        if np.max(np.abs(error)) < 1e-13:
            break
        jacobian = np.empty((3, 3))
        for column in range(3):
            step = np.zeros(3)
            step[column] = 1e-6 * scale[column]
            jacobian[:, column] = (residual(x + step) - residual(x - step)) / (2 * step[column])
        try:
            change = np.linalg.solve(jacobian, -error)
        except np.linalg.LinAlgError:
            break
        damping = 1.0
        while damping > 1e-4 and np.max(np.abs(residual(x + damping * change))) > np.max(np.abs(error)):
            damping /= 2
        x = x + damping * change
    if np.max(np.abs(residual(x))) > 1e-11:
        raise MeasureError("the comparator's delays at three slopes fit no lag and rail")
    return float(x[0]), math.exp(x[1]), math.exp(x[2])


def fit_leakage(below_vdd, currents, thermal_voltage_value, gate_slopes=None):
    """switch_leakage, gate_leakage, gate_slope and the rms misfit from net leakage at pd levels.

    currents discharge pd when positive. The switch's current vanishes as pd reaches vdd while
    the gate's does not, so the levels near vdd part the two. The gate slope is searched on a
    grid, and the two currents follow by least squares.
    """
    below_vdd, currents = np.asarray(below_vdd, float), np.asarray(currents, float)
    if below_vdd.shape != currents.shape or below_vdd.size < 4:
        raise MeasureError("the leakage fit needs four or more levels")
    if not (np.all(np.isfinite(below_vdd)) and np.all(np.isfinite(currents))) or np.any(below_vdd <= 0):
        raise MeasureError("every leakage level must lie below vdd and every current be finite")
    if gate_slopes is None:
        gate_slopes = np.geomspace(0.02, 20, 400)
    best = None
    for gate_slope in gate_slopes:
        design = np.column_stack([np.exp(-below_vdd / gate_slope), -(1 - np.exp(-below_vdd / thermal_voltage_value))])
        (gate, switch), *_ = np.linalg.lstsq(design, currents, rcond=None)
        misfit = float(np.sqrt(np.mean((design @ [gate, switch] - currents) ** 2)))
        if best is None or misfit < best[3]:
            best = (float(switch), float(gate), float(gate_slope), misfit)
    return best
