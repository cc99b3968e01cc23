"""Crossings table"""

import math
import re
import sys
import tomllib
from itertools import product
from pathlib import Path

CONFIG = Path("mk/crossings.toml")
LIMIT_FILES = [Path("signoff/segcal.limits.toml"), Path("signoff/segcal.toml")]

# Figures to print: bench, figure, and the row of the sign-off configuration that holds it
# The latch bench has no row. Its step is held to the 0.9 mV that the drawn latch must meet.
FIGURES = [
    ("gain", "gain_mv_per_fc", "gain"),
    ("loop", "phase_margin_deg", "phase_margin"),
    ("loop", "pm_reset_deg", "phase_margin_reset"),
    ("noise", "enc_fc", "noise"),
    ("dac", "settle_ns", "dac_settle"),
    ("dac", "dac_step_mv", None),
    ("dac", "baseline_error_mv", None),
    ("dac", "code31_error_lsb", None),
    ("latch", "step_mv", {"name": "latch trim step", "max": 0.9, "unit": "mV"}),
    ("latch", "delay_ns", None),
]

LINE = re.compile(r"^(\w+) (\w+)((?: \w+=[^\s:]+)*): (.*)$")
PAIR = re.compile(r"^(\w+)=(\S+)$")


def fail(message):
    print(f"crossings: error: {message}", file=sys.stderr)
    sys.exit(1)


def read_rows():
    rows = {}
    for path in LIMIT_FILES:
        with path.open("rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows[row["name"]] = row
    return rows


def read_runs(logs):
    runs = {}
    for log in logs:
        print(f"reading {log}")
        if not Path(log).is_file():
            fail(f"{log} is missing")
        for number, text in enumerate(Path(log).read_text().splitlines(), 1):
            if not text.strip() or text.startswith("Not a sign-off."):
                continue
            match = LINE.match(text)
            if not match:
                fail(f"{log}:{number}: unparsed line: {text}")
            bench, corner, where, body = match.groups()
            params = {name: norm(value) for name, value in (item.split("=", 1) for item in where.split())}
            values = {}
            for item in body.split(", "):
                pair = PAIR.match(item)
                if not pair:
                    fail(f"{log}:{number}: unparsed figure: {item}")
                try:
                    values[pair[1]] = float(pair[2])
                except ValueError:
                    values[pair[1]] = math.nan
            key = (bench, corner, tuple(sorted(params.items())))
            if key in runs:
                fail(f"{log}:{number}: {bench} at {corner} {where} printed twice")
            runs[key] = values
    return runs


def norm(value):
    try:
        return f"{float(value):g}"
    except ValueError:
        return str(value)


def sweeps(row, corner):
    """Every combination of the row's parameters, with the corner's own temperature."""
    at = dict(row.get("at", {})) if row else {}
    names = sorted(at)
    lists = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    for combination in product(*lists):
        params = {name: norm(value) for name, value in zip(names, combination)}
        if params.get("temp") == norm(corner["temp"]):
            del params["temp"]
        yield params


def judge(value, bound):
    if "min" in bound and value < bound["min"]:
        return "MISSED"
    if "max" in bound and value > bound["max"]:
        return "MISSED"
    return "met"


def limit_text(bound):
    if bound is None:
        return ""
    unit = bound.get("unit", "")
    if "min" in bound and "max" in bound:
        return f"{bound['min']} to {bound['max']} {unit}".strip()
    if "min" in bound:
        return f">= {bound['min']} {unit}".strip()
    return f"<= {bound['max']} {unit}".strip()


def main(logs):
    with CONFIG.open("rb") as handle:
        corners = tomllib.load(handle)["corner"]
    rows = read_rows()
    runs = read_runs(logs)

    # Judge each figure at every combination its row names
    table = []
    missed = 0
    for corner in corners:
        for bench, name, bound in FIGURES:
            if isinstance(bound, str):
                if bound not in rows:
                    fail(f"row {bound} is not in {', '.join(map(str, LIMIT_FILES))}")
                label, bound = bound, rows[bound]
            else:
                label = bound["name"] if bound else ""
            judged = [tuple(sorted(params.items())) for params in sweeps(bound, corner)]
            shown = list(judged)
            if bench == "noise":
                # The noise row holds at 85 C, and the crossing's own temperature is shown too.
                shown.append((("cdet", "300f"),))

            for params in dict.fromkeys(shown):
                key = (bench, corner["name"], params)
                where = " ".join(f"{k}={v}" for k, v in params)
                if key not in runs:
                    fail(f"no run of {bench} at {corner['name']} {where}")
                value = runs[key].get(name, math.nan)
                if math.isnan(value):
                    fail(f"{bench} at {corner['name']} {where} printed no number for {name}")
                if bound is None:
                    status = "no row"
                elif params in judged:
                    status = judge(value, bound)
                else:
                    status = "not judged"
                missed += status == "MISSED"
                table.append((corner["name"], bench, name, where, f"{value:.4g}", limit_text(bound), label, status))

    # Print the table
    header = ("Crossing", "Bench", "Figure", "Where", "Value", "Limit", "Row", "Status")
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(entry) + " |" for entry in table]
    text = "\n".join(lines) + "\n"
    Path("build/crossings/table.md").write_text(text)
    print(text, end="")
    print(f"crossings: {len(table)} figures, {missed} missed")
    return 1 if missed else 0


if __name__ == "__main__":
    if len(sys.argv) < 2:
        fail("give the logs of signoff sim")
    sys.exit(main(sys.argv[1:]))
