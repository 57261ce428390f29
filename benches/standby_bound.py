"""Upper bound of the line's standby current: every transistor off with the whole supply across it."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sunline.measure import MeasureError  # noqa: E402
from sunline.model_bench import setting, simulate  # noqa: E402

# each block's netlist and how many of it the line holds
BLOCKS = (("pixel", 8), ("reference", 1), ("timer", 1))
DEVICE = re.compile(r"^X(\w+) (\S+) (\S+) (\S+) (\S+) (sg13_(?:lv|hv)_[np]mos) (.*)$")


def transistors(netlist):
    """(name, model, sizes) of every MOS device in a netlist, sizes as written."""
    found = []
    for line in Path(netlist).read_text().splitlines():
        match = DEVICE.match(line.strip())
        if match:
            found.append((match[1], match[6], match[7]))
    if not found:
        raise MeasureError(f"{netlist} holds no transistor")
    return found


def scaled(sizes, count):
    """The sizes with the multiplier m taken count times."""
    multiplier = re.search(r"\bm=(\d+)", sizes)
    if not multiplier:
        raise MeasureError(f"no multiplier in '{sizes}'")
    return re.sub(r"\bm=\d+", f"m={int(multiplier[1]) * count}", sizes)


def body(blocks):
    """A deck body with each block's devices on a supply of their own: an NMOS has its drain at
    vdd and the rest at 0, a PMOS its drain at 0 and the rest at vdd."""
    lines = []
    names = []
    for block, netlist, count in blocks:
        rail = f"rail_{block}"
        lines.append(f"V{block} {rail} 0 {{vdd}}")
        for name, model, sizes in transistors(netlist):
            if model.endswith("nmos"):
                terminals = f"{rail} 0 0 0"
            else:
                terminals = f"0 {rail} {rail} {rail}"
            lines.append(f"X{block}_{name} {terminals} {model} {scaled(sizes, count)}")
        names.append(block)
    lines += [".control", "op"]
    for block in names:
        lines += [f"let {block}_na = -i(V{block}) * 1e9", f'echo "{block}_na = $&{block}_na"']
    total = " + ".join(f"{block}_na" for block in names)
    lines += [f"let bound_na = {total}", 'echo "bound_na = $&bound_na"', ".endc"]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    blocks = [(block, ROOT / "build" / "netlist" / f"{block}.spice", count) for block, count in BLOCKS]
    deck = folder / "bound_body.sp"
    deck.write_text(body(blocks))
    simulate(folder, deck, [])
    for line in (folder / "bound_body.log").read_text().splitlines():
        if re.match(r"^\w+_na = \S+$", line.strip()):
            print(line.strip())


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"standby_bound: {error}")
