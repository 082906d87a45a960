# ==============================================================================
# test_model.py  Model parameter fit and block-bench reading
# ==============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from tools import ngspice
from tools.model import (BLOCKS, ROOT, SETTINGS, ModelError, block_figures, expand,
                         fit_blocks, gain_mode, main, noise_from_runs, same_polarity,
                         set_gain, set_parameter)
from tools.modelfit import (PHOTODIODE, ModelFitError, Parameters, alc_range,
                            amplifier_zero, derive, fit_noise, fit_poles,
                            follower_lag, higher_lag, higher_pole, lead_time,
                            time_constant)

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
                  follower_ratio=0.98, r_follower=180, r_feedback=654,
                  c_feedback=0.4e-12,
                  c_input=0.16e-12, integrator_unity=150e3, integrator_gain=1800,
                  alc_gm=0.5e-3, alc_range=117e-6, alc_pole=190e3,
                  noise_flat=3.3e-23, noise_rise=6e-40, noise_flicker=6e-17,
                  noise_loop=1.8e-16)
    values.update(changes)
    return Parameters(**values)


def test_plan_values_pass():
    checked = parameters().check()
    side = 0.16e-12 + PHOTODIODE
    plain = 1 / (2 * math.pi * 654 * (0.4e-12 + side))
    assert near(parameters(r_follower=1e-9).pole_input, plain)
    roots = np.roots([180 * 654 * side * 0.4e-12, 654 * (0.4e-12 + side) + 180 * side, 1])
    low, high = sorted(abs(roots) / (2 * math.pi))
    assert near(checked.pole_input, low)
    assert near(checked.pole_follower, high)
    assert checked.pole_input < plain
    assert near(checked.zero, 1 / (2 * math.pi * 654 * 0.4e-12))


def test_zero_follower_resistance_refused():
    with pytest.raises(ModelFitError, match="r_follower"):
        parameters(r_follower=0.0).check()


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
    assert "+ r_follower        = 180" in card
    assert card.count("\n+ ") == 18


FIGURES = {
    "stage1":     {"a1_db": 20 * math.log10(12.9), "pole_mhz": 18.0},
    "ftd":        {"a2_db": 20 * math.log10(1.9)},
    "followers":  {"afb": 0.68, "afb_open": 0.87, "aout": 0.88, "fb_output_ohm": 183.0},
    "fbnet":      {"rf_ohm": 654.0, "cf_ff": 398.0},
    "input":      {"cin_ff": 559.0},
    "alcgm":      {"gm_us": 498.0, "pole_khz": 188.0, "high_ua": 114.0},
    "integrator": {"unity_khz": 152.0, "gain_1hz_db": 65.0},
}
STAGE = {"pole_hz": 18.2e6, "zero_hz": 1.42e9}
POLES = {"pole_higher_hz": 1.4e9, "zero_hz": 620e6, "zero_amplifier_hz": 1.45e9}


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


def test_derive_drives_the_network_through_the_output_resistance():
    found = derive(FIGURES, STAGE, POLES, (3.3e-23, 6e-40, 6e-17, 1.8e-16))
    assert found.r_follower == 183.0
    assert near(found.follower_ratio, 0.88 / 0.87)
    assert not near(found.follower_ratio, 0.88 / 0.68, 0.1)


def test_mid_band_transimpedance_kept_with_the_output_resistance():
    # A Thevenin follower of 183 ohm into R_F gives afb from afb_open
    figures = {name: dict(values) for name, values in FIGURES.items()}
    r_feedback, r_follower, open_gain = 654.0, 183.0, 0.87
    loaded = open_gain * r_feedback / (r_feedback + r_follower)
    figures["followers"].update(afb=loaded, afb_open=open_gain, fb_output_ohm=r_follower)
    found = derive(figures, STAGE, POLES, (3.3e-23, 6e-40, 6e-17, 1.8e-16))
    explicit = 2 * (found.r_feedback + found.r_follower) * found.follower_ratio
    assert near(explicit, 2 * r_feedback * 0.88 / loaded, 1e-9)


