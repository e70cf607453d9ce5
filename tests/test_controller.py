import pytest

from binnacle import controller

LOG = """conversion 1 at 15100 ns: sum 26, y -0.51429 V, vin at the end -0.9000 V
FAIL at 8300 ns, cycle 32: CHOP rose outside the start of cycle 33
FAIL at 8400 ns, cycle 32: CHOP is 1, expected 0
conversions = 23
failures = 2
"""


# FIGURES OF A LOG

def test_known_log_gives_two_failures_and_23_conversions():
    assert controller.figure(LOG, "failures") == 2
    assert controller.figure(LOG, "conversions") == 23


def test_failure_lines_are_the_two_fail_lines():
    assert controller.failure_lines(LOG) == [
        "FAIL at 8300 ns, cycle 32: CHOP rose outside the start of cycle 33",
        "FAIL at 8400 ns, cycle 32: CHOP is 1, expected 0"]


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        controller.figure(LOG, "unknown_outputs")


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 1.5", "failures =", "failures = 3 4"])
def test_garbled_figure_fails(line):
    with pytest.raises(ValueError):
        controller.figure(f"conversions = 23\n{line}\n", "failures")


def test_repeated_figure_fails():
    with pytest.raises(ValueError):
        controller.figure("failures = 0\nfailures = 0\n", "failures")


# WHOLE BENCH

def test_controller_as_built_has_no_failure_and_no_unknown_output(tmp_path):
    found = controller.controller_figures(tmp_path)
    assert found["failures"] == 0
    assert found["unknown_outputs"] == 0
    assert found["conversions"] == 2 * 23


def test_garbled_parameter_file_stops_the_bench(tmp_path, monkeypatch):
    cases = tmp_path / "cases"
    cases.mkdir()
    for case in ("ideal", "nonideal"):
        (cases / f"{case}.params").write_text("vref_v one\n")
    monkeypatch.setattr(controller, "CASES", cases)
    with pytest.raises(RuntimeError):
        controller.controller_figures(tmp_path / "run")
