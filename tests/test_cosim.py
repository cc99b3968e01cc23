"""The calibration logic through ngspice's d_cosim, against a stand-in comparator with a known offset."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_search_through_d_cosim():
    print("running make cosim-smoke", flush=True)
    done = subprocess.run(["make", "-s", "cosim-smoke"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", done.stdout)}
    for name in ("trim_p", "trim_n", "dac_code", "busy", "search_cycles", "residue_mv"):
        assert name in values, f"the smoke deck printed no {name}"

    # An offset of -6 mV against 1 mV steps takes six units on the n bank
    assert values["trim_p"] == 0
    assert values["trim_n"] == 6
    assert values["dac_code"] == 4
    assert values["busy"] == 0
    assert values["search_cycles"] == 14
    assert abs(values["residue_mv"]) < 1.0
