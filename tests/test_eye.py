# ==============================================================================
# test_eye.py  Eye opening from synthetic and ngspice records
# ==============================================================================
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools.prbs import LENGTH, prbs7

ROOT      = Path(__file__).resolve().parents[1]
PERIOD    = 2.5e-9
START     = 20e-9
BITS      = 2 * LENGTH
EDGE      = 0.3 * PERIOD
STEP      = 10e-12
AMPLITUDE = 0.05
SENT      = np.where(np.array(prbs7(BITS)) == 1, 1.0, -1.0)


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------
def levels(isi=0.2, worse=None, worse_isi=0.5):
    """Bit-centre levels with one post-cursor, larger over the range WORSE."""
    cursor = np.full(BITS, isi)
    if worse is not None:
        cursor[worse[0]:worse[1]] = worse_isi
    previous = np.concatenate([[0.0], SENT[:-1]])
    return AMPLITUDE * (SENT + cursor * previous)


def waveform(level, latency=0.4 * PERIOD, end=None):
    """Raised-cosine edges of EDGE from each output slot boundary."""
    stop = START + latency + (BITS + 3) * PERIOD if end is None else end
    time = np.arange(0.0, stop, STEP)
    value = np.zeros_like(time)
    previous = 0.0
    for index, target in enumerate(level):
        if target != previous:
            phase = np.clip((time - START - latency - index * PERIOD) / EDGE, 0, 1)
            value += (target - previous) * 0.5 * (1 - np.cos(np.pi * phase))
            previous = target
    return time, value


def write(folder, time, value, name="eye.txt"):
    path = folder / name
    np.savetxt(path, np.column_stack([time, value]), fmt=" %.8e")
    return path


def expected(level, indices):
    """Opening over mean swing in percent at the bit centres."""
    ones = level[indices][SENT[indices] > 0]
    zeros = level[indices][SENT[indices] < 0]
    return 100 * (ones.min() - zeros.max()) / (ones.mean() - zeros.mean())


WINDOWS = [np.arange(32, 32 + LENGTH), np.arange(BITS - LENGTH, BITS)]


def run(path, *extra, script="eye.py"):
    command = [sys.executable, str(ROOT / "benches" / script), "--period", str(PERIOD),
               "--start", str(START), "--bits", str(BITS), *extra]
    if path is not None:
        command.append(str(path))
    result = subprocess.run(command, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def near(found, target):
    return abs(found - target) <= 1.0


# ------------------------------------------------------------------------------
# Known openings
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("isi, latency", [(0.2, 0.4 * PERIOD), (0.35, 1.2 * PERIOD)])
def test_known_opening(tmp_path, isi, latency):
    level = levels(isi)
    target = min(expected(level, window) for window in WINDOWS)
    result, figures = run(write(tmp_path, *waveform(level, latency)))
    assert result.returncode == 0, result.stderr
    assert near(figures["opening_pct"], target)
    assert not near(figures["opening_pct"], 2 * target)
    assert not near(figures["opening_pct"], target / 2)
    assert abs(figures["swing_mv"] - 2e3 * AMPLITUDE) < 0.05 * 2e3 * AMPLITUDE


@pytest.mark.parametrize("latency, low, high", [
    (0.4 * PERIOD, 0.4 * PERIOD + EDGE, 1.4 * PERIOD),
    (1.2 * PERIOD, 1.2 * PERIOD + EDGE, 2.0 * PERIOD),
])
def test_centre_follows_latency(tmp_path, latency, low, high):
    result, figures = run(write(tmp_path, *waveform(levels(), latency)))
    assert result.returncode == 0, result.stderr
    assert abs(figures["centre_ps"] * 1e-12 - (low + high) / 2) <= 2 * PERIOD / 250


# ------------------------------------------------------------------------------
# Closed eyes
# ------------------------------------------------------------------------------
def test_inverted_output_is_closed(tmp_path):
    time, value = waveform(levels())
    result, figures = run(write(tmp_path, time, -value))
    assert result.returncode == 0, result.stderr
    assert figures["opening_pct"] < 0
    assert figures["swing_mv"] < 0


def test_latency_beyond_the_search_is_closed(tmp_path):
    result, figures = run(write(tmp_path, *waveform(levels())), "--start", str(START + 2 * PERIOD))
    assert result.returncode == 0, result.stderr
    assert figures["opening_pct"] < 0


def test_reversed_pattern_is_closed(tmp_path):
    time, value = waveform(levels()[::-1])
    result, figures = run(write(tmp_path, time, value))
    assert result.returncode == 0, result.stderr
    assert figures["opening_pct"] < 0


# ------------------------------------------------------------------------------
# Worse of the two pattern periods
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("worse, window", [((40, 60), 0), ((200, 220), 1)])
def test_worse_window_is_reported(tmp_path, worse, window):
    level = levels(worse=worse)
    openings = [expected(level, indices) for indices in WINDOWS]
    assert openings[window] < openings[1 - window] - 10
    result, figures = run(write(tmp_path, *waveform(level)))
    assert result.returncode == 0, result.stderr
    assert near(figures["opening_pct"], openings[window])
    assert f"bits {WINDOWS[window][0]} to {WINDOWS[window][-1]}" in result.stderr


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------
def test_missing_file(tmp_path):
    result, figures = run(tmp_path / "eye.txt")
    assert result.returncode == 1 and not figures
    assert "eye.txt: no such file" in result.stderr


def test_empty_file(tmp_path):
    (tmp_path / "eye.txt").write_text("")
    result, figures = run(tmp_path / "eye.txt")
    assert result.returncode == 1 and not figures
    assert "file is empty" in result.stderr


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:500] + [" 5.0e-09 x.4e-02"] + lines[501:], "line 501: non-numeric"),
    (lambda lines: lines[:500] + [lines[500] + " 1.0e-03"] + lines[501:], "line 501: 3 fields"),
    (lambda lines: lines[:-1] + [lines[-1][:-3]], "non-numeric field"),
    (lambda lines: lines[:-1] + [lines[-1].split()[0]], "1 fields"),
])
def test_garbled_file(tmp_path, damage, message):
    path = write(tmp_path, *waveform(levels()))
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    result, figures = run(path)
    assert result.returncode == 1 and not figures
    assert message in result.stderr


