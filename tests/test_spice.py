# ngspice log screening
import pytest

from semburst import spice


def test_error_lines_finds_errors():
    log = "Circuit: deck\nError: no such vector v(x)\ndoAnalyses: TRAN:  Timestep too small\n"
    assert spice.error_lines(log) == ["Error: no such vector v(x)", "doAnalyses: TRAN:  Timestep too small"]


def test_error_lines_skips_warnings_anywhere_in_a_line():
    log = ("Warning: singular matrix:  check node a\n"
           "OSDI(debug) model r3_cmc Warning: singular matrix:  check node b\n"
           "errors = 0\n")
    assert spice.error_lines(log) == []


def test_error_lines_keeps_an_error_ahead_of_a_warning():
    log = "Error: simulation interrupted, Warning: see above\n"
    assert spice.error_lines(log) == ["Error: simulation interrupted, Warning: see above"]


def test_run_fails_without_ngspice_output(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        spice.run("* empty\n.end\n", tmp_path, "empty")
