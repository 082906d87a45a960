# ==============================================================================
# test_model.py  Model parameter fit and block-bench reading
# ==============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from tools.model import (ModelError, block_figures, expand, fit_blocks, noise_from_runs,
                         same_polarity)
from tools.modelfit import (PHOTODIODE, ModelFitError, Parameters, alc_range,
                            amplifier_zero, derive, fit_noise, fit_poles,
                            higher_pole, lead_time, time_constant)

TOLERANCE = 0.01


def near(found, expected, tolerance=TOLERANCE):
    return abs(found / expected - 1) <= tolerance


def response(frequency, gain, poles, zeros=(), pairs=()):
    s = 2j * math.pi * np.asarray(frequency)
    value = gain * np.ones_like(s)
    for zero in zeros:
        value = value * (1 + s / (2 * math.pi * zero))
    for pole in poles:
        value = value / (1 + s / (2 * math.pi * pole))
    for hz, q in pairs:
        omega = 2 * math.pi * hz
        value = value / (1 + s / (q * omega) + (s / omega) ** 2)
    return value


FREQUENCY = np.logspace(5, 10, 201)


# ------------------------------------------------------------------------------
# Response fit
# ------------------------------------------------------------------------------
def test_two_poles_and_zero_recovered():
    loop = response(FREQUENCY, 25, [18e6, 280e6], [600e6])
    entries, zeros, error = fit_poles(FREQUENCY, loop, order=2, zeros=1)
    assert error < 1e-6
    assert [entry["kind"] for entry in entries] == ["real", "real"]
    assert near(entries[0]["hz"], 18e6)
    assert near(entries[1]["hz"], 280e6)
    assert not near(entries[0]["hz"], 36e6)
    assert near(abs(zeros[0]) / (2 * math.pi), 600e6)
    assert zeros[0].real < 0


LOOP_POLES = [18e6, 280e6, 4.8e9]
LOOP_ZEROS = [600e6, 1.4e9]
LOOP_PAIRS = [(3.3e9, 0.57)]
HIGHER_TAU = 1 / (2 * math.pi * 4.8e9) + 1 / (0.57 * 2 * math.pi * 3.3e9)


def test_higher_poles_lumped_by_time_constant():
    loop = response(FREQUENCY, 25, LOOP_POLES, LOOP_ZEROS, LOOP_PAIRS)
    found = higher_pole(FREQUENCY, loop, order=5)
    assert near(found["pole_amplifier_hz"], 18e6)
    assert near(found["pole_input_hz"], 280e6)
    assert near(found["zero_hz"], 600e6)
    assert near(found["zero_amplifier_hz"], 1.4e9)
    assert near(found["pole_higher_hz"], 1 / (2 * math.pi * HIGHER_TAU))
    assert not near(found["pole_higher_hz"], 4.8e9, 0.5)


def test_higher_pole_takes_the_lag_of_a_right_half_plane_zero():
    loop = response(FREQUENCY, 25, LOOP_POLES, [*LOOP_ZEROS, -30e9], LOOP_PAIRS)
    found = higher_pole(FREQUENCY, loop, order=5)
    tau = HIGHER_TAU + 1 / (2 * math.pi * 30e9)
    assert near(found["pole_higher_hz"], 1 / (2 * math.pi * tau))
    assert not near(found["pole_higher_hz"], 1 / (2 * math.pi * HIGHER_TAU))


def test_lead_time_of_zeros():
    left, right = -2 * math.pi * 1e9, 2 * math.pi * 4e9
    assert near(lead_time([left, right]), 1 / (2 * math.pi * 1e9) - 1 / (2 * math.pi * 4e9))
    pair = 2 * math.pi * 2e9 * np.exp(1j * np.array([0.75, -0.75]) * math.pi)
    assert near(lead_time(pair), 2 * math.cos(0.25 * math.pi) / (2 * math.pi * 2e9))


def test_right_half_plane_held_zero_refused():
    loop = response(FREQUENCY, 25, LOOP_POLES, [600e6, -1.4e9], LOOP_PAIRS)
    with pytest.raises(ModelFitError, match="negative"):
        higher_pole(FREQUENCY, loop, order=5)


