"""The one reader of sign-off tables, values and wrdata files."""

import pytest

from scripts import results

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def test_table_with_an_escaped_bar(tmp_path):
    print("reading a table.md")
    path = tmp_path / "table.md"
    path.write_text(HEADER + r"| Gain a\|b | at least 2.2 | 2.48 | mV/fC | tt | 2.48 | 2.48 | met |" + "\n")
    rows = results.read_table(path)
    assert rows == [{"Row": "Gain a|b", "Limit": "at least 2.2", "Worst": "2.48", "Unit": "mV/fC", "Where": "tt",
                     "Least": "2.48", "Greatest": "2.48", "Status": "met"}]
    path.write_text(HEADER + "| Gain | 2.48 | met |\n")
    with pytest.raises(results.ResultError, match="a row of 3 cells"):
        results.read_table(path)
    with pytest.raises(results.ResultError, match="no table"):
        results.read_table(tmp_path / "none.md")


def test_values(tmp_path):
    print("reading a values.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,2.48,mV/fC,schematic\ngain,ss,2.41,mV/fC,schematic\n")
    assert results.read_values(path) == {"gain": [("tt", 2.48, "mV/fC"), ("ss", 2.41, "mV/fC")]}
    path.write_text("row,where,value,unit,netlist\ngain,tt,abc,mV/fC,schematic\n")
    with pytest.raises(results.ResultError, match="is no number"):
        results.read_values(path)


def test_wrdata_with_and_without_names(tmp_path):
    print("reading wrdata files")
    named = tmp_path / "named.txt"
    named.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    columns = results.read_wrdata(named, ["v(a)"])
    assert list(columns["v(b)"]) == [2, 4]
    assert results.value_at(columns, "v(a)", 0.5) == pytest.approx(2)
    with pytest.raises(results.ResultError, match="outside the run"):
        results.value_at(columns, "v(a)", 5)
    plain = tmp_path / "plain.txt"
    plain.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    columns = results.read_wrdata(plain, ["a", "b"])
    assert list(columns["time"]) == [0, 1e-9] and list(columns["b"]) == [2, 4]
    with pytest.raises(results.ResultError, match="expected 2 columns"):
        results.read_wrdata(plain, ["a"])
    plain.write_text("0 1\n1e-9 nan\n")
    with pytest.raises(results.ResultError, match="not a number"):
        results.read_wrdata(plain, ["a"])


def test_config_benches_and_row_names(tmp_path):
    print("reading a configuration with an included file")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text('[[spec]]\nname = "gain"\nfigure = "gain.g"\nmin = 1\nabout = "Charge gain"\n')
    config = tmp_path / "signoff" / "main.toml"
    config.write_text('include = "signoff/limits.toml"\n[[bench]]\nname = "gain"\ndeck = "g.sp"\n'
                      '[[bench]]\nname = "logic"\ncommand = "make logic"\n[[spec]]\nname = "own"\nfigure = "gain.h"\nmax = 2\n')
    assert results.bench_names(config) == ["gain"]
    assert results.bench_names(config, decks_only=False) == ["gain", "logic"]
    assert results.row_names(config) == {"Charge gain": ["gain"], "own": ["own"]}
