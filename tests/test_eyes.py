# ==============================================================================
# test_eyes.py  Eye, BER estimate and sensitivity from synthetic records
# ==============================================================================
import math

import numpy as np
import pytest

from tools.eyes import (CORNERS, Q_TARGET, EyesError, ber, ber_text, best_phase,
                        closed, estimate, log10_ber, main, needed_amplitude,
                        output_noise, pattern_eye, report)
from tools.prbs import prbs7

PERIOD = 2.5e-9
START  = 20e-9
BITS   = 254
STEP   = 10e-12
LEVEL  = 20e-3
ISI    = 4e-3
SENT   = np.where(np.array(prbs7(BITS)) == 1, 1, -1)


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------
def two_level(latency=0.4 * PERIOD, edge=0.3 * PERIOD):
    """Levels of +-LEVEL, less ISI on a bit after a change, raised-cosine edges.

    The opening at the flat top of the bits is 2 LEVEL - ISI.
    """
    previous = np.concatenate([[SENT[0]], SENT[:-1]])
    level = LEVEL * SENT - ISI / 2 * SENT * (SENT != previous)
    time = np.arange(0.0, START + latency + (BITS + 3) * PERIOD, STEP)
    value = np.zeros_like(time)
    before = 0.0
    for index, target in enumerate(level):
        phase = np.clip((time - START - latency - index * PERIOD) / edge, 0, 1)
        value += (target - before) * 0.5 * (1 - np.cos(np.pi * phase))
        before = target
    return time, value


def pulses(latency):
    """cos^2 pulses two bits wide, whose opening peaks only at LATENCY."""
    time = np.arange(0.0, START + (BITS + 3) * PERIOD, PERIOD / 250)
    value = np.zeros_like(time)
    for index, symbol in enumerate(SENT):
        offset = time - START - latency - index * PERIOD
        inside = np.abs(offset) < PERIOD
        value[inside] += LEVEL * symbol * np.cos(np.pi * offset[inside] / (2 * PERIOD))**2
    return time, value


def write(path, time, value):
    np.savetxt(path, np.column_stack([time, value]), fmt=" %.10e")
    return path


def noise_log(path, microvolts):
    path.write_text("Circuit: * noise\n"
                    " Reference value :  1.00000e+04\n"
                    "No. of Data Rows : 241\n"
                    f"onoise_uv = {microvolts:.6e}\n")
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_two_level_gives_known_q_and_ber(tmp_path):
    opening = 2 * LEVEL - ISI
    sigma = opening / (2 * Q_TARGET)
    eye = pattern_eye(write(tmp_path / "eye.txt", *two_level()), START, PERIOD, SENT)
    noise = output_noise(noise_log(tmp_path / "noise.log", sigma * 1e6))
    q, estimated = estimate(eye["opening"], noise)
    assert abs(eye["opening"] - opening) < 1e-4 * opening
    assert abs(noise - sigma) < 1e-6 * sigma
    assert abs(q - Q_TARGET) < 1e-3 * Q_TARGET
    assert abs(estimated - 1e-12) < 0.02e-12


def test_q_is_half_the_opening_over_sigma():
    q, estimated = estimate(0.04, 0.002)
    assert q == pytest.approx(10.0, rel=1e-12)
    assert estimated == pytest.approx(0.5 * math.erfc(10 / math.sqrt(2)), rel=1e-12)


def test_ber_at_q_7034_is_1e_12():
    assert abs(ber(7.034) - 1e-12) < 0.02e-12
    assert ber(0) == pytest.approx(0.5)


def test_ber_beyond_underflow_is_continuous():
    grid = np.linspace(30, 45, 301)
    logs = np.array([log10_ber(q) for q in grid])
    assert np.all(np.diff(logs) < 0)
    assert np.max(np.abs(np.diff(logs, 2))) < 1e-2
    assert ber_text(7.034) == "1.0e-12"
    assert ber_text(40.0) == f"{10 ** (log10_ber(40.0) % 1):.1f}e{math.floor(log10_ber(40.0))}"
    assert ber_text(40.0).endswith("e-350")


def test_no_noise_is_refused():
    with pytest.raises(EyesError, match="not positive"):
        estimate(0.03, 0.0)


# ------------------------------------------------------------------------------
# Best phase
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", ["rising", "falling", "shuffled"])
def test_best_phase_in_any_order(order):
    latency = 0.8 * PERIOD
    time, value = pulses(latency)
    phases = np.arange(100) * PERIOD / 50
    if order == "falling":
        phases = phases[::-1]
    elif order == "shuffled":
        phases = np.random.default_rng(7).permutation(phases)
    indices = np.arange(8, BITS - 2)
    phase, opening, swing = best_phase(time, value, START, PERIOD, indices, SENT, phases)
    assert abs(phase - latency) < 1e-15
    assert opening == pytest.approx(2 * LEVEL, rel=1e-3)
    assert swing == pytest.approx(2 * LEVEL, rel=1e-3)


