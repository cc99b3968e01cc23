"""The table and verdict at the end of make typ, on run folders written here."""

from scripts import typ_table

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def bench(folder, name, rows, extracted=True):
    spec = folder / name / "spec"
    run = spec / name / "tt"
    run.mkdir(parents=True)
    (spec / "table.md").write_text(HEADER + "".join(f"| {row} |\n" for row in rows))
    latch = "* segcal_latch, extracted by Magic" if extracted else "* segcal_latch"
    (run / "cells.spice").write_text(f"* The cells of bench {name}\n{latch}\n.subckt segcal_latch a b\n.ends\n* segcal_csa\n")


def test_all_met(tmp_path):
    bench(tmp_path, "gain", ["Charge gain | at least 2.2, at most 2.8 | 2.48 | mV/fC | tt | 2.48 | 2.48 | met on the schematic"])
    bench(tmp_path, "power", ["Power | at most 250 | 210 | uW | tt | 210 | 210 | met on the schematic"], extracted=False)
    table, verdict, problems = typ_table.summary(tmp_path, ["gain", "power"])
    print(table)
    assert verdict == "typical check: all 2 rows met"
    assert not problems
    assert "| gain | Charge gain | at least 2.2, at most 2.8 | 2.48 | mV/fC | tt | met on the schematic | latch extracted, rest schematic |" in table
    assert "| power | Power | at most 250 | 210 | uW | tt | met on the schematic | schematic |" in table


def test_missed_row_and_missing_table_fail(tmp_path, capsys):
    bench(tmp_path, "gain", ["Charge gain | at least 2.2, at most 2.8 | 2.9 | mV/fC | tt | 2.9 | 2.9 | missed on the schematic"])
    bench(tmp_path, "power", ["Power | at most 250 | 210 | uW | tt | 210 | 210 | met on the schematic"])
    for order in (["gain", "power", "noise"], ["noise", "power", "gain"]):
        table, verdict, problems = typ_table.summary(tmp_path, order)
        assert verdict == "typical check: 1 of 2 rows missed, 1 benches gave no table"
        assert any(problem.startswith("gain: Charge gain") for problem in problems)
        assert any(problem.startswith("noise:") for problem in problems)
    assert typ_table.main(["typ_table", str(tmp_path), "gain", "power"]) == 1
    assert "not met: gain: Charge gain" in capsys.readouterr().out


def test_garbled_table_fails(tmp_path):
    bench(tmp_path, "gain", ["Charge gain | 2.48 | met"])
    table, verdict, problems = typ_table.summary(tmp_path, ["gain"])
    assert problems and "a row of 3 cells" in problems[0]