def test_follower_lag_is_the_high_root():
    r_follower, r_feedback, c_feedback, side = 180.0, 256.0, 0.26e-12, 0.6e-12
    roots = np.roots([r_follower * r_feedback * side * c_feedback,
                      r_feedback * (c_feedback + side) + r_follower * side, 1])
    assert near(follower_lag(r_follower, r_feedback, c_feedback, side),
                1 / max(abs(roots)))
    assert follower_lag(0.0, r_feedback, c_feedback, side) == 0
    with pytest.raises(ModelFitError, match="negative"):
        follower_lag(-1.0, r_feedback, c_feedback, side)


def tau(hz):
    return 1 / (2 * math.pi * hz)


def test_higher_lag_counts_the_follower_pole_once():
    fitted = {"pole_higher_hz": 1.5e9, "zero_hz": 640e6, "zero_amplifier_hz": 1.42e9}
    same = (640e6, 1.42e9)
    assert near(higher_lag(fitted, same, 0.0), tau(1.5e9))
    assert near(higher_lag(fitted, same, tau(5e9)), tau(1.5e9) - tau(5e9))
    with pytest.raises(ModelFitError, match="no lag"):
        higher_lag(fitted, same, tau(1.4e9))


def test_higher_lag_keeps_the_lead_of_the_zeros_however_split():
    held = (1.13e9, 1.83e9)
    split = {"pole_higher_hz": 1.6e9, "zero_hz": 1.0e9,
             "zero_amplifier_hz": 1 / (1 / 1.13e9 + 1 / 1.83e9 - 1 / 1.0e9)}
    assert near(higher_lag(split, held, 0.0), tau(1.6e9))
    moved = dict(split, zero_amplifier_hz=6.2e9)
    assert higher_lag(moved, held, 0.0) > tau(1.6e9) * 1.1
    with pytest.raises(ModelFitError, match="zero_hz"):
        higher_lag({"pole_higher_hz": 1.6e9}, held, 0.0)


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


def nothing_netlist(folder):
    netlist = folder / "cells.spice"
    netlist.write_text("* nothing\n")
    return netlist


def param_lines(deck, name):
    return [line for line in deck.splitlines()
            if line.replace(" ", "").lower().startswith(f".param{name}=")]


def test_lg_line_set_in_expanded_deck(tmp_path):
    deck = expand(Path("benches/followers.sp"), tmp_path / "header.spice",
                  nothing_netlist(tmp_path))
    assert param_lines(deck, "lg") == [".param lg = 0"]
    low = set_gain(deck, 1, "followers", required=True)
    assert param_lines(low, "lg") == [".param lg = 1"]
    assert "vlg     lg    0     {lg * vdd}" in low
    assert "xfbnet  inp   inn   fbp   fbn   0     lg" in low
    assert low.count("\n") == deck.count("\n")


def test_level_line_set(tmp_path):
    deck = expand(Path("benches/fbnet.sp"), tmp_path / "header.spice",
                  nothing_netlist(tmp_path))
    deck = set_parameter(deck, "level", 0.6523391, "fbnet", required=True)
    assert param_lines(deck, "level") == [".param level = 0.652339"]


def test_deck_without_lg_line(tmp_path):
    deck = expand(Path("benches/stage1.sp"), tmp_path / "header.spice",
                  nothing_netlist(tmp_path))
    assert set_gain(deck, 1, "stage1") == deck
    with pytest.raises(ModelError, match="no line .param lg"):
        set_gain(deck, 1, "stage1", required=True)
    with pytest.raises(ModelError, match="2 lines"):
        set_gain(".param lg = 0\n.param lg = 0\n", 1)


def test_block_benches_carry_lg_where_their_circuit_needs_it():
    for name, (deck, _, depends) in BLOCKS.items():
        lines = param_lines((ROOT / deck).read_text(), "lg")
        assert lines == ([".param lg = 0"] if depends else []), name