def test_loop_without_lead_zero_refused():
    loop = response(FREQUENCY, 25, LOOP_POLES, [600e6], LOOP_PAIRS)
    with pytest.raises(ModelFitError, match="loop fit"):
        higher_pole(FREQUENCY, loop, order=5, limit=1e-3)


def test_time_constant_of_pair_and_real_pole():
    entries = [{"kind": "real", "hz": 1e9, "q": None},
               {"kind": "pair", "hz": 2e9, "q": 0.5}]
    assert near(time_constant(entries), 2 / (2 * math.pi * 1e9))


def test_negative_pole_refused():
    s = 2j * math.pi * FREQUENCY
    unstable = 25 / ((1 + s / (2 * math.pi * 18e6)) * (1 - s / (2 * math.pi * 280e6)))
    with pytest.raises(ModelFitError, match="negative"):
        fit_poles(FREQUENCY, unstable, order=2, zeros=0)


def test_complex_low_poles_refused():
    loop = response(FREQUENCY, 25, [4.8e9], LOOP_ZEROS, [(100e6, 2.0)])
    with pytest.raises(ModelFitError, match="not both real"):
        higher_pole(FREQUENCY, loop, order=3)


def test_poor_loop_fit_refused():
    loop = response(FREQUENCY, 25, LOOP_POLES, LOOP_ZEROS, LOOP_PAIRS)
    rough = loop * (1 + 0.02 * np.sin(np.log(FREQUENCY) * 7))
    assert higher_pole(FREQUENCY, rough, order=5)["error"] > 0.01
    with pytest.raises(ModelFitError, match="error"):
        higher_pole(FREQUENCY, rough, order=5, limit=0.01)


# ------------------------------------------------------------------------------
# First-stage zero
# ------------------------------------------------------------------------------
STAGE_FREQUENCY = np.logspace(4, 10, 241)


def stage(poles=(19.7e6, 5.6e9, 50e9), zeros=(1.4e9, -23e9)):
    return response(STAGE_FREQUENCY, 13, poles, zeros)


def test_stage_pole_and_zero_recovered():
    found = amplifier_zero(STAGE_FREQUENCY, stage())
    assert found["error"] < 1e-6
    assert near(found["pole_hz"], 19.7e6)
    assert near(found["zero_hz"], 1.4e9)
    assert not near(found["zero_hz"], 2.8e9)
    assert not near(found["zero_hz"], 0.7e9)


def test_stage_zero_below_pole_refused():
    with pytest.raises(ModelFitError, match="swapped"):
        amplifier_zero(STAGE_FREQUENCY, stage(zeros=(5e6, -23e9)))


def test_stage_right_half_plane_zero_refused():
    with pytest.raises(ModelFitError, match="negative"):
        amplifier_zero(STAGE_FREQUENCY, stage(zeros=(-1.4e9, -23e9)))


def test_stage_bad_response_refused():
    bad = stage()
    bad[100] = np.nan
    with pytest.raises(ModelFitError, match="NaN"):
        amplifier_zero(STAGE_FREQUENCY, bad)
    with pytest.raises(ModelFitError, match="shape"):
        amplifier_zero(STAGE_FREQUENCY, stage()[:-1])


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
def parameters(**changes):
    values = dict(loop_gain=21.4, pole_amplifier=18e6, zero_amplifier=1.4e9,
                  pole_higher=1.4e9,
                  follower_ratio=1.29, r_feedback=654, c_feedback=0.4e-12,
                  c_input=0.16e-12, integrator_unity=150e3, integrator_gain=1800,
                  alc_gm=0.5e-3, alc_range=117e-6, alc_pole=190e3,
                  noise_flat=3.3e-23, noise_rise=6e-40, noise_flicker=6e-17,
                  noise_loop=1.8e-16)
    values.update(changes)
    return Parameters(**values)


def test_plan_values_pass():
    checked = parameters().check()
    assert near(checked.pole_input, 1 / (2 * math.pi * 654 * (0.56e-12 + PHOTODIODE)))
    assert near(checked.zero, 1 / (2 * math.pi * 654 * 0.4e-12))


