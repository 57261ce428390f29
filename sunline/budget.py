"""Error budget of the pixel from the last sign-off run, written to doc/error_budget.md."""

import argparse
import csv
import datetime
import math
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from sunline import pixel_model as model
from sunline.measure import MeasureError, spice_number

CORNERS = ("tt", "ss_cold", "ff_hot")
REPORT_CURRENTS = (50e-12, 1e-9, 20e-9)
SIGMA_CURRENT = 1e-9
AGREEMENT = 1 / 3           # budget and bench agree within a third of the bench's figure
FIGURE_LINE = re.compile(r"^(\w+) = (.*?)\s*$")
DEAD_TIME_FIELDS = {"one_shot", "reset_edge", "lag", "rail"}
CAPACITOR_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}     # cmim capacitance of each capacitor corner
STEEP_GATE = 0.3            # V, gate slopes below it are called steep when the leakage's two splits are compared

# Both halves of the OTA carry half the tail current in weak inversion, where gm = I / (n Ut),
# so a load's threshold error is referred to the input with gm_load / gm_pair = 1.
LOAD_GM_RATIO = 1.0


class BudgetError(MeasureError):
    """A run that can't give the budget: a missing file, figure or line."""


# RUN RECORDS

def read_figures(path):
    """Every 'name = word' line of a run log, as {name: [words]}, for figure() to read."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BudgetError(f"no run log {path}: {error.strerror}") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match[1], []).append(match[2])
    return figures


def read_bench(folder):
    """Figures of one bench run: what the deck printed (run.log) and what its post script printed (post.log)."""
    folder = Path(folder)
    figures = read_figures(folder / "run.log")
    if (folder / "post.log").exists():
        for name, words in read_figures(folder / "post.log").items():
            figures.setdefault(name, []).extend(words)
    return figures


def number(word, name, where):
    try:
        result = float(word)
    except ValueError:
        raise BudgetError(f"{where}: {name} = {word!r} is not a number") from None
    if not math.isfinite(result):
        raise BudgetError(f"{where}: {name} is not finite")
    return result


def figure(figures, name, where):
    """One figure of a bench. A missing or garbled one, or one printed twice with two values, fails."""
    if name not in figures:
        raise BudgetError(f"{where}: the figure {name} is missing")
    values = {number(word, name, where) for word in figures[name]}
    if len(values) != 1:
        raise BudgetError(f"{where}: {name} is printed with {len(values)} values")
    return values.pop()


def read_values(path):
    """{(row, where): value as written} from the run's values.csv."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise BudgetError(f"no values file {path}: {error.strerror}") from None
    if not rows or any(key not in rows[0] for key in ("row", "where", "value")):
        raise BudgetError(f"{path}: no row, where and value columns")
    return {(row["row"], row["where"]): row["value"] for row in rows}


def value(values, row, where, path):
    """A row's figure at a corner. The where column may add words after the corner (a statistic, a temperature)."""
    found = [key for key in values if key[0] == row and re.fullmatch(re.escape(where) + r"(?:[ ,].*)?", key[1])]
    if len(found) != 1:
        raise BudgetError(f"{path}: {len(found)} figures of row {row} at {where}, one expected")
    return number(values[found[0]], f"row {row} at {found[0][1]}", path)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BudgetError(f"no file {path}: {error.strerror}") from None


def deck_setting(text, pattern, what, path):
    match = re.search(pattern, text, re.MULTILINE)
    if not match:
        raise BudgetError(f"{path}: the {what} can't be read")
    return match[1]


def one_folder(parent, prefix):
    """The single run folder of a bench at a corner, also where the row names a temperature."""
    found = sorted(folder for folder in Path(parent).glob(prefix + "*")
                   if folder.is_dir() and (folder.name == prefix or folder.name.startswith(prefix + "_")))
    exact = [folder for folder in found if folder.name == prefix]
    if exact:
        return exact[0]
    if len(found) != 1:
        raise BudgetError(f"{parent}: {len(found)} run folders for {prefix}, one expected")
    return found[0]


# NETLIST

@dataclass
class Device:
    name: str
    nodes: list
    model: str
    width: float = 0.0
    length: float = 0.0
    multiplier: int = 1


MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim")


def read_netlist(path):
    devices = []
    for line in read_text(path).splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        models = [index for index, word in enumerate(words) if word in MODELS]
        if not models:
            continue
        index = models[0]
        parameters = dict(word.split("=", 1) for word in words[index + 1:] if "=" in word)
        try:
            devices.append(Device(words[0], words[1:index], words[index], spice_number(parameters["w"]),
                                  spice_number(parameters["l"]), int(parameters.get("m", "1"))))
        except (KeyError, ValueError, MeasureError):
            raise BudgetError(f"{path}: the size of {words[0]} can't be read") from None
    return devices


@dataclass
class PixelDevices:
    pair: list
    loads: list
    switch: Device
    integrator: Device


def pixel_devices(devices, path):
    """The comparator's pair and loads, the reset switch and C_int, found by their nets.

    MOS nodes are drain, gate, source, bulk; cap_cmim is plus, minus.
    """
    pair = [device for device in devices if device.model == "sg13_lv_nmos" and device.nodes[1] in ("pd", "vref")]
    drains = {device.nodes[0] for device in pair}
    loads = [device for device in devices if device.model == "sg13_lv_pmos" and device.nodes[0] in drains
             and device.nodes[1] in drains]
    switches = [device for device in devices if device.model == "sg13_hv_pmos" and "pd" in (device.nodes[0], device.nodes[2])]
    integrators = [device for device in devices if device.model == "cap_cmim" and "pd" in device.nodes[:2]]
    if len(pair) != 2 or len(loads) != 2 or len(switches) != 1 or len(integrators) != 1:
        raise BudgetError(f"{path}: the OTA pair, its two loads, the reset switch or C_int on pd can't be told apart")
    return PixelDevices(pair, loads, switches[0], integrators[0])


# SPREAD FROM THE KIT

