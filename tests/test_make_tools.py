"""make tools names the tool that is missing."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOLS = ("iverilog", "vvp", "ngspice", "signoff", "klayout", "magic", "openroad")


def make_tools(tmp_path, hidden, **environment):
    """Run make tools with a PATH that holds every tool but the hidden one."""
    shown = tmp_path / "bin"
    shown.mkdir()
    for tool in TOOLS:
        found = shutil.which(tool)
        if tool != hidden and found:
            (shown / tool).symlink_to(found)
    env = dict(os.environ, PATH=str(shown), **environment)
    command = ["/usr/bin/make", "--no-print-directory", "-C", str(ROOT), "tools", f"PYTHON={sys.executable}"]
    print("running", " ".join(command), "without", hidden or "nothing", flush=True)
    return subprocess.run(command, capture_output=True, text=True, env=env, timeout=60)


def test_every_tool_found(tmp_path):
    done = make_tools(tmp_path, None)
    print(done.stderr)
    assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("hidden, message", [
    ("magic", "error: magic not found"),
    ("openroad", "error: openroad not found"),
    ("ngspice", "error: ngspice not found"),
    ("iverilog", "error: iverilog not found"),
])
def test_hidden_tool_is_named(tmp_path, hidden, message):
    done = make_tools(tmp_path, hidden)
    print(done.stderr)
    assert done.returncode != 0
    assert message in done.stderr


def test_flow_home_unset_is_named(tmp_path):
    done = make_tools(tmp_path, None, FLOW_HOME="")
    print(done.stderr)
    assert done.returncode != 0
    assert "FLOW_HOME is not set" in done.stderr


def test_flow_home_wrong_is_named(tmp_path):
    done = make_tools(tmp_path, None, FLOW_HOME=str(tmp_path))
    assert done.returncode != 0
    assert f"no OpenROAD-flow-scripts Makefile under FLOW_HOME={tmp_path}" in done.stderr
