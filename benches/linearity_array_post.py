"""Rate linearity of the whole array, from the req edges of the eight pixels."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sunline.measure import format_figure, linearity_error_pct, rate, read_columns, spice_number  # noqa: E402

PERIODS = 20


def main():
    deck = Path(__file__).with_name("linearity_array.sp").read_text()
    currents = dict((int(pixel), spice_number(value)) for pixel, value in re.findall(r"(?m)^Xpd(\d) .* iph_next=(\S+)", deck))
    if sorted(currents) != list(range(8)):
        sys.exit("linearity_array_post: the deck's eight test currents can't be read")
    names = [f"req{pixel}" for pixel in range(8)]
    columns = read_columns(Path(os.environ["SIGNOFF_DIR"]) / "req.txt", names)
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    rates = [rate(*columns[name], threshold, PERIODS) for name in names]
    for pixel, value in enumerate(rates):
        print(format_figure(f"rate{pixel}_hz", value))
    print(format_figure("error_pct", linearity_error_pct([currents[pixel] for pixel in range(8)], rates)))


if __name__ == "__main__":
    main()