def test_record_too_short(tmp_path):
    path = write(tmp_path, *waveform(levels(), end=START + 200 * PERIOD))
    result, figures = run(path)
    assert result.returncode == 1 and not figures
    assert "the bits asked need" in result.stderr


def test_too_few_bits_asked(tmp_path):
    result, figures = run(write(tmp_path, *waveform(levels())), "--bits", "150")
    assert result.returncode == 1
    assert "no full pattern period" in result.stderr


def test_nan_in_record(tmp_path):
    time, value = waveform(levels())
    value[len(value) // 2] = np.nan
    result, figures = run(write(tmp_path, time, value))
    assert result.returncode == 1
    assert "NaN in the record" in result.stderr


def test_waveform_from_signoff_folder(tmp_path):
    write(tmp_path, *waveform(levels()))
    command = [sys.executable, str(ROOT / "benches/eye.py"), "--period", str(PERIOD),
               "--start", str(START), "--bits", str(BITS)]
    result = subprocess.run(command, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/usr/local/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert "opening_pct = " in result.stdout


def test_scripts_run_from_the_project_root(tmp_path):
    path = write(tmp_path, *waveform(levels()))
    for script in ("eye.py", "link.py"):
        command = [sys.executable, f"benches/{script}", "--period", str(PERIOD),
                   "--start", str(START), "--bits", str(BITS), str(path)]
        result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT,
                                env={"PATH": "/usr/bin:/usr/local/bin"})
        assert result.returncode == 0, result.stderr


def test_tools_import_nothing_from_benches():
    found = [path.name for path in sorted((ROOT / "tools").glob("*.py"))
             if re.search(r"^\s*(from|import)\s+benches\b", path.read_text(), re.M)]
    assert found == []


# ------------------------------------------------------------------------------
# ngspice record
# ------------------------------------------------------------------------------
def test_ngspice_record_of_the_stimulus(tmp_path):
    (tmp_path / "eye.sp").write_text(
        "* stimulus into resistors\n"
        f".include {ROOT / 'benches/stimulus/prbs7.sp'}\n"
        "xpd inp inn photodiode_prbs7 delay=20n\n"
        "rp inp 0 1k\n"
        "rn inn 0 1k\n"
        ".control\n"
        "tran 10p 670n\n"
        "wrdata eye.txt v(inp)-v(inn)\n"
        ".endc\n"
        ".end\n")
    simulation = subprocess.run(["ngspice", "-b", "eye.sp"], cwd=tmp_path,
                                capture_output=True, text=True)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    result, figures = run(tmp_path / "eye.txt")
    assert result.returncode == 0, result.stderr
    assert figures["opening_pct"] > 99
    assert abs(figures["swing_mv"] - 40) < 0.5
    link, counts = run(tmp_path / "eye.txt", script="link.py")
    assert link.returncode == 0, link.stderr
    assert counts == {"bit_errors": 0, "decided_bits": 127}
