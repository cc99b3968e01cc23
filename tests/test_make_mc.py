"""make mc checks its settings before it deletes anything."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def project(tmp_path):
    """A copy of the Makefile, its fragments and the layout script, with earlier results of make mc in build/mc."""
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    for folder in ("mk", "layout"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    earlier = tmp_path / "build" / "mc" / "trim"
    earlier.mkdir(parents=True)
    (earlier / "run.log").write_text("offset_mv = 0.4\n")
    return tmp_path


def make(folder, *settings, dry=False):
    command = ["make", "--no-print-directory", "-C", str(folder)] + (["-n"] if dry else []) + ["mc", *settings]
    print("running", " ".join(command), flush=True)
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("setting, message", [
    ("CORNER=xx", "CORNER=xx is not one of tt ss ff"),
    ("SEEDS=abc", "SEEDS=abc is not a whole number"),
    ("SEEDS=0", "SEEDS=0 is not a whole number"),
    ("VDD=2.5", "VDD=2.5 is not a supply"),
    ("TEMP=0,125", "TEMP=0,125 is not a list of temperatures"),
    ("JOBS=-1", "JOBS=-1 is not a whole number"),
])
def test_bad_setting_keeps_earlier_results(project, setting, message):
    done = make(project, setting)
    print(done.stderr)
    assert done.returncode != 0
    assert message in done.stderr
    assert (project / "build" / "mc" / "trim" / "run.log").read_text() == "offset_mv = 0.4\n"
    assert not (project / "build" / "mc.new").exists()


def test_good_settings_write_a_new_folder_first(project):
    done = make(project, "CORNER=ss", "VDD=1.08", "SEEDS=40", "TEMP=0,85", dry=True)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    writes = [index for index, line in enumerate(lines) if "--out build/mc.new/trim" in line]
    replaces = [index for index, line in enumerate(lines) if "mv build/mc.new build/mc" in line]
    assert writes and replaces and writes[0] < replaces[0]
    assert not any("rm -rf build/mc " in line or line.endswith("rm -rf build/mc") for line in lines[: replaces[0]])


def test_settings_are_written_beside_the_runs(project):
    done = make(project, "CORNER=tt", "VDD=1.2", "SEEDS=12", "TEMP=27", dry=True)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert "printf 'CORNER=%s\\nVDD=%s\\nTEMP=%s\\nSEEDS=%s\\n' 'tt' '1.2' '27' '12' > build/mc.new/settings" in done.stdout
