"""The table and verdict at the end of make typ, on run folders written here."""

from scripts import typ_table

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
NAMES = {"Charge gain": ["gain"], "Power": ["power"]}


def bench(folder, name, rows, extracted=True, log=""):
    spec = folder / name / "spec"
    run = spec / name / "tt"
    run.mkdir(parents=True)
    (spec / "table.md").write_text(HEADER + "".join(f"| {row} |\n" for row in rows))
    latch = "* segcal_latch, extracted by Magic" if extracted else "* segcal_latch"
    (run / "cells.spice").write_text(f"* The cells of bench {name}\n{latch}\n.subckt segcal_latch a b\n.ends\n* segcal_csa\n")
    (folder / f"{name}.log").write_text(log)


def test_all_met(tmp_path):
    print("checking a table of two met rows")
    bench(tmp_path, "gain", ["Charge gain | at least 2.2, at most 2.8 | 2.48 | mV/fC | tt | 2.48 | 2.48 | met on the schematic"])
    bench(tmp_path, "power", ["Power | at most 250 | 210 | uW | tt | 210 | 210 | met on the schematic"], extracted=False)
    table, verdict, problems = typ_table.summary(tmp_path, ["gain", "power"], NAMES)
    print(table)
    assert verdict == "typical check: all 2 rows met"
    assert not problems
    assert "| gain | gain | Charge gain | at least 2.2, at most 2.8 | 2.48 | mV/fC | tt | met on the schematic | latch extracted, rest schematic |" in table
    assert "| power | power | Power | at most 250 | 210 | uW | tt | met on the schematic | schematic |" in table


def test_missed_row_and_missing_table_fail(tmp_path, capsys):
    print("checking a missed row and a bench with no table")
    bench(tmp_path, "gain", ["Charge gain | at least 2.2, at most 2.8 | 2.9 | mV/fC | tt | 2.9 | 2.9 | missed on the schematic"])
    bench(tmp_path, "power", ["Power | at most 250 | 210 | uW | tt | 210 | 210 | met on the schematic"])
    for order in (["gain", "power", "noise"], ["noise", "power", "gain"]):
        table, verdict, problems = typ_table.summary(tmp_path, order, NAMES)
        assert verdict == "typical check: 1 of 2 rows missed, 0 not measured, 1 benches gave no table"
        assert "missed: gain: gain" in problems
        assert any(problem.startswith("no table: noise:") for problem in problems)
    assert typ_table.main(["typ_table", str(tmp_path), "gain", "power"]) == 1
    output = capsys.readouterr().out
    assert "missed: gain: Charge gain" in output
    assert output.rstrip().splitlines()[-1] == "typical check: 1 of 2 rows missed, 0 not measured, 0 benches gave no table"
    assert (tmp_path / "table.md").read_text().rstrip().endswith("0 benches gave no table")


def test_time_limit_is_not_measured(tmp_path):
    print("checking a run stopped at the time limit")
    limit = "power tt: no verdict after 30 minutes; see build/typ.new/power/spec/power/tt/run.log\n"
    bench(tmp_path, "gain", ["Charge gain | at least 2.2, at most 2.8 | 2.48 | mV/fC | tt | 2.48 | 2.48 | met on the schematic"])
    bench(tmp_path, "power", ["Power | at most 250 |  | uW |  |  |  | not measured"], log=limit)
    table, verdict, problems = typ_table.summary(tmp_path, ["gain", "power"], NAMES)
    print(table)
    assert verdict == "typical check: 0 of 2 rows missed, 1 not measured, 0 benches gave no table"
    assert problems == ["not measured: power: power, a run reached the sign-off tool's time limit"]
    assert "not measured (a run reached the sign-off tool's time limit)" in table
    assert not any(problem.startswith("missed") for problem in problems)


def test_time_limit_without_table(tmp_path):
    print("checking a bench stopped at the time limit before it wrote a table")
    (tmp_path / "channel.log").write_text("channel tt: not run, since tt had timed out\n")
    table, verdict, problems = typ_table.summary(tmp_path, ["channel"], NAMES)
    assert verdict == "typical check: 0 of 0 rows missed, 1 not measured, 0 benches gave no table"
    assert problems[0].startswith("not measured: channel")


def test_garbled_table_fails(tmp_path):
    print("checking a garbled table")
    bench(tmp_path, "gain", ["Charge gain | 2.48 | met"])
    table, verdict, problems = typ_table.summary(tmp_path, ["gain"])
    assert problems and "a row of 3 cells" in problems[0]


def test_rows_with_one_text_take_their_names_from_the_values(tmp_path):
    print("naming two rows that share one text by the points of their figures")
    text = "Settling after 120 fC"
    bench(tmp_path, "settle", [f"{text} | at most 39 | 7.8 | uV | ss temp=85 | 7.8 | 7.8 | met on the schematic",
                               f"{text} | at most 39 | 2 | uV | ff temp=0 | 2 | 2 | met on the schematic"])
    (tmp_path / "settle" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nsettle_slow,ss temp=85,7.8,uV,schematic\nsettle_fast,ff temp=0,2.0,uV,schematic\n")
    table, verdict, problems = typ_table.summary(tmp_path, ["settle"], {text: ["settle_slow", "settle_fast"]})
    print(table)
    assert verdict == "typical check: all 2 rows met"
    assert f"| settle | settle_slow | {text} | at most 39 | 7.8 |" in table
    assert f"| settle | settle_fast | {text} | at most 39 | 2 |" in table