def test_swapped_poles_refused_both_ways():
    with pytest.raises(ModelFitError, match="swapped"):
        parameters(pole_amplifier=400e6).check()
    with pytest.raises(ModelFitError, match="swapped"):
        parameters(pole_higher=100e6).check()


def test_zero_below_amplifier_pole_refused():
    with pytest.raises(ModelFitError, match="zero swapped"):
        parameters(zero_amplifier=10e6).check()


def test_negative_value_refused():
    with pytest.raises(ModelFitError, match="c_input"):
        parameters(c_input=-0.05e-12).check()
    with pytest.raises(ModelFitError, match="noise_flat"):
        parameters(noise_flat=float("nan")).check()


def test_card_lists_every_parameter():
    card = parameters().card()
    assert card.startswith(".model gumtia_fit gumtia_model")
    assert "+ loop_gain         = 21.4" in card
    assert "+ zero_amplifier    = 1.4e+09" in card
    assert card.count("\n+ ") == 17


FIGURES = {
    "stage1":     {"a1_db": 20 * math.log10(12.9), "pole_mhz": 18.0},
    "ftd":        {"a2_db": 20 * math.log10(1.9)},
    "followers":  {"afb": 0.68, "afb_open": 0.87, "follower_ratio": 1.29},
    "fbnet":      {"rf_ohm": 654.0, "cf_ff": 398.0},
    "input":      {"cin_ff": 559.0},
    "alcgm":      {"gm_us": 498.0, "pole_khz": 188.0, "high_ua": 114.0},
    "integrator": {"unity_khz": 152.0, "gain_1hz_db": 65.0},
}
STAGE = {"pole_hz": 18.2e6, "zero_hz": 1.42e9}
POLES = {"pole_higher_hz": 1.4e9}


def test_derive_takes_the_open_follower_gain():
    found = derive(FIGURES, STAGE, POLES, (3.3e-23, 6e-40, 6e-17, 1.8e-16))
    assert near(found.loop_gain, 12.9 * 1.9 * 0.87)
    assert not near(found.loop_gain, 12.9 * 1.9 * 0.68, 0.1)
    assert near(found.c_input, 161e-15)
    assert near(found.pole_amplifier, 18e6)
    assert near(found.zero_amplifier, 1.42e9)
    assert near(found.alc_gm, 498e-6)


def test_derive_missing_figure_fails():
    figures = {name: dict(values) for name, values in FIGURES.items()}
    del figures["followers"]["afb_open"]
    with pytest.raises(ModelFitError, match="afb_open"):
        derive(figures, STAGE, POLES, (3.3e-23, 6e-40, 6e-17, 1.8e-16))


def test_alc_range_recovered():
    gm, limit = 0.5e-3, 120e-6
    current = limit * math.tanh(gm * 0.5 / limit)
    assert near(alc_range(gm, current), limit)
    with pytest.raises(ModelFitError):
        alc_range(gm, -current)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
NOISE_FREQUENCY = np.logspace(6, 10, 81)
TRANSIMPEDANCE  = 1600 / np.sqrt(1 + (NOISE_FREQUENCY / 4e8) ** 4)
LOOP_UNIT       = (0.8 * (NOISE_FREQUENCY / 3e8) / np.sqrt(1 + (NOISE_FREQUENCY / 3e8) ** 2)
                   / np.sqrt(1 + (NOISE_FREQUENCY / 1.5e9) ** 2))


def output_density(flat, rise, flicker, loop):
    current = flat + rise * NOISE_FREQUENCY ** 2 + flicker / NOISE_FREQUENCY
    return np.sqrt(TRANSIMPEDANCE ** 2 * current + loop * LOOP_UNIT ** 2)


def test_noise_parts_recovered():
    density = output_density(3.3e-23, 6e-40, 6e-17, 1.8e-16)
    found = fit_noise(NOISE_FREQUENCY, density, TRANSIMPEDANCE, LOOP_UNIT)
    for value, expected in zip(found, (3.3e-23, 6e-40, 6e-17, 1.8e-16)):
        assert near(value, expected)
    assert not near(found[3], 2 * 1.8e-16)


