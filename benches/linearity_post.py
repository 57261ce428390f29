"""Rate linearity from the req edges of the linearity bench."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sunline.measure import format_figure, linearity_error_pct, rate, read_columns, rising_edges, spice_number  # noqa: E402

PERIODS = 3  # whole periods averaged at most, the deck's run lengths hold three at ss_cold


def main():
    deck = Path(__file__).with_name("linearity.sp").read_text()
    currents = [spice_number(value) for value in re.findall(r"(?m)^alterparam iph_test = (\S+)", deck)]
    if len(currents) != 8:
        sys.exit("linearity_post: the deck's eight test currents can't be read")
    folder = Path(os.environ["SIGNOFF_DIR"])
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    waves = [read_columns(folder / f"req{pixel}.txt", ["req"])["req"] for pixel in range(8)]
    rates = [rate(*wave, threshold, PERIODS) for wave in waves]
    for pixel, value in enumerate(rates):
        print(format_figure(f"rate{pixel}_hz", value))
    print(format_figure("error_pct", linearity_error_pct(currents, rates)))

    # first whole period against all of them, where a run holds three or more
    if all(rising_edges(*wave, threshold).size >= 4 for wave in waves):
        first = [rate(*wave, threshold, 1) for wave in waves]
        for pixel in range(8):
            print(format_figure(f"first_period{pixel}_pct", 100 * (first[pixel] / rates[pixel] - 1)))
        print(format_figure("error_first_period_pct", linearity_error_pct(currents, first)))


if __name__ == "__main__":
    main()
