"""Writes doc/datasheet.md and its plots from one sign-off run of sunline."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from sunline import pixel_model as model
from sunline.budget import BudgetError, figure, read_figures, read_values, run_provenance, value
from sunline.measure import MeasureError, straight_line_fit

CORNERS = ("ss_cold", "tt", "ff_hot")
LINEARITY_CURRENTS = [50e-12 * 400 ** (pixel / 7) for pixel in range(8)]
DENSE_CURRENTS = np.geomspace(50e-12, 20e-9, 200)
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
PLOT_SIZE = (6.4, 3.6)


# RUN RECORDS

def bench_figures(run, bench, where):
    """Every figure that one run of a bench printed: deck, post script or command."""
    folder = Path(run) / "spec" / bench / where
    if not folder.is_dir():
        raise BudgetError(f"the run has no folder {folder}")
    figures = {}
    for log in ("run.log", "post.log", "command.log"):
        if (folder / log).is_file():
            for name, words in read_figures(folder / log).items():
                figures.setdefault(name, []).extend(words)
    if not figures:
        raise BudgetError(f"{folder} holds no printed figure")
    return figures


def bench_value(run, bench, where, name):
    return figure(bench_figures(run, bench, where), name, f"{bench} at {where}")


def header_setting(run, bench, corner, pattern, what):
    path = Path(run) / "spec" / bench / corner / "header.spice"
    try:
        match = re.search(pattern, path.read_text(), re.M)
    except OSError as error:
        raise BudgetError(f"no header {path}: {error.strerror}") from None
    if not match:
        raise BudgetError(f"{path} gives no {what}")
    return float(match[1])


def model_parameters(run, corner):
    """PixelParameters as the model bench printed them at one corner."""
    figures = bench_figures(run, "model", corner)
    where = f"model at {corner}"

    def get(name, scale):
        return figure(figures, name, where) * scale

    temperature = header_setting(run, "model", corner, r"^\.temp\s+(\S+)", "temperature")
    return model.PixelParameters(
        capacitance=get("cpd_ff", 1e-15), swing=get("swing_mv", 1e-3),
        vdd=header_setting(run, "model", corner, r"^\.param vdd=(\S+)", "supply"),
        reset_error=get("reset_mv", 1e-3), reset_resistance=get("reset_kohm", 1e3),
        trip_offset=get("trip_mv", 1e-3), one_shot=get("tos_ns", 1e-9), reset_edge=get("edge_ns", 1e-9),
        lag=get("lag_ns", 1e-9), rail=get("rail_mv", 1e-3), switch_leakage=get("switch_pa", 1e-12),
        gate_leakage=get("gate_pa", 1e-12), gate_slope=get("gate_slope_mv", 1e-3),
        thermal_voltage=model.thermal_voltage(temperature))


def sample_folders(run, bench):
    folders = sorted((Path(run) / "spec" / bench).glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise BudgetError(f"the run has no mismatch samples of {bench}")
    return folders


# PLOTS

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "figure.dpi": 100})
    return plt


def plot_rate(run, path):
    plt = pyplot()
    figure_, (rates_axis, error_axis) = plt.subplots(1, 2, figsize=(PLOT_SIZE[0] * 1.5, PLOT_SIZE[1]))
    for corner in CORNERS:
        p = model_parameters(run, corner)
        dense = model.rates(DENSE_CURRENTS, p)
        measured = np.array([bench_value(run, "linearity", corner, f"rate{pixel}_hz") for pixel in range(8)])
        colour = COLOURS[corner]
        rates_axis.loglog(DENSE_CURRENTS * 1e9, dense, color=colour, linewidth=1, label=f"model, {corner}")
        rates_axis.loglog(np.array(LINEARITY_CURRENTS) * 1e9, measured, "o", color=colour, markersize=3,
                          label=f"extracted unit, {corner}")
        gain, offset = straight_line_fit(DENSE_CURRENTS, dense)
        error_axis.semilogx(DENSE_CURRENTS * 1e9, 100 * (dense / (gain * DENSE_CURRENTS + offset) - 1),
                            color=colour, linewidth=1)
        gain, offset = straight_line_fit(LINEARITY_CURRENTS, measured)
        error_axis.semilogx(np.array(LINEARITY_CURRENTS) * 1e9,
                            100 * (measured / (gain * np.array(LINEARITY_CURRENTS) + offset) - 1), "o",
                            color=colour, markersize=3)
    rates_axis.set(xlabel="photocurrent (nA)", ylabel="spike rate (Hz)", title="Rate")
    rates_axis.legend(fontsize=6)
    error_axis.axhspan(-3, 3, color="0.92", zorder=0)
    error_axis.set(xlabel="photocurrent (nA)", ylabel="deviation from fitted line (%)",
                   title="Linearity error (grey: the specification's 3 %)", ylim=(-3.5, 3.5))
    for axis in (rates_axis, error_axis):
        axis.grid(True, which="both", linewidth=0.3)
    figure_.tight_layout()
    figure_.savefig(path)
    plt.close(figure_)


def plot_spread(run, path):
    plt = pyplot()
    figure_, axis = plt.subplots(figsize=PLOT_SIZE)
    sigmas = []
    for index, folder in enumerate(sample_folders(run, "mismatch"), start=1):
        figures = bench_figures(run, "mismatch", folder.name)
        rates = np.array([figure(figures, f"rate{pixel}_hz", folder.name) for pixel in range(8)])
        sigmas.append(figure(figures, "sigma_pct", folder.name))
        axis.plot(np.full(8, index), 100 * (rates / rates.mean() - 1), "o", color="tab:green", markersize=3)
    axis.set(xlabel="mismatch sample (fixed seed)", ylabel="pixel rate from the sample's mean (%)",
             title=f"Rates at 1 nA, tt, extracted macro: sigma {np.mean(sigmas):.2f} % mean of {len(sigmas)} samples")
    axis.set_xticks(range(1, len(sigmas) + 1))
    axis.grid(True, linewidth=0.3)
    figure_.tight_layout()
    figure_.savefig(path)
    plt.close(figure_)
    return sigmas


def plot_timeout(run, path):
    plt = pyplot()
    figure_, axis = plt.subplots(figsize=(PLOT_SIZE[0] * 0.7, PLOT_SIZE[1]))
    periods = [bench_value(run, "timeout", corner, "period_ms") for corner in CORNERS]
    axis.bar(CORNERS, periods, color=[COLOURS[corner] for corner in CORNERS], width=0.5)
    axis.axhspan(0.7, 1.3, color="0.92", zorder=0)
    for index, period in enumerate(periods):
        axis.text(index, period + 0.02, f"{period:.3f}", ha="center")
    axis.set(ylabel="time-out (ms)", ylim=(0, 1.5), title="Time-out set to 1 ms, extracted timer (grey: 0.7 to 1.3 ms)")
    figure_.tight_layout()
    figure_.savefig(path)
    plt.close(figure_)


def plot_jitter(run, path):
    plt = pyplot()
    figure_, axis = plt.subplots(figsize=(PLOT_SIZE[0] * 0.8, PLOT_SIZE[1]))
    parts = ("comparator_pct", "ktc_pct", "shot_pct", "rms_pct")
    width = 0.2
    for offset, part in enumerate(parts):
        values = [bench_value(run, "jitter", corner, part) for corner in CORNERS]
        axis.bar(np.arange(3) + (offset - 1.5) * width, values, width, label=part.removesuffix("_pct"))
    axis.set_xticks(range(3), CORNERS)
    axis.set(ylabel="rms period jitter at 50 pA (%)", title="Jitter, an estimate from .noise and the model")
    axis.legend(fontsize=6)
    axis.grid(True, axis="y", linewidth=0.3)
    figure_.tight_layout()
    figure_.savefig(path)
    plt.close(figure_)


def centroid_curve(run, corner):
    path = Path(run) / "spec" / "centroid" / corner / "centroid.csv"
    try:
        table = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BudgetError(f"no centroid curve in {path}: {error}") from None
    if table.shape[1] < 2 or table.shape[0] < 10:
        raise BudgetError(f"{path} holds no curve of spot position against error")
    return table[:, 0], table[:, 1]


def plot_centroid(run, path):
    plt = pyplot()
    figure_, axis = plt.subplots(figsize=PLOT_SIZE)
    for corner in CORNERS:
        position, error = centroid_curve(run, corner)
        axis.plot(position, error, "o-", color=COLOURS[corner], markersize=2, linewidth=0.8, label=corner)
    axis.axhspan(-0.25, 0.25, color="0.92", zorder=0)
    axis.set(xlabel="spot centre (pitch)", ylabel="located minus true centre (pitch)",
             title="Centroid, first-eight-spikes, model line with mismatch (grey: 0.25 pitch)")
    axis.legend(fontsize=6)
    axis.grid(True, linewidth=0.3)
    figure_.tight_layout()
    figure_.savefig(path)
    plt.close(figure_)


# TABLE

def standby_limits(config="signoff/sunline.toml"):
    """The per-corner standby limits as the configuration gives them."""
    with open(config, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    try:
        limits = [rows[f"standby_current_{corner}"]["max"] for corner in ("tt", "ss_cold", "ff_hot")]
    except KeyError as error:
        raise BudgetError(f"{config} has no standby current row or limit {error}") from None
    return f"at most {limits[0]:g}, {limits[1]:g} and {limits[2]:g} at tt, ss_cold and ff_hot (project)"


def text(number):
    """Three significant figures, and never an exponent for the table's magnitudes."""
    if abs(number) >= 100:
        return f"{number:.0f}"
    if abs(number) >= 10:
        return f"{number:.1f}"
    if abs(number) >= 1 or number == 0:
        return f"{number:.2f}".rstrip("0").rstrip(".")
    return f"{number:.3g}"


