# ==============================================================================
# model.py  Model parameters from block benches, model against transistors
# ==============================================================================
import argparse
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tools import ngspice  # noqa: E402
from tools import command_bench  # noqa: E402
from tools.modelfit import (ModelFitError, amplifier_zero, derive, fit_noise,  # noqa: E402
                            higher_pole)
from tools.spice_output import SpiceOutputError, read_figures, read_response  # noqa: E402
from tools.spice_output import read_waveform  # noqa: E402

CELLS   = ROOT / "cells"
MINUTES = 10
CARD    = "model.params"
# Mid band, above the ALC loop and below the closed loop's corner
POLARITY_HZ = 10e6

# Block benches, the figures that the fit takes from each, their files, and
# whether their circuit depends on the gain. input runs first, since the
# followers' standing current and the network's switches take its input level.
BLOCKS = {
    "stage1":     ("benches/stage1.sp",     ["a1_db", "pole_mhz"],                        False),
    "ftd":        ("benches/ftd.sp",        ["a2_db"],                                    False),
    "input":      ("benches/input.sp",      ["cin_ff", "input_level_v"],                  True),
    "followers":  ("benches/followers.sp",  ["afb", "afb_open", "aout", "fb_output_ohm"], True),
    "fbnet":      ("benches/fbnet.sp",      ["rf_ohm", "cf_ff"],                          True),
    "alcgm":      ("benches/alcgm.sp",      ["gm_us", "pole_khz", "high_ua"],             True),
    "integrator": ("benches/integrator.sp", ["unity_khz", "gain_1hz_db"],                 False),
    "loop":       ("benches/loop.sp",       ["t0_db", "pm_deg"],                          True),
    "noise":      ("benches/noise.sp",      ["in_rms_na"],                                True),
    "ac":         ("benches/ac.sp",         ["bw_mhz", "zt_1meg_dbohm"],                  True),
}
# Parameters set from an earlier bench's figure: deck, parameter, bench, figure
SETTINGS = [("followers", "level", "input", "input_level_v"),
            ("fbnet",     "level", "input", "input_level_v")]

# Gain modes of the lg pin, as signoff sets them for a row's at = {lg = ...}
GAIN_VARIABLE = "SIGNOFF_LG"
GAINS         = {0.0: 0, 1.0: 1}

MODEL_DECK = """\
* GUMTIA model, transimpedance and noise at {corner}
.include "{header}"
.include "{card}"
nmodel  inp   inn   outp  outn  gumtia_fit
iphoto  inn   inp   dc 0 ac 1
cpdp    inp   0     0.3p
cpdn    inn   0     0.3p
cloadp  outp  0     100f
cloadn  outn  0     100f

.control
pre_osdi {osdi}
set num_threads=1
ac dec 40 100k 10g
let zt_db = db(v(outp) - v(outn))
meas ac zt_1meg_dbohm find zt_db at=1meg
let corner_db = zt_1meg_dbohm - 3
meas ac bw_hz when zt_db=corner_db fall=1
let bw_mhz = bw_hz / 1e6
print bw_mhz zt_1meg_dbohm
let zt = v(outp) - v(outn)
wrdata zt.txt zt
noise v(outp,outn) iphoto dec 50 1meg 200meg
setplot noise2
let in_rms_na = inoise_total * 1e9
print in_rms_na
noise v(outp,outn) iphoto dec 20 1meg 10g
setplot noise3
wrdata onoise.txt onoise_spectrum
.endc
.end
"""


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Gain
# ------------------------------------------------------------------------------
def gain_mode(environment=None):
    """The lg level, 0 for normal gain and 1 for low gain, from SIGNOFF_LG."""
    environment = os.environ if environment is None else environment
    text = environment.get(GAIN_VARIABLE)
    if text is None:
        return 0
    try:
        value = float(text)
    except ValueError:
        value = None
    if value not in GAINS:
        raise ModelError(f"{GAIN_VARIABLE} = {text!r}, expected 0 or 1")
    return GAINS[value]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
INCLUDE = re.compile(r"""^\s*\.inc(?:lude)?\s+["']?([^"'\s]+)""", re.IGNORECASE)
SUBCKT  = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS    = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


def defined(netlist):
    """Names of the subcircuits that a netlist defines, in lower case."""
    path = Path(netlist)
    if not path.is_file():
        raise ModelError(f"{path}: no such netlist")
    return {match.group(1).lower() for line in path.read_text().splitlines()
            if (match := SUBCKT.match(line))}


def cell_lines(path, known, seen=()):
    """A cell file inlined, less the subcircuits that the netlist brings."""
    path = path.resolve()
    if path in seen:
        return []
    lines, skipping = [], False
    for line in path.read_text().splitlines():
        if skipping:
            skipping = not ENDS.match(line)
            continue
        if (match := SUBCKT.match(line)) and match.group(1).lower() in known:
            skipping = True
            continue
        if match := INCLUDE.match(line):
            lines += cell_lines(path.parent / match.group(1), known, (*seen, path))
            continue
        lines.append(line)
    if skipping:
        raise ModelError(f"{path}: a subcircuit has no .ends")
    return lines


