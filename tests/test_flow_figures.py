"""The reader of the flow's reports, on report folders written here with known figures."""

import json
from pathlib import Path

import pytest

from scripts import flow_figures as figures

DESIGN = Path("ihp-sg13g2") / "segcal_cal" / "base"

DRC_ENTRY = """violation type: Short
\tsrcs: net:_0123_ net:_0124_
\tbbox = ( 40.1, 22.68 ) - ( 40.3, 22.9 ) on Layer Metal2
"""


# Power of each state at (typ, slow, fast) as (internal, switching, leakage) in W
POWER = {
    "idle": ((3.21e-06, 1.05e-06, 1.24e-07), (2.62e-06, 8.3e-07, 4.69e-07), (4.01e-06, 1.32e-06, 2.56e-07)),
    "calibrating": ((5.65e-04, 3.68e-04, 1.2e-07), (4.56e-04, 2.86e-04, 4.69e-07), (7.01e-04, 4.67e-04, 2.56e-07)),
}


def power_report(internal, switching, leakage):
    """report_power's JSON with one group filled and the others empty."""
    def group(values):
        return {key: float(f"{value:.2e}") for key, value in zip(("internal", "switching", "leakage", "total"), values)}
    empty = group((0.0, 0.0, 0.0, 0.0))
    filled = group((internal, switching, leakage, internal + switching + leakage))
    return {"Sequential": filled, "Combinational": empty, "Clock": empty, "Macro": empty, "Pad": empty, "Total": filled}


def write_flow(folder, setup=(0.412, 2.871), hold=(0.318, 0.127), violations=0, listed=None, area=3071.78, cells=217):
    """A flow folder as the finish, route and power stages leave it; slack pairs are (slow, fast)."""
    logs = folder / "logs" / DESIGN
    reports = folder / "reports" / DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    final = {
        "finish__timing__setup__ws": min(setup),
        "finish__timing__hold__ws": min(hold),
        "finish__timing__setup__ws__corner:slow": setup[0],
        "finish__timing__hold__ws__corner:slow": hold[0],
        "finish__timing__setup__ws__corner:fast": setup[1],
        "finish__timing__hold__ws__corner:fast": hold[1],
        "finish__design__instance__count__stdcell": cells,
        "finish__design__instance__area__stdcell": area,
    }
    (logs / "6_report.json").write_text(json.dumps(final, indent=1))
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": violations}))
    listed = violations if listed is None else listed
    (reports / "5_route_drc.rpt").write_text(DRC_ENTRY * listed)
    for state, corners in POWER.items():
        for corner, parts in zip(("typ", "slow", "fast"), corners):
            (reports / f"power_{state}_{corner}.json").write_text(json.dumps(power_report(*parts), indent=2))
    return folder


def test_known_figures(tmp_path):
    print("reading a clean routed flow with known figures")
    found = figures.read(write_flow(tmp_path))
    assert found["setup_slack_ns"] == pytest.approx(0.412)
    assert found["hold_slack_ns"] == pytest.approx(0.127)
    assert found["route_violations"] == 0
    assert found["area_um2"] == pytest.approx(3071.78)
    assert found["cells"] == 217
    assert found["setup_slack_fast_ns"] == pytest.approx(2.871)


def test_printed_lines(tmp_path, capsys):
    print("checking the printed figures")
    assert figures.main(["figures.py", str(write_flow(tmp_path, violations=3))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 0.4120" in lines
    assert "hold_slack_ns = 0.1270" in lines
    assert "route_violations = 3" in lines
    assert "area_um2 = 3071.7800" in lines


@pytest.mark.parametrize("check", ["setup", "hold"])
def test_worse_corner_in_both_orders(tmp_path, check):
    print(f"taking the worse {check} slack with the slow corner worse, then the fast one")
    pairs = {"slow_worse": (-0.25, 0.75), "fast_worse": (0.75, -0.25)}
    for name, pair in pairs.items():
        folder = write_flow(tmp_path / name, **{check: pair})
        assert figures.read(folder)[f"{check}_slack_ns"] == pytest.approx(-0.25)


def test_missing_report_fails(tmp_path, capsys):
    print("removing the finish metrics")
    folder = write_flow(tmp_path)
    (folder / "logs" / DESIGN / "6_report.json").unlink()
    with pytest.raises(figures.FlowError, match="6_report.json: missing"):
        figures.read(folder)
    assert figures.main(["figures.py", str(folder)]) == 1
    assert "6_report.json" in capsys.readouterr().err


def test_missing_corner_fails(tmp_path):
    print("dropping the fast corner's hold slack")
    folder = write_flow(tmp_path)
    path = folder / "logs" / DESIGN / "6_report.json"
    values = json.loads(path.read_text())
    del values["finish__timing__hold__ws__corner:fast"]
    path.write_text(json.dumps(values))
    with pytest.raises(figures.FlowError, match="no metric finish__timing__hold__ws__corner:fast"):
        figures.read(folder)


def test_garbled_report_fails(tmp_path):
    print("cutting the finish metrics short")
    folder = write_flow(tmp_path)
    path = folder / "logs" / DESIGN / "6_report.json"
    path.write_text(path.read_text()[:40])
    with pytest.raises(figures.FlowError, match="not readable as JSON"):
        figures.read(folder)


def test_slack_that_is_not_a_number_fails(tmp_path):
    print("writing text and an unconstrained slack in place of numbers")
    folder = write_flow(tmp_path)
    path = folder / "logs" / DESIGN / "6_report.json"
    values = json.loads(path.read_text())
    values["finish__timing__setup__ws__corner:slow"] = "0.41x"
    path.write_text(json.dumps(values))
    with pytest.raises(figures.FlowError, match="is not a number"):
        figures.read(folder)
    values["finish__timing__setup__ws__corner:slow"] = 1e30
    path.write_text(json.dumps(values))
    with pytest.raises(figures.FlowError, match="no constrained setup path at the slow corner"):
        figures.read(folder)


def test_route_count_and_report_must_agree(tmp_path):
    print("listing two router violations where the router counted none")
    with pytest.raises(figures.FlowError, match="lists 2 violations where the router counted 0"):
        figures.read(write_flow(tmp_path / "disagree", violations=0, listed=2))
    print("reading two listed and counted violations")
    assert figures.read(write_flow(tmp_path / "agree", violations=2))["route_violations"] == 2


def test_garbled_route_report_fails(tmp_path):
    print("replacing the router's report with text it never writes")
    folder = write_flow(tmp_path)
    (folder / "reports" / DESIGN / "5_route_drc.rpt").write_text("Segmentation fault\n")
    with pytest.raises(figures.FlowError, match="without any 'violation type:' line"):
        figures.read(folder)
    (folder / "reports" / DESIGN / "5_route_drc.rpt").unlink()
    with pytest.raises(figures.FlowError, match="5_route_drc.rpt: missing"):
        figures.read(folder)


def test_route_count_that_is_not_a_count_fails(tmp_path):
    print("writing a fractional violation count")
    folder = write_flow(tmp_path)
    (folder / "logs" / DESIGN / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 1.5}))
    with pytest.raises(figures.FlowError, match="is not a count"):
        figures.read(folder)


