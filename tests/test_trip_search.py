"""The bench trip search in Icarus, against a stand-in chain whose trip is known."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_search_finds_known_trips():
    print("running make search-test", flush=True)
    done = subprocess.run(["make", "-s", "search-test"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    print(done.stdout)
    failures = re.findall(r"(?m)^failures = (\d+)$", done.stdout)
    assert failures, "the testbench printed no failure count"
    assert int(failures[-1]) == 0, done.stdout

    # Each trip ends one code below it, at the ends of the span too, and with a lagging chain
    found = re.findall(r"(?m)^trip (\d+): code (\d+)$", done.stdout)
    assert len(found) == 12, done.stdout
    for trip, code in found:
        assert int(code) == max(0, min(255, int(trip) - 1)), (trip, code)
