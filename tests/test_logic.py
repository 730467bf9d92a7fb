"""Select logic bench script tests."""

from pathlib import Path

import pytest

from akaspike import logic

ROOT = Path(__file__).resolve().parents[1]


def test_parse_figure_reads_a_bench_line():
    text = "select_ctrl_tb: 7928 checks\nfailures = 12\n$finish called at 577280000 (1ps)\n"
    assert logic.parse_figure(text, "failures") == 12


def test_parse_figure_ignores_failure_reports():
    text = "FAIL at 750.000 ns: output change\nfailures = 1\n"
    assert logic.parse_figure(text, "failures") == 1


@pytest.mark.parametrize("text", [
    "failures = x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = 3 of 4\n",
    "failures =\n",
])
def test_parse_figure_refuses_a_garbled_line(text):
    with pytest.raises(logic.LogicError):
        logic.parse_figure(text, "failures")


def test_parse_figure_refuses_a_missing_line():
    with pytest.raises(logic.LogicError):
        logic.parse_figure("select_ctrl_tb: 7928 checks\n", "failures")
    with pytest.raises(logic.LogicError):
        logic.parse_figure("failures = 0\n", "reset_unknowns")


def test_parse_figure_refuses_two_lines():
    with pytest.raises(logic.LogicError):
        logic.parse_figure("failures = 0\nfailures = 3\n", "failures")


def test_main_fails_without_the_tools(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() != 0
    assert capsys.readouterr().out == ""


def test_main_fails_on_a_compile_error(monkeypatch, tmp_path, capsys):
    broken = tmp_path / "select_ctrl.sv"
    broken.write_text("module select_ctrl (input logic clk\nendmodule\n")
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SELECT_CTRL_RTL", str(broken))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() != 0
    assert capsys.readouterr().out == ""


def test_benches_pass_on_the_design(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.delenv("SELECT_CTRL_RTL", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 0", "reset_unknowns = 0"]
