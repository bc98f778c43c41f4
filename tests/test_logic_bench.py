import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic_bench  # noqa: E402

CASES = Path(__file__).parent / "cases"


def parse(name, case, corner):
    return logic_bench.parse((CASES / name).read_text(), case, corner)


def test_known_output():
    result = parse("logic_pass.txt", "cold", "tt")
    assert result.failures == 0
    assert [item for item, _, _ in result.checks] == ["cold_centre0", "cold_half0"]
    assert all(passed for _, passed, _ in result.checks)
    assert result.figures == {
        "cold_tt_worst_wrong_decision_steps": 0.1672,
        "decision_tt_first_short_steps": -0.1360,
        "cold_tt_scale": 2.5e-3,
    }


def test_failed_check_counts_once():
    result = parse("logic_failed_check.txt", "centre", "ss")
    assert result.failures == 1
    assert [passed for _, passed, _ in result.checks] == [True, False]
    assert "final=14" in result.checks[1][2]


def test_garbled_lines_fail():
    result = parse("logic_garbled.txt", "relock", "tt")
    # the simulator's error line and the figure with two points are both unparsed
    assert len(result.problems) == 2
    assert result.failures == 2
    assert "relock_tt_lock_us" not in result.figures


def test_truncated_output_fails():
    result = parse("logic_truncated.txt", "phase", "tt")
    assert result.started and not result.ended
    assert result.failures == 1


def test_end_line_must_match_the_checks():
    result = parse("logic_miscounted.txt", "fail", "tt")
    assert result.failures == 2
    assert any("end line counts" in problem for problem in result.problems)


def test_output_of_another_case_fails():
    result = parse("logic_pass.txt", "cold", "ss")
    assert result.failures == 2


def test_missing_output_fails():
    result = logic_bench.parse("", "slow", "tt")
    assert not result.checks
    assert result.failures == 2


def test_reset_figure():
    assert logic_bench.reset_figure((CASES / "logic_reset_output.txt").read_text()) == 3
    assert logic_bench.reset_figure("reset_unknown = 0\n") == 0


@pytest.mark.parametrize("text", ["", "reset_unknown = x\n", "reset_unknown = 1\nreset_unknown = 0\n",
                                  "reset_unknown=2\n", "reset_unknown = -1\n"])
def test_reset_figure_garbled(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.reset_figure(text)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench.shutil, "which", lambda tool: None if tool == "iverilog" else "/bin/true")
    results = logic_bench.run_all(tmp_path)
    assert len(results) == 1
    assert results[0].failures >= 1
    assert "iverilog" in results[0].problems[0]


def test_build_error_fails(tmp_path):
    empty = tmp_path / "rtl"
    empty.mkdir()
    results = logic_bench.run_all(tmp_path / "work", rtl=empty)
    assert len(results) == 1
    assert results[0].failures >= 1