def test_inverted_record_gives_negative_opening_and_swing(tmp_path):
    time, value = two_level()
    eye = pattern_eye(write(tmp_path / "eye.txt", time, -value), START, PERIOD, SENT)
    assert eye["opening"] < 0 and eye["swing"] < 0


# ------------------------------------------------------------------------------
# Sensitivity
# ------------------------------------------------------------------------------
def test_sensitivity_scales_with_q():
    assert needed_amplitude(10e-6, Q_TARGET) == pytest.approx(10e-6, rel=1e-12)
    assert needed_amplitude(10e-6, 2 * Q_TARGET) == pytest.approx(5e-6, rel=1e-12)
    opening, sigma = 0.03, 300e-6
    once, _ = estimate(opening, sigma)
    twice, _ = estimate(opening, 2 * sigma)
    assert needed_amplitude(10e-6, twice) == pytest.approx(
        2 * needed_amplitude(10e-6, once), rel=1e-12)


@pytest.mark.parametrize("q", [0.0, -3.0])
def test_closed_eye_has_no_sensitivity(q):
    with pytest.raises(EyesError, match="no amplitude"):
        needed_amplitude(10e-6, q)


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------
def test_missing_waveform(tmp_path):
    with pytest.raises(EyesError, match="no such file"):
        pattern_eye(tmp_path / "prbs15.txt", START, PERIOD, SENT)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:500] + [" 5.0e-09 x.4e-02"] + lines[501:], "line 501: non-numeric"),
    (lambda lines: lines[:-1] + [lines[-1].split()[0]], "1 fields"),
    (lambda lines: lines[:len(lines) // 2], "the bits asked need"),
])
def test_garbled_waveform(tmp_path, damage, message):
    path = write(tmp_path / "prbs15.txt", *two_level())
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(EyesError, match=message):
        pattern_eye(path, START, PERIOD, SENT)


def test_missing_noise_log(tmp_path):
    with pytest.raises(EyesError, match="no such file"):
        output_noise(tmp_path / "noise.log")


@pytest.mark.parametrize("text, message", [
    ("onoise_uv = 3.2x+02\n", "is not a number"),
    ("Error: no such vector onoise_total\n", "no figure onoise_uv"),
    ("onoise_uv = 0.000000e+00\n", "not a positive number"),
    ("", "file is empty"),
])
def test_garbled_noise_log(tmp_path, text, message):
    (tmp_path / "noise.log").write_text(text)
    with pytest.raises(EyesError, match=message):
        output_noise(tmp_path / "noise.log")


# ------------------------------------------------------------------------------
# Failures in the table
# ------------------------------------------------------------------------------
def test_failures_are_never_zeros():
    results = [
        {"corner": "tt", "failures": [], "noise": 326e-6, "opening": 30.2e-3,
         "q": 46.3, "ber": ber(46.3), "sensitivity": 3.04e-6, "check": 7.035},
        {"corner": "ss_hot", "failures": ["eye closed"], "noise": 300e-6,
         "opening": -1e-3, "closed": True},
        {"corner": "ff_hot", "failures": ["ngspice failed"]},
    ]
    text = report(results, {"failure": "no such file eye.txt"})
    lines = text.splitlines()
    rules = [index for index, line in enumerate(lines) if line.startswith("===")]
    rows = {line.split()[0]: line.split() for line in lines[rules[1] + 1:rules[2]]}
    assert rows["tt"][1:4] == ["30.20", "326.0", "46.3"]
    assert rows["ss_hot"][1:] == ["closed", "300.0"] + ["failed"] * 4
    assert rows["ff_hot"][1:] == ["failed"] * 6
    assert "BER is an estimate" in text
    assert "ss_hot failed, eye closed." in text
    assert "PRBS7 comparison at tt failed" in text


def test_missing_model_fails_every_corner(tmp_path):
    status = main(["--model", str(tmp_path / "model"), "--transistor",
                   str(tmp_path / "eye.txt"), "--out", str(tmp_path / "eyes"),
                   "--jobs", "1"])
    assert status == 1
    text = (tmp_path / "eyes" / "eyes.rst").read_text()
    for corner in CORNERS:
        assert f"{corner} failed, no header" in text
    assert "PRBS7 comparison at tt failed" in text


def test_inverted_output_is_named(tmp_path):
    time, value = two_level()
    eye = pattern_eye(write(tmp_path / "eye.txt", time, -value), START, PERIOD, SENT)
    assert eye["inverted"] == pytest.approx(2 * LEVEL - ISI, rel=1e-4)
    assert "inverted output opens 36 mV" in closed(eye["opening"], eye["inverted"])
    assert "inverted" not in closed(-1e-3, -2e-3)