def subthreshold_slope_voltage(celsius):
    """n Ut of the OTA's NMOS pair, from the kit's sub-threshold slope at 27 C."""
    return model.NMOS_SUBTHRESHOLD_SLOPE / math.log(10) * (celsius + 273.15) / 300.15


def comparator_offset_sigma(devices, celsius):
    """Input-referred offset sigma of the comparator, from the kit's matching figures and the OTA's sizes."""
    return model.ota_offset_sigma(
        [model.threshold_sigma(model.LV_NMOS_THRESHOLD_MATCHING, d.width, d.length, d.multiplier) for d in devices.pair],
        [model.threshold_sigma(model.LV_PMOS_THRESHOLD_MATCHING, d.width, d.length, d.multiplier) for d in devices.loads],
        [model.current_factor_sigma(model.LV_NMOS_CURRENT_MATCHING, d.width, d.length, d.multiplier) for d in devices.pair],
        [model.current_factor_sigma(model.LV_PMOS_CURRENT_MATCHING, d.width, d.length, d.multiplier) for d in devices.loads],
        LOAD_GM_RATIO, subthreshold_slope_voltage(celsius))


def integrator_spread(devices, capacitor_scale=1.0):
    """C_int at the corner's capacitor scale and the sigma of its capacitance, from the kit's cmim matching."""
    integrator = devices.integrator
    capacitance = integrator.multiplier * model.cmim_capacitance(integrator.width, integrator.length, capacitor_scale)
    return capacitance, capacitance * model.cmim_sigma(integrator.width, integrator.length) / math.sqrt(integrator.multiplier)


# ONE CORNER

@dataclass
class Term:
    name: str
    source: str
    kind: str                        # "systematic" or "random"
    changes: dict = field(default_factory=dict)
    sigma_field: str = ""
    sigma: float = 0.0
    at_report: list = field(default_factory=list)    # residuals at REPORT_CURRENTS
    over_fit: list = field(default_factory=list)     # residuals at the fit currents
    rate_sigma: float = 0.0


@dataclass
class Corner:
    name: str
    vdd: float
    temperature: float
    leakage_temperature: float
    parameters: model.PixelParameters
    leakage_levels: list
    leakage_currents: list
    leakage_misfit: float
    fit_currents: list
    bench_rates: list
    bench_error_pct: float
    integrator_capacitance: float
    terms: list
    full_over_fit: list = field(default_factory=list)
    full_at_report: list = field(default_factory=list)
    full_rates: list = field(default_factory=list)
    full_sigma: float = 0.0
    dark_current: float = 0.0
    figures: dict = field(default_factory=dict)


def corner_conditions(deck_text, path):
    vdd = spice_number(deck_setting(deck_text, r"^\.param vdd\s*=\s*(\S+)", "supply", path))
    temperature = float(deck_setting(deck_text, r"^\.temp\s+(\S+)", "temperature", path))
    capacitors = deck_setting(deck_text, r"cornerCAP\.lib\s+cap_(\w+?)(?:_mismatch)?\s*$", "capacitor corner", path)
    if capacitors not in CAPACITOR_SCALE:
        raise BudgetError(f"{path}: unknown capacitor corner cap_{capacitors}")
    return vdd, temperature, CAPACITOR_SCALE[capacitors]


def leakage_levels(deck_text, capacitance, reset_error, path):
    """pd's level below vdd in each leakage pixel once its test current stops."""
    stops = {int(index): (spice_number(current), spice_number(stop)) for index, current, stop in
             re.findall(r"(?m)^Xpd(\d) .*?photodiode iph=(\S+) .*tscene=(\S+)", deck_text)}
    release = re.search(r"(?m)^Vrelease .*pwl\(([^)]*)\)", deck_text)
    if sorted(stops) != list(range(8)) or not release:
        raise BudgetError(f"{path}: the leakage pixels' test currents and release can't be read")
    points = release[1].split()
    released = spice_number(points[-2]) if len(points) >= 2 else None
    if released is None:
        raise BudgetError(f"{path}: the release of reset can't be read")
    # the photodiode ramps its step over 1 us, half of which still discharges pd
    return [current * (stop + 0.5e-6 - released) / capacitance + reset_error for _, (current, stop) in sorted(stops.items())]


def dark_current(deck_text, temperature, path):
    """The bench photodiode's dark current at the bench's temperature, as its model sets it."""
    default = deck_setting(deck_text, r"^\.subckt photodiode .*\bidark=(\S+)", "photodiode's dark current", path)
    given = re.search(r"(?m)^Xpd .*photodiode.*\bidark=(\S+)", deck_text)
    law = re.search(r"(?m)^Bdark .*pow\(2, \(temper - (\S+)\) / (\S+)\)", deck_text)
    if not law:
        raise BudgetError(f"{path}: the dark current's temperature law can't be read")
    reference, doubling = float(law[1]), float(law[2])
    return spice_number(given[1] if given else default) * 2 ** ((temperature - reference) / doubling)


