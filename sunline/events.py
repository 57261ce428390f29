"""Readout events from a co-simulation and the TFnS checks of the tfns bench."""

import re
from dataclasses import dataclass, field

from .measure import MeasureError

DELTA_V = 0.4               # vdd - vref
PD_CAPACITANCE = (0.9e-12, 1.4e-12)   # bounds on the whole pd capacitance over corners
TIMER_PERIOD = (0.7e-3, 1.3e-3)       # the time-out row's bounds on one timer period
RESET_CLOCKS = 32
CLOCK_PERIOD = 50e-9


# RECEIVER LOG

def read_events(path):
    """[(time_s, kind, value)] from the receiver's log: lines of 'time_ns kind value'.

    kind is grant (value: address), frame (value: 1 where the frame ended by time-out) or hold
    (value: the new level of the pin).
    """
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"no event file {path}: {error.strerror}") from None
    found = []
    for line in filter(str.strip, lines):
        match = re.fullmatch(r"\s*(\d+)\s+(grant|frame|hold)\s+(\d+)\s*", line)
        if not match:
            raise MeasureError(f"{path}: can't read the line {line!r}")
        time, kind, value = int(match[1]) * 1e-9, match[2], int(match[3])
        if kind == "grant" and value > 7 or kind != "grant" and value > 1:
            raise MeasureError(f"{path}: {kind} can't take the value {value}")
        if found and time < found[-1][0]:
            raise MeasureError(f"{path}: time runs backwards at {line!r}")
        found.append((time, kind, value))
    return found


# FRAMES

@dataclass
class Frame:
    start: float
    end: float = None
    grants: list = field(default_factory=list)
    timed_out: bool = False
    cut_by_hold: bool = False
    in_hold: bool = False


def frames(events):
    """Split the events into frames, each from one global reset, or hold release, to the next."""
    found, current, held = [], Frame(0.0), False
    for time, kind, value in events:
        if kind == "hold":
            if value and not held:
                current.end, current.cut_by_hold = time, True
                found.append(current)
                current = Frame(time, in_hold=True)
            elif held and not value:
                found.append(current)
                current = Frame(time)
            held = bool(value)
        elif kind == "grant":
            current.grants.append((time, value))
        elif kind == "frame":
            current.end, current.timed_out = time, bool(value)
            found.append(current)
            current = Frame(time, in_hold=held)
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


def count_errors(found, scenes, n_sel, tmo_sel):
    """Errors of a run: grants out of intensity order, wrong counts, and missing or early time-outs.

    scenes is [(start_s, currents)]. Each frame is judged against the scene it started in, and
    the last scene must bring at least one frame that ends by time-out, within the timer's bounds.
    """
    winners = 2 ** n_sel
    timeout_bounds = (2 ** tmo_sel * TIMER_PERIOD[0], 2 ** tmo_sel * (TIMER_PERIOD[1] + RESET_CLOCKS * CLOCK_PERIOD))
    errors, notes = 0, []
    for frame in found:
        if frame.in_hold:
            if frame.grants or frame.end is not None and not frame.cut_by_hold:
                errors += len(frame.grants) + 1
                notes.append(f"activity during hold at {frame.start * 1e6:.1f} us: grants {frame.grants}")
            continue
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
    last = [frame for frame in found if frame.start >= scenes[-1][0] and not frame.in_hold]
    if not any(frame.timed_out for frame in last):
        errors += 1
        notes.append("no time-out in the last scene")
    return errors, notes
