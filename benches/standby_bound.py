"""Upper bound of the line's standby current, from the standby state of every device of the macro."""

import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sunline.measure import MeasureError, format_figure, spice_number  # noqa: E402
from sunline.model_bench import setting, simulate  # noqa: E402

BENCH = ROOT / "benches" / "standby.sp"
PHOTODIODE = ROOT / "spice" / "photodiode.spice"
TOP = "line"
SUPPLY, GROUND = "vdd", "vss"

# A gate within this share of the supply from half the supply is at neither rail.
MIDDLE = 0.1
# Plain resistors at or above this value are leakage paths; lower ones are wires.
LEAKAGE_OHMS = 1e9

MOS = {"sg13_lv_nmos": "n", "sg13_hv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_pmos": "p"}
RESISTORS = ("rppd", "rsil", "rhigh")
CAPACITORS = ("cap_cmim",)
BLOCKS = (("pixel", r"xpixel\d|^(pd|rst|req)\d+$"), ("reference", r"xreference|^(ibias|bias_en)$"),
          ("timer", r"xtimer|^(tstart|tmo)$"))


# NETLIST

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line starts the netlist")
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, element lines)} of every .subckt in a netlist."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current or len(words) < 2:
                raise MeasureError(f"unexpected '{line}'")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword.startswith(".ends"):
            if not current:
                raise MeasureError(f"'{line}' closes no subcircuit")
            current = None
        elif current and not keyword.startswith("."):
            found[current][1].append(words)
    if current:
        raise MeasureError(f"subcircuit {current} is never closed")
    return found


def elements(text, top=TOP):
    """The ports of top and its elements, flattened, as (path, kind, model, nets, parameters). kind is
    n or p for a transistor, r for a kit resistor, c for a capacitor, w for a plain resistor that is a
    wire and g for one that is a leakage path."""
    library = subcircuits(text)
    if top not in library:
        raise MeasureError(f"the netlist holds no subcircuit {top}")
    found = []

    def expand(cell, path, mapping):
        for words in library[cell][1]:
            name = words[0]
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = [word for word in words[1:] if "=" in word]

            def net(node):
                return GROUND if node == "0" else mapping.get(node, f"{path}{node}")

            letter = name[0].upper()
            if letter == "C":
                continue
            if letter == "R":
                values = nodes[2:] + [word[2:] for word in parameters if word.lower().startswith("r=")]
                if len(nodes) not in (2, 3) or len(values) != 1:
                    raise MeasureError(f"resistor {path}{name} is not 'R a b value'")
                ohms = spice_number(values[0])
                kind = "w" if ohms < LEAKAGE_OHMS else "g"
                found.append((path + name, kind, values[0], [net(node) for node in nodes[:2]], []))
                continue
            if letter != "X" or len(nodes) < 2:
                raise MeasureError(f"{path}{name}: element '{' '.join(words)}' has no standby state here")
            model, pins = nodes[-1], nodes[:-1]
            if model in library:
                ports = library[model][0]
                if len(ports) != len(pins):
                    raise MeasureError(f"{path}{name} gives {len(pins)} nodes to {model}, which has {len(ports)}")
                expand(model, f"{path}{name.lower()}.", {port: net(pin) for port, pin in zip(ports, pins)})
            elif model in MOS:
                if len(pins) != 4:
                    raise MeasureError(f"transistor {path}{name} needs four nodes, not {len(pins)}")
                found.append((path + name, MOS[model], model, [net(pin) for pin in pins], parameters))
            elif model in RESISTORS:
                if len(pins) != 3:
                    raise MeasureError(f"resistor {path}{name} needs three nodes, not {len(pins)}")
                found.append((path + name, "r", model, [net(pin) for pin in pins], parameters))
            elif model in CAPACITORS:
                if len(pins) != 2:
                    raise MeasureError(f"capacitor {path}{name} needs two nodes, not {len(pins)}")
                found.append((path + name, "c", model, [net(pin) for pin in pins], parameters))
            else:
                raise MeasureError(f"{path}{name} is a {model}, whose standby current this bound can't take")

    ports = library[top][0]
    expand(top, "", {port: port for port in ports})
    if not any(kind in "np" for _, kind, *_ in found):
        raise MeasureError(f"{top} holds no transistor")
    return ports, found


# STANDBY RUN

def expand_includes(text, root=ROOT):
    """The deck with each .include of a project file replaced by that file's lines."""
    def read(match):
        return expand_includes((root / match[1]).read_text(), root)
    return re.sub(r"(?m)^\.include (\S+)$", read, text)


def instance_of(text, cell=TOP):
    """(name, nodes) of the one instance of cell in a deck."""
    found = [words for words in (line.split() for line in logical_lines(text))
             if words[0][0] in "Xx" and words[-1] == cell]
    if len(found) != 1:
        raise MeasureError(f"the standby bench must hold one instance of {cell}, not {len(found)}")
    return found[0][0].lower(), found[0][1:-1]


