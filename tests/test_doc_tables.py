import pytest

from doc import crossings, results
from measure.waves import MeasureError


def test_crossings_table_keeps_each_row_and_its_verdict():
    with open("tests/cases/crossings_sim.txt") as handle:
        runs, rows, _ = crossings.parse(handle.read())
    assert ("drv", "ss_cold_top") in runs and ("rx", "ss_cold_top") in runs
    lines = crossings.table(runs, rows, {"rx_start": "rx", "oneshot_margin": "drv"})
    text = "\n".join(lines)
    assert "| rx_start | 23.243 ns | at most 60 | pass |" in text
    assert "| oneshot_margin | 0.9  | at least 1 | miss |" in text
    assert "ron_ohm = 2.1972" in text and "no row" in text


FIGURES = {"clock_stuck_high_vd": "fclkhi.vd_peak_v", "rx_rest": "fclkhi.rx_rest_ns",
           "en_drop_phase_vd": "fendrop.vd_peak_v"}


def fault_lines():
    with open("tests/cases/crossings_sim.txt") as handle:
        _, rows, faults = crossings.parse(handle.read())
    return faults, crossings.fault_table(faults, rows, FIGURES)


def test_crossings_fault_runs_keep_each_point():
    faults, _ = fault_lines()
    points = [(bench, point) for bench, _, point, _ in faults]
    assert points == [("fclkhi", ""), ("fendrop", "phase=0"), ("fendrop", "phase=0.5"),
                      ("fclken", "level=-1 tlead=0")]


def test_crossings_fault_table_judges_every_drain_peak():
    text = "\n".join(fault_lines()[1])
    assert "| fendrop | ss_cold_top | phase=0 | 2.900 V | at most 3.3 V | pass |" in text
    assert "| fendrop | ss_cold_top | phase=0.5 | 3.400 V | at most 3.3 V | miss |" in text
    assert "| fclken | ss_cold_top | level=-1 tlead=0 | 3.535 V | at most 3.3 V | miss | ivpa_peak_ma 55.576 |" in text
    fclkhi = next(line for line in text.splitlines() if line.startswith("| fclkhi"))
    assert "rx_rest 0.28 ns (at most 20, pass)" in fclkhi and "rx_rest_ns" not in fclkhi
    assert "clock_stuck_high_vd" not in fclkhi and "rx_rest_mv 14.7" in fclkhi


def test_crossings_document_keeps_earlier_sections():
    earlier = ("# Corner crossings\n\nOld words.\n\n## Blocks, commit aaaaaaa\n\nold blocks\n\n"
               "## Worst points\n\nhand notes\n\n"
               "## Fault cases on commit bbbbbbb, the design before the fix\n\nold faults\n")
    with open("tests/cases/crossings_sim.txt") as handle:
        runs, rows, faults = crossings.parse(handle.read())
    faults_only = crossings.document({}, rows, faults, FIGURES, "ccccccc", "the repair", earlier)
    assert "old blocks" in faults_only and "hand notes" in faults_only and "old faults" in faults_only
    assert faults_only.index("## Fault cases on commit ccccccc, the repair") < faults_only.index("bbbbbbb")
    assert "Old words" not in faults_only
    again = crossings.document(runs, rows, faults, FIGURES, "bbbbbbb", "", earlier)
    assert "old blocks" not in again and "## Blocks, commit bbbbbbb" in again
    assert "old faults" not in again and again.count("## Fault cases on commit bbbbbbb") == 1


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
