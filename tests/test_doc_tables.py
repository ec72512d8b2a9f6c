import pytest

from doc import crossings, results
from measure.waves import MeasureError


def test_crossings_table_keeps_each_row_and_its_verdict():
    with open("tests/cases/crossings_sim.txt") as handle:
        runs, rows = crossings.parse(handle.read())
    assert ("drv", "ss_cold_top") in runs and ("rx", "ss_cold_top") in runs
    lines = crossings.table(runs, rows, {"rx_start": "rx", "oneshot_margin": "drv"})
    text = "\n".join(lines)
    assert "| rx_start | 23.243 ns | at most 60 | pass |" in text
    assert "| oneshot_margin | 0.9  | at least 1 | miss |" in text
    assert "ron_ohm = 2.1972" in text and "no row" in text


def test_crossings_log_without_runs_fails():
    with pytest.raises(MeasureError):
        crossings.parse("Not a sign-off.\n")


def test_results_range_spans_samples_in_either_order(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "pout,tt,11.5,dBm,schematic\n"
                    "testpin_mismatch,tt/sample1,0.3,dB,schematic\n"
                    "testpin_mismatch,tt/sample2,0.1,dB,schematic\n")
    values, _ = results.read(str(path))
    assert results.cell(values["pout"]["tt"]) == "11.5"
    assert results.cell(values["testpin_mismatch"]["tt"]) == "0.1 to 0.3"


def test_results_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npout,tt,eleven,dBm,schematic\n")
    with pytest.raises(SystemExit):
        results.read(str(path))