def photodiodes(text):
    """(name, nodes, parameters) of every photodiode instance of a deck."""
    found = []
    for words in (line.split() for line in logical_lines(text)):
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0][0] in "Xx" and nodes[-1:] == ["photodiode"]:
            found.append((words[0], nodes[:-1], [word for word in words[1:] if "=" in word]))
    return found


def probe(instance, ports, outer, net):
    """The node name under which ngspice reports a net of the instance."""
    if net in ports:
        return outer[ports.index(net)]
    return f"{instance}.{net}"


def standby_body(bench, instance, ports, outer, nets, flat):
    """The standby bench, with its title line dropped and every net's level printed at its end.

    On an extracted macro the nets are flat, so the bench's own probes of inner nets are written
    as the extraction names them (x1.n becomes x1_n)."""
    text = bench.split("\n", 1)[1]
    if flat:
        text = re.sub(rf"\b{instance}\.((?:\w+\.)+\w+)", lambda match: f"{instance}.{match[1].replace('.', '_')}", text)
    lines = ["let final = length(time) - 1"]
    for index, net in enumerate(nets):
        node = probe(instance, ports, outer, net)
        if node == "0":
            continue
        lines += [f"let node{index} = v({node})[final]", f'echo "node {net} = $&node{index}"']
    if text.count(".endc") != 1:
        raise MeasureError("the standby bench needs exactly one .control section")
    return text.replace(".endc", "\n".join(lines) + "\n.endc")


def read_levels(log, nets):
    """{net: volts} from the node lines of the standby run; a net without a level stops the bench."""
    levels = {}
    for name, word in re.findall(r"(?m)^node (\S+) = (\S+)$", log):
        try:
            levels[name] = float(word)
        except ValueError:
            raise MeasureError(f"node {name} has no level in standby: '{word}'") from None
    missing = [net for net in nets if net not in levels]
    if missing:
        raise MeasureError(f"{len(missing)} nets have no level in standby, {', '.join(missing[:3])} among them")
    return levels


