# ==============================================================================
# test_ngspice.py  Log search of batch ngspice runs
# ==============================================================================
import pytest

from tools import ngspice

RECOVERED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""


def test_clean_log():
    assert ngspice.troubles("Note: Simulation executed\nx = 1\n") == []


def test_gmin_fallback_that_completes():
    assert ngspice.troubles(RECOVERED * 2) == []


def test_stepping_that_never_completes():
    text = RECOVERED + "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
    assert ngspice.troubles(text) == ["Warning: Dynamic gmin stepping failed"]


def test_source_stepping_failed_after_gmin():
    text = ("Warning: Dynamic gmin stepping failed\n"
            "Warning: source stepping failed\n")
    assert len(ngspice.troubles(text)) == 2


@pytest.mark.parametrize("line", ["Error: no such vector v(out)",
                                  "doAnalyses: TRAN:  Timestep too small",
                                  "Warning: singular matrix: check node x",
                                  "measure tran failed"])
def test_errors_still_void(line):
    assert ngspice.troubles(RECOVERED + line + "\n") == [line]


def test_failed_run_raises(tmp_path):
    (tmp_path / "bad.sp").write_text("* bad\nr1 a 0 1k\n.control\nprint v(nowhere)\n.endc\n.end\n")
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(tmp_path, "bad.sp", "bad.log")
