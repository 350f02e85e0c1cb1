# =============================================================================
# test_bist.py    self-test bench output reading
# =============================================================================

import shutil
from pathlib import Path

import pytest

from alyra import bist
from alyra.bist import BenchError, RUN_CYCLES, combine, parse_case

CASES = Path(__file__).parent / "cases"


def output(name, runs, resets=None, unknown=0):
    """Bench output for one case: runs as (cycles, fail, first_fail, held)."""
    resets = resets if resets is not None else [(1, 0)] * bist.RESETS.get(name, 1)
    lines = [f"reset case={name} idle={idle} unknown={count}" for idle, count in resets]
    lines += [f"run case={name} cycles={cycles} fail={fail} first_fail={first} held={held}"
              for cycles, fail, first, held in runs]
    lines += [f"end case={name} unknown_outputs={unknown}",
              "benches/bist/alyra_bist_tb.sv:269: $finish called at 3420000 (1ps)"]
    return "\n".join(lines) + "\n"


GOOD = (RUN_CYCLES, "0", -1, 1)
CAUGHT = (RUN_CYCLES, "1", 37, 1)


def all_passing():
    results = {}
    for name, expected in bist.CASES.items():
        runs = [GOOD if kind == "pass" else CAUGHT for kind in expected]
        results[name] = parse_case(name, output(name, runs))
    return results


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_passing_bench_gives_no_failures():
    figures = combine(all_passing())
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
    assert figures["faults"] == figures["faults_caught"] == 10
    assert figures["run_cycles"] == 162


def test_missed_fault_counts_once():
    result = parse_case("coupling_rise_sets_below", output("coupling_rise_sets_below", [GOOD, GOOD]))
    assert result["failures"] == 1
    assert result["faults_caught"] == 0
    assert result["missed"] == [0]


def test_good_run_that_flags_fail_counts():
    result = parse_case("good", output("good", [GOOD, (RUN_CYCLES, "1", 40, 1)]))
    assert result["failures"] == 1
    assert result["missed"] == [1]


def test_fail_that_rises_and_falls_within_a_good_run_counts():
    result = parse_case("good", output("good", [(RUN_CYCLES, "0", 55, 1), GOOD]))
    assert result["failures"] == 1


def test_unknown_fail_is_neither_pass_nor_catch():
    good = parse_case("good", output("good", [(RUN_CYCLES, "x", 19, 1), GOOD]))
    fault = parse_case("stuck_at_0", output("stuck_at_0", [(RUN_CYCLES, "x", 19, 1), GOOD]))
    assert good["failures"] == 1
    assert fault["failures"] == 1 and fault["faults_caught"] == 0


@pytest.mark.parametrize("cycles", [RUN_CYCLES - 1, RUN_CYCLES + 1, 2 * RUN_CYCLES, -1])
def test_done_off_time_fails_both_kinds(cycles):
    assert parse_case("good", output("good", [(cycles, "0", -1, 1), GOOD]))["failures"] == 1
    assert parse_case("stuck_at_1", output("stuck_at_1", [(cycles, "1", 45, 1), GOOD]))["failures"] == 1


def test_done_or_fail_not_held_fails():
    assert parse_case("good", output("good", [(RUN_CYCLES, "0", -1, 0), GOOD]))["failures"] == 1
    assert parse_case("row_alias", output("row_alias", [(RUN_CYCLES, "1", 41, 0), GOOD]))["failures"] == 1


def test_second_run_after_a_fault_must_pass():
    result = parse_case("stuck_at_0", output("stuck_at_0", [CAUGHT, CAUGHT]))
    assert result["failures"] == 1
    assert result["missed"] == [1]


def test_reset_that_leaves_the_port_busy_counts():
    result = parse_case("reset_mid_run", output("reset_mid_run", [GOOD], resets=[(1, 0), (0, 0)]))
    assert result["failures"] == 1


