import pytest

from sectick import rtl_bench
from sectick.rtl_bench import BenchError, count_line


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


def test_simulation_that_fails_stops_the_bench(tmp_path):
    with pytest.raises(BenchError):
        rtl_bench.run(["false"], tmp_path / "run.log")


def test_missing_parameter_file_stops_the_bench(tmp_path):
    with pytest.raises(BenchError):
        rtl_bench.run_case(tmp_path, "converge_xx", "converge", "model_params_none.txt")
