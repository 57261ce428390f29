"""The pixel model's command bench: block runs give its parameters, photocurrent runs judge it."""

import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from sunline import pixel_model as model
from sunline.measure import MeasureError, format_figure, rate, read_columns, rising_edges, worst_relative_error_pct

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "model" / "blocks.sp"
CHARGE = ROOT / "benches" / "model" / "charge.sp"
RATES = ROOT / "benches" / "model" / "rates.sp"
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

BLOCK_VECTORS = ("vdd", "vref", "pd_fast", "req_fast", "pd_medium", "req_medium", "pd_slow", "req_slow",
                 "pd_high", "req_high", "gate_high", "pd_low", "req_low", "gate_low")
CHARGE_VECTORS = ("vdd", "vref", "current", "pd", "req")
JUDGED_CURRENTS = {"1n": 1e-9, "20n": 20e-9}
DIRECT_CURRENTS = {"high": 20e-9, "low": 1e-9}

# WINDOWS OF THE BLOCK DECKS
# Each window sits inside a segment of benches/model/charge.sp or blocks.sp, clear of its corners.
RELEASE = 25e-6
CHARGE_SLOPE = 0.39 / 20e-6
CHARGE_DOWN = (32e-6, 48e-6)
CHARGE_UP = (54e-6, 70e-6)
STAIR = ((99e-6, 114e-6, 0.39), (139e-6, 154e-6, 0.3), (179e-6, 194e-6, 0.2),
         (219e-6, 234e-6, 0.1), (259e-6, 274e-6, 0.03))
RAMP_STARTS = {"fast": 39e-6, "medium": 30e-6, "slow": 29e-6}
RAMP_LINE = (0.02, 0.008)   # V above vref, the two points of a ramp's line, before any trip
RESET_LINE = (1e-6, 3e-6)   # after the switch opens, the two points of the integration line


# DECKS

def setting(name):
    """A variable that signoff sets for a command bench; a bench run by hand has none."""
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: the model's benches run under signoff")
    return value


def compose(body, header, netlist, pdk_root):
    """A deck of the corner's header, the cells, the kit's standard cells and a bench body.

    The body's own .include lines name project files, so they are made absolute: ngspice runs
    in the run folder.
    """
    text = Path(body).read_text()
    text = re.sub(r"(?m)^\.include (\S+)$", lambda match: f".include {ROOT / match[1]}", text)
    return "\n".join([
        f"sunline model: {Path(body).stem}",
        f".include {header}",
        f".include {netlist}",
        f".include {Path(pdk_root) / STANDARD_CELLS}",
        text,
        ".end",
        "",
    ])