def characteristic(name, condition, cells, unit, limit, view):
    """One line of the table: min, typ (tt, where the row has it) and max over the row's corners."""
    if isinstance(cells, dict):
        typ = text(cells["tt"]) if "tt" in cells else ""
        low = text(min(cells.values())) if len(cells) > 1 else ""
        high = text(max(cells.values())) if len(cells) > 1 else ""
    else:
        typ, low, high = text(cells), "", ""
    return f"| {name} | {condition} | {low} | {typ} | {high} | {unit} | {limit} | {view} |"


def statistic_bounds(path, row):
    """{"CORNER low": figure, "CORNER high": figure} of a row that gives two figures at each of its
    corners, such as mean - 3 sigma and mean + 3 sigma, which read_values would take as one."""
    try:
        with open(path, newline="") as handle:
            rows = [line for line in csv.DictReader(handle) if line.get("row") == row]
    except OSError as error:
        raise BudgetError(f"no values file {path}: {error.strerror}") from None
    figures = {}
    for line in rows:
        corner = line["where"].split(",")[0].strip()
        try:
            figures.setdefault(corner, []).append(float(line["value"]))
        except ValueError:
            raise BudgetError(f"{path}: row {row} at {line['where']} gives no number") from None
    if not figures or any(len(pair) != 2 for pair in figures.values()):
        raise BudgetError(f"{path}: row {row} does not give two figures at each of its corners")
    bounds = {}
    for corner, pair in figures.items():
        bounds[f"{corner} low"], bounds[f"{corner} high"] = min(pair), max(pair)
    return bounds


