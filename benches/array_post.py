import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sunline.measure import MeasureError, format_figure, rate, read_columns, rising_edges, smallest_gap, spread_pct  # noqa: E402

PIXELS = 8
LEAST_GAP = 10e-6  # firings closer than this may share an integration step


def main():
    names = [f"req{pixel}" for pixel in range(PIXELS)]
    columns = read_columns(Path(os.environ["SIGNOFF_DIR"]) / "req.txt", names)
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2

    # spacing of every firing
    firings = np.concatenate([rising_edges(*columns[name], threshold) for name in names])
    gap = smallest_gap(firings)
    print(format_figure("gap_us", gap * 1e6))
    if gap < LEAST_GAP:
        raise MeasureError(f"two firings are {gap * 1e6:.2f} us apart, too close to be resolved")

    # rates over one whole period
    rates = [rate(*columns[name], threshold, periods=1) for name in names]
    for pixel, value in enumerate(rates):
        print(format_figure(f"rate{pixel}_hz", value))
    print(format_figure("spread_pct", spread_pct(rates)))


if __name__ == "__main__":
    main()