def test_noise_part_not_present_comes_out_zero():
    density = output_density(3.3e-23, 0.0, 6e-17, 1.8e-16)
    flat, rise, flicker, loop = fit_noise(NOISE_FREQUENCY, density, TRANSIMPEDANCE,
                                          LOOP_UNIT)
    assert rise == 0
    assert near(flat, 3.3e-23)
    assert near(loop, 1.8e-16)


def test_noise_fit_refuses_bad_density():
    for bad in (np.full(81, np.nan), np.zeros(81), -output_density(3e-23, 0, 0, 0)):
        with pytest.raises(ModelFitError):
            fit_noise(NOISE_FREQUENCY, bad, TRANSIMPEDANCE, LOOP_UNIT)
    with pytest.raises(ModelFitError, match="shape"):
        fit_noise(NOISE_FREQUENCY[:-1], output_density(3e-23, 0, 0, 1e-16),
                  TRANSIMPEDANCE, LOOP_UNIT)


def test_noise_fit_needs_a_flat_part():
    density = output_density(0.0, 0.0, 0.0, 1.8e-16)
    with pytest.raises(ModelFitError, match="flat part"):
        fit_noise(NOISE_FREQUENCY, density, TRANSIMPEDANCE, LOOP_UNIT)


# ------------------------------------------------------------------------------
# Block-bench output
# ------------------------------------------------------------------------------
def test_block_figures_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: stage1\na1_db = 2.22e+01\npole_mhz = 1.8e+01\n")
    assert block_figures(log, ["a1_db", "pole_mhz"]) == {"a1_db": 22.2, "pole_mhz": 18.0}


def test_block_figures_missing_or_garbled_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("a1_db = 2.22e+01\n")
    with pytest.raises(ModelError, match="pole_mhz"):
        block_figures(log, ["a1_db", "pole_mhz"])
    log.write_text("a1_db = 2.22e+01\npole_mhz = 1.8e+0x1\n")
    with pytest.raises(ModelError, match="not a number"):
        block_figures(log, ["a1_db", "pole_mhz"])
    with pytest.raises(ModelError, match="no such file"):
        block_figures(tmp_path / "absent.log", ["a1_db"])


def response_text(frequency, values):
    return "".join(f"{f:.9e} {v.real:.9e} {v.imag:.9e}\n" for f, v in zip(frequency, values))


def write(folder, name, text):
    (folder / name).parent.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def write_blocks(folder):
    loop = response(FREQUENCY, 25, LOOP_POLES, LOOP_ZEROS, LOOP_PAIRS)
    write(folder, "loop/loop.txt", response_text(FREQUENCY, loop))
    write(folder, "stage1/a1.txt", response_text(STAGE_FREQUENCY, stage()))


def test_fit_blocks_from_files(tmp_path):
    write_blocks(tmp_path)
    found, poles = fit_blocks(tmp_path, FIGURES)
    assert near(poles["pole_amplifier_hz"], 18e6)
    assert near(found.zero_amplifier, 1.4e9)
    assert found.noise_flat == 0 and found.noise_loop == 0


@pytest.mark.parametrize("name", ["loop/loop.txt", "stage1/a1.txt"])
def test_fit_blocks_garbled_response_fails(tmp_path, name):
    write_blocks(tmp_path)
    write(tmp_path, name, "1e6 2.5e1 -1.0e0\n2e6 2.4e1 nonsense\n")
    with pytest.raises(ModelError, match="non-numeric"):
        fit_blocks(tmp_path, FIGURES)