def characteristics(run):
    path = Path(run) / "spec" / "values.csv"
    values = read_values(path)

    def corners_of(row):
        return {corner: value(values, row, corner, path) for corner in CORNERS}

    def bench(bench_name, name, scale=1.0):
        return {corner: bench_value(run, bench_name, corner, name) * scale for corner in CORNERS}

    lines = [
        "| Parameter | Conditions | Min | Typ | Max | Unit | Limit | View |",
        "|---|---|---|---|---|---|---|---|",
        "| Photocurrent range | within the linearity error below | 0.05 |  | 20 | nA | 50 pA to 20 nA | specification |",
        characteristic("Spike rate at 1 nA", "free-running", bench("model", "rate_1n_hz"), "Hz", "", "extracted unit"),
        characteristic("pd capacitance", "whole node, with the photodiode", bench("model", "cpd_ff"), "fF", "",
                       "extracted unit"),
        characteristic("Linearity error", "50 pA to 20 nA, gain and offset fitted", corners_of("linearity"), "%",
                       "at most 3", "extracted unit"),
        characteristic("Pixel-to-pixel rate sigma", "1 nA, mean of 12 mismatch samples",
                       value(values, "pixel_sigma", "tt", path), "%", "at most 2", "extracted macro"),
        characteristic("Leakage onto pd", "dark-equivalent, 70 C, photodiode dark current excluded",
                       corners_of("leakage"), "pA", "at most 10", "extracted macro"),
        characteristic("Line power", "all pixels at 1 nA, 1.2 V, 27 C", value(values, "power", "tt", path), "uW",
                       "at most 8", "extracted macro"),
        characteristic("Dead time", "20 nA", bench("pixel", "dead_ns"), "ns", "at most 500 (project)",
                       "extracted unit"),
        characteristic("One-shot time t_os", "triggered directly", bench("model", "tos_ns"), "ns",
                       "at most 380 (project)", "extracted unit"),
        characteristic("Comparator delay", "20 nA", bench("pixel", "tcmp_ns"), "ns", "", "extracted unit"),
        characteristic("req pulse width", "20 nA", bench("pixel", "req_ns"), "ns", "at least 120 (project)",
                       "extracted unit"),
        characteristic("Time-out", "tmo_sel = 0, set to 1 ms", corners_of("timeout"), "ms", "0.7 to 1.3",
                       "extracted timer and reference"),
        characteristic("First time-out after standby", "any standby length, mean +- 3 sigma of 16 mismatch samples "
                       "at ss_cold and ff_hot", statistic_bounds(path, "first_period"), "ms", "0.7 to 1.3 (project)",
                       "extracted timer and reference"),
        characteristic("Reference settling", "1 % of final after a 10 us VDD ramp", corners_of("settling"), "us",
                       "at most 20", "extracted macro"),
        characteristic("Reference start-up", "1 % of final after a 1 ms VDD ramp", corners_of("startup"), "us",
                       "at most 20", "extracted macro"),
        characteristic("Standby current", "en low, dark, line supply and ibias sink, after 4 ms",
                       {corner: value(values, f"standby_current_{corner}", corner, path) for corner in CORNERS},
                       "nA", standby_limits(), "extracted macro"),
        characteristic("Standby current drift", "from 2 ms to 4 ms of standby", corners_of("standby_drift"), "%",
                       "at most 2 (project)", "extracted macro"),
        characteristic("Standby node levels", "trip, s2 and oa from their rails", corners_of("standby_levels"), "mV",
                       "at most 50 (project)", "extracted macro"),
        characteristic("Wake-up", "bias_en rising to ibias within 1 %, worst of long and one-clock standby",
                       corners_of("wake_up"), "us", "at most 25.6 (project)", "extracted macro"),
        characteristic("Model against transistors", "rates at 1 nA and 20 nA", corners_of("model"), "%",
                       "at most 2", "model, extracted unit"),
        characteristic("Period jitter, estimate", "50 pA", corners_of("jitter"), "%", "at most 0.5 (stretch)",
                       "model with .noise"),
        characteristic("Centroid error", "Gaussian spot, sigma 1.5 pitch, first eight spikes",
                       corners_of("centroid"), "pitch", "at most 0.25 (stretch)", "model"),
    ]
    return "\n".join(lines)


