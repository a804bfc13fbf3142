"""Datasheet readers"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import datasheet  # noqa: E402
from datasheet_plots import DatasheetError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SPECS = {
    "cmp_noise": {"name": "cmp_noise", "figure": "cmp_noise.vn_mv", "max": 0.8, "unit": "mV"},
    "cmp_tdec": {"name": "cmp_tdec", "figure": "cmp_tdec.tdec_ns", "max": 6, "unit": "ns"},
    "sndr_cal": {"name": "sndr_cal", "figure": "model.sndr_cal_m3s_db", "min": 55, "unit": "dB"},
}


def test_rows_and_verdict():
    print("reading a run's values and verdict")
    rows = datasheet.read_rows(os.path.join(CASES, "datasheet_run"))
    assert len(rows) == 6
    assert rows[2] == {"row": "cmp_noise", "where": "ff_1v32_85", "value": 0.44, "unit": "mV"}
    assert datasheet.read_verdict(os.path.join(CASES, "datasheet_run")) == "OPEN"


def test_table_puts_each_value_at_its_corner():
    print("each value lands in its corner's column, with its condition")
    rows = datasheet.read_rows(os.path.join(CASES, "datasheet_run"))
    lines = {line["name"]: line for line in datasheet.table_cells(rows, SPECS)}
    assert lines["cmp_noise"]["cells"] == ["0.35", "0.28", "0.44"]
    assert lines["cmp_noise"]["limit"] == "0.8 max"
    assert lines["cmp_noise"]["source"] == "extracted"
    assert lines["cmp_tdec"]["cells"] == ["-", "4.54 (temp=-20), 4.75 (temp=85)", "-"]
    assert lines["sndr_cal"]["measured"] is False
    assert lines["sndr_cal"]["limit"] == "55 min"
    assert lines["sndr_cal"]["source"] == "model"


def test_unknown_corner_fails():
    print("a value at a corner the datasheet does not know is refused")
    rows = [{"row": "cmp_noise", "where": "nokit_corner", "value": 1.0, "unit": "mV"}]
    with pytest.raises(DatasheetError):
        datasheet.table_cells(rows, SPECS)


def test_power_breakdown_known_sums():
    print("the rest of VDD is VDD less the three replicas")
    figures = {"pa_uw": 13.8, "p_vdd_uw": 10.0, "p_vref_uw": 3.5, "p_vcm_uw": 0.3,
               "p_cmp_uw": 4.0, "p_dly_uw": 1.5, "p_det_uw": 0.5}
    table = dict(datasheet.power_breakdown(figures))
    assert table["switches, drivers' gates and the rest of VDD"] == pytest.approx(4.0)
    assert table["comparator (VDD)"] == pytest.approx(4.0)
    assert table["array and drivers (VREF)"] == pytest.approx(3.5)
    assert table["total"] == pytest.approx(13.8)


def test_power_breakdown_missing_figure_fails():
    print("a power figure that the bench did not print is refused")
    with pytest.raises(DatasheetError):
        datasheet.power_breakdown({"pa_uw": 13.8, "p_vdd_uw": 10.0})


@pytest.mark.parametrize("reader", [datasheet.read_rows, datasheet.read_verdict])
def test_garbled_run_fails(reader):
    print(f"{reader.__name__} refuses a garbled run")
    with pytest.raises(DatasheetError):
        reader(os.path.join(CASES, "datasheet_garbled"))


@pytest.mark.parametrize("reader", [datasheet.read_rows, datasheet.read_verdict])
def test_missing_run_fails(reader, tmp_path):
    print(f"{reader.__name__} refuses a missing run")
    with pytest.raises(DatasheetError):
        reader(str(tmp_path))
