"""Writes doc/corners.md from the runs of `signoff sim` at the specification's corners and the crossings."""

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
NUMBER = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
PASSIVES = ("res", "cap", "hbt")


class ReportError(Exception):
    pass


# CONFIGURATION

def read_configuration(path, root):
    """Corners and rows of a configuration and its includes, with each corner's origin."""
    data = tomllib.loads(Path(root, path).read_text())
    includes = data.get("include", [])
    corners, rows = [], []
    for include in [includes] if isinstance(includes, str) else includes:
        inner_corners, inner_rows = read_configuration(include, root)
        corners += [dict(corner, own=False) for corner in inner_corners]
        rows += inner_rows
    corners += [dict(corner, own=True) for corner in data.get("corner", [])]
    rows += data.get("spec", [])
    return corners, rows


def corner_names(path, root="."):
    return [corner["name"] for corner in read_configuration(path, root)[0]]


# RUNS

def read_figures(log):
    """Every 'name = number' line of a run's log, in order. A name with no number fails."""
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        number = NUMBER.match(match[2])
        if not number:
            raise ReportError(f"{log}: {match[1]} has no value: {line.strip()!r}")
        figures.setdefault(match[1], []).append(float(number[1]))
    return figures


def read_values(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing, so the run did not finish")
    with path.open(newline="") as handle:
        return list(csv.DictReader(handle))


def run_folder(where):
    return re.sub(r"[ =]", "_", where)


def netlist_of(folder):
    """Which cells the run simulated as extracted layout, read from the cells it was given."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise ReportError(f"{cells} is missing, so the run's netlists can't be told")
    extracted = sorted(set(re.findall(r"(?m)^\* (\w+), extracted by Magic", cells.read_text())))
    return f"extracted {' and '.join(extracted)}, the rest schematic" if extracted else "schematic"


def collect(run, benches, corners, rows):
    """Figures of every bench at every corner, checked for completeness.

    Only runs that gave their rows a value are used, so every bench must be judged by a row."""
    values = read_values(run / "spec" / "values.csv")
    judged = {}
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench in benches:
            judged.setdefault(bench, []).append(row)
    results, row_values, conditions = {}, {}, {}
    for bench in benches:
        if bench not in judged:
            raise ReportError(f"no row judges bench {bench}, so its runs can't be told complete")
        for corner in corners:
            wheres = set()
            for row in judged[bench]:
                found = [value for value in values if value["row"] == row["name"]
                         and (value["where"] == corner or value["where"].startswith(corner + " "))]
                if len(found) != 1:
                    raise ReportError(f"row {row['name']} has {len(found)} values at {corner}, not one")
                row_values[row["name"], corner] = found[0]
                wheres.add(found[0]["where"])
            if len(wheres) != 1:
                raise ReportError(f"the rows of bench {bench} ran under different conditions at {corner}")
            where = wheres.pop()
            conditions[bench, corner] = where[len(corner):].strip()
            folder = run / "spec" / bench / run_folder(where)
            if not (folder / "run.log").is_file():
                raise ReportError(f"{folder / 'run.log'} is missing")
            figures = read_figures(folder / "run.log")
            if (folder / "post.log").is_file():
                figures.update(read_figures(folder / "post.log"))
            results[bench, corner] = figures
            row_values_netlist = netlist_of(folder)
            for row in judged[bench]:
                row_values[row["name"], corner] = dict(row_values[row["name"], corner], netlist=row_values_netlist)
        names = {name for corner in corners for name in results[bench, corner]}
        for corner in corners:
            missing = sorted(names - set(results[bench, corner]))
            if missing:
                raise ReportError(f"bench {bench} printed no {', '.join(missing)} at {corner}")
    return results, row_values, conditions, judged


# DOCUMENT

def number(value):
    return f"{value:.4g}"


def words(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    return f"at most {number(row['max'])}{unit}"


def within(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def nearest(row, corners, values):
    """The corner nearest to a bound, or beyond it, with its distance as a share of that bound."""
    if len(values) > 1 and len(set(values)) == 1:
        return "equal at every corner"
    best = None
    for corner, value in zip(corners, values):
        for bound in ("min", "max"):
            if row.get(bound):
                room = (value - row[bound]) if bound == "min" else (row[bound] - value)
                share = room / abs(row[bound]) * 100
                if best is None or share < best[0]:
                    best = (share, corner)
    return f"{best[1]} ({best[0]:.1f} %)" if best else ""


def passives(corner):
    kinds = {corner.get(kind) for kind in PASSIVES}
    if kinds == {None}:
        return "typical"
    if len(kinds) == 1:
        return kinds.pop()
    return ", ".join(f"{kind} {corner.get(kind, 'typical')}" for kind in PASSIVES)


def commit(root):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                              capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                  ":(exclude)doc/corners.md"], cwd=root, check=True,
                                 capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReportError(f"the commit can't be read: {error}")
    return f"{head} with uncommitted changes" if changed else head


def write(configuration, run, benches, command, root="."):
    corners, rows = read_configuration(configuration, root)
    names = [corner["name"] for corner in corners]
    results, row_values, conditions, judged = collect(Path(root, run), benches, names, rows)
    lines = [
        "# Corners and crossings",
        "",
        f"Generated by `{command}` from its own runs at commit {commit(root)}. Do not edit by hand.",
        "",
        f"The {words(benches)} benches ran with `signoff sim` on `{configuration}` at the corners below.",
        "The first corners are the specification's. The others are the crossings that its ranges allow,",
        "which CI does not run. A limit is given where a row of the specification judges the figure.",
        "",
        "| Corner | Process | VDD (V) | Temperature (C) | Passives | Source |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        source = "crossing" if corner["own"] else "specification"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} "
                     f"| {passives(corner)} | {source} |")

    # ROWS
    missed = []
    lines += ["", "## Rows", "", "| Row | Limit | " + " | ".join(names) + " | Nearest the limit | Netlist |",
              "|---|---|" + "---|" * len(names) + "---|---|"]
    for bench in benches:
        for row in judged[bench]:
            cells, values, judged_names, netlists = [], [], [], []
            for corner in names:
                found = row_values[row["name"], corner]
                value = float(found["value"])
                netlists.append(found["netlist"])
                if corner not in row.get("corners", names):
                    cells.append(f"({number(value)})")
                    continue
                values.append(value)
                judged_names.append(corner)
                if within(row, value):
                    cells.append(number(value))
                else:
                    cells.append(f"**{number(value)}** (missed)")
                    missed.append((row["name"], corner, value))
            lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells)
                         + f" | {nearest(row, judged_names, values)} | {', '.join(sorted(set(netlists)))} |")
    lines.append("")
    lines.append("A figure in parentheses is at a corner that its row does not judge: such a row names its "
                 "own corners, each with a limit of its own.")
    lines.append("")
    if missed:
        lines.append("These rows are missed and stand in `signoff/pending`:")
        lines.append("")
        lines += [f"- {name} at {corner}: {number(value)}" for name, corner, value in missed]
    else:
        lines.append("Every row is met at every corner listed.")
    for bench in benches:
        extra = {conditions[bench, corner] for corner in names} - {""}
        if extra:
            lines += ["", f"The {bench} bench ran with {', '.join(sorted(extra))} at every corner, as its row sets."]

    # FIGURES
    lines += ["", "## Figures of each bench", "",
              "Every figure that each bench printed, ngspice measures included, to four significant digits."]
    for bench in benches:
        limits = {row["figure"].split(".", 1)[1]: row for row in judged[bench]}
        lines += ["", f"### {bench}", "", "| Figure | Limit | " + " | ".join(names) + " |",
                  "|---|---|" + "---|" * len(names)]
        order = list(dict.fromkeys(name for corner in names for name in results[bench, corner]))
        for name in order:
            cells = [", ".join(number(value) for value in results[bench, corner][name]) for corner in names]
            limit = limit_text(limits[name]) if name in limits else ""
            lines.append(f"| {name} | {limit} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n", missed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("configuration")
    parser.add_argument("run", nargs="?")
    parser.add_argument("benches", nargs="*")
    parser.add_argument("--corners", action="store_true", help="print the configuration's corners and stop")
    parser.add_argument("--command", default="make crossings")
    parser.add_argument("-o", "--output", default="doc/corners.md")
    arguments = parser.parse_args()
    try:
        if arguments.corners:
            print(",".join(corner_names(arguments.configuration)))
            return
        if not arguments.run or not arguments.benches:
            parser.error("a run folder and at least one bench are needed")
        text, missed = write(arguments.configuration, arguments.run, arguments.benches, arguments.command)
    except (ReportError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"corners_report: {error}")
    Path(arguments.output).write_text(text)
    for name, corner, value in missed:
        print(f"corners_report: {name} missed at {corner}: {number(value)}", file=sys.stderr)
    print(f"corners_report: wrote {arguments.output}")


if __name__ == "__main__":
    main()
