"""Readers of sign-off results and ngspice data files."""

import csv
import sys
import tomllib
from pathlib import Path

import numpy as np

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class ResultError(ValueError):
    pass


def read_table(path):
    """Rows of a sign-off table.md as dicts of its eight columns."""
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"{path}: no table")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip("|").split("|")] != TABLE_HEADER:
        raise ResultError(f"{path}: not a table of {', '.join(TABLE_HEADER)}")
    rows = []
    for line in lines[2:]:
        # Split on bars that the sign-off tool did not escape
        cells = [cell.strip().replace("\0", "|") for cell in line.strip("|").replace(r"\|", "\0").split("|")]
        if len(cells) != len(TABLE_HEADER):
            raise ResultError(f"{path}: a row of {len(cells)} cells, not {len(TABLE_HEADER)}: {line}")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    return rows


def read_values(path):
    """Rows of a sign-off values.csv as {row: [(where, value, unit)]}."""
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"{path}: missing; run the sign-off first")
    table = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ResultError(f"{path}: not a values.csv (columns {reader.fieldnames})")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ResultError(f"{path}: row {line['row']} at {line['where']}: {line['value']!r} is no number") from None
            table.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    if not table:
        raise ResultError(f"{path}: no rows")
    return table


def read_wrdata(path, names=None):
    """Columns of an ngspice wrdata file as {name: array}, with "time" among them.

    A file written with wr_vecnames set carries its names on the first line. A plain file
    holds a time and a value column for each vector, named here by names.
    """
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"{path}: no data file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ResultError(f"{path}: empty")
    header = None
    if lines[0][0] == "time":
        header, lines = lines[0], lines[1:]
    try:
        data = np.array([[float(cell) for cell in line] for line in lines], ndmin=2)
    except ValueError as error:
        raise ResultError(f"{path}: garbled data ({error})") from None
    if data.shape[0] < 2 or any(len(line) != len(lines[0]) for line in lines):
        raise ResultError(f"{path}: {len(lines)} rows, not all of the same width")
    if not np.all(np.isfinite(data)):
        raise ResultError(f"{path}: a value is not a number")

    # Name the columns
    if header is not None:
        if data.shape[1] != len(header):
            raise ResultError(f"{path}: {data.shape[1]} columns under {len(header)} names")
        columns = {name: data[:, index] for index, name in enumerate(header)}
    else:
        if names is None or data.shape[1] != 2 * len(names):
            raise ResultError(f"{path}: expected {2 * len(names or [])} columns on every line")
        columns = {"time": data[:, 0]}
        columns.update({name: data[:, 2 * index + 1] for index, name in enumerate(names)})
    missing = [name for name in names or [] if name not in columns]
    if missing:
        raise ResultError(f"{path}: no column for {', '.join(missing)}")
    return columns


def value_at(columns, name, time_ns):
    """A column's value at a time in ns, inside the run."""
    time = columns["time"]
    if not time[0] - 1e-12 <= time_ns * 1e-9 <= time[-1] + 1e-12:
        raise ResultError(f"{name} is wanted at {time_ns} ns, outside the run's 0 to {time[-1] * 1e9:.1f} ns")
    return float(np.interp(time_ns * 1e-9, time, columns[name]))


def read_config(path):
    """A sign-off configuration with its included files merged, lists added up."""
    path = Path(path)
    root = path.parent.parent if path.parent.name == "signoff" else Path.cwd()
    merged = {}
    queue = [path]
    while queue:
        current = queue.pop(0)
        try:
            data = tomllib.loads(current.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ResultError(f"{current}: {error}") from None
        include = data.pop("include", [])
        queue.extend(root / name for name in ([include] if isinstance(include, str) else include))
        for key, value in data.items():
            if isinstance(value, list):
                merged.setdefault(key, []).extend(value)
            else:
                merged.setdefault(key, value)
    return merged


def bench_names(config, decks_only=True):
    """The benches of a configuration in their order; with decks_only, only the plain decks."""
    return [bench["name"] for bench in read_config(config).get("bench", []) if "deck" in bench or not decks_only]


def row_names(config):
    """{table text: [short names]} of every row, the table text being the about or else the name.

    Rows that differ only in their corners can share one text, so a text can have several names.
    """
    names = {}
    for row in read_config(config).get("spec", []):
        names.setdefault(row.get("about") or row["name"], []).append(row["name"])
    return names


def main(argv):
    if len(argv) == 3 and argv[1] == "benches":
        print(" ".join(bench_names(argv[2])))
        return 0
    print("usage: python3 -m scripts.results benches CONFIG", file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except ResultError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