@pytest.mark.parametrize("name", ["loop/loop.txt", "stage1/a1.txt"])
def test_fit_blocks_missing_response_fails(tmp_path, name):
    write_blocks(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(ModelError, match="no such file"):
        fit_blocks(tmp_path, FIGURES)


def test_fit_blocks_stage_without_zero_fails(tmp_path):
    write_blocks(tmp_path)
    flat = stage(zeros=(-23e9,))
    write(tmp_path, "stage1/a1.txt", response_text(STAGE_FREQUENCY, flat))
    with pytest.raises(ModelError, match="stage fit"):
        fit_blocks(tmp_path, FIGURES)


def write_noise_runs(folder, density, unit=LOOP_UNIT):
    write(folder, "noise/onoise.txt",
          "".join(f"{f:.9e} {d:.9e}\n" for f, d in zip(NOISE_FREQUENCY, density)))
    write(folder, "model_unit/onoise.txt",
          "".join(f"{f:.9e} {d:.9e}\n" for f, d in zip(NOISE_FREQUENCY, unit)))
    write(folder, "model_unit/zt.txt",
          "".join(f"{f:.9e} {z:.9e} 0\n" for f, z in zip(NOISE_FREQUENCY, TRANSIMPEDANCE)))


def test_noise_from_runs(tmp_path):
    write_noise_runs(tmp_path, output_density(3.3e-23, 0.0, 6e-17, 1.8e-16))
    found = noise_from_runs(tmp_path, parameters())
    assert near(found.noise_flat, 3.3e-23)
    assert near(found.noise_loop, 1.8e-16)
    assert found.loop_gain == 21.4


def test_noise_from_runs_missing_or_garbled_fails(tmp_path):
    write_noise_runs(tmp_path, output_density(3.3e-23, 0.0, 6e-17, 1.8e-16))
    (tmp_path / "noise" / "onoise.txt").unlink()
    with pytest.raises(ModelError, match="no such file"):
        noise_from_runs(tmp_path, parameters())
    write(tmp_path, "noise/onoise.txt", "1e6 1.6e-08\n2e6 1,2e-08\n")
    with pytest.raises(ModelError, match="non-numeric"):
        noise_from_runs(tmp_path, parameters())


def test_noise_from_runs_on_other_grids_fails(tmp_path):
    write_noise_runs(tmp_path, output_density(3.3e-23, 0.0, 6e-17, 1.8e-16),
                     LOOP_UNIT[:-1])
    with pytest.raises(ModelError, match="differ in frequency"):
        noise_from_runs(tmp_path, parameters())


# ------------------------------------------------------------------------------
# Decks on the sign-off netlist
# ------------------------------------------------------------------------------
def test_expand_takes_drawn_cells_from_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gumtia_fbnet inp inn fbp fbn vss\n"
                       "r1 inp fbn 654\nr2 inn fbp 654\n.ends gumtia_fbnet\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    deck = expand(Path("benches/fbnet.sp"), header, netlist)
    lines = deck.splitlines()
    assert lines[0].startswith("* GUMTIA feedback network")
    assert lines[1] == f'.include "{header.resolve()}"'
    assert lines[2] == f'.include "{netlist.resolve()}"'
    assert ".subckt gumtia_fbnet" not in deck.lower()
    assert "xdut    inp   inn   fbp   fbn   0" in deck


def test_expand_inlines_cells_not_in_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* nothing\n")
    deck = expand(Path("benches/fbnet.sp"), tmp_path / "header.spice", netlist)
    assert deck.lower().count(".subckt gumtia_fbnet") == 1


def test_expand_missing_include_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* title\n.include absent.sp\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* nothing\n")
    with pytest.raises(ModelError, match="missing"):
        expand(bench, tmp_path / "header.spice", netlist)


# ------------------------------------------------------------------------------
# Polarity
# ------------------------------------------------------------------------------
def write_zt(folder, bench, sign):
    (folder / bench).mkdir()
    rows = [f"{f:.6e} {sign * 1600.0:.6e} {-50.0:.6e}\n" for f in (1e6, 1e7, 1e8)]
    (folder / bench / "zt.txt").write_text("".join(rows))


def test_same_polarity_passes(tmp_path):
    write_zt(tmp_path, "ac", 1)
    write_zt(tmp_path, "model", 1)
    same_polarity(tmp_path)


def test_inverted_model_refused(tmp_path):
    write_zt(tmp_path, "ac", 1)
    write_zt(tmp_path, "model", -1)
    with pytest.raises(ModelError, match="inverted"):
        same_polarity(tmp_path)


def test_polarity_without_model_response_fails(tmp_path):
    write_zt(tmp_path, "ac", 1)
    with pytest.raises(ModelError, match="no such file"):
        same_polarity(tmp_path)