# DOCUMENT

def render(run, template, plots, source):
    finished, commit, command = run_provenance(run)
    document = Path(template).read_text()
    replacements = {
        "{{run}}": f"{source or f'the sign-off run of `{command}`'}, which finished at {finished}, at commit {commit}"
                   " (recorded in `build/commit.txt` by that command)",
        "{{characteristics}}": characteristics(run),
    }
    for key, replacement in replacements.items():
        if key not in document:
            raise BudgetError(f"the template {template} has no {key}")
        document = document.replace(key, replacement)
    if "{{" in document:
        raise BudgetError(f"the template {template} holds a placeholder that this script does not fill")
    plot_rate(run, plots / "datasheet_rate.png")
    plot_spread(run, plots / "datasheet_spread.png")
    plot_timeout(run, plots / "datasheet_timeout.png")
    plot_jitter(run, plots / "datasheet_jitter.png")
    plot_centroid(run, plots / "datasheet_centroid.png")
    return document


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/sunline", help="folder of the sign-off run")
    parser.add_argument("--template", default="doc/datasheet.in.md")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--source", help="words that name the run, in place of the command that the run recorded")
    arguments = parser.parse_args(argv)
    try:
        text = render(arguments.run, arguments.template, Path(arguments.out).parent, arguments.source)
    except MeasureError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(f"datasheet: wrote {arguments.out} and its plots from {arguments.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