def test_unknown_outputs_are_summed_over_cases():
    results = all_passing()
    results["good"] = parse_case("good", output("good", [GOOD, GOOD], unknown=7))
    results["row_alias"] = parse_case("row_alias", output("row_alias", [CAUGHT, GOOD], unknown=299))
    figures = combine(results)
    assert figures["unknown_outputs"] == 306
    assert figures["failures"] == 0


def test_failures_add_over_cases_in_either_order():
    first = all_passing()
    first["good"] = parse_case("good", output("good", [GOOD, (RUN_CYCLES, "1", 3, 1)]))
    first["transition_fall"] = parse_case("transition_fall", output("transition_fall", [GOOD, GOOD]))
    second = dict(reversed(list(first.items())))
    assert combine(first)["failures"] == combine(second)["failures"] == 2
    assert combine(first)["faults_caught"] == 9


# -----------------------------------------------------------------------------
# Missing and garbled output
# -----------------------------------------------------------------------------

def test_missing_case_fails():
    results = all_passing()
    del results["transition_rise"]
    with pytest.raises(BenchError):
        combine(results)


def test_empty_output_fails():
    with pytest.raises(BenchError):
        parse_case("good", "")


def test_output_without_end_fails():
    text = output("good", [GOOD, GOOD]).replace("end case=good unknown_outputs=0\n", "")
    with pytest.raises(BenchError):
        parse_case("good", text)


def test_missing_run_fails():
    with pytest.raises(BenchError):
        parse_case("stuck_at_0", output("stuck_at_0", [CAUGHT]))


def test_extra_run_fails():
    with pytest.raises(BenchError):
        parse_case("good", output("good", [GOOD, GOOD, GOOD]))


@pytest.mark.parametrize("old, new", [
    ("fail=1", "fail=q"),
    ("cycles=162", "cycles=abc"),
    ("held=1", "held="),
    ("first_fail=37", "first_fail=37 extra"),
])
def test_garbled_run_line_fails(old, new):
    text = output("stuck_at_0", [CAUGHT, GOOD]).replace(old, new, 1)
    assert text != output("stuck_at_0", [CAUGHT, GOOD])
    with pytest.raises(BenchError):
        parse_case("stuck_at_0", text)


def test_line_of_another_case_fails():
    text = output("good", [GOOD, GOOD]).replace("run case=good", "run case=row_alias", 1)
    with pytest.raises(BenchError):
        parse_case("good", text)


def test_simulator_error_fails():
    text = output("good", [GOOD, GOOD]) + "VVP ERROR: %cmp/u operand width mismatch\n"
    with pytest.raises(BenchError):
        parse_case("good", text)


@pytest.mark.parametrize("extra", [
    "WARNING: model/alyra.sv:134: alyra: a processor hold ends before the window",
    "some stray text",
])
def test_unread_line_fails(extra):
    text = output("good", [GOOD, GOOD]).replace("end case=", f"{extra}\nend case=", 1)
    with pytest.raises(BenchError, match="unread"):
        parse_case("good", text)


def test_unknown_case_name_fails():
    with pytest.raises(BenchError):
        parse_case("stuck_at_2", output("stuck_at_2", [CAUGHT, GOOD]))


# -----------------------------------------------------------------------------
# Running
# -----------------------------------------------------------------------------

def test_missing_parameter_file_fails(tmp_path, capsys):
    assert bist.main([str(tmp_path)]) == 1
    assert "no parameter file" in capsys.readouterr().err


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "bist_params.svh", tmp_path / "alyra_params.svh")
    monkeypatch.setenv("PATH", str(tmp_path))
    assert bist.main([str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err


def test_missing_model_fails(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "bist_params.svh", tmp_path / "alyra_params.svh")
    monkeypatch.setenv("ALYRA_MODEL", str(tmp_path / "alyra.sv"))
    assert bist.main([str(tmp_path)]) == 1
    assert "no model" in capsys.readouterr().err


def test_controller_passes_on_the_model(tmp_path, capsys):
    shutil.copy(CASES / "bist_params.svh", tmp_path / "alyra_params.svh")
    assert bist.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "failures = 0\n" in printed
    assert "unknown_outputs = 0\n" in printed
    assert "faults_caught = 10\n" in printed
