"""The table of make mc, on run logs written here with known figures."""

import pytest

from scripts import mc_table


def write_run(folder, bench, name, text):
    path = folder / "spec" / bench / name
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)


def make_runs(tmp_path, offsets, ranges):
    for (temp, seed), (before, after) in offsets.items():
        write_run(tmp_path / "trim", "trim", f"ss_temp_{temp}_sample_{seed}", f"Circuit\noffset_untrimmed_mv = {before}\noffset_mv = {after}\n")
    for temp, value in ranges.items():
        write_run(tmp_path / "range", "range", f"ss_temp_{temp}", f"range_mv = {value}\n")


def test_known_table(tmp_path):
    offsets = {(0.0, 1): (12.5, 0.4), (0.0, 2): (-20.0, -0.6), (85.0, 1): (13.0, 0.5), (85.0, 2): (-19.0, -0.7)}
    make_runs(tmp_path, offsets, {0.0: 33.0, 85.0: 35.0})
    text, covered = mc_table.report(mc_table.read_trim(tmp_path / "trim"), mc_table.read_range(tmp_path / "range"))
    print(text)
    assert covered
    assert "| 0 C | before trim | -3.750 | 16.250 | -20.000 |" in text
    assert "| 85 C | after trim | -0.100 | 0.600 | -0.700 |" in text
    assert "0 C: largest untrimmed offset 20.00 mV against a trim range of 33.00 mV each way: inside" in text


def test_worst_in_both_orders():
    assert mc_table.worst([0.5, -1.2, 1.0]) == -1.2
    assert mc_table.worst([1.0, -1.2, 0.5]) == -1.2
    assert mc_table.worst([-0.3, 2.0]) == 2.0
    assert mc_table.worst([2.0, -0.3]) == 2.0


def test_offset_past_the_range_fails(tmp_path):
    make_runs(tmp_path, {(0.0, 1): (-31.0, 0.2)}, {0.0: 30.5})
    text, covered = mc_table.report(mc_table.read_trim(tmp_path / "trim"), mc_table.read_range(tmp_path / "range"))
    assert not covered
    assert "OUTSIDE" in text
    assert mc_table.main(["mc_table.py", str(tmp_path)]) == 1


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path / "trim", "trim", "ss_temp_0.0_sample_1", "offset_untrimmed_mv = 1.2x\noffset_mv = 0.1\n")
    with pytest.raises(ValueError, match="no number for offset_untrimmed_mv"):
        mc_table.read_trim(tmp_path / "trim")


def test_missing_runs_fail(tmp_path):
    with pytest.raises(ValueError, match="no trim run logs"):
        mc_table.read_trim(tmp_path / "trim")
    write_run(tmp_path / "trim", "trim", "ss_temp_0.0_sample_1", "offset_mv = 0.1\n")
    with pytest.raises(ValueError, match="no number for offset_untrimmed_mv"):
        mc_table.read_trim(tmp_path / "trim")


def test_seed_missing_at_one_temperature_fails(tmp_path):
    make_runs(tmp_path, {(0.0, 1): (1.0, 0.1), (0.0, 2): (2.0, 0.2), (85.0, 1): (1.0, 0.1)}, {0.0: 33.0, 85.0: 35.0})
    with pytest.raises(ValueError, match="no run for seeds"):
        mc_table.report(mc_table.read_trim(tmp_path / "trim"), mc_table.read_range(tmp_path / "range"))
