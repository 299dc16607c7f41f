import subprocess
from pathlib import Path

import pytest

from lector import logic
from lector.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def test_failures_and_unknown_outputs_read_their_counts():
    assert logic.failures((CASES / "logic_bench_pass.log").read_text()) == 0
    assert logic.failures((CASES / "logic_bench_fail.log").read_text()) == 3
    assert logic.unknown_outputs((CASES / "logic_reset.log").read_text()) == 3


def test_failures_refuse_a_count_that_disagrees_with_the_listed_failures():
    text = (CASES / "logic_bench_fail.log").read_text()
    with pytest.raises(MeasureError):
        logic.failures(text.replace("failures 3", "failures 0"))
    with pytest.raises(MeasureError):
        logic.failures(text.replace("failures 3", "failures 4"))


@pytest.mark.parametrize("replace", [("failures 0\n", ""), ("failures 0", "failures"), ("failures 0", "failures none"),
                                     ("failures 0", "failures -1"), ("failures 0", "failures 0 2"),
                                     ("failures 0", "failures 0\nfailures 0"), ("checks 21667", "checks 0"),
                                     ("checks 21667\n", "")])
def test_failures_refuse_a_missing_or_garbled_line(replace):
    text = (CASES / "logic_bench_pass.log").read_text()
    with pytest.raises(MeasureError):
        logic.failures(text.replace(*replace))


@pytest.mark.parametrize("text", ["", "unknown_outputs\n", "unknown_outputs 2.5\n",
                                  "unknown_outputs 1\nunknown_outputs 1\n"])
def test_unknown_outputs_refuse_a_missing_or_garbled_line(text):
    with pytest.raises(MeasureError):
        logic.unknown_outputs(text)


def test_a_missing_tool_or_a_failed_compile_fails_and_prints_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None if tool == "vvp" else "/usr/bin/" + tool)
    assert logic.main(["--folder", str(tmp_path)]) != 0
    assert "failures =" not in capsys.readouterr().out

    def broken(command, **options):
        return subprocess.CompletedProcess(command, 1 if command[0] == "iverilog" else 0, "", "syntax error")

    monkeypatch.setattr(logic.shutil, "which", lambda tool: "/usr/bin/" + tool)
    monkeypatch.setattr(logic.subprocess, "run", broken)
    assert logic.main(["--folder", str(tmp_path)]) != 0
    output = capsys.readouterr().out
    assert "failures =" not in output and "unknown_outputs =" not in output


def test_a_bench_that_stops_early_fails(monkeypatch, tmp_path, capsys):
    def stopped(command, **options):
        if command[0] == "iverilog":
            return subprocess.CompletedProcess(command, 0, "", "")
        return subprocess.CompletedProcess(command, 1, "checks 10\nfailures 0\n", "FATAL: lector_model: bad file")

    monkeypatch.setattr(logic.shutil, "which", lambda tool: "/usr/bin/" + tool)
    monkeypatch.setattr(logic.subprocess, "run", stopped)
    assert logic.main(["--folder", str(tmp_path)]) != 0
    output = capsys.readouterr().out
    assert "failures =" not in output and "unknown_outputs =" not in output