def test_known_power(tmp_path):
    print("reading idle and calibrating power at the three Liberty corners")
    # The reports give three digits, so each total is its parts' sum rounded
    found = figures.read(write_flow(tmp_path))
    assert found["idle_power_uw"] == pytest.approx(4.38)
    assert found["idle_power_slow_uw"] == pytest.approx(3.92)
    assert found["idle_power_fast_uw"] == pytest.approx(5.59)
    assert found["calibrating_power_uw"] == pytest.approx(933.0)
    assert found["calibrating_power_fast_uw"] == pytest.approx(1170.0)


def test_printed_power(tmp_path, capsys):
    print("checking the printed power figures")
    assert figures.main(["figures.py", str(write_flow(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "idle_power_uw = 4.3800" in lines
    assert "calibrating_power_slow_uw = 742.0000" in lines


@pytest.mark.parametrize("report", ["power_idle_typ.json", "power_calibrating_fast.json"])
def test_missing_power_report_fails(tmp_path, capsys, report):
    print(f"removing {report}")
    folder = write_flow(tmp_path)
    (folder / "reports" / DESIGN / report).unlink()
    with pytest.raises(figures.FlowError, match=f"{report}: missing"):
        figures.read(folder)
    assert figures.main(["figures.py", str(folder)]) == 1
    assert report in capsys.readouterr().err


def test_garbled_power_report_fails(tmp_path):
    print("cutting the idle power report short, then writing the text table in its place")
    folder = write_flow(tmp_path)
    path = folder / "reports" / DESIGN / "power_idle_typ.json"
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(figures.FlowError, match="not readable as JSON"):
        figures.read(folder)
    path.write_text("Group  Internal  Switching  Leakage  Total\nTotal  3.21e-06  1.05e-06  1.24e-07  4.38e-06\n")
    with pytest.raises(figures.FlowError, match="not readable as JSON"):
        figures.read(folder)


def test_power_without_total_fails(tmp_path):
    print("dropping the Total group, then its total")
    folder = write_flow(tmp_path)
    path = folder / "reports" / DESIGN / "power_idle_slow.json"
    groups = json.loads(path.read_text())
    total = groups.pop("Total")
    path.write_text(json.dumps(groups))
    with pytest.raises(figures.FlowError, match="no Total group"):
        figures.read(folder)
    del total["total"]
    groups["Total"] = total
    path.write_text(json.dumps(groups))
    with pytest.raises(figures.FlowError, match="no metric total"):
        figures.read(folder)


def test_power_that_does_not_add_up_fails(tmp_path):
    print("writing a total that is not the sum of its parts, then a negative one")
    folder = write_flow(tmp_path)
    path = folder / "reports" / DESIGN / "power_calibrating_typ.json"
    groups = json.loads(path.read_text())
    groups["Total"]["total"] = 2 * groups["Total"]["total"]
    path.write_text(json.dumps(groups))
    with pytest.raises(figures.FlowError, match="is not the sum of its parts"):
        figures.read(folder)
    groups["Total"] = {"internal": -1e-6, "switching": 0.0, "leakage": 0.0, "total": -1e-6}
    path.write_text(json.dumps(groups))
    with pytest.raises(figures.FlowError, match="negative power"):
        figures.read(folder)
    groups["Total"] = {"internal": "nan", "switching": 0.0, "leakage": 0.0, "total": 0.0}
    path.write_text(json.dumps(groups))
    with pytest.raises(figures.FlowError, match="is not a number"):
        figures.read(folder)
