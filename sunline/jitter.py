"""Period jitter of the pixel: comparator noise from .noise, reset kTC and the photocurrent's shot noise."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sunline import pixel_model as model
from sunline.measure import MeasureError

ELEMENTARY_CHARGE = 1.602176634e-19     # C
BOLTZMANN = 1.380649e-23                # J/K
JITTER_CURRENT = 50e-12                 # A, the lowest current of the linearity range
BANDWIDTH_MARGIN = 100                  # the spectrum must end where the gain has fallen this far

SPICE_FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                           r"no such (vector|plot|command)|unknown model type|unable to (find|open)|could not be simulated",
                           re.IGNORECASE | re.MULTILINE)


# NOISE SOURCES

def shot_fraction(charge):
    """Relative rms time to collect charge from a Poisson current, 1 / sqrt(N) for N electrons."""
    if not charge > 0:
        raise MeasureError("shot noise needs a positive charge")
    return math.sqrt(ELEMENTARY_CHARGE / charge)


def ktc_voltage(capacitance, celsius):
    """rms voltage that a switch leaves on capacitance when it opens, sqrt(kT/C)."""
    if not capacitance > 0:
        raise MeasureError("kTC noise needs a positive capacitance")
    return math.sqrt(BOLTZMANN * (celsius + 273.15) / capacitance)


def band_power(frequency, density, low, high):
    """Integral of density^2 from low to high.

    Between two points the spectrum is taken as a power law of frequency, which is exact for
    white and 1/f noise on any grid.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("a noise spectrum needs matching frequency and density arrays of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("a noise spectrum holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise MeasureError("a noise spectrum needs rising, positive frequencies and positive densities")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasureError(f"the band {low:g} Hz to {high:g} Hz lies outside the spectrum "
                           f"({frequency[0]:g} Hz to {frequency[-1]:g} Hz)")
    inside = (frequency > low) & (frequency < high)
    edges = np.concatenate([[low], frequency[inside], [high]])
    power = np.exp(np.interp(np.log(edges), np.log(frequency), np.log(density ** 2)))
    ratio = edges[1:] / edges[:-1]
    exponent = np.log(power[1:] / power[:-1]) / np.log(ratio) + 1
    flicker = np.abs(exponent) < 1e-9
    safe = np.where(flicker, 1.0, exponent)
    pieces = np.where(flicker, power[:-1] * edges[:-1] * np.log(ratio),
                      power[:-1] * edges[:-1] * (ratio ** safe - 1) / safe)
    return float(np.sum(pieces))


def comparator_noise(frequency, output_density, input_density, low):
    """Input-referred rms noise of the comparator from low up, and its low-frequency gain.

    The output noise is integrated over the comparator's own bandwidth and divided by the gain
    at the lowest frequency, so that the input density is not integrated where the gain has gone.
    """
    frequency = np.asarray(frequency, float)
    output_density, input_density = np.asarray(output_density, float), np.asarray(input_density, float)
    if output_density.shape != frequency.shape or input_density.shape != frequency.shape:
        raise MeasureError("the output and input noise need one density at every frequency")
    if not (np.all(np.isfinite(input_density)) and np.all(input_density > 0)):
        raise MeasureError("the input noise density must be positive and finite")
    gain = output_density / input_density
    if frequency[0] > low:
        raise MeasureError(f"the spectrum starts at {frequency[0]:g} Hz, above the band's start at {low:g} Hz")
    if not gain[-1] < gain[0] / BANDWIDTH_MARGIN:
        raise MeasureError(f"the spectrum ends at {frequency[-1]:g} Hz with a gain of {gain[-1]:.3g}, inside the "
                           f"comparator's bandwidth (low-frequency gain {gain[0]:.3g})")
    return math.sqrt(band_power(frequency, output_density, low, frequency[-1])) / gain[0], float(gain[0])


# PERIOD JITTER

@dataclass(frozen=True)
class Jitter:
    period: float           # s
    comparator: float       # each part as a fraction of the period
    ktc: float
    shot: float

    @property
    def rms(self):
        return math.sqrt(self.comparator ** 2 + self.ktc ** 2 + self.shot ** 2)


def period_jitter(current, p, comparator_rms, celsius):
    """rms period jitter at current, as fractions of the period, from the three noise sources.

    Voltage noise turns into time through the pd slope at the trip point. Both ends of a period
    are comparator decisions, each with its own noise above the inverse period, so the
    comparator's variance counts twice. kTC and shot noise belong to one period alone.
    """
    if not comparator_rms >= 0:
        raise MeasureError("the comparator's noise must be a number of zero or more")
    p = model.at_current(current, p)
    period = model.period(current, p)
    slope = model.trip_slope(current, p)
    charge = p.capacitance * model.effective_swing(p)
    return Jitter(
        period=period,
        comparator=math.sqrt(2) * comparator_rms / slope / period,
        ktc=ktc_voltage(p.capacitance, celsius) / slope / period,
        shot=model.integration_time(current, p) * shot_fraction(charge) / period)


# OPERATING POINT FROM A TRANSIENT

# The noise deck's own .control block is replaced by this one for the first run: the circuit
# starts from the pwl supply ramp, and the last point of the transient is written out.
BIAS_CONTROL = """.control
set num_threads=1
set filetype=ascii
tran 100n 100u 99.9u 100n
write bias.raw
.endc
"""
NODE_NAME = re.compile(r"^[A-Za-z0-9_.\[\]<>:]+$")


def bias_deck(deck):
    """The deck with its .control block swapped for the transient that finds the operating point."""
    start, end = deck.find("\n.control\n"), deck.find("\n.endc\n")
    if start < 0 or end < start:
        raise MeasureError("the noise deck has no .control block to swap for the bias transient")
    return deck[:start + 1] + BIAS_CONTROL + deck[end + len("\n.endc\n"):]


def last_node_voltages(raw):
    """Node voltages at the last point of an ascii raw file, by node name.

    ngspice names a node v(name) or name. Branch currents and the devices' own internal nodes
    (names with '#') are left out: .nodeset takes circuit nodes only.
    """
    lines = raw.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasureError("the bias run's raw file has no variable count, variable list or values") from None
    variables = [line.split() for line in lines[start:start + count]]
    if len(variables) != count or any(len(fields) < 3 for fields in variables):
        raise MeasureError("the bias run's raw file lists fewer variables than it counts")
    numbers = " ".join(lines[values_at:]).split()
    if not numbers or len(numbers) % (count + 1):
        raise MeasureError("the bias run's raw file holds a partial point")
    last = numbers[-count:]
    try:
        values = [float(word) for word in last]
    except ValueError:
        raise MeasureError("the bias run's raw file holds a value that is not a number") from None
    voltages = {}
    for (_, name, kind, *_), value in zip(variables, values):
        name = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if kind == "voltage" and "#" not in name and NODE_NAME.match(name):
            voltages[name] = value
    if not voltages:
        raise MeasureError("the bias run's raw file holds no node voltage")
    return voltages


def with_nodesets(deck, voltages):
    """The deck with a .nodeset line for every node, placed before its .control block."""
    at = deck.find("\n.control\n")
    if at < 0:
        raise MeasureError("the noise deck has no .control block")
    lines = "".join(f".nodeset v({name})={value:.9g}\n" for name, value in sorted(voltages.items()))
    return (deck[:at + 1] + "* OPERATING POINT, from the last point of the bias transient\n" + lines
            + deck[at + 1:])


BIAS_TOLERANCE = 1e-3   # V, how far the noise run's bias may lie from the transient's end


def check_bias(log, voltages, nodes=("nbias", "pbias")):
    """Fails unless the noise run's printed operating point holds each bias node where the transient left it.

    ngspice may still step its sources from the .nodeset guess, and a reference can come to
    rest in its off state, so the state it lands in is checked.
    """
    for node in nodes:
        found = re.findall(rf"(?m)^v\({re.escape(node)}\) = (\S+)$", log)
        if len(found) != 1:
            raise MeasureError(f"the noise run printed v({node}) {len(found)} times, not once")
        if node not in voltages:
            raise MeasureError(f"the bias transient holds no voltage of {node}")
        if abs(float(found[0]) - voltages[node]) > BIAS_TOLERANCE:
            raise MeasureError(f"the noise run's operating point has {node} at {float(found[0]):.4f} V, "
                               f"not at the {voltages[node]:.4f} V that the transient ends at")


# NGSPICE RUN

def noise_deck(deck, header, netlist, trip_above_vref):
    """The noise deck with the corner's header and cells after its title and pd at the trip point."""
    title, _, body = deck.partition("\n")
    body, count = re.subn(r"(?m)^\.param trip_above_vref = \S+$", f".param trip_above_vref = {trip_above_vref:.6g}", body)
    if count != 1:
        raise MeasureError("the noise deck has no single .param trip_above_vref line")
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}'


def run_deck(text, folder, name):
    """Run a deck with ngspice in folder and return its log. Any error in the log fails."""
    folder = Path(folder)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set, so the kit's compiled MOS models can't be loaded")
    models = sorted(Path(root, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not models:
        raise MeasureError(f"no compiled models under {root}/ihp-sg13g2/libs.tech/ngspice/osdi")

    # The command runs outside the sign-off's own ngspice set-up, so the models are loaded here.
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                       + "".join(f"osdi {path}\n" for path in models))
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                              env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    output = log.read_text()
    failures = [line.strip() for line in output.splitlines() if SPICE_FAILURE.search(line)]
    if done.returncode != 0 or failures:
        raise MeasureError(f"ngspice failed on {name}.sp (exit code {done.returncode}): "
                           + ("; ".join(failures[:3]) or "no message"))
    return output