def build_corner(run, corner, devices):
    spec = Path(run) / "spec"
    pixel_folder = spec / "pixel" / corner
    pixel = read_bench(pixel_folder)
    deck = read_text(pixel_folder / "run.sp")
    vdd, temperature, capacitor_scale = corner_conditions(deck, pixel_folder / "run.sp")

    # PIXEL BENCH
    capacitance = figure(pixel, "cpd_ff", pixel_folder) * 1e-15
    fast_slope = 20e-9 / capacitance
    slopes = [fast_slope, figure(pixel, "slope_mid_vms", pixel_folder) * 1e3, figure(pixel, "slope_dim_vms", pixel_folder) * 1e3]
    delays = [figure(pixel, name, pixel_folder) * 1e-9 for name in ("tcmp_ns", "tcmp_mid_ns", "tcmp_dim_ns")]
    trip_offset, lag, rail = model.fit_comparator(slopes, delays)
    one_shot = figure(pixel, "tos_ns", pixel_folder) * 1e-9
    reset_edge = figure(pixel, "dead_ns", pixel_folder) * 1e-9 - delays[0] - one_shot
    reset_error = figure(pixel, "reset_mv", pixel_folder) * 1e-3

    # LINEARITY BENCH
    linearity_folder = spec / "linearity" / corner
    linearity = read_bench(linearity_folder)
    linearity_deck = read_text(linearity_folder / "run.sp")
    fit_currents = [spice_number(word) for word in re.findall(r"(?m)^alterparam iph_test = (\S+)", linearity_deck)]
    if len(fit_currents) != 8:
        raise BudgetError(f"{linearity_folder / 'run.sp'}: the eight test currents can't be read")
    swing = spice_number(deck_setting(linearity_deck, r"^Vvref .*\{vdd - (\S+?)\}", "vref", linearity_folder / "run.sp"))
    _, linearity_temperature, _ = corner_conditions(linearity_deck, linearity_folder / "run.sp")
    dark = dark_current(linearity_deck, linearity_temperature, linearity_folder / "run.sp")
    bench_rates = [figure(linearity, f"rate{index}_hz", linearity_folder) for index in range(8)]
    bench_error_pct = figure(linearity, "error_pct", linearity_folder)

    # LEAKAGE BENCH
    leakage_folder = one_folder(spec / "leakage", corner)
    leakage = read_bench(leakage_folder)
    leakage_deck = read_text(leakage_folder / "run.sp")
    _, leakage_temperature, _ = corner_conditions(leakage_deck, leakage_folder / "run.sp")
    levels = leakage_levels(leakage_deck, capacitance, reset_error, leakage_folder / "run.sp")
    currents = [figure(leakage, f"pixel{index}_pa", leakage_folder) * 1e-12 for index in range(8)]
    leakage_thermal = model.thermal_voltage(leakage_temperature)
    switch_leakage, gate_leakage, gate_slope, misfit = model.fit_leakage(levels, currents, leakage_thermal)
    splits = [model.fit_leakage(levels, currents, leakage_thermal, np.geomspace(low, high, 200))
              for low, high in ((0.02, STEEP_GATE), (STEEP_GATE, 20))]

    parameters = model.PixelParameters(
        capacitance=capacitance, swing=swing, vdd=vdd, reset_error=reset_error, trip_offset=trip_offset,
        one_shot=one_shot, reset_edge=reset_edge, lag=lag, rail=rail, switch_leakage=switch_leakage,
        gate_leakage=gate_leakage, gate_slope=gate_slope, thermal_voltage=leakage_thermal)

    # SPREAD FROM THE KIT
    offset_sigma = comparator_offset_sigma(devices, temperature)
    integrator_capacitance, integrator_sigma = integrator_spread(devices, capacitor_scale)
    input_device = next(d for d in devices.pair if d.nodes[1] == "pd")
    rest = max(capacitance - integrator_capacitance, 0.0)
    rest_sigma = rest * math.hypot(model.LV_WIDTH_MISMATCH / input_device.width, model.LV_LENGTH_MISMATCH / input_device.length)
    switch = devices.switch
    charge_sigma = model.switch_charge_sigma(switch.width, switch.length, model.HV_PMOS_OXIDE,
                                             model.threshold_sigma(model.HV_PMOS_THRESHOLD_MATCHING, switch.width, switch.length,
                                                                   switch.multiplier)) / capacitance

    terms = [
        Term("one-shot t_os", "pixel.tos_ns", "systematic", {"one_shot": one_shot}),
        Term("comparator lag", "pixel.tcmp_ns, tcmp_mid_ns, tcmp_dim_ns", "systematic", {"lag": lag, "rail": rail}),
        Term("reset edge t_edge", "pixel.dead_ns - tcmp_ns - tos_ns", "systematic",
             {"reset_edge": reset_edge}),
        Term("comparator trip point V_x", "pixel.tcmp_ns, tcmp_mid_ns, tcmp_dim_ns", "systematic",
             {"trip_offset": trip_offset}),
        Term("reset error V_reset", "pixel.reset_mv", "systematic", {"reset_error": reset_error}),
        Term("leakage of the reset switch and M1's gate", "leakage.pixel0_pa to pixel7_pa", "systematic",
             {"switch_leakage": switch_leakage, "gate_leakage": gate_leakage, "gate_slope": gate_slope,
              "thermal_voltage": leakage_thermal}),
        Term("comparator offset V_os", "kit MOS matching, OTA sizes", "random", sigma_field="offset", sigma=offset_sigma),
        Term("C_int mismatch", "kit cmim matching, C_int size", "random", sigma_field="capacitance", sigma=integrator_sigma),
        Term("rest of the pd capacitance, a bound", "pixel.cpd_ff less C_int, kit dW and dL", "random", sigma_field="capacitance",
             sigma=rest_sigma),
        Term("reset switch charge, a bound", "kit hv MOS matching, switch size", "random", sigma_field="reset_error",
             sigma=charge_sigma),
    ]

    ideal = model.PixelParameters(capacitance=capacitance, swing=swing, vdd=vdd)
    for term in terms:
        alone = replace(ideal, **term.changes)
        if term.kind == "random":
            alone = replace(alone, **{term.sigma_field: getattr(alone, term.sigma_field) + term.sigma})
            term.rate_sigma = model.relative_sigma(SIGMA_CURRENT, parameters, term.sigma_field, term.sigma)
        over_fit, at_report = model.term_residuals(fit_currents, alone, REPORT_CURRENTS)
        term.over_fit, term.at_report = list(over_fit), list(at_report)

    # the whole model sees the bench photodiode's dark current too, and is fitted on the nominal currents as the bench is
    full_rates = model.rates([current + dark for current in fit_currents], parameters)
    full_over_fit = model.linearity_residuals(fit_currents, full_rates)
    full_at_report = model.linearity_residuals(
        fit_currents, full_rates, at=(REPORT_CURRENTS, model.rates([current + dark for current in REPORT_CURRENTS], parameters)))
    full_variance = sum(term.rate_sigma ** 2 for term in terms if term.kind == "random")
    return Corner(
        name=corner, vdd=vdd, temperature=temperature, leakage_temperature=leakage_temperature, parameters=parameters,
        leakage_levels=levels, leakage_currents=currents, leakage_misfit=misfit, fit_currents=fit_currents,
        bench_rates=bench_rates, bench_error_pct=bench_error_pct, integrator_capacitance=integrator_capacitance,
        terms=terms, full_over_fit=list(full_over_fit), full_at_report=list(full_at_report),
        full_rates=list(full_rates), full_sigma=math.sqrt(full_variance), dark_current=dark,
        figures={"slopes": slopes, "delays": delays, "offset_sigma": offset_sigma,
                 "slope_voltage": subthreshold_slope_voltage(temperature),
                 "leakage_splits": splits, "pixel_step": step_limit(deck, pixel_folder / "run.sp"),
                 "linearity_step": step_limit(linearity_deck, linearity_folder / "run.sp")})


