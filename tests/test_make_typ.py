"""make typ checks its settings before it deletes anything, and follows JOBS."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def project(tmp_path):
    """A copy of the Makefile, its fragments, the readers and the configuration, with earlier tables in build/typ."""
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    for folder in ("mk", "layout", "scripts", "signoff"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    earlier = tmp_path / "build" / "typ"
    earlier.mkdir(parents=True)
    (earlier / "table.md").write_text("typical check: all 20 rows met\n")
    return tmp_path


def make(folder, *settings, dry=False):
    command = ["make", "--no-print-directory", "-C", str(folder)] + (["-n"] if dry else []) + ["typ", *settings]
    print("running", " ".join(command), flush=True)
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("setting, message", [
    ("VDD=9", "make typ does not take VDD"),
    ("CORNER=ss", "make typ does not take CORNER"),
    ("SEEDS=40", "make typ does not take SEEDS"),
    ("JOBS=abc", "JOBS=abc is not a whole number"),
    ("JOBS=0", "JOBS=0 is not a whole number"),
])
def test_bad_setting_keeps_earlier_tables(project, setting, message):
    done = make(project, setting)
    print(done.stderr)
    assert done.returncode != 0
    assert message in done.stderr
    assert (project / "build" / "typ" / "table.md").read_text() == "typical check: all 20 rows met\n"
    assert not (project / "build" / "typ.new").exists()


@pytest.mark.parametrize("jobs, at_once, runs", [("1", "1", "1"), ("2", "1", "2"), ("8", "4", "2"), ("5", "2", "2")])
def test_jobs_bound_the_simulators(project, jobs, at_once, runs):
    done = make(project, f"JOBS={jobs}", "SIGNOFF=signoff", dry=True)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert f"{at_once} benches at a time with {runs} runs each" in done.stdout
    sims = [line for line in done.stdout.splitlines() if "signoff sim signoff/segcal.toml" in line]
    assert sims and all(f"-j {runs} " in line for line in sims)


def test_every_bench_of_the_configuration_runs(project):
    config = (project / "signoff" / "segcal.toml").read_text()
    (project / "signoff" / "segcal.toml").write_text(config + '\n[[bench]]\nname = "later"\ndeck = "benches/later.sp"\n')
    done = make(project, "JOBS=2", dry=True)
    assert done.returncode == 0, done.stderr
    for bench in ("latency_trimmed", "decision", "later"):
        assert f"--out build/typ.new/{bench} " in done.stdout


def test_new_folder_replaces_the_old_at_the_end(project):
    done = make(project, "JOBS=2", dry=True)
    lines = done.stdout.splitlines()
    writes = [index for index, line in enumerate(lines) if "--out build/typ.new/" in line]
    replaces = [index for index, line in enumerate(lines) if "mv build/typ.new build/typ" in line]
    assert writes and replaces and max(writes) < replaces[0]
    assert not any(line.strip() == "rm -rf build/typ" for line in lines[: replaces[0]])
