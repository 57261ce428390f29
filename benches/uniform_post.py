"""Pixel-to-pixel rate spread and line power from the uniform bench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sunline.measure import MeasureError, format_figure, mean_between, rate, read_columns, rising_edges, sigma_pct  # noqa: E402


def main():
    names = [f"req{pixel}" for pixel in range(8)] + ["line_current"]
    columns = read_columns(Path(os.environ["SIGNOFF_DIR"]) / "req.txt", names)
    vdd = float(os.environ["SIGNOFF_VDD"])
    rates = [rate(*columns[f"req{pixel}"], vdd / 2) for pixel in range(8)]
    print(format_figure("sigma_pct", sigma_pct(rates)))
    print(format_figure("rate_hz", float(np.mean(rates))))
    for pixel, value in enumerate(rates):
        print(format_figure(f"rate{pixel}_hz", value))

    # power over the whole periods of pixel 0
    edges = rising_edges(*columns["req0"], vdd / 2)
    if edges.size < 2:
        raise MeasureError("pixel 0 fired fewer than twice")
    current = mean_between(*columns["line_current"], edges[0], edges[-1])
    print(format_figure("line_uw", current * vdd * 1e6))


if __name__ == "__main__":
    main()
