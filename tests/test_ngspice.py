"""ngspice error lines"""
import pytest

from readout.ngspice import _is_error


@pytest.mark.parametrize("line", [
    "Error: no such model sg13_lv_nmosx",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-07, timestep = 1e-20: trouble with node \"x\"",
    "tran simulation(s) aborted",
    "doAnalyses: iteration limit reached",
    "Error: Transient op failed, timestep too small",
    "Error: The operating point could not be simulated successfully.",
    "Error on line 12",
    "Error: no such vector xchannel.outx",
])
def test_error_lines(line):
    print(f"error line: {line}")
    assert _is_error(line)


@pytest.mark.parametrize("line", [
    "Warning: singular matrix:  check node xchannel.xdiffamp.zero",
    "Note: Starting dynamic gmin stepping",
    "Warning: Dynamic gmin stepping failed",
    "Warning: True gmin stepping failed",
    "Note: Source stepping completed",
    "Note: Dynamic gmin stepping completed",
    "Initial Transient Solution",
    "No. of Data Rows : 272",
])
def test_warning_lines_pass(line):
    print(f"warning line: {line}")
    assert not _is_error(line)
