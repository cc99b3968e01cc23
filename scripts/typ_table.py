"""One table of every row that make typ ran, with a verdict."""

import re
import sys
from pathlib import Path

from scripts.results import ResultError, read_table, read_values, row_names

CELL_LINE = re.compile(r"^\* (segcal_\w+)(, extracted by Magic)?\s*$")

# What the sign-off tool prints for a run stopped at its time limit
TIME_LIMIT = re.compile(r"no verdict after [\d.]+ minutes|had timed out")


def netlist(bench_folder):
    """Which blocks the bench's runs held as extractions, from the header of a run's cells.spice."""
    cells = sorted(bench_folder.glob("spec/*/*/cells.spice"))
    if not cells:
        raise ResultError(f"{bench_folder}: no run folder with cells.spice")
    extracted, schematic = [], []
    for line in cells[0].read_text(errors="replace").splitlines()[:5000]:
        match = CELL_LINE.match(line)
        if match:
            (extracted if match[2] else schematic).append(match[1].removeprefix("segcal_"))
    if not extracted and not schematic:
        raise ResultError(f"{cells[0]}: no cell headers")
    if not extracted:
        return "schematic"
    if not schematic:
        return f"{', '.join(sorted(set(extracted)))} extracted"
    return f"{', '.join(sorted(set(extracted)))} extracted, rest schematic"


def timed_out(folder, bench):
    """Whether the bench's own log says that a run reached the sign-off tool's time limit."""
    log = folder / f"{bench}.log"
    return log.is_file() and bool(TIME_LIMIT.search(log.read_text(errors="replace")))


def short_name(row, candidates, bench_folder):
    """The row's short name; of several rows with one text, the one whose figures hold its point."""
    if len(candidates) <= 1:
        return candidates[0] if candidates else ""
    values = read_values(bench_folder / "spec" / "values.csv")
    matching = [name for name in candidates if any(where == row["Where"] for where, _, _ in values.get(name, []))]
    return matching[0] if len(matching) == 1 else ""


def summary(folder, benches, names=None):
    """Markdown table of every row and the verdict line.

    A row with no figure is not measured, and is named so apart from a missed one. A bench with
    no table counts as not measured when its log shows the time limit, and as broken otherwise.
    """
    names = names or {}
    lines = ["| Bench | Name | Row | Limit | Figure | Unit | Where | Status | Netlist |", "|---|---|---|---|---|---|---|---|---|"]
    missed, unmeasured, broken, counted = [], [], [], 0
    for bench in benches:
        bench_folder = folder / bench
        limit = timed_out(folder, bench)
        try:
            rows = read_table(bench_folder / "spec" / "table.md")
            held = netlist(bench_folder) if rows and any(row["Worst"] for row in rows) else ""
        except ResultError as error:
            if limit:
                unmeasured.append(f"{bench}: every row, since a run reached the sign-off tool's time limit")
            else:
                broken.append(f"{bench}: {error}")
            continue
        for row in rows:
            counted += 1
            name = short_name(row, names.get(row["Row"], []), bench_folder)
            label = f"{bench}: {name or row['Row']}"
            status = row["Status"]
            if status.startswith("not measured"):
                reason = "a run reached the sign-off tool's time limit" if limit else "a run gave no figure"
                status = f"not measured ({reason})"
                unmeasured.append(f"{label}, {reason}")
            elif not status.startswith("met"):
                missed.append(label)
            lines.append(f"| {bench} | {name} | {row['Row']} | {row['Limit']} | {row['Worst']} | {row['Unit']} | "
                         f"{row['Where']} | {status} | {held} |")
    if missed or unmeasured or broken:
        verdict = (f"typical check: {len(missed)} of {counted} rows missed, {len(unmeasured)} not measured, "
                   f"{len(broken)} benches gave no table")
    else:
        verdict = f"typical check: all {counted} rows met"
    problems = [f"missed: {item}" for item in missed] + [f"not measured: {item}" for item in unmeasured] + \
        [f"no table: {item}" for item in broken]
    return "\n".join(lines), verdict, problems


def main(argv):
    arguments = argv[1:]
    config = None
    if len(arguments) >= 2 and arguments[0] == "--config":
        config, arguments = arguments[1], arguments[2:]
    if len(arguments) < 2:
        print("usage: python3 -m scripts.typ_table [--config CONFIG] FOLDER BENCH [BENCH ...]", file=sys.stderr)
        return 2
    folder = Path(arguments[0])
    names = row_names(config) if config else {}
    print(f"reading {len(arguments) - 1} benches in {folder}", flush=True)
    table, verdict, problems = summary(folder, arguments[1:], names)
    (folder / "table.md").write_text(table + "\n\n" + verdict + "\n")
    print(table)
    for problem in problems:
        print(problem)
    print(verdict)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
