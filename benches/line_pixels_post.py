"""Spread of the charge to the first spike over the pixels of the drawn line."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sunline.measure import (  # noqa: E402
    MeasureError, charge_to_first_spike, falling_edges, format_figure, read_columns, rising_edges,
    smallest_gap, spice_number, spread_pct,
)

PIXELS = 8
LEAST_GAP = 10e-6  # firings closer than this may share an integration step


def currents(deck):
    """Each pixel's photocurrent, as the deck gives it to its photodiode."""
    found = {}
    for line in Path(deck).read_text().splitlines():
        match = re.match(r"Xpd(\d+)\s.*\biph=(\S+)", line)
        if match:
            found[int(match[1])] = spice_number(match[2])
    if sorted(found) != list(range(PIXELS)):
        raise MeasureError(f"{deck} gives photocurrents to pixels {sorted(found)}, not 0 to {PIXELS - 1}")
    return [found[pixel] for pixel in range(PIXELS)]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    names = ["rst0"] + [f"req{pixel}" for pixel in range(PIXELS)]
    columns = read_columns(folder / "req.txt", names)

    releases = falling_edges(*columns["rst0"], threshold)
    if releases.size != 1:
        raise MeasureError(f"rst0 falls {releases.size} times, not once")
    edges = [rising_edges(*columns[f"req{pixel}"], threshold) for pixel in range(PIXELS)]
    firsts = [pixel_edges[pixel_edges > releases[0]][:1] for pixel_edges in edges]
    gap = smallest_gap(np.concatenate(firsts))
    print(format_figure("gap_us", gap * 1e6))
    if gap < LEAST_GAP:
        raise MeasureError(f"two first spikes are {gap * 1e6:.2f} us apart, too close to be resolved")

    charges = [charge_to_first_spike(current, releases[0], pixel_edges)
               for current, pixel_edges in zip(currents(folder / "run.sp"), edges)]
    for pixel, charge in enumerate(charges):
        print(format_figure(f"charge{pixel}_fc", charge * 1e15))
    print(format_figure("spread_pct", spread_pct(charges)))


if __name__ == "__main__":
    main()