def bench_figure(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", log)
    if len(found) != 1:
        raise MeasureError(f"the standby run printed {name} {len(found)} times")
    return float(found[0])


# STANDBY STATE

def states(parts, levels, vdd):
    """Each element with the terminal sets that bound it, the worst of which is taken.

    A gate takes the rail that it is nearer. A transistor that is on, or a resistor, joins its channel
    nets, and a group of joined nets that holds neither rail is left to leakage. A transistor that is
    off gets either rail at each channel terminal on such a group, so that a stack of them each takes
    the whole supply, and keeps its gate's own distance from its rail. One that is on has its gate at
    the rail and its channel at its group's rail, or else at the level in its group farthest from
    the gate."""
    levels = dict(levels)
    levels.setdefault(GROUND, 0.0)
    supply = levels.get(SUPPLY, vdd)
    for net in {net for _, _, _, nets, _ in parts for net in nets}:
        if net not in levels:
            raise MeasureError(f"net {net} has no level in standby")
    leader = {}

    def find(net):
        while leader.get(net, net) != net:
            net = leader[net]
        return net

    def join(first, second):
        leader[find(first)] = find(second)

    def near_vdd(net):
        level = levels[net]
        if abs(level - vdd / 2) < MIDDLE * vdd:
            raise MeasureError(f"{net} sits at {level:.3f} V in standby, between the rails, so the devices it drives have no standby state")
        return level > vdd / 2

    on = {}
    for path, kind, _, nets, _ in parts:
        if kind in "np":
            on[path] = near_vdd(nets[1]) == (kind == "n")
            if on[path]:
                join(nets[0], nets[2])
        elif kind in "rw":
            join(nets[0], nets[1])
    if find(SUPPLY) == find(GROUND):
        raise MeasureError("devices that are on in standby join vdd to vss")

    def choices(net):
        group = find(net)
        if group == find(SUPPLY):
            return ("vdd",)
        if group == find(GROUND):
            return ("0",)
        return ("0", "vdd")

    spans = defaultdict(list)
    for net in levels:
        spans[find(net)].append(levels[net])

    def channel(net, kind):
        group = find(net)
        if group in (find(SUPPLY), find(GROUND)):
            return choices(net)
        return (("0", min(spans[group]) if kind == "n" else max(spans[group])),)

    found = []
    for path, kind, model, nets, parameters in parts:
        if kind in "np":
            drain, gate, source, body = nets
            if on[path]:
                gate_level = "vdd" if kind == "n" else "0"
                sets = [(rail, gate_level, rail, bulk) for rail in channel(drain, kind) for bulk in choices(body)]
            else:
                gate_level = ("vdd", supply - levels[gate]) if near_vdd(gate) else ("0", levels[gate])
                sets = [(one, gate_level, other, bulk) for one in choices(drain) for other in choices(source)
                        for bulk in choices(body)]
        elif kind == "r":
            sets = [(rail, rail, bulk) for rail in choices(nets[0]) for bulk in choices(nets[2])]
        elif kind == "w":
            continue
        else:
            sets = [(one, other) for one in choices(nets[0]) for other in choices(nets[1])]
        found.append((path, kind, model, nets, parameters, sets))
    return found


# BOUND

def terminal(level, rail, name, lines):
    """The node of one terminal: a rail, or a node held by its own source at a distance from one."""
    if level == "vdd":
        return rail
    if level == "0":
        return "0"
    near, distance = level
    if near == "vdd":
        lines.append(f"V{name} {rail} {name} {distance!r}")
    else:
        lines.append(f"V{name} {name} 0 {distance!r}")
    return name


def bound_body(parts):
    """A deck body with each terminal set of each element on a supply of its own."""
    lines = [f".include {PHOTODIODE}"]
    for number, (path, kind, model, nets, parameters, sets) in enumerate(parts):
        for which, levels in enumerate(sets):
            rail = f"rail{number}_{which}"
            nodes = [terminal(level, rail, f"pin{number}_{which}_{pin}", lines) for pin, level in enumerate(levels)]
            lines.append(f"Vsupply{number}_{which} {rail} 0 {{vdd}}")
            if kind == "g":
                lines.append(f"R{number}_{which} {' '.join(nodes)} {model}")
            else:
                lines.append(f"X{number}_{which} {' '.join(nodes)} {model} {' '.join(parameters)}".rstrip())
    lines += [".control", "op"]
    lines += [f"print vsupply{number}_{which}#branch" for number, (*_, sets) in enumerate(parts) for which in range(len(sets))]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def read_currents(log, parts):
    """Each element's worst supply current in amperes, from the op run of bound_body."""
    printed = {(int(number), int(which)): -float(value)
               for number, which, value in re.findall(r"(?m)^vsupply(\d+)_(\d+)#branch = (\S+)$", log)}
    worst = []
    for number, (*_, sets) in enumerate(parts):
        try:
            currents = [printed[(number, which)] for which in range(len(sets))]
        except KeyError:
            raise MeasureError(f"the bound's op run printed no current for element {parts[number][0]}") from None
        worst.append(max(0.0, *currents))
    return worst


def block_of(path, nets):
    for block, pattern in BLOCKS:
        if re.search(pattern, path, re.I) or any(re.search(pattern, net) for net in nets):
            return block
    return "other"


def totals(parts, currents):
    """Bound of each block and of the whole line, in nA."""
    sums = defaultdict(float)
    for (path, _, _, nets, *_), current in zip(parts, currents):
        sums[block_of(path, nets)] += current * 1e9
    figures = {f"{block}_na": sums[block] for block, _ in BLOCKS}
    figures["other_na"] = sums["other"]
    figures["bound_na"] = sum(sums.values())
    return figures


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    netlist = Path(setting("SIGNOFF_NETLIST")).read_text()
    ports, parts = elements(netlist)
    flat = not any("." in path for path, *_ in parts)

    bench = BENCH.read_text()
    whole = expand_includes(bench)
    instance, outer = instance_of(whole)
    if len(outer) != len(ports):
        raise MeasureError(f"the bench gives {len(outer)} nodes to {TOP}, which has {len(ports)}")
    nets = sorted({net for _, _, _, names, _ in parts for net in names} - {GROUND})
    body = folder / "standby_levels.sp"
    body.write_text(standby_body(bench, instance, ports, outer, nets, flat))
    simulate(folder, body, [])
    log = (folder / "standby_levels.log").read_text(errors="replace")
    levels = read_levels(log, nets)
    standby_na = bench_figure(log, "standby_na")

    # the bench's photodiodes belong to the pixels
    for name, nodes, parameters in photodiodes(whole):
        if len(nodes) != 2 or nodes[0] not in outer or nodes[1] != "0":
            raise MeasureError(f"photodiode {name} is not between a pin of {TOP} and ground")
        parts.append((name, "c", "photodiode", [ports[outer.index(nodes[0])], GROUND], parameters))

    bounded = states(parts, levels, vdd)
    deck = folder / "bound_body.sp"
    deck.write_text(bound_body(bounded))
    simulate(folder, deck, [])
    currents = read_currents((folder / "bound_body.log").read_text(errors="replace"), bounded)
    figures = totals(bounded, currents)
    figures["standby_na"] = standby_na
    figures["bound_over_standby"] = figures["bound_na"] / standby_na
    figures["elements"] = len(bounded)
    for name, value in figures.items():
        print(format_figure(name, value))
    if standby_na > figures["bound_na"]:
        raise MeasureError(f"the standby current, {standby_na:.4g} nA, exceeds its bound of {figures['bound_na']:.4g} nA")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"standby_bound: {error}")
