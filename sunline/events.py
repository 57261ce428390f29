"""Readout events from a co-simulation: VCD reading and the TFnS checks of the tfns bench."""

import re
from dataclasses import dataclass, field

from .measure import MeasureError

DELTA_V = 0.4               # vdd - vref
PD_CAPACITANCE = (0.9e-12, 1.4e-12)   # bounds on the whole pd capacitance over corners
TIMER_PERIOD = (0.7e-3, 1.3e-3)       # the time-out row's bounds on one timer period
RESET_CLOCKS = 32
CLOCK_PERIOD = 50e-9


# VCD

def read_vcd(path):
    """{name: [(time_s, value)]} of the scalar wires that ngspice's eprvcd writes."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"no event file {path}: {error.strerror}") from None
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale or "$enddefinitions" not in text:
        raise MeasureError(f"{path} is not a complete VCD file")
    unit = int(scale[1]) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale[2]]
    codes = {code: name for code, name in re.findall(r"\$var\s+wire\s+1\s+(\S+)\s+(\S+)\s+\$end", text)}
    if not codes:
        raise MeasureError(f"{path} declares no wires")
    changes = {name: [] for name in codes.values()}
    time = 0.0
    for line in text.split("$enddefinitions", 1)[1].split("\n"):
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            time = int(line[1:]) * unit
        elif line[0] in "01xzXZ" and line[1:] in codes:
            changes[codes[line[1:]]].append((time, line[0].lower()))
        else:
            raise MeasureError(f"{path}: can't read the line {line!r}")
    return changes


def sample(changes, name, times):
    """The value of a wire just before each time, as 0, 1 or None where it is unknown."""
    history = changes.get(name)
    if history is None:
        raise MeasureError(f"the event file has no wire {name}")
    values, index, current = [], 0, None
    for time in times:
        while index < len(history) and history[index][0] < time:
            current = history[index][1]
            index += 1
        values.append({"0": 0, "1": 1}.get(current))
    return values


def rising(changes, name):
    history = changes.get(name)
    if history is None:
        raise MeasureError(f"the event file has no wire {name}")
    return [time for (time, value), (_, before) in zip(history[1:], history) if value == "1" and before != "1"]


# READOUT CYCLES

@dataclass
class Frame:
    start: float
    end: float = None
    grants: list = field(default_factory=list)
    timed_out: bool = False
    cut_by_hold: bool = False


def frames(changes):
    """Split the readout's clock cycles into frames, each from one global reset or hold to the next."""
    edges = rising(changes, "d_clk")
    if len(edges) < 10:
        raise MeasureError("the event file holds fewer than ten clock edges")
    names = ["d_ev_valid", "d_ev_addr2", "d_ev_addr1", "d_ev_addr0", "d_ev_frame", "d_ev_timeout", "d_hold"]
    columns = dict(zip(names, (sample(changes, name, edges) for name in names)))
    found, current, held = [], Frame(edges[0]), False
    for index, time in enumerate(edges):
        value = {name: columns[name][index] for name in names}
        if value["d_hold"] is None:
            raise MeasureError(f"hold is unknown at {time:.9g} s")
        if value["d_hold"] and not held:
            current.end, current.cut_by_hold = time, True
            found.append(current)
        if held and not value["d_hold"]:
            current = Frame(time)
        held = bool(value["d_hold"])
        if value["d_ev_valid"]:
            bits = [value[name] for name in names[1:4]]
            if None in bits:
                raise MeasureError(f"ev_addr is unknown with ev_valid at {time:.9g} s")
            current.grants.append((time, 4 * bits[0] + 2 * bits[1] + bits[2]))
        if value["d_ev_frame"]:
            current.end, current.timed_out = time, bool(value["d_ev_timeout"])
            found.append(current)
            current = Frame(time)
    if not held:
        found.append(current)
    return found


# EXPECTATIONS

def expected_winners(currents, winners, timeout_bounds):
    """Pixels in the order their first spikes come, and how many of them beat the time-out.

    A pixel fires first at C * dV / I. Where the bounds on C and on the time-out leave it open
    whether a pixel fires before the time-out, the scene is unfit for the check.
    """
    order = sorted(range(len(currents)), key=lambda pixel: -currents[pixel])
    sure = sum(PD_CAPACITANCE[1] * DELTA_V / current < timeout_bounds[0] for current in currents)
    possible = sum(PD_CAPACITANCE[0] * DELTA_V / current < timeout_bounds[1] for current in currents)
    if sure != possible:
        raise MeasureError("the scene leaves open whether some pixel fires before the time-out")
    return order[:min(winners, sure)]


def count_errors(found, scenes, n_sel, tmo_sel, hold_release):
    """Errors of a run: grants out of intensity order, wrong counts, and missing or early time-outs.

    scenes is [(start_s, currents)]. Each frame is judged against the scene it started in; the
    frames after the last hold release must end by time-out, within the bounds of the timer.
    """
    winners = 2 ** n_sel
    timeout_bounds = (2 ** tmo_sel * TIMER_PERIOD[0], 2 ** tmo_sel * (TIMER_PERIOD[1] + RESET_CLOCKS * CLOCK_PERIOD))
    errors, notes = 0, []
    for frame in found:
        currents = [scene for start, scene in scenes if start <= frame.start][-1]
        expected = expected_winners(currents, winners, timeout_bounds)
        got = [address for _, address in frame.grants]
        wrong = sum(a != b for a, b in zip(got, expected)) + max(0, len(got) - len(expected))
        if frame.end is not None and not frame.cut_by_hold:
            wrong += max(0, len(expected) - len(got))
            if frame.timed_out != (len(expected) < winners):
                wrong += 1
        if frame.timed_out:
            length = frame.end - frame.start
            if not timeout_bounds[0] <= length <= timeout_bounds[1] + 10 * CLOCK_PERIOD:
                wrong += 1
                notes.append(f"time-out after {length * 1e3:.3f} ms, outside {timeout_bounds[0] * 1e3:.2f} to {timeout_bounds[1] * 1e3:.2f} ms")
        if wrong:
            notes.append(f"frame at {frame.start * 1e6:.1f} us: grants {got}, expected {expected}, time-out {frame.timed_out}")
        errors += wrong
    dark = [frame for frame in found if frame.start >= hold_release]
    if not any(frame.timed_out for frame in dark):
        errors += 1
        notes.append("no time-out after the dark scene began")
    return errors, notes
