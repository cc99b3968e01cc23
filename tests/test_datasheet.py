"""Readers of the datasheet generator, on small inputs written here."""

from pathlib import Path

import pytest

from scripts import datasheet

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Charge gain | at least 2.2, at most 2.8 | 2.2442 | mV/fC | ss cdet=300f | 2.2442 | 2.7407 | met on the schematic |
| Trimmed threshold dispersion (model) | at most 0.4 |  | fC |  |  |  | not measured (stretch) |
"""


def test_summary_rows(tmp_path):
    print("reading a two-row results table")
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = datasheet.read_summary(path)
    assert [row["Row"] for row in rows] == ["Charge gain", "Trimmed threshold dispersion (model)"]
    assert rows[0]["Worst"] == "2.2442" and rows[0]["Where"] == "ss cdet=300f"
    assert rows[1]["Worst"] == ""


def test_summary_garbled_fails(tmp_path):
    print("a table line with a cell missing must fail")
    path = tmp_path / "table.md"
    path.write_text(TABLE + "| Latency | at most 25 | 22.0 |\n")
    with pytest.raises(datasheet.DataError):
        datasheet.read_summary(path)
    with pytest.raises(datasheet.DataError):
        datasheet.read_summary(tmp_path / "missing.md")


def test_values(tmp_path):
    print("reading values.csv, then one with a word for a number")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt cdet=100f,2.47281,mV/fC,schematic\ngain,ss cdet=300f,2.24418,mV/fC,schematic\n")
    values = datasheet.read_values(path)
    assert values["gain"] == [("tt cdet=100f", 2.47281, "mV/fC"), ("ss cdet=300f", 2.24418, "mV/fC")]
    path.write_text("row,where,value,unit,netlist\ngain,tt,high,mV/fC,schematic\n")
    with pytest.raises(datasheet.DataError):
        datasheet.read_values(path)
    path.write_text("name,value\ngain,2.4\n")
    with pytest.raises(datasheet.DataError):
        datasheet.read_values(path)


def test_sweep(tmp_path):
    print("reading a sweep over pad capacitance, unordered, and one with a log that lacks its figure")
    for corner, cdet, gain in (("ss", 300, 2.24), ("ss", 100, 2.25), ("tt", 200, 2.47)):
        folder = tmp_path / "spec" / "gain" / f"{corner}_cdet_{cdet}f"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"gain_mv_per_fc      =  {gain}\n")
    found = datasheet.sweep(tmp_path, "gain", "gain_mv_per_fc")
    assert found == {"ss": [(100.0, 2.25), (300.0, 2.24)], "tt": [(200.0, 2.47)]}
    (tmp_path / "spec" / "gain" / "tt_cdet_200f" / "run.log").write_text("no figure here\n")
    with pytest.raises(datasheet.DataError):
        datasheet.sweep(tmp_path, "gain", "gain_mv_per_fc")


def test_wrdata(tmp_path):
    print("reading wrdata columns, and a file with a short line")
    path = tmp_path / "channel.dat"
    path.write_text("0 0.1 0 1.2\n1e-9 0.2 1e-9 0\n")
    columns = datasheet.read_wrdata(path, ["amp_out", "hit"])
    assert columns["amp_out"] == ([0.0, 1e-9], [0.1, 0.2])
    assert columns["hit"] == ([0.0, 1e-9], [1.2, 0.0])
    path.write_text("0 0.1 0\n")
    with pytest.raises(datasheet.DataError):
        datasheet.read_wrdata(path, ["amp_out", "hit"])


def test_pending(tmp_path):
    print("listing pending rows, and an empty list")
    path = tmp_path / "pending"
    path.write_text("mc_200   the 200-seed run has not been made\n")
    assert "- `mc_200`: the 200-seed run has not been made" in datasheet.pending_text(path)
    path.write_text("\n")
    assert datasheet.pending_text(path).startswith("Nothing is open")


def test_every_missing_input_is_named_with_its_command(tmp_path, capsys):
    argv = ["datasheet", "--signoff", str(tmp_path / "segcal"), "--latch", str(tmp_path / "latch"),
            "--mc", str(tmp_path / "mc"), "--template", str(tmp_path / "none.in.md")]
    assert datasheet.main(argv) == 1
    error = capsys.readouterr().err
    print(error)
    for part in ("segcal/spec/values.csv", "latch/report.json", "mc/trim", "mc/range", "mc/settings", "none.in.md",
                 "segcal/spec/scurve/ss/figures.json", "segcal/spec/flow/*/command.log"):
        assert f"missing {tmp_path}/{part}" in error
    assert "mc/settings (made by make mc)" in error
    assert "made by make signoff" in error


def test_power_table_adds_the_idle_logic_to_the_channel():
    power = {"power_uw": 200.0, "power_csa_uw": 70.0, "power_follower_uw": 20.0, "power_dac_uw": 0.0,
             "power_latch_uw": 98.0, "power_references_uw": 12.0}
    text = datasheet.power_text(power, {"idle_power_uw": 2.5, "calibrating_power_uw": 510.0}, "2026-12-23")
    print(text)
    assert "| Analog channel | 200.0 uW |" in text
    assert "| Calibration logic, idle | 2.50 uW |" in text
    assert "| Pixel while it takes hits | 202.5 uW" in text
    with pytest.raises(datasheet.DataError, match="idle_power_uw"):
        datasheet.power_text(power, {"calibrating_power_uw": 510.0}, "2026-12-23")


def test_power_results_refuse_a_missing_share(tmp_path):
    run = tmp_path / "spec" / "power" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text("power_uw = 200\npower_csa_uw = 70\n")
    with pytest.raises(datasheet.DataError, match="power_follower_uw"):
        datasheet.power_results(tmp_path)


def test_mc_label_comes_from_the_run(tmp_path):
    print("checking the make mc label against the run's settings")
    (tmp_path / "settings").write_text("CORNER=tt\nVDD=1.2\nTEMP=27\nSEEDS=2\n")
    settings = datasheet.read_mc_settings(tmp_path)
    table = {27.0: {1: (4.0, 0.2), 2: (-6.0, -0.3)}}
    text = datasheet.mc_text(table, {27.0: 35.0}, "2026-12-24", settings)
    assert text.startswith("From `make mc CORNER=tt VDD=1.2 TEMP=27 SEEDS=2` of 2026-12-24")
    assert "CORNER=ss" not in text
    (tmp_path / "settings").write_text("CORNER=tt\nVDD=1.2\nTEMP=27\nSEEDS=3\n")
    with pytest.raises(datasheet.DataError, match="ran 3 seeds"):
        datasheet.mc_text(table, {27.0: 35.0}, "2026-12-24", datasheet.read_mc_settings(tmp_path))
    (tmp_path / "settings").write_text("CORNER=tt\n")
    with pytest.raises(datasheet.DataError, match="no VDD, TEMP, SEEDS"):
        datasheet.read_mc_settings(tmp_path)