def expand(deck, header, netlist):
    """A bench deck on the sign-off header and netlist.

    Cell files are inlined without the subcircuits that the netlist defines,
    so that drawn cells come from their extraction; other includes are made
    absolute.
    """
    deck = Path(deck)
    if not deck.is_file():
        raise ModelError(f"{deck}: no such bench")
    known = defined(netlist)
    title, *body = deck.read_text().splitlines()
    lines = [title, f'.include "{Path(header).resolve()}"',
             f'.include "{Path(netlist).resolve()}"']
    for line in body:
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = (deck.parent / match.group(1)).resolve()
        if not target.is_file():
            raise ModelError(f"{deck}: included {target} is missing")
        if target.parent == CELLS:
            lines += cell_lines(target, known)
        else:
            lines.append(f'.include "{target}"')
    return "\n".join(lines) + "\n"


def set_parameter(deck, name, value, where="deck", required=False):
    """DECK's text with its line .param NAME = ... set to VALUE.

    Only a line that sets NAME alone is changed. A deck that must take the
    value and has no such line fails, since it would run on its default.
    """
    pattern = re.compile(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*[-+.\w]+\s*$",
                         re.IGNORECASE)
    lines = deck.splitlines()
    found = [number for number, line in enumerate(lines) if pattern.match(line)]
    if len(found) > 1:
        raise ModelError(f"{where}: {len(found)} lines of .param {name}")
    if required and not found:
        raise ModelError(f"{where}: no line .param {name} = ..., so {name} would "
                         f"keep its default")
    for number in found:
        lines[number] = f".param {name} = {value:.6g}"
    return "\n".join(lines) + "\n"


def set_gain(deck, gain, where="deck", required=False):
    """DECK's text with its .param lg line set to GAIN, 0 or 1."""
    return set_parameter(deck, "lg", gain, where, required)


def simulate(folder, deck):
    """Runs DECK in FOLDER and returns its log's path."""
    try:
        return ngspice.run(folder, deck, "run.log", MINUTES)
    except ngspice.NgspiceError as error:
        raise ModelError(f"{Path(folder).name}: {error}") from error


def block_figures(log, names):
    try:
        figures = read_figures(log)
    except SpiceOutputError as error:
        raise ModelError(str(error)) from error
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{log}: no figure {missing[0]}")
    return figures


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def run_blocks(folder, header, netlist, gain=0):
    figures = {}
    for name, (deck, names, depends) in BLOCKS.items():
        place = folder / name
        place.mkdir(parents=True, exist_ok=True)
        text = set_gain(expand(ROOT / deck, header, netlist), gain, deck, depends)
        for target, parameter, bench, figure in SETTINGS:
            if target == name:
                text = set_parameter(text, parameter, figures[bench][figure], deck, True)
        (place / "run.sp").write_text(text)
        figures[name] = block_figures(simulate(place, "run.sp"), names)
    return figures


def fit_blocks(folder, figures):
    """Parameters from the block benches, with the noise still zero."""
    try:
        stage = amplifier_zero(*read_response(folder / "stage1" / "a1.txt"))
        poles = higher_pole(*read_response(folder / "loop" / "loop.txt"))
        return derive(figures, stage, poles, (0.0, 0.0, 0.0, 0.0)), poles
    except (SpiceOutputError, ModelFitError) as error:
        raise ModelError(str(error)) from error


def run_model(folder, parameters, header, osdi, corner, name="model"):
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    card = place / CARD
    card.write_text(parameters.card())
    (place / "run.sp").write_text(MODEL_DECK.format(
        corner=corner, header=Path(header).resolve(), card=card.resolve(),
        osdi=Path(osdi).resolve()))
    return block_figures(simulate(place, "run.sp"), ["bw_mhz", "zt_1meg_dbohm",
                                                     "in_rms_na"])


def output_rms(frequency, density):
    """rms of a noise density over its frequencies, integrated in log f."""
    integrand = density ** 2 * frequency
    steps = np.diff(np.log(frequency))
    return float(np.sqrt(np.sum((integrand[1:] + integrand[:-1]) / 2 * steps)))


def fit_model_noise(folder, parameters, header, osdi, corner):
    """Noise parts fitted to the transistors' output density.

    A first model run with 1 V^2/Hz of loop noise alone gives the model's
    transimpedance and the loop noise's path to the outputs.
    """
    unit = replace(parameters, noise_flat=0.0, noise_rise=0.0, noise_flicker=0.0,
                   noise_loop=1.0)
    run_model(folder, unit, header, osdi, corner, "model_unit")
    return noise_from_runs(folder, parameters)


