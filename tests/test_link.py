# ==============================================================================
# test_link.py  Bit error count from synthetic records
# ==============================================================================
import numpy as np
import pytest

from test_eye import PERIOD, SENT, START, levels, waveform, write
from test_eye import run as run_script

LATENCY = 0.4 * PERIOD


def run(path, *extra):
    return run_script(path, *extra, script="link.py")


def record(tmp_path, level, end=None):
    return write(tmp_path, *waveform(level, LATENCY, end), name="link.txt")


# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------
def test_clean_record(tmp_path):
    result, figures = run(record(tmp_path, levels()))
    assert result.returncode == 0, result.stderr
    assert figures == {"bit_errors": 0, "decided_bits": 127}


@pytest.mark.parametrize("flipped", [[180], [130, 170, 201, 240, 253]])
def test_flipped_bits_are_counted(tmp_path, flipped):
    level = levels()
    level[flipped] *= -1
    result, figures = run(record(tmp_path, level))
    assert result.returncode == 0, result.stderr
    assert figures == {"bit_errors": len(flipped), "decided_bits": 127}


def test_flips_before_the_window_are_not_counted(tmp_path):
    level = levels()
    level[[40, 90, 120]] *= -1
    result, figures = run(record(tmp_path, level))
    assert figures == {"bit_errors": 0, "decided_bits": 127}


def test_nearly_closed_eye_leaves_bits_undecided(tmp_path):
    level = levels()
    near_zero = [k for k in range(150, 200) if SENT[k] != SENT[k - 1]][:4]
    level[near_zero] = SENT[near_zero] * 0.5e-3
    result, figures = run(record(tmp_path, level))
    assert result.returncode == 0, result.stderr
    assert figures == {"bit_errors": 4, "decided_bits": 123}


@pytest.mark.xfail(strict=True, reason="isolated bits near 0 V inside an open eye "
                   "close it on the plateau but not on the edges, so the largest "
                   "opening moves onto an edge and 1 of the 3 bits is counted")
def test_isolated_samples_near_threshold_are_undecided(tmp_path):
    level = levels()
    level[[150, 151, 220]] = [0.5e-3, -0.9e-3, 0.0]
    result, figures = run(record(tmp_path, level))
    assert result.returncode == 0, result.stderr
    assert figures == {"bit_errors": 3, "decided_bits": 124}


def test_nan_bit_is_undecided(tmp_path):
    time, value = waveform(levels(), LATENCY)
    slot = START + LATENCY + 200 * PERIOD
    value[(time > slot) & (time < slot + PERIOD)] = np.nan
    result, figures = run(write(tmp_path, time, value, name="link.txt"))
    assert result.returncode == 0, result.stderr
    assert figures == {"bit_errors": 1, "decided_bits": 126}


def test_bits_past_the_record_are_errors(tmp_path):
    end = START + LATENCY + 251 * PERIOD
    result, figures = run(record(tmp_path, levels(), end=end))
    assert result.returncode == 0, result.stderr
    assert figures == {"bit_errors": 3, "decided_bits": 124}


def test_inverted_output_fails_every_bit(tmp_path):
    time, value = waveform(levels(), LATENCY)
    result, figures = run(write(tmp_path, time, -value, name="link.txt"))
    assert figures["bit_errors"] == 127


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------
def test_missing_file(tmp_path):
    result, figures = run(tmp_path / "link.txt")
    assert result.returncode == 1 and not figures
    assert "link.txt: no such file" in result.stderr


def test_empty_file(tmp_path):
    (tmp_path / "link.txt").write_text("\n")
    result, figures = run(tmp_path / "link.txt")
    assert result.returncode == 1 and not figures
    assert "file is empty" in result.stderr


def test_garbled_file(tmp_path):
    path = record(tmp_path, levels())
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    result, figures = run(path)
    assert result.returncode == 1 and not figures
    assert "line 1001: non-numeric field" in result.stderr


def test_record_ending_before_the_window(tmp_path):
    result, figures = run(record(tmp_path, levels(), end=START + 100 * PERIOD))
    assert result.returncode == 1 and not figures
    assert "before the first decided bit" in result.stderr
