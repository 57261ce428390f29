"""Dark-equivalent leakage onto pd from two slopes: a known test current, then none."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sunline.measure import MeasureError, format_figure, leakage_current, read_columns, spice_number  # noqa: E402

RELEASE = 40e-6
GUARD = 20e-6       # left out after each change, while the node and the comparator settle
PHOTODIODE = re.compile(r"(?m)^Xpd(\d) pd\d 0 photodiode iph=(\S+) idark=0 iph_next=(\S+) tscene=(\S+)\s*$")


def windows(deck):
    """(test current, lit window, dark window) of each pixel, read from the deck that was run.

    A pixel lit first is dark after tscene; one dark first (iph = 0) is lit after it.
    """
    end = spice_number(re.search(r"(?m)^\.tran \S+ (\S+)", deck)[1])
    found = {}
    for index, first, then, change in PHOTODIODE.findall(deck):
        first, then, change = spice_number(first), spice_number(then), spice_number(change)
        before = (RELEASE + GUARD / 4, change - GUARD / 4)
        after = (change + GUARD, end)
        if first > 0 and then == 0:
            found[int(index)] = (first, before, after)
        elif first == 0 and then > 0:
            found[int(index)] = (then, after, (RELEASE + GUARD, change - GUARD / 4))
        else:
            raise MeasureError(f"pixel {index} needs one lit and one dark interval")
    if sorted(found) != list(range(8)):
        raise MeasureError("the deck's eight test currents can't be read")
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    plan = windows((folder / "run.sp").read_text())
    names = [f"pd{pixel}" for pixel in range(8)]
    columns = read_columns(folder / "pd.txt", names)
    worst = 0.0
    for pixel, name in enumerate(names):
        test, lit, dark = plan[pixel]
        time, value = columns[name]
        current = leakage_current(time, value, lit, dark, test)
        start = value[time >= dark[0]][0]
        print(format_figure(f"pixel{pixel}_pa", current * 1e12))
        print(format_figure(f"level{pixel}_mv", (start - vdd) * 1e3))
        worst = max(worst, abs(current))
    print(format_figure("dark_pa", worst * 1e12))


if __name__ == "__main__":
    main()