def test_settings_come_from_earlier_benches():
    order = list(BLOCKS)
    for target, _, bench, figure in SETTINGS:
        assert order.index(bench) < order.index(target)
        assert figure in BLOCKS[bench][1]


@pytest.mark.parametrize("text, expected", [(None, 0), ("0", 0), ("1", 1), ("1.0", 1),
                                            ("0.0", 0)])
def test_gain_mode_from_environment(text, expected):
    environment = {} if text is None else {"SIGNOFF_LG": text}
    assert gain_mode(environment) == expected


@pytest.mark.parametrize("text", ["2", "0.5", "-1", "high", "", "nan"])
def test_bad_gain_mode_fails(text):
    with pytest.raises(ModelError, match="SIGNOFF_LG"):
        gain_mode({"SIGNOFF_LG": text})


def test_bad_gain_mode_fails_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_LG", "3")
    assert main(["--header", str(tmp_path / "h"), "--netlist", str(tmp_path / "n"),
                 "--dir", str(tmp_path), "--osdi", str(tmp_path / "m.osdi")]) == 1
    assert "SIGNOFF_LG" in capsys.readouterr().err


# Ideal stand-ins for the followers bench: a Thevenin follower of 180 ohm
# from 0.9 o2, a 250 ohm network and fb resting at 0.68 V
STAND_INS = """\
.subckt gumtia_bias vdd vss vbp vbn vbc vcm1 vicm vref pd clampout clampgate
vbp     vbp   vss   1.0
vbn     vbn   vss   0.7
vbc     vbc   vss   0.9
vcm1    vcm1  vss   0.9
vicm    vicm  vss   0.68
vref    vref  vss   0.6
rclamp  clampout vss 1meg
.ends gumtia_bias
.subckt gumtia_ftd vdd vss o1p o1n o1cm o2p o2n fbcm vicm pd
eo2p    o2p   rest  o1p   o1cm  2
eo2n    o2n   rest  o1n   o1cm  2
vrest   rest  vss   1.4
rfbcm   fbcm  vss   1g
.ends gumtia_ftd
.subckt gumtia_fbbuf vdd vss o2p o2n fbp fbn fbcm vbn pd
efp     sourcep shift o2p vss 0.9
efn     sourcen shift o2n vss 0.9
vshift  shift vss   -0.58
rfp     sourcep fbp 180
rfn     sourcen fbn 180
rcmp    fbp   fbcm  1g
rcmn    fbn   fbcm  1g
.ends gumtia_fbbuf
.subckt gumtia_fbnet inp inn fbp fbn vss lg
rp      inp   fbn   250
rn      inn   fbp   250
rlg     lg    vss   1meg
.ends gumtia_fbnet
.subckt gumtia_outbuf vdd vss o2p o2n outp outn vbn pd
eoutp   outp  shift o2p   vss   0.66
eoutn   outn  shift o2n   vss   0.66
vshift  shift vss   -0.1
.ends gumtia_outbuf
"""


def test_followers_bench_output_resistance_known_answer(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(STAND_INS)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    deck = expand(ROOT / "benches/followers.sp", header, netlist)
    deck = set_parameter(set_gain(deck, 1, required=True), "level", 0.64, required=True)
    (tmp_path / "run.sp").write_text(deck)
    log = ngspice.run(tmp_path, "run.sp", "run.log")
    found = block_figures(log, ["afb", "afb_open", "aout", "fb_output_ohm", "standing_ua"])
    assert near(found["fb_output_ohm"], 180, 1e-4)
    assert near(found["afb_open"], 0.9, 1e-4)
    assert near(found["afb"], 0.9 * 250 / 430, 1e-4)
    assert near(found["aout"], 0.66, 1e-4)
    assert near(found["standing_ua"], 1e6 * 0.04 / 430, 1e-3)
    # Thevenin: the loaded and open gains with the network give the same answer
    assert near(250 * (found["afb_open"] / found["afb"] - 1), found["fb_output_ohm"], 1e-3)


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
