# ==============================================================================
# test_poles.py  Pole finder against ngspice RC and RLC decks
# ==============================================================================
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tools.poles import PoleError, describe, fit, format_poles, poles
from tools.spice_output import read_response

CASES     = Path(__file__).parent / "cases"
TOLERANCE = 0.03


def near(found, expected, tolerance=TOLERANCE):
    return abs(found / expected - 1) <= tolerance


def simulate(deck, folder):
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_response(folder / deck.replace(".sp", ".txt"))


# ------------------------------------------------------------------------------
# ngspice decks
# ------------------------------------------------------------------------------
def test_rc_pole(tmp_path):
    expected = 1 / (2 * math.pi * 1e3 * 1e-12)
    found = poles(*simulate("rc_pole.sp", tmp_path), order=1)
    assert [entry["kind"] for entry in found] == ["real"]
    assert near(found[0]["hz"], expected)
    assert not near(2 * found[0]["hz"], expected)
    assert not near(found[0]["hz"] / 2, expected)


def test_two_real_poles(tmp_path):
    expected = [1 / (2 * math.pi * 1e3 * 10e-12), 1 / (2 * math.pi * 1e3 * 0.5e-12)]
    found = poles(*simulate("two_pole.sp", tmp_path), order=2)
    assert [entry["kind"] for entry in found] == ["real", "real"]
    for entry, pole in zip(found, expected):
        assert near(entry["hz"], pole)
        assert not near(2 * entry["hz"], pole)


def test_complex_pair(tmp_path):
    resistance, inductance, capacitance = 50, 100e-9, 10e-12
    f0 = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    q = math.sqrt(inductance / capacitance) / resistance
    found = poles(*simulate("rlc_pair.sp", tmp_path), order=2, zeros=0)
    assert [entry["kind"] for entry in found] == ["pair"]
    assert near(found[0]["hz"], f0)
    assert near(found[0]["q"], q)
    assert not near(2 * found[0]["hz"], f0)


# ------------------------------------------------------------------------------
# Synthetic responses
# ------------------------------------------------------------------------------
def test_pole_with_zero_and_gain():
    frequency = np.logspace(5, 10, 101)
    s = 2j * np.pi * frequency
    response = -3e4 * (1 + s / (2 * np.pi * 2e9)) / (
        (1 + s / (2 * np.pi * 1e6)) * (1 + s / (2 * np.pi * 80e6)))
    result = fit(frequency, response, order=2, zeros=1)
    found = describe(result.poles)
    assert near(found[0]["hz"], 1e6) and near(found[1]["hz"], 80e6)
    assert near(abs(result.zeros[0]) / (2 * np.pi), 2e9)
    assert result.error < 1e-6


def test_right_half_plane_pole_is_flagged():
    frequency = np.logspace(6, 9, 61)
    s = 2j * np.pi * frequency
    found = poles(frequency, 1 / (1 - s / (2 * np.pi * 50e6)), order=1)
    assert not found[0]["stable"]
    assert "right half-plane" in format_poles(found)


def test_printout_in_megahertz():
    text = format_poles([{"kind": "real", "hz": 159.1549e6, "q": None, "stable": True},
                         {"kind": "pair", "hz": 1.2e9, "q": 0.8, "stable": True}])
    assert "159.1549 MHz" in text
    assert "1200.0000 MHz  Q 0.800" in text


@pytest.mark.parametrize("frequency, response, order, message", [
    ([1e6, 2e6, 3e6], [1, 1, 1], 2, "points for"),
    ([1e6, 3e6, 2e6, 4e6, 5e6], [1, 1, 1, 1, 1], 1, "increasing"),
    ([1e6, 2e6, 3e6, 4e6, 5e6], [1, 1, np.nan, 1, 1], 1, "NaN"),
    ([1e6, 2e6, 3e6, 4e6, 5e6], [1, 1, 1, 1, 1], 0, "order"),
])
def test_bad_input_is_refused(frequency, response, order, message):
    with pytest.raises(PoleError, match=message):
        fit(np.array(frequency, float), np.array(response, complex), order)
