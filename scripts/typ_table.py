"""One table of every row that make typ ran, with a verdict."""

import re
import sys
from pathlib import Path

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
CELL_LINE = re.compile(r"^\* (segcal_\w+)(, extracted by Magic)?\s*$")


def read_table(path):
    """Rows of one signoff table.md as dicts; a missing file or a garbled table raises ValueError."""
    if not path.is_file():
        raise ValueError(f"{path}: no table")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip("|").split("|")] != HEADER:
        raise ValueError(f"{path}: not a table of {', '.join(HEADER)}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(HEADER):
            raise ValueError(f"{path}: a row of {len(cells)} cells, not {len(HEADER)}: {line}")
        rows.append(dict(zip(HEADER, cells)))
    return rows


def netlist(bench_folder):
    """Which blocks the bench's runs held as extractions, from the header of a run's cells.spice."""
    cells = sorted(bench_folder.glob("spec/*/*/cells.spice"))
    if not cells:
        raise ValueError(f"{bench_folder}: no run folder with cells.spice")
    extracted, schematic = [], []
    for line in cells[0].read_text(errors="replace").splitlines()[:5000]:
        match = CELL_LINE.match(line)
        if match:
            (extracted if match[2] else schematic).append(match[1].removeprefix("segcal_"))
    if not extracted and not schematic:
        raise ValueError(f"{cells[0]}: no cell headers")
    if not extracted:
        return "schematic"
    if not schematic:
        return f"{', '.join(sorted(set(extracted)))} extracted"
    return f"{', '.join(sorted(set(extracted)))} extracted, rest schematic"


def summary(folder, benches):
    """Markdown table of every row and the verdict line; a bench with no table counts as a miss."""
    lines = ["| Bench | Row | Limit | Figure | Unit | Where | Status | Netlist |", "|---|---|---|---|---|---|---|---|"]
    missed, counted, broken = [], 0, []
    for bench in benches:
        bench_folder = folder / bench
        try:
            rows = read_table(bench_folder / "spec" / "table.md")
            held = netlist(bench_folder) if rows else ""
        except ValueError as error:
            broken.append(f"{bench}: {error}")
            continue
        for row in rows:
            counted += 1
            met = row["Status"].startswith("met")
            if not met:
                missed.append(f"{bench}: {row['Row']}")
            lines.append(f"| {bench} | {row['Row']} | {row['Limit']} | {row['Worst']} | {row['Unit']} | {row['Where']} | "
                         f"{row['Status']} | {held} |")
    if broken or missed:
        verdict = f"typical check: {len(missed)} of {counted} rows missed, {len(broken)} benches gave no table"
    else:
        verdict = f"typical check: all {counted} rows met"
    return "\n".join(lines), verdict, missed + broken


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m scripts.typ_table FOLDER BENCH [BENCH ...]", file=sys.stderr)
        return 2
    table, verdict, problems = summary(Path(argv[1]), argv[2:])
    print(table)
    for problem in problems:
        print(f"not met: {problem}")
    print(verdict)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