def noise_from_runs(folder, parameters):
    try:
        frequency, density = read_waveform(folder / "noise" / "onoise.txt")
        unit_frequency, loop_unit = read_waveform(folder / "model_unit" / "onoise.txt")
        if unit_frequency.shape != frequency.shape or not np.allclose(
                unit_frequency, frequency, rtol=1e-6):
            raise ModelError("model and transistor noise runs differ in frequency")
        zt_frequency, zt = read_response(folder / "model_unit" / "zt.txt")
        transimpedance = np.exp(np.interp(np.log(frequency), np.log(zt_frequency),
                                          np.log(np.abs(zt))))
        flat, rise, flicker, loop = fit_noise(frequency, density, transimpedance,
                                              loop_unit)
        return replace(parameters, noise_flat=flat, noise_rise=rise,
                       noise_flicker=flicker, noise_loop=loop).check()
    except (SpiceOutputError, ModelFitError) as error:
        raise ModelError(str(error)) from error


def same_polarity(folder, at=POLARITY_HZ):
    """Refuses a model whose output difference is inverted against the transistors'."""
    try:
        signs = []
        for bench in ("ac", "model"):
            frequency, zt = read_response(folder / bench / "zt.txt")
            signs.append(np.sign(zt[np.argmin(np.abs(frequency - at))].real))
    except SpiceOutputError as error:
        raise ModelError(str(error)) from error
    if signs[0] != signs[1] or signs[0] == 0:
        raise ModelError(f"the model's output is inverted against the transistors' "
                         f"at {at / 1e6:g} MHz")


def wide_noise(folder):
    """Output noise rms of the transistors and the model, 1 MHz to 10 GHz."""
    try:
        return {f"{name}_wide_uv": 1e6 * output_rms(*read_waveform(folder / bench / "onoise.txt"))
                for name, bench in (("transistor", "noise"), ("model", "model"))}
    except SpiceOutputError as error:
        raise ModelError(str(error)) from error


def report(parameters, poles, figures, model):
    transistor = figures["ac"]["bw_mhz"]
    error = 100 * abs(model["bw_mhz"] - transistor) / transistor
    lines = [
        ("loop_gain_db",          20 * np.log10(parameters.loop_gain)),
        ("loop_bench_t0_db",      figures["loop"]["t0_db"]),
        ("pole_amplifier_mhz",    parameters.pole_amplifier / 1e6),
        ("loop_fit_pa_mhz",       poles["pole_amplifier_hz"] / 1e6),
        ("zero_amplifier_mhz",    parameters.zero_amplifier / 1e6),
        ("loop_fit_za_mhz",       poles["zero_amplifier_hz"] / 1e6),
        ("pole_input_mhz",        parameters.pole_input / 1e6),
        ("loop_fit_pin_mhz",      poles["pole_input_hz"] / 1e6),
        ("zero_mhz",              parameters.zero / 1e6),
        ("loop_fit_z_mhz",        poles["zero_hz"] / 1e6),
        ("pole_higher_mhz",       parameters.pole_higher / 1e6),
        ("loop_fit_ph_mhz",       poles["pole_higher_hz"] / 1e6),
        ("pole_follower_mhz",     parameters.pole_follower / 1e6),
        ("r_follower_ohm",        parameters.r_follower),
        ("r_feedback_ohm",        parameters.r_feedback),
        ("follower_ratio",        parameters.follower_ratio),
        ("c_total_ff",            parameters.c_total * 1e15),
        ("zt_dbohm",              model["zt_1meg_dbohm"]),
        ("transistor_zt_dbohm",   figures["ac"]["zt_1meg_dbohm"]),
        ("noise_na",              model["in_rms_na"]),
        ("transistor_noise_na",   figures["noise"]["in_rms_na"]),
        ("output_noise_uv",       model["model_wide_uv"]),
        ("transistor_output_noise_uv", model["transistor_wide_uv"]),
        ("transistor_bw_mhz",     transistor),
        ("bw_mhz",                model["bw_mhz"]),
        ("bw_error_pct",          error),
    ]
    return "\n".join(f"{name} = {value:.5g}" for name, value in lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model parameters from block "
                                     "benches, and the model's bandwidth against "
                                     "the transistors'.")
    parser.add_argument("--osdi", type=Path, default=ROOT / "build" / "gumtia.osdi")
    command_bench.add_arguments(parser, top=False)
    args = parser.parse_args(argv)
    try:
        gain = gain_mode()
        unset = command_bench.missing(args, command_bench.NETLIST)
        if unset:
            raise ModelError(unset)
        if not args.osdi.is_file():
            raise ModelError(f"{args.osdi}: no compiled model, run make model")
        figures = run_blocks(args.dir, args.header, args.netlist, gain)
        parameters, poles = fit_blocks(args.dir, figures)
        parameters = fit_model_noise(args.dir, parameters, args.header, args.osdi,
                                     args.corner)
        model = run_model(args.dir, parameters, args.header, args.osdi, args.corner)
        same_polarity(args.dir)
        model.update(wide_noise(args.dir))
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(report(parameters, poles, figures, model))
    return 0


if __name__ == "__main__":
    sys.exit(main())
