"""The reader of figures that the case tests take from a deck's log."""

import math

import pytest

from scripts.runlog import MEASURED, figures_in
from test_cases import figure, figures


def test_reads_known_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\noffset_mv = 0.25\ntrim_p_code = 12\nvref_cal            =  3.5e-01\nno flag before the ramp ended\n")
    values = figures(log)
    assert values["offset_mv"] == 0.25
    assert values["trim_p_code"] == 12
    assert "vref_cal" not in values


def test_keeps_the_last_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("hk = 1\nhk = 0\n")
    assert figures(log)["hk"] == 0


def test_garbled_value_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("offset_mv = 0.2x\n")
    assert math.isnan(figures(log)["offset_mv"])
    with pytest.raises(AssertionError, match="no number for offset_mv"):
        figure(figures(log), "offset_mv", "garbled")


def test_missing_value_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("offset_mv = \n")
    with pytest.raises(AssertionError):
        figure(figures(log), "offset_mv", "empty")
    with pytest.raises(AssertionError, match="no number for hit_4fc"):
        figure(figures(log), "hit_4fc", "absent")


def test_reads_meas_lines_with_wide_spacing():
    values = figures_in(["Circuit: x", "onoise_total = 2.5e-04", "busy_settled        =  0.000000e+00", "bad = 1.2.3", "x 4"], MEASURED)
    assert values["onoise_total"] == 2.5e-4
    assert values["busy_settled"] == 0.0
    assert math.isnan(values["bad"])
    assert "x" not in values
