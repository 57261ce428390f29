"""Errors of the tfns bench, from the readout's events and the scene in the deck."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sunline.events import count_errors, frames, read_events  # noqa: E402
from sunline.measure import format_figure, spice_number  # noqa: E402

DECK = Path(__file__).with_name("tfns.sp")
N_SEL, TMO_SEL = 2, 1


def scene(deck):
    """Spot and dark photocurrents and the time of the change, as the deck sets them."""
    text = deck.read_text()
    pixels = sorted((int(index), spice_number(now), spice_number(then))
                    for index, now, then in re.findall(r"(?m)^Xpd(\d) .* photodiode iph=(\S+) iph_next=(\S+)", text))
    change = re.search(r"(?m)^\.param tscene = (\S+)", text)
    if len(pixels) != 8 or [pixel[0] for pixel in pixels] != list(range(8)) or not change:
        sys.exit("tfns_post: the deck's scene can't be read")
    return [(0.0, [pixel[1] for pixel in pixels]), (spice_number(change[1]), [pixel[2] for pixel in pixels])]


def main():
    scenes = scene(DECK)
    found = frames(read_events(Path(os.environ["SIGNOFF_DIR"]) / "events.txt"))
    errors, notes = count_errors(found, scenes, N_SEL, TMO_SEL)
    for note in notes:
        print("note:", note)
    timeouts = [frame for frame in found if frame.timed_out]
    print(format_figure("errors", errors))
    print(format_figure("frames", sum(frame.end is not None for frame in found)))
    if timeouts:
        print(format_figure("timeout_ms", (timeouts[0].end - timeouts[0].start) * 1e3))


if __name__ == "__main__":
    main()
