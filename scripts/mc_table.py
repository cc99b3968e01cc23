#!/usr/bin/env python3
"""Offset of each seed before and after trim, from the run logs of make mc."""

import math
import re
import statistics
import sys
from pathlib import Path

from scripts.runlog import figures

FOLDER = re.compile(r"temp_(?P<temp>-?[\d.]+)(?:_.*)?_sample_(?P<seed>\d+)$")


def number(values, name, where):
    if name not in values or not math.isfinite(values[name]):
        raise ValueError(f"{where}: no number for {name}")
    return values[name]


def read_trim(folder):
    """{temp: {seed: (before, after)}} from the trim runs."""
    table = {}
    logs = sorted(folder.glob("spec/trim/*/run.log"))
    if not logs:
        raise ValueError(f"{folder}: no trim run logs")
    for log in logs:
        match = FOLDER.search(log.parent.name)
        if not match:
            raise ValueError(f"{log.parent.name}: not a folder of one temperature and one sample")
        values = figures(log)
        where = log.parent.name
        pair = (number(values, "offset_untrimmed_mv", where), number(values, "offset_mv", where))
        table.setdefault(float(match["temp"]), {})[int(match["seed"])] = pair
    return table


def read_range(folder):
    """{temp: least range each way} from the range runs."""
    ranges = {}
    logs = sorted(folder.glob("spec/range/*/run.log"))
    if not logs:
        raise ValueError(f"{folder}: no range run logs")
    for log in logs:
        match = re.search(r"temp_(-?[\d.]+)", log.parent.name)
        if not match:
            raise ValueError(f"{log.parent.name}: no temperature in the folder name")
        ranges[float(match[1])] = number(figures(log), "range_mv", log.parent.name)
    return ranges


def worst(values):
    """The value of largest magnitude; the first of equal magnitudes."""
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def summary(values):
    return statistics.fmean(values), statistics.pstdev(values), worst(values)


def report(table, ranges):
    """The printed table, and whether every untrimmed offset lies inside the trim range."""
    temps = sorted(table)
    seeds = sorted(set().union(*(table[temp] for temp in temps)))
    for temp in temps:
        missing = [seed for seed in seeds if seed not in table[temp]]
        if missing:
            raise ValueError(f"{temp:g} C: no run for seeds {missing}")
    lines = ["| Seed | " + " | ".join(f"{temp:g} C before | {temp:g} C after" for temp in temps) + " |"]
    lines.append("|---" * (1 + 2 * len(temps)) + "|")
    for seed in seeds:
        cells = " | ".join(f"{table[temp][seed][0]:.2f} | {table[temp][seed][1]:.3f}" for temp in temps)
        lines.append(f"| {seed} | {cells} |")
    covered = True
    lines.append("")
    lines.append("| Temperature | Offset | Mean (mV) | Sigma (mV) | Worst (mV) |")
    lines.append("|---|---|---|---|---|")
    for temp in temps:
        before = [table[temp][seed][0] for seed in seeds]
        after = [table[temp][seed][1] for seed in seeds]
        for name, values in (("before trim", before), ("after trim", after)):
            mean, sigma, extreme = summary(values)
            lines.append(f"| {temp:g} C | {name} | {mean:.3f} | {sigma:.3f} | {extreme:.3f} |")
    lines.append("")
    for temp in temps:
        largest = abs(worst([table[temp][seed][0] for seed in seeds]))
        if temp not in ranges:
            raise ValueError(f"{temp:g} C: no range run")
        inside = largest <= ranges[temp]
        covered = covered and inside
        lines.append(f"{temp:g} C: largest untrimmed offset {largest:.2f} mV against a trim range of {ranges[temp]:.2f} mV each way: {'inside' if inside else 'OUTSIDE'}")
    return "\n".join(lines), covered


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m scripts.mc_table BUILD_FOLDER (holding trim/ and range/ of make mc)", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    print(f"reading {folder}/trim and {folder}/range", flush=True)
    try:
        text, covered = report(read_trim(folder / "trim"), read_range(folder / "range"))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0 if covered else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
