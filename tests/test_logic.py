# Logic bench result tests

from pathlib import Path

import pytest

from yarix import bench_logic

CASES = Path(__file__).parent / "cases" / "logic"


@pytest.fixture
def bench_text():
    return (CASES / "bench.log").read_text()


@pytest.fixture
def reset_text():
    return (CASES / "reset.log").read_text()


def without(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start))


# Bench transcript

def test_whole_bench_transcript(bench_text):
    assert bench_logic.bench_figures(bench_text) == {"bench_failures": 0, "bench_cases": 29}


def test_a_miss_counts_as_a_failure(bench_text):
    text = bench_text.replace("case typical: pass", "case typical: miss (final code off the match)")
    text = text.replace("result bench_failures 0", "result bench_failures 1")
    assert bench_logic.bench_figures(text) == {"bench_failures": 1, "bench_cases": 29}


@pytest.mark.parametrize("line", ["result bench_cases", "result bench_failures", "plan "])
def test_missing_line_is_refused(bench_text, line):
    with pytest.raises(bench_logic.ResultError):
        bench_logic.bench_figures(without(bench_text, line))


@pytest.mark.parametrize("garbled", ["result bench_failures 0x", "result bench_failures", "result bench_failures -1",
                                     "result bench_failures = 0", "result bench_failures 0 0"])
def test_garbled_result_is_refused(bench_text, garbled):
    with pytest.raises(bench_logic.ResultError):
        bench_logic.bench_figures(bench_text.replace("result bench_failures 0", garbled))


def test_garbled_verdict_is_refused(bench_text):
    with pytest.raises(bench_logic.ResultError):
        bench_logic.bench_figures(bench_text.replace("case typical: pass", "case typical: pa"))


def test_run_that_ends_early_is_refused(bench_text):
    head = bench_text.split("running offset_plus_15mv\n")[0]
    with pytest.raises(bench_logic.ResultError, match="planned"):
        bench_logic.bench_figures(head + "result bench_cases 7\nresult bench_failures 0\n")


def test_failures_must_agree_with_the_misses(bench_text):
    with pytest.raises(bench_logic.ResultError, match="misses"):
        bench_logic.bench_figures(bench_text.replace("result bench_failures 0", "result bench_failures 2"))


def test_result_printed_twice_is_refused(bench_text):
    with pytest.raises(bench_logic.ResultError, match="twice"):
        bench_logic.bench_figures(bench_text + "result bench_failures 0\n")


# Reset test transcript

def test_reset_transcript(reset_text):
    assert bench_logic.reset_figures(reset_text) == {"reset_unknown_outputs": 0}


@pytest.mark.parametrize("line", ["result reset_unknown_outputs", "result reset_checks_held", "result reset_checks_released",
                                  "result reset_calibration_ended", "result reset_read_samples", "result reset_unknown_state"])
def test_reset_missing_line_is_refused(reset_text, line):
    with pytest.raises(bench_logic.ResultError):
        bench_logic.reset_figures(without(reset_text, line))


def test_reset_garbled_line_is_refused(reset_text):
    with pytest.raises(bench_logic.ResultError):
        bench_logic.reset_figures(reset_text.replace("result reset_unknown_outputs 0", "result reset_unknown_outputs none"))


def test_reset_counts_unknown_state(reset_text):
    text = reset_text.replace("result reset_unknown_state 0", "result reset_unknown_state 6")
    text = text.replace("result reset_unknown_outputs 0", "result reset_unknown_outputs 6")
    assert bench_logic.reset_figures(text) == {"reset_unknown_outputs": 6}


def test_reset_state_must_lie_within_the_total(reset_text):
    with pytest.raises(bench_logic.ResultError, match="more unknown state"):
        bench_logic.reset_figures(reset_text.replace("result reset_unknown_state 0", "result reset_unknown_state 2"))


@pytest.mark.parametrize("old, new", [("result reset_calibration_ended 1", "result reset_calibration_ended 0"),
                                      ("result reset_read_samples 6", "result reset_read_samples 0")])
def test_reset_of_a_controller_that_never_runs_is_refused(reset_text, old, new):
    with pytest.raises(bench_logic.ResultError, match="did not finish calibration"):
        bench_logic.reset_figures(reset_text.replace(old, new))


def test_reset_without_checks_is_refused(reset_text):
    with pytest.raises(bench_logic.ResultError, match="checked no outputs"):
        bench_logic.reset_figures(reset_text.replace("result reset_checks_released 9212", "result reset_checks_released 0"))


# Whole runs in Icarus

@pytest.mark.parametrize("bench, says", [("broken_tb.sv", "iverilog exited"), ("short_tb.sv", "1 cases judged of 3"),
                                         ("fatal_tb.sv", "vvp exited")])
def test_failed_run_prints_no_figures(tmp_path, capsys, bench, says):
    code = bench_logic.main(["--bench", str(CASES / bench), "--folder", str(tmp_path)])
    output = capsys.readouterr()
    assert code != 0
    assert says in output.err
    assert " = " not in output.out


def test_hung_run_is_stopped(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(bench_logic, "MINUTES", 0.05)
    code = bench_logic.main(["--bench", str(CASES / "hung_tb.sv"), "--folder", str(tmp_path)])
    output = capsys.readouterr()
    assert code != 0
    assert "was stopped after" in output.err
    assert " = " not in output.out