# MISMATCH BENCH

def mismatch_samples(run):
    """sigma_pct of every mismatch sample of the run, in the order of its folders."""
    folders = sorted((log.parent for log in (Path(run) / "spec" / "mismatch").glob("**/run.log")),
                     key=lambda folder: [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", folder.name)])
    if len(folders) < 2:
        raise BudgetError(f"{Path(run) / 'spec' / 'mismatch'}: fewer than two mismatch samples")
    return [figure(read_bench(folder), "sigma_pct", folder) for folder in folders]


# RUN

@dataclass
class Budget:
    run: Path
    finished: str
    commit: str
    netlist_kind: str
    corners: list
    linearity_rows: dict
    sigma_row: float
    samples: list
    devices: PixelDevices


def run_provenance(run):
    """When the run finished, from its values file, and the commit and command that its build
    folder records (build/commit.txt, written by .ci/run and make signoff)."""
    values = Path(run) / "spec" / "values.csv"
    finished = datetime.datetime.fromtimestamp(values.stat().st_mtime, datetime.timezone.utc)
    run = Path(run).resolve()
    records = [folder / "commit.txt" for folder in (run, run.parent, run.parent.parent) if (folder / "commit.txt").is_file()]
    if not records:
        raise BudgetError(f"no commit.txt in {run} or the two folders above it records the run's commit")
    try:
        commit, command = records[0].read_text().split(maxsplit=1)
    except ValueError:
        raise BudgetError(f"{records[0]} does not hold a commit and a command") from None
    return finished.strftime("%Y-%m-%d %H:%M UTC"), commit, command.strip()


def netlist_kind(run):
    """Which cells the budget's benches simulated as extracted layout, from the cells each run was given."""
    extracted = set()
    for bench in ("pixel", "linearity", "leakage", "mismatch"):
        found = sorted((Path(run) / "spec" / bench).glob("*/cells.spice"))
        if not found:
            raise BudgetError(f"{Path(run) / 'spec' / bench}: no cells.spice, so its netlists can't be told")
        for path in found:
            extracted |= set(re.findall(r"(?m)^\* (\w+), extracted by Magic", path.read_text()))
    if not extracted:
        return "schematic netlists"
    names = sorted(extracted)
    listed = names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"
    return f"extracted {listed}, with the other cells on their schematic netlists"


def build_budget(run, netlist):
    run = Path(run)
    values_path = run / "spec" / "values.csv"
    values = read_values(values_path)
    devices = pixel_devices(read_netlist(netlist), netlist)
    corners = [build_corner(run, corner, devices) for corner in CORNERS]
    linearity_rows = {corner: value(values, "linearity", corner, values_path) for corner in CORNERS}
    sigma_row = value(values, "pixel_sigma", "tt", values_path)
    samples = mismatch_samples(run)
    finished, commit, command = run_provenance(run)
    return Budget(run, finished, f"{commit}, as `{command}` recorded it", netlist_kind(run), corners, linearity_rows, sigma_row, samples, devices)


# COMPARISON WITH THE BENCHES

def bench_residuals(corner):
    return model.linearity_residuals(corner.fit_currents, corner.bench_rates)


def at_report_currents(currents, residuals):
    """Residuals at REPORT_CURRENTS, interpolated in log current between the bench's currents."""
    logs = np.log(np.asarray(currents, float))
    targets = np.log(np.asarray(REPORT_CURRENTS))
    if targets.min() < logs.min() * (1 + 1e-9) - 1e-9 or targets.max() > logs.max() + 1e-9:
        raise BudgetError("a reported current lies outside the linearity bench's currents")
    return list(np.interp(targets, logs, residuals))


def interpolated(currents, current):
    return not np.any(np.isclose(currents, current, rtol=1e-3, atol=0))


@dataclass
class Comparison:
    corner: str
    what: str
    budget: float
    bench: float
    unit: str
    note: str = ""

    @property
    def agrees(self):
        return abs(self.budget - self.bench) <= AGREEMENT * abs(self.bench)


def comparisons(budget):
    found = []
    for corner in budget.corners:
        bench = bench_residuals(corner)
        bench_at = at_report_currents(corner.fit_currents, bench)
        found.append(Comparison(corner.name, "linearity.error_pct", 100 * max(abs(r) for r in corner.full_over_fit),
                                budget.linearity_rows[corner.name], "%"))
        for current, model_value, bench_value in zip(REPORT_CURRENTS, corner.full_at_report, bench_at):
            label = f"residual at {format_current(current)}"
            if interpolated(corner.fit_currents, current):
                label += " (bench interpolated)"
            found.append(Comparison(corner.name, label, 100 * model_value, 100 * bench_value, "%"))
    tt = budget.corners[0]
    factor = model.expected_sample_sigma_factor(8)
    found.append(Comparison("tt", "mismatch.sigma_pct, mean of the samples", 100 * tt.full_sigma * factor,
                            budget.sigma_row, "%"))
    return found


# DOCUMENT

def format_current(current):
    return f"{current * 1e12:.0f} pA" if current < 1e-9 else f"{current * 1e9:.3g} nA"


def percent(value, digits=2):
    return f"{100 * value:+.{digits}f}"


def render(budget, command):
    lines = []
    add = lines.append
    corners = budget.corners
    names = [corner.name for corner in corners]
    kind = budget.netlist_kind

    add("# Pixel error budget")
    add("")
    add(f"This file is generated by `{command}` (`python3 -m sunline.budget`) from the sign-off run in "
        f"`{budget.run.as_posix()}`, which finished on {budget.finished}, at commit {budget.commit}. Every bench figure below comes from that run, on the {kind}. "
        "Edit the generator, not this file.")
    add("")

    # RATE LAW
    add("## Rate law")
    add("")
    add("A pixel integrates its photocurrent I on the whole pd capacitance C from its start after a reset down to "
        "the comparator's trip point, and then spends a dead time that integrates nothing. Its rate is")
    add("")
    add("```")
    add("f = 1 / ( integral of C dv / (I + I_leak(v)) over dV_eff  +  t_d(S) ),   S = I / C")
    add("dV_eff = dV - V_reset + V_x + V_os")
    add("t_d(S) = t_os + t_edge + t_lag(S)")
    add("t_lag(S) = s - theta, where s - theta = tau (1 - exp(-s / tau)) and theta = V_r / S")
    add("I_leak(v) = I_g exp(-(vdd - v) / V_g) - I_sw (1 - exp(-(vdd - v) / U_t))")
    add("```")
    add("")
    add("With every error at zero this is f = I / (C dV), with dV = vdd - vref. The terms are:")
    add("")
    add("- t_os, the one-shot's pulse, and t_edge, what the pixel bench's dead time at 20 nA holds beyond t_cmp and "
        "t_os (the reset switch's edges). A constant dead time compresses high rates as f = f0 / (1 + f0 t_d).")
    add("- The comparator. The pixel bench measures t_cmp(S) = V_x / S + t_lag(S) from pd crossing vref to req. "
        "V_x is the static trip point below vref (negative when the comparator trips above vref). It acts on the "
        "swing, so it scales the gain and the fit removes it. t_lag is the OTA's lag: its output leaves the rail "
        "when pd is V_r above the trip point and then follows its static curve through one pole tau = C_o / g_o. "
        "On a slow ramp t_lag is tau, and on a fast one it is an integrator's delay, sqrt(2 tau theta) - theta. "
        "The three parameters are solved from t_cmp at three slopes.")
    add("- V_reset, pd's start below vdd after a reset, which holds the switch's turn-off charge. It scales the gain.")
    add("- Leakage onto pd. The reset switch's channel and drain charge pd towards vdd (I_sw, with the "
        "subthreshold factor that vanishes at pd = vdd), and M1's gate tunnelling discharges it (I_g). Leakage is "
        "an offset current, so the fit removes it except for its change over the swing.")
    add("- V_os, the comparator's random offset, a rate error of V_os / dV_eff in one pixel.")
    add("- Mismatch of C_int and of the rest of the pd capacitance, a rate error of sigma_C / C.")
    add("")

    # SUMMARY
    add("## Where the error goes")
    add("")
    for paragraph in summary(budget):
        add(paragraph)
        add("")

    # PARAMETERS
    add("## Parameters")
    add("")
    add("Bench figures are named as `bench.figure` of the run. Kit figures are typed in `sunline/pixel_model.py` with "
        "their document and section: the MOS and cmim mismatch parameters of the PDK's ngspice models, the matching "
        "law of the SG13G2 Process Specification (Rev. 1.2, appendix A.am), and its CMIMA and CMIMP (section 2.12), "
        "TGOX1NW (section 2.16) and SSN013 (section 2.1).")
    add("")
    add("| Parameter | Symbol | " + " | ".join(names) + " | From |")
    add("|---|---|" + "---|" * len(names) + "---|")

    def row(label, symbol, values, source):
        add(f"| {label} | {symbol} | " + " | ".join(values) + f" | {source} |")

    row("pd capacitance", "C", [f"{c.parameters.capacitance * 1e15:.1f} fF" for c in corners], "pixel.cpd_ff")
    row("C_int", "C_int", [f"{c.integrator_capacitance * 1e15:.1f} fF" for c in corners],
        "CMIMA and CMIMP at the corner's cap scaling, C_int size")
    row("swing", "dV", [f"{c.parameters.swing * 1e3:.0f} mV" for c in corners], "vref of the linearity bench")
    row("one-shot", "t_os", [f"{c.parameters.one_shot * 1e9:.1f} ns" for c in corners], "pixel.tos_ns")
    row("reset edge", "t_edge", [f"{c.parameters.reset_edge * 1e9:.1f} ns" for c in corners],
        "pixel.dead_ns - tcmp_ns - tos_ns")
    row("static trip point below vref", "V_x", [f"{c.parameters.trip_offset * 1e3:+.3f} mV" for c in corners],
        "t_cmp at three slopes")
    row("OTA lag on a slow ramp", "tau", [f"{c.parameters.lag * 1e9:.0f} ns" for c in corners], "t_cmp at three slopes")
    row("OTA rail span, input-referred", "V_r", [f"{c.parameters.rail * 1e3:.3f} mV" for c in corners],
        "t_cmp at three slopes")
    row("reset error below vdd", "V_reset", [f"{c.parameters.reset_error * 1e3:+.2f} mV" for c in corners],
        "pixel.reset_mv")
    row("switch leakage", "I_sw", [f"{c.parameters.switch_leakage * 1e12:.2f} pA" for c in corners],
        "leakage.pixel0_pa to pixel7_pa")
    row("gate leakage at vdd", "I_g", [f"{c.parameters.gate_leakage * 1e12:.2f} pA" for c in corners],
        "leakage.pixel0_pa to pixel7_pa")
    row("gate leakage slope", "V_g", [f"{c.parameters.gate_slope:.2f} V" for c in corners],
        "leakage.pixel0_pa to pixel7_pa")
    row("comparator offset sigma", "sigma(V_os)", [f"{c.figures['offset_sigma'] * 1e3:.2f} mV" for c in corners],
        "kit MOS matching, OTA sizes")
    add("")
    colder = [f"{c.name} ({c.temperature:g} C)" for c in corners if c.temperature != c.leakage_temperature]
    if colder:
        add(f"The leakage bench runs at {corners[0].leakage_temperature:g} C at every corner, so the leakage terms at "
            + " and ".join(colder) + " are those of that temperature, not of the corner's own.")
        add("")
    add("sigma(V_os) takes gm_load / gm_pair = 1, because both halves of the OTA run in weak inversion at the same "
        "current.")
    add("")

    # COMPARATOR
    add("### Comparator delay")
    add("")
    add("The pixel bench measures t_cmp at 20 nA on the pixel itself (tcmp_ns), and at 1 nA and 0.2 nA "
        "(tcmp_mid_ns and tcmp_dim_ns, with their slopes slope_mid_vms and slope_dim_vms) on two more pixels of the "
        "same bench, which have a reference of their own and whose photocurrent drops to the low current a few mV "
        "above vref. The slope at 20 nA is 20 nA / C. A negative t_cmp means a trip above vref.")
    add("")
    add("| Corner | S at 20 nA | t_cmp | S at 1 nA | t_cmp | S at 0.2 nA | t_cmp | t_cmp at 50 pA (model) |")
    add("|---|---|---|---|---|---|---|---|")
    for c in corners:
        cells = []
        for slope, delay in zip(c.figures["slopes"], c.figures["delays"]):
            cells += [f"{slope * 1e-3:.3f} V/ms", f"{delay * 1e9:.0f} ns"]
        dim_slope = 50e-12 / c.parameters.capacitance
        extrapolated = model.comparator_delay(dim_slope, c.parameters.trip_offset, c.parameters.lag, c.parameters.rail)
        add(f"| {c.name} | " + " | ".join(cells) + f" | {extrapolated * 1e6:.1f} us |")
    add("")

    # LEAKAGE
    add("### Leakage against pd level")
    add("")
    add("Net leakage in the sense of photocurrent (positive discharges pd), and the fit of the two terms.")
    add("")
    add("| Corner | " + " | ".join(f"{level * 1e3:.0f} mV" for level in corners[0].leakage_levels) + " | fit rms |")
    add("|---|" + "---|" * (len(corners[0].leakage_levels) + 1))
    for c in corners:
        add(f"| {c.name} ({c.leakage_temperature:g} C) | " + " | ".join(f"{value * 1e12:+.2f}" for value in c.leakage_currents)
            + f" | {c.leakage_misfit * 1e12:.3f} |")
    add("")
    add("Currents are in pA. The levels below vdd are those at " + corners[0].name + ", and the other corners' levels "
        "differ with their pd capacitance.")
    add("")
    add("The two terms are told apart only by their shape against pd level, so the split is a fit and not unique. The "
        f"best fits with a steep gate term (V_g below {STEEP_GATE:g} V) and with a flat one are:")
    add("")
    add("| Corner | Gate term | I_sw | I_g | V_g | fit rms |")
    add("|---|---|---|---|---|---|")
    for c in corners:
        for label, (switch, gate, slope, misfit) in zip(("steep", "flat"), c.figures["leakage_splits"]):
            add(f"| {c.name} | {label} | {switch * 1e12:.2f} pA | {gate * 1e12:.2f} pA | {slope:.2f} V | {misfit * 1e12:.3f} pA |")
    add("")
    add("The shares below use the best fit over every gate slope. They depend on the net current alone, which either "
        "split follows to within its rms.")
    add("")

    # SHARES
    for c in corners:
        bench = bench_residuals(c)
        bench_at = at_report_currents(c.fit_currents, bench)
        add(f"## Shares at {c.name}")
        add("")
        add("Each term alone is added to an ideal pixel, the line is fitted over the linearity bench's eight currents "
            f"({format_current(c.fit_currents[0])} to {format_current(c.fit_currents[-1])}) and the residual "
            "f / fit - 1 is given in percent. Random terms are taken at one sigma, so their linearity share is that of a "
            "pixel one sigma off, and the rate sigma at 1 nA is taken on the whole model.")
        add("")
        add("| Term | 50 pA | 1 nA | 20 nA | worst | rate sigma at 1 nA | From |")
        add("|---|---|---|---|---|---|---|")
        summed = np.zeros(len(c.fit_currents))
        summed_at = np.zeros(len(REPORT_CURRENTS))
        variance = 0.0
        for term in c.terms:
            summed += term.over_fit
            summed_at += term.at_report
            sigma = f"{100 * term.rate_sigma:.3f}" if term.kind == "random" else ""
            variance += term.rate_sigma ** 2
            add(f"| {term.name} | " + " | ".join(percent(value) for value in term.at_report)
                + f" | {100 * max(abs(r) for r in term.over_fit):.2f} | {sigma} | {term.source} |")
        add(f"| sum of the terms | " + " | ".join(percent(value) for value in summed_at)
            + f" | {100 * np.max(np.abs(summed)):.2f} | {100 * math.sqrt(variance):.3f} (root sum of squares) | |")
        add(f"| all terms together | " + " | ".join(percent(value) for value in c.full_at_report)
            + f" | {100 * max(abs(r) for r in c.full_over_fit):.2f} | {100 * c.full_sigma:.3f} | model |")
        marks = [" (interpolated)" if interpolated(c.fit_currents, current) else "" for current in REPORT_CURRENTS]
        sigma_bench = ""
        if c.name == "tt":
            sigma_bench = f"{budget.sigma_row:.3f} (mean of {len(budget.samples)} samples)"
        add(f"| linearity bench ({kind}) | " + " | ".join(percent(value) + mark for value, mark in zip(bench_at, marks))
            + f" | {budget.linearity_rows[c.name]:.2f} | {sigma_bench} | linearity.rate0_hz to rate7_hz, "
            "linearity.error_pct, mismatch.sigma_pct |")
        add("")

    # MODEL AGAINST THE BENCH
    add("## Model against the linearity bench")
    add("")
    add("Rates of the whole model at the bench's currents against the bench's rates, and each one's residual "
        "from its own fitted line. The model's rates include the bench photodiode's dark current, as the bench's do ("
        + ", ".join(f"{c.dark_current * 1e15:.1f} fA at {c.name}" for c in corners) + ").")
    add("")
    for c in corners:
        bench = bench_residuals(c)
        add(f"| {c.name}: current | bench rate | model rate | model / bench - 1 | bench residual | model residual |")
        add("|---|---|---|---|---|---|")
        for current, measured, modelled, bench_value, model_value in zip(c.fit_currents, c.bench_rates, c.full_rates,
                                                                           bench, c.full_over_fit):
            add(f"| {format_current(current)} | {measured:.5g} Hz | {modelled:.5g} Hz | {percent(modelled / measured - 1)} | "
                f"{percent(bench_value)} | {percent(model_value)} |")
        add("")

    # AGREEMENT
    add("## Budget against the benches")
    add("")
    add("A figure agrees when budget and bench differ by at most a third of the bench's figure.")
    add("")
    add("| Corner | Figure | Budget | Bench | Agrees |")
    add("|---|---|---|---|---|")
    found = comparisons(budget)
    for item in found:
        add(f"| {item.corner} | {item.what} | {item.budget:+.3f} {item.unit} | {item.bench:+.3f} {item.unit} | "
            + ("yes" if item.agrees else "no") + " |")
    add("")
    for paragraph in explanations(budget, found):
        add(paragraph)
        add("")

    # LEFT OUT
    add("## Left out of the budget")
    add("")
    for paragraph in left_out(budget):
        add(f"- {paragraph}")
    return "\n".join(lines).rstrip() + "\n"


def summary(budget):
    parts, peaks, from_dead_time = [], set(), True
    for corner in budget.corners:
        systematic = sorted((term for term in corner.terms if term.kind == "systematic"),
                            key=lambda term: -max(abs(r) for r in term.over_fit))
        first, second = systematic[:2]
        from_dead_time &= all(term.changes.keys() <= DEAD_TIME_FIELDS for term in (first, second))
        peaks.add(corner.fit_currents[int(np.argmax(np.abs(corner.full_over_fit)))])
        parts.append(f"{corner.name} {100 * max(abs(r) for r in corner.full_over_fit):.2f} % ({first.name} "
                     f"{100 * max(abs(r) for r in first.over_fit):.2f} %, {second.name} "
                     f"{100 * max(abs(r) for r in second.over_fit):.2f} %)")
    opening = "The two largest linearity terms are dead time at every corner" if from_dead_time else \
        "The two largest linearity terms are"
    where = f", and the error peaks at {format_current(peaks.pop())}" if len(peaks) == 1 else ""
    linearity = (f"{opening}{where}. Worst residual of the whole model and of its two largest terms: "
                 + ", ".join(parts) + ". The reset error, the static trip point and the leakage scale the gain or add "
                 "an offset, which the fit removes.")
    tt = budget.corners[0]
    random = sorted((term for term in tt.terms if term.kind == "random"), key=lambda term: -term.rate_sigma)
    spread = (f"The rate sigma at 1 nA is {100 * tt.full_sigma:.3f} % at tt, of which the {random[0].name} gives "
              f"{100 * random[0].rate_sigma:.3f} % and the next term, the {random[1].name}, {100 * random[1].rate_sigma:.3f} %.")
    return [linearity, spread]


def step_limit(deck_text, path):
    """The largest maximum step of the deck's transient runs."""
    steps = [spice_number(word) for word in re.findall(r"(?m)^\.?tran\s+\S+\s+\S+\s+\S+\s+(\S+)", deck_text)]
    if not steps:
        raise BudgetError(f"{path}: no step limit in the deck's transient runs")
    return max(steps)


def bench_dead_time(corner, current):
    """The dead time that the linearity bench's period implies: its period less the model's integration time."""
    index = int(np.argmin(np.abs(np.log(np.asarray(corner.fit_currents) / current))))
    return 1 / corner.bench_rates[index] - model.integration_time(corner.fit_currents[index], corner.parameters)


def explain_sigma(budget, item):
    tt = budget.corners[0]
    samples = np.asarray(budget.samples)
    error = float(samples.std(ddof=1) / math.sqrt(samples.size))
    text = (f"At tt the budget's rate sigma ({100 * tt.full_sigma:.3f} %, {item.budget:.3f} % as a mean of "
            f"eight-pixel samples) and the bench's mean ({item.bench:.3f} %) differ by {abs(item.budget - item.bench):.3f} "
            f"points, while the mean of the {samples.size} samples has a standard error of {error:.3f} points.")
    if abs(item.budget - item.bench) <= 2 * error:
        return text + " The difference lies within twice that error, so the samples can't tell the two apart."
    offset = next(term for term in tt.terms if term.sigma_field == "offset")
    others = sum(term.rate_sigma ** 2 for term in tt.terms if term.kind == "random" and term is not offset)
    wanted = (item.bench / 100 / model.expected_sample_sigma_factor(8)) ** 2 - others
    if wanted <= 0:
        return text + " The bench's spread is smaller than the budget's terms other than the offset, and no cause is found."
    implied = math.sqrt(wanted) / offset.rate_sigma * offset.sigma
    return (text + f" The difference lies outside twice that error. The bench's mean implies a comparator offset sigma "
            f"of {implied * 1e3:.2f} mV, against {offset.sigma * 1e3:.2f} mV from the kit's matching figures with "
            f"gm_load / gm_pair = {LOAD_GM_RATIO:g}, so the offset term is where the budget and the bench part.")


def explain_linearity(budget, item, corner):
    bench_dead = bench_dead_time(corner, 20e-9)
    model_dead = model.dead_time(model.trip_slope(20e-9, corner.parameters), corner.parameters)
    text = (f"At {corner.name} the {item.what} differs: {item.budget:+.3f} % in the budget against {item.bench:+.3f} % on "
            f"the bench. The linearity bench's period at 20 nA holds {bench_dead * 1e9:.0f} ns of dead time (its period "
            f"less the model's integration time), against {model_dead * 1e9:.0f} ns that the pixel bench gives.")
    if abs(bench_dead - model_dead) > AGREEMENT * model_dead:
        return text + (f" The two benches part on the dead time, which carries the linearity error: the linearity bench "
                       f"steps at most {corner.figures['linearity_step'] * 1e9:.0f} ns and the pixel bench "
                       f"{corner.figures['pixel_step'] * 1e9:.0f} ns around a firing.")
    bench = bench_residuals(corner)
    worst = float(np.max(np.abs(bench)))
    if abs(item.bench) < AGREEMENT * worst:
        return text + (f" The dead times agree. The bench's residual here is {abs(item.bench):.3f} points, under a third "
                       f"of its worst ({100 * worst:.3f} %), so a shift of the fitted line by "
                       f"{abs(item.budget - item.bench):.3f} points, small against the worst, reads as a large relative "
                       "difference.")
    return text + " The dead times agree, and no cause is found in the figures of this run."


def explanations(budget, found):
    paragraphs = []
    apart = [item for item in found if not item.agrees]
    linearity = [item for item in found if item.what == "linearity.error_pct"]
    paragraphs.append("The budget reads the linearity error " + ", ".join(
        f"{item.budget - item.bench:+.3f} points ({100 * (item.budget / item.bench - 1):+.0f} %) against the bench at {item.corner}"
        for item in linearity) + ". " + rate_agreement(budget))
    if not apart:
        paragraphs.append("Every figure agrees with its bench within a third of the bench's figure.")
    corners = {corner.name: corner for corner in budget.corners}
    for item in apart:
        if item.what.startswith("mismatch"):
            paragraphs.append(explain_sigma(budget, item))
        else:
            paragraphs.append(explain_linearity(budget, item, corners[item.corner]))
    if not any(item.what.startswith("mismatch") for item in apart):
        item = next(item for item in found if item.what.startswith("mismatch"))
        paragraphs.append(explain_sigma(budget, item))
    paragraphs.append(explain_low_current(budget))
    return paragraphs


def rate_agreement(budget, lowest=0.5e-9):
    """How close the model's rates come to the bench's where leakage is a small part of the photocurrent."""
    worst = 0.0
    for corner in budget.corners:
        for current, measured, modelled in zip(corner.fit_currents, corner.bench_rates, corner.full_rates):
            if current >= lowest:
                worst = max(worst, abs(modelled / measured - 1))
    return (f"From {format_current(lowest)} to 20 nA the model's rates stay within {100 * worst:.2f} % of the bench's at "
            "every corner, so the difference in the worst residual comes from rate differences of that size.")


def explain_low_current(budget):
    """How much of the model's rate difference at the lowest current is its leakage term."""
    parts = []
    for corner in budget.corners:
        current, measured = corner.fit_currents[0], corner.bench_rates[0]
        dry = replace(corner.parameters, switch_leakage=0.0, gate_leakage=0.0)
        parts.append(f"{corner.name} {100 * (corner.full_rates[0] / measured - 1):+.2f} % with it and "
                     f"{100 * (model.rate(current + corner.dark_current, dry) / measured - 1):+.2f} % without it")
    return (f"At {format_current(budget.corners[0].fit_currents[0])} the model's rate against the bench's is "
            + ", ".join(parts) + ". The leakage term is the leakage bench's figure at "
            f"{budget.corners[0].leakage_temperature:g} C, while the linearity bench runs at the corner's own "
            "temperature, so at the other corners the model's absolute rate at low current carries the leakage of "
            "the wrong temperature. Leakage is an offset, so the linearity shares above hardly move.")


def left_out(budget):
    tt = budget.corners[0]
    p = tt.parameters
    slope = model.trip_slope(SIGMA_CURRENT, p)
    dead = model.dead_time(slope, p)
    share = dead / model.period(SIGMA_CURRENT, p)
    middle = p.vdd - p.reset_error - model.effective_swing(p) / 2
    leak = float(model.leakage_current(middle, p))
    return [
        f"The spread of the dead time. At 1 nA at tt the whole dead time ({dead * 1e9:.0f} ns) is "
        f"{100 * share:.3f} % of the period, so even a spread of a tenth of it stays below {10 * share:.4f} %.",
        f"The spread of the leakage. The leakage bench gives one pixel at each pd level, not a spread. At "
        f"{tt.leakage_temperature:g} C the net leakage in the middle of the swing is {leak * 1e12:+.2f} pA at tt, "
        f"{100 * abs(leak) / SIGMA_CURRENT:.2f} % of 1 nA, and its spread is a part of that.",
        "The change of t_os, t_edge and the reset error with photocurrent. The pixel bench measures them at 20 nA, "
        "and the budget takes them at every current.",
        "The voltage dependence of the pd capacitance. C is the bench's mean over the swing, which is what a whole "
        "period integrates.",
        "Noise and jitter, which belong to the model.",
    ]


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/sunline", help="folder of the sign-off run")
    parser.add_argument("--netlist", default="build/netlist/pixel.spice", help="the pixel's schematic netlist")
    parser.add_argument("--out", default="doc/error_budget.md")
    parser.add_argument("--command", default="make budget", help="the command named in the document")
    arguments = parser.parse_args(argv)
    try:
        text = render(build_budget(arguments.run, arguments.netlist), arguments.command)
    except MeasureError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(f"budget: wrote {arguments.out} from {arguments.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
