"""Dark-equivalent leakage onto pd from two slopes: a known test current, then none."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sunline.measure import format_figure, leakage_current, read_columns, spice_number  # noqa: E402

TEST_CURRENT = 1e-9
RELEASE = 40e-6
GUARD = 20e-6       # left out after each change, while the node and the comparator settle


def main():
    deck = Path(__file__).with_name("leakage.sp").read_text()
    stops = dict((int(index), spice_number(value)) for index, value in re.findall(r"(?m)^Xpd(\d) .* tscene=(\S+)", deck))
    end = spice_number(re.search(r"(?m)^\.tran \S+ (\S+)", deck)[1])
    if sorted(stops) != list(range(8)):
        sys.exit("leakage_post: the deck's test currents can't be read")
    names = [f"pd{pixel}" for pixel in range(8)]
    columns = read_columns(Path(os.environ["SIGNOFF_DIR"]) / "pd.txt", names)
    worst = 0.0
    for pixel, name in enumerate(names):
        lit = (RELEASE + GUARD / 4, stops[pixel] - GUARD / 4)
        dark = (stops[pixel] + GUARD, end)
        current = leakage_current(*columns[name], lit, dark, TEST_CURRENT)
        print(format_figure(f"pixel{pixel}_pa", current * 1e12))
        worst = max(worst, abs(current))
    print(format_figure("dark_pa", worst * 1e12))


if __name__ == "__main__":
    main()
