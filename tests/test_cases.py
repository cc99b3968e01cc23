"""Bench cases with known answers, from tests/cases, run through `signoff sim` at one corner."""

import concurrent.futures
import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from scripts.runlog import figures

ROOT = Path(__file__).resolve().parents[1]
CASES = sorted((ROOT / "tests" / "cases").glob("*.toml"))
# JOBS, as the Makefile names it, caps the simulators that run at once
WORKERS = int(os.environ.get("JOBS") or max(1, min(4, (os.cpu_count() or 2) // 2)))


def simulate(case, run):
    """Run one bench of a case at its corner, in a folder of its own, and return its figures."""
    out = ROOT / "build" / "tests" / f"{case['name']}-{run['name']}"
    command = ["signoff", "sim", "signoff/segcal.toml", case["bench"], "--corner", case["corner"], "--samples", "0", "--out", str(out)]
    command += [f"--at={name}={value}" for name, value in run.get("at", {}).items()]
    print("running", " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    logs = sorted(out.glob(f"spec/{case['bench']}/*/run.log"))
    if not logs:
        raise AssertionError(f"{case['name']}/{run['name']}: no run log (exit {done.returncode})\n{done.stdout}\n{done.stderr}")
    return {log.parent.name: figures(log) for log in logs}, done


def load(path):
    case = tomllib.loads(path.read_text())
    case["name"] = path.stem
    for key in ("bench", "corner", "run", "expect"):
        if key not in case:
            raise AssertionError(f"{path.name} has no {key}")
    return case


@pytest.fixture(scope="session")
def results():
    """Every run of every case, started together."""
    cases = {path.stem: load(path) for path in CASES}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {(name, run["name"]): pool.submit(simulate, case, run) for name, case in cases.items() for run in case["run"]}
        return cases, {key: future for key, future in futures.items()}


def figure(values, name, where):
    if name not in values or not math.isfinite(values[name]):
        raise AssertionError(f"{where}: the deck printed no number for {name}")
    return values[name]


@pytest.mark.parametrize("path", CASES, ids=[path.stem for path in CASES])
def test_case(path, results):
    cases, futures = results
    case = cases[path.stem]
    expect = case["expect"]
    logs = {run["name"]: futures[(case["name"], run["name"])].result()[0] for run in case["run"]}
    checks = []

    # Offset and bank cases read one run each; the channel bench also sweeps the pad capacitance
    def single(name):
        if len(logs[name]) != 1:
            raise AssertionError(f"{case['name']}/{name}: expected one run log, found {sorted(logs[name])}")
        (values,) = logs[name].values()
        return values

    runs = {name: single(name) for name in logs} if "offset_shift_mv" in expect or "bank" in expect else {}
    if case.get("listed_miss"):
        # A known miss stays in and is listed in signoff/pending; when it misses, it is marked xfail and printed.
        listed = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.strip()]
        assert case["listed_miss"] in listed, f"{case['name']} is a listed miss, but {case['listed_miss']} is not in signoff/pending"

    if "offset_shift_mv" in expect:
        first, second = (figure(runs[run["name"]], "offset_mv", run["name"]) for run in case["run"])
        shift = second - first
        print(f"{case['name']}: offset {first:.3f} mV, then {second:.3f} mV, shift {shift:.3f} mV")
        checks.append((abs(shift - expect["offset_shift_mv"]) <= expect["tolerance_mv"], f"shift {shift:.3f} mV"))

    if "bank" in expect:
        (values,) = runs.values()
        offset = figure(values, "offset_mv", case["name"])
        code_p, code_n = figure(values, "trim_p_code", case["name"]), figure(values, "trim_n_code", case["name"])
        own, other = (code_p, code_n) if expect["bank"] == "p" else (code_n, code_p)
        print(f"{case['name']}: trim_p {code_p:g}, trim_n {code_n:g}, offset {offset:.3f} mV")
        checks.append((own > 0 and other == 0, f"code on bank {expect['bank']}"))
        checks.append((abs(offset) <= expect["offset_limit_mv"], f"offset {offset:.3f} mV"))
        if "code" in expect:
            checks.append((own == expect["code"], f"code {own:g} on bank {expect['bank']}, {expect['code']} expected"))

    # Every run of a channel case must meet the figure
    for name in ("hit_4fc", "false_flags"):
        if name in expect:
            for run_name, per_folder in logs.items():
                for folder, values in per_folder.items():
                    value = figure(values, name, f"{run_name} {folder}")
                    print(f"{case['name']} {folder}: {name} = {value:g}")
                    checks.append((value == expect[name], f"{name} {value:g} in {folder}"))

    if not checks:
        raise AssertionError(f"{case['name']} expects nothing that this test knows")
    missed = [text for ok, text in checks if not ok]
    if case.get("listed_miss") and missed:
        pytest.xfail(f"listed miss {case['listed_miss']}: {', '.join(missed)}")
    assert not missed, ", ".join(missed)
