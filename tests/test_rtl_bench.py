import pytest

from sectick import rtl_bench
from sectick.rtl_bench import BenchError, Calibration, count_line, parse_calibration, summary, tables

CONVERGED = """tap 7 code 10 spacing 64.28 ps
tap 1 code 10 spacing 63.78 ps
setting 3
calibration = done
saturated = 1
passes = 12
tap_inl_lsb = 0.2500
failures = 0
"""


def calibration(table="model_params_tt.txt", seed=1, done=True, saturated=False, passes=20,
                inl=0.1, failures=0):
    return Calibration(table, seed, done, saturated, passes, inl, failures)


def test_count_line_reads_the_count():
    text = "tap 7 code 9 best 9\nFAIL spacing 3 at 100\nfailures = 2\n"
    assert count_line(text, "failures") == 2
    assert count_line("unknown_outputs = 0\n", "unknown_outputs") == 0


def test_missing_count_line_fails():
    with pytest.raises(BenchError):
        count_line("FAIL spacing 3 at 100\n$finish called\n", "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = -1", "failures = 3 more",
                                  "failures=3", "failures = 2.5"])
def test_garbled_count_line_fails(line):
    with pytest.raises(BenchError):
        count_line(f"tap 1 code 3\n{line}\n", "failures")


def test_repeated_count_line_fails():
    with pytest.raises(BenchError):
        count_line("failures = 0\nfailures = 1\n", "failures")


def test_calibration_outcome_is_read():
    run = parse_calibration(CONVERGED, "model_params_ss.txt", 7)
    assert run == Calibration("model_params_ss.txt", 7, True, True, 12, 0.25, 0)
    failed = parse_calibration(CONVERGED.replace("= done", "= error").replace("saturated = 1",
                                                                              "saturated = 0"),
                               "model_params_ss.txt", 7)
    assert not failed.done and not failed.saturated


@pytest.mark.parametrize("old, new", [("tap_inl_lsb = 0.2500", "tap_inl_lsb = nan"),
                                      ("tap_inl_lsb = 0.2500", "tap_inl_lsb = -0.25"),
                                      ("calibration = done", "calibration = maybe"),
                                      ("saturated = 1", "saturated = 2"),
                                      ("passes = 12\n", ""),
                                      ("failures = 0\n", "")])
def test_garbled_or_missing_outcome_fails(old, new):
    with pytest.raises(BenchError):
        parse_calibration(CONVERGED.replace(old, new), "model_params_tt.txt", 1)


def test_summary_counts_each_outcome():
    runs = [calibration(seed=1, inl=0.12),
            calibration(seed=2, done=False, inl=2.0),
            calibration(seed=3, saturated=True, inl=0.3),
            calibration(seed=4, inl=0.61),
            calibration(seed=5, saturated=True, inl=0.55)]
    figures, behind = summary(runs)
    assert figures == {"calibrations": 5, "calibration_errors": 1, "calibration_saturated": 2,
                       "calibration_over_inl": 2, "worst_tap_inl_lsb": 0.61}
    assert [run.seed for run in behind["error"]] == [2]
    assert [run.seed for run in behind["saturated"]] == [3, 5]
    assert [run.seed for run in behind["over_inl"]] == [4, 5]


def test_worst_inl_is_the_largest_in_either_order():
    low, high = calibration(seed=1, inl=0.2), calibration(seed=2, inl=0.45)
    assert summary([low, high])[0]["worst_tap_inl_lsb"] == 0.45
    assert summary([high, low])[0]["worst_tap_inl_lsb"] == 0.45


def test_inl_of_errors_counts_only_when_nothing_converged():
    runs = [calibration(seed=1, inl=0.2), calibration(seed=2, done=False, inl=3.0)]
    assert summary(runs)[0]["worst_tap_inl_lsb"] == 0.2
    assert summary(runs[1:])[0]["worst_tap_inl_lsb"] == 3.0


def test_no_runs_fail():
    with pytest.raises(BenchError):
        summary([])


def test_pass_counts_of_converged_runs():
    runs = [calibration(passes=p) for p in (30, 12, 18)] + [calibration(done=False, passes=64)]
    assert rtl_bench.pass_counts(runs) == {"model_params_tt.txt": (12, 18, 30)}


def write_tables(folder, names):
    for name in names:
        (folder / name).write_text("period_ps 0 0 0 4000.0\n")


def test_tables_take_the_corners_then_the_samples_in_order(tmp_path):
    write_tables(tmp_path, rtl_bench.CORNER_TABLES + [
        "model_params_tt_sample10.txt", "model_params_ss_sample2.txt", "model_params_tt_sample2.txt"])
    assert tables(tmp_path) == rtl_bench.CORNER_TABLES + [
        "model_params_ss_sample2.txt", "model_params_tt_sample2.txt", "model_params_tt_sample10.txt"]


def test_missing_corner_table_fails(tmp_path):
    write_tables(tmp_path, rtl_bench.CORNER_TABLES[:2])
    with pytest.raises(BenchError):
        tables(tmp_path)


def test_garbled_sample_table_name_fails(tmp_path):
    write_tables(tmp_path, rtl_bench.CORNER_TABLES + ["model_params_tt_sampleX.txt"])
    with pytest.raises(BenchError):
        tables(tmp_path)


def test_simulation_that_fails_stops_the_bench(tmp_path):
    with pytest.raises(BenchError):
        rtl_bench.run(["false"], tmp_path / "run.log")


def test_missing_parameter_file_stops_the_bench(tmp_path):
    with pytest.raises(BenchError):
        rtl_bench.run_case(tmp_path, "converge_xx", "converge", "model_params_none.txt")