def simulate(folder, body, outputs):
    """Run one deck in folder; a failed run or a missing output stops the bench."""
    folder = Path(folder)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set, so the model's decks can't be written")
    deck = folder / f"{Path(body).stem}.sp"
    deck.write_text(compose(body, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["PDK_ROOT"]))
    log = folder / f"{Path(body).stem}.log"
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder)
    text = log.read_text(errors="replace") if log.is_file() else ""
    if done.returncode != 0 or re.search(r"(?im)^\s*error|timestep too small|simulation interrupted", text):
        raise MeasureError(f"ngspice failed on {deck} (exit {done.returncode}); see {log}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise MeasureError(f"ngspice wrote no {', '.join(missing)} in {folder}")


# BLOCK FIGURES

def falling_crossing(time, value, level, after):
    """First time after `after` at which value falls through level (a number or an array)."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    difference = value - np.broadcast_to(np.asarray(level, float), value.shape)
    above = difference >= 0
    found = np.nonzero(above[:-1] & ~above[1:] & (time[1:] > after))[0]
    if found.size == 0:
        raise MeasureError(f"no falling crossing after {after:g} s")
    index = found[0]
    return time[index] + difference[index] * (time[index + 1] - time[index]) / (difference[index] - difference[index + 1])


def first_rise(time, value, threshold, after=0.0):
    edges = rising_edges(time, value, threshold)
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasureError(f"no rising edge through {threshold:g} after {after:g} s")
    return float(edges[0])


def mean_in(time, value, window):
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three samples from {window[0]:g} s to {window[1]:g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def pd_capacitance(time, current, slope):
    """C from the source current on a falling and a rising ramp of equal slope (V/s).

    The source takes C dV/dt from pd on the way down and gives it back on the way up, and
    supplies the same leakage both ways: C = (i_down - i_up) / (2 slope).
    """
    down, up = mean_in(time, current, CHARGE_DOWN), mean_in(time, current, CHARGE_UP)
    capacitance = (down - up) / (2 * slope)
    if not capacitance > 0:
        raise MeasureError("the ramps at pd gave no positive capacitance")
    return capacitance


def stair_leakage(time, current):
    """(V below vdd, net current discharging pd) at each level of the stair."""
    return [(below, -mean_in(time, current, (start, stop))) for start, stop, below in STAIR]


def ramp_delay(time, pd, req, vref, threshold, start):
    """Comparator delay and the ramp's slope, from pd's line through vref to req's rise.

    Once the comparator trips, the reset switch lifts pd off its source, so the crossing of
    vref is taken from the line through two levels above it. A trip above vref gives a
    negative delay.
    """
    vref = np.asarray(vref, float)
    high = falling_crossing(time, pd, vref + RAMP_LINE[0], start)
    low = falling_crossing(time, pd, vref + RAMP_LINE[1], start)
    request = first_rise(time, req, threshold, start)
    if not high < low < request:
        raise MeasureError("req rose before pd came within its line's levels of vref on a ramp")
    slope = (RAMP_LINE[0] - RAMP_LINE[1]) / (low - high)
    return request - (low + RAMP_LINE[1] / slope), slope


def one_shot(time, pd, req, gate, threshold, after):
    """t_os, the reset edge (req's rise to the switch's gate falling) and pd's start level.

    The start level is the integration line, taken RESET_LINE after the gate has risen,
    extrapolated back to that rise.
    """
    request = first_rise(time, req, threshold, after)
    gate_low = falling_crossing(time, gate, threshold, after)
    gate_high = first_rise(time, gate, threshold, gate_low)
    first, second = (np.interp(gate_high + offset, time, pd) for offset in RESET_LINE)
    start = first - (second - first) * RESET_LINE[0] / (RESET_LINE[1] - RESET_LINE[0])
    return gate_high - gate_low, gate_low - request, float(start)


# PARAMETERS

def block_parameters(folder):
    """PixelParameters of the extracted unit at the run's corner, from the block deck alone."""
    return block_run(folder)[1]


def block_run(folder):
    """The block decks' figures and the parameters that they give."""
    folder = Path(folder)
    simulate(folder, CHARGE, ["charge.txt"])
    simulate(folder, BLOCKS, ["blocks.txt"])
    figures = block_figures(read_columns(folder / "charge.txt", CHARGE_VECTORS),
                            read_columns(folder / "blocks.txt", BLOCK_VECTORS), float(os.environ["SIGNOFF_TEMP"]))
    return figures, parameters_from(figures)


def block_figures(charge, blocks, temperature):
    time = charge["vdd"][0]
    vdd = float(np.interp(RELEASE, time, charge["vdd"][1]))
    threshold = vdd / 2
    if rising_edges(*charge["req"], threshold).size:
        raise MeasureError("the pixel on the charge ramps fired, so pd came too near vref")
    figures = {"vdd": vdd, "swing": vdd - float(np.interp(RELEASE, *charge["vref"])), "temperature": temperature}
    current = np.interp(time, *charge["current"])
    figures["capacitance"] = pd_capacitance(time, current, CHARGE_SLOPE)
    figures["leakage"] = stair_leakage(time, current)

    time = blocks["vdd"][0]
    value = {name: np.interp(time, *blocks[name]) for name in BLOCK_VECTORS}
    figures["ramps"] = [ramp_delay(time, value[f"pd_{name}"], value[f"req_{name}"], value["vref"], threshold, start)
                        for name, start in RAMP_STARTS.items()]
    figures["direct"] = {name: one_shot(time, value[f"pd_{name}"], value[f"req_{name}"], value[f"gate_{name}"],
                                        threshold, RELEASE)
                         for name in DIRECT_CURRENTS}
    return figures


def parameters_from(figures):
    delays, slopes = zip(*figures["ramps"])
    trip_offset, lag, rail = model.fit_comparator(slopes, delays)
    below, currents = zip(*figures["leakage"])
    switch, gate, gate_slope, _ = model.fit_leakage(below, currents, model.thermal_voltage(figures["temperature"]))
    errors = {name: figures["vdd"] - start for name, (_, _, start) in figures["direct"].items()}
    reset_resistance = (errors["high"] - errors["low"]) / (DIRECT_CURRENTS["high"] - DIRECT_CURRENTS["low"])
    one_shots = [duration for duration, _, _ in figures["direct"].values()]
    edges = [edge for _, edge, _ in figures["direct"].values()]
    return model.PixelParameters(
        capacitance=figures["capacitance"], swing=figures["swing"], vdd=figures["vdd"],
        reset_error=errors["low"] - reset_resistance * DIRECT_CURRENTS["low"], reset_resistance=reset_resistance,
        trip_offset=trip_offset, one_shot=float(np.mean(one_shots)), reset_edge=float(np.mean(edges)),
        lag=lag, rail=rail, switch_leakage=switch, gate_leakage=gate, gate_slope=gate_slope,
        thermal_voltage=model.thermal_voltage(figures["temperature"]))


# REPORT

def report(figures, p, measured):
    """The bench's printed figures: the error first, then every parameter that gave it."""
    predicted = {name: model.rate(current, p) for name, current in JUDGED_CURRENTS.items()}
    lines = [format_figure("error_pct", worst_relative_error_pct([predicted[name] for name in JUDGED_CURRENTS],
                                                                 [measured[name] for name in JUDGED_CURRENTS]))]
    for name in JUDGED_CURRENTS:
        lines.append(format_figure(f"rate_{name}_hz", measured[name]))
        lines.append(format_figure(f"model_{name}_hz", predicted[name]))
    middle = p.vdd - p.reset_error - model.effective_swing(p) / 2
    lines += [
        format_figure("cpd_ff", p.capacitance * 1e15),
        format_figure("swing_mv", p.swing * 1e3),
        format_figure("tos_ns", p.one_shot * 1e9),
        format_figure("edge_ns", p.reset_edge * 1e9),
        format_figure("trip_mv", p.trip_offset * 1e3),
        format_figure("lag_ns", p.lag * 1e9),
        format_figure("rail_mv", p.rail * 1e3),
        format_figure("reset_mv", p.reset_error * 1e3),
        format_figure("reset_kohm", p.reset_resistance * 1e-3),
        format_figure("leakage_pa", float(model.leakage_current(middle, p)) * 1e12),
        format_figure("switch_pa", p.switch_leakage * 1e12),
        format_figure("gate_pa", p.gate_leakage * 1e12),
        format_figure("gate_slope_mv", p.gate_slope * 1e3),
    ]
    for name, (duration, _, _) in figures["direct"].items():
        lines.append(format_figure(f"tos_{name}_ns", duration * 1e9))
    for (delay, slope), name in zip(figures["ramps"], RAMP_STARTS):
        lines.append(format_figure(f"tcmp_{name}_ns", delay * 1e9))
        lines.append(format_figure(f"slope_{name}_vms", slope * 1e-3))
    return lines


def simulated_views(netlist):
    """How each of the project's cells in a run's netlist was simulated, from its comment lines.

    signoff heads each cell's part with '* NAME' for a schematic or '* NAME, extracted by Magic'
    for a layout's extraction; the kit's standard cells are left out.
    """
    views = []
    for name, view in re.findall(r"(?m)^\* (\w+)(?:, (.+?))?\s*$", Path(netlist).read_text()):
        if not name.startswith("sg13g2_"):
            views.append(f"{name} {view}" if view else f"{name} from its schematic")
    if not views:
        raise MeasureError(f"{netlist} names no cell of the project")
    return ", ".join(views)


def measured_rates(folder):
    folder = Path(folder)
    simulate(folder, RATES, [f"rate_{name}.txt" for name in JUDGED_CURRENTS])
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    return {name: rate(*read_columns(folder / f"rate_{name}.txt", ["req"])["req"], threshold)
            for name in JUDGED_CURRENTS}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        sys.exit("model_bench: SIGNOFF_DIR names no folder")
    try:
        figures, p = block_run(folder)
        measured = measured_rates(folder)
        lines = report(figures, p, measured)
        views = simulated_views(setting("SIGNOFF_NETLIST"))
    except MeasureError as error:
        sys.exit(f"model_bench: {error}")
    print(f"Pixel model against transistor runs at this corner, of {views}.")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
