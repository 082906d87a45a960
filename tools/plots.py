# ==============================================================================
# plots.py  Datasheet curves from fresh bench runs
# ==============================================================================
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tools.eyes import LEAD  # noqa: E402
from tools.spice_output import (SpiceOutputError, read_named, read_response,  # noqa: E402
                                read_waveform)

CORNERS  = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
PERIOD   = 2.5e-9
START    = 20e-9
WARMUP   = 32
SETTLING = 12e-6

# Vector order of the wrdata files
STEP     = {"vod": "vod", "vint": "v(xdut.vint)"}
STARTUP  = {"vdd": "v(vdd)", "outp": "v(outp)", "outn": "v(outn)",
            "vbn": "v(xdut.xopen.vbn)", "vint": "v(xdut.vint)"}


def named(path, vector):
    time, vectors = read_named(path)
    if vector not in vectors:
        raise SpiceOutputError(f"{path}: no vector {vector}")
    return time, vectors[vector]


# ------------------------------------------------------------------------------
# Transimpedance
# ------------------------------------------------------------------------------
def response_plot(folder, out):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        frequency, zt = read_response(folder / corner / "zt.txt")
        axis.semilogx(frequency, 20 * np.log10(np.abs(zt)), label=corner)
    axis.set_xlim(1e6, 3e9)
    axis.set_ylim(45, 70)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("Zt (dBohm)")
    axis.set_title("Transimpedance, extracted core, signoff sim ac")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------
def eye_plot(path, out):
    time, value = read_waveform(path)
    keep = time >= START + WARMUP * PERIOD
    time, value = time[keep], value[keep]
    phase = (time - START) % (2 * PERIOD)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    breaks = np.flatnonzero(np.diff(phase) < 0) + 1
    for part_time, part_value in zip(np.split(phase, breaks), np.split(value, breaks)):
        axis.plot(part_time * 1e9, part_value * 1e3, color="tab:blue", linewidth=0.4)
    axis.set_xlabel("time in two bit periods (ns)")
    axis.set_ylabel("outp - outn (mV)")
    axis.set_title("Eye at 400 Mb/s, PRBS7, tt, extracted core, signoff sim eye")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


# ------------------------------------------------------------------------------
# Input noise
# ------------------------------------------------------------------------------
def noise_plot(folder, out):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        frequency, density = read_waveform(folder / corner / "inoise.txt")
        axis.semilogx(frequency, density * 1e12, label=corner)
    axis.set_xlim(1e6, 2e8)
    axis.set_ylim(bottom=0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (pA/sqrt(Hz))")
    axis.set_title("Input noise current, extracted core, signoff sim noise")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    figure.savefig(out)


# ------------------------------------------------------------------------------
# Ambient step
# ------------------------------------------------------------------------------
def step_plot(path, out):
    time, vod = named(path, STEP["vod"])
    _, vint = named(path, STEP["vint"])
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 3.6), dpi=100)
    top.plot(time * 1e6, vod * 1e3, color="tab:blue", linewidth=0.8)
    top.set_ylabel("outp - outn (mV)")
    bottom.plot(time * 1e6, vint, color="tab:red", linewidth=0.8)
    bottom.set_ylabel("vint (V)")
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(time[0] * 1e6, time[-1] * 1e6)
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    top.set_title("50 uA ambient step into inp at 1 us, tt, extracted core,\n"
                  "signoff sim dcstep --samples 0", fontsize=10)
    figure.align_ylabels()
    figure.tight_layout()
    figure.savefig(out)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------
def startup_plot(path, out):
    vectors = {}
    for name, vector in STARTUP.items():
        time, vectors[name] = named(path, vector)
    supply = vectors["vdd"]
    ramp = time[np.argmax(supply >= 0.999 * supply[-1])]
    common = (vectors["outp"] + vectors["outn"]) / 2
    difference = vectors["outp"] - vectors["outn"]
    figure, (levels, output) = plt.subplots(
        2, 1, sharex=True, figsize=(6, 3.6), dpi=100,
        gridspec_kw={"height_ratios": [3, 2]})
    levels.plot(time * 1e6, supply, label="vdd", linewidth=0.8)
    levels.plot(time * 1e6, vectors["vint"], label="vint", linewidth=0.8)
    levels.plot(time * 1e6, vectors["vbn"], label="vbn", linewidth=0.8)
    levels.plot(time * 1e6, common, label="output common mode", linewidth=0.8)
    levels.set_ylim(-0.1, 2.0)
    levels.set_ylabel("level (V)")
    levels.legend(fontsize=7, ncol=2, loc="lower right")
    output.plot(time * 1e6, difference * 1e3, color="tab:blue", linewidth=0.8)
    output.set_ylabel("outp - outn (mV)")
    output.set_xlabel(f"time (us), first {SETTLING * 1e6:.3g} us of {time[-1] * 1e6:.3g} us")
    output.set_xlim(0, SETTLING * 1e6)
    for axis in (levels, output):
        axis.grid(True, linewidth=0.3)
    levels.set_title(f"Start-up on a {ramp * 1e6:.3g} us supply ramp, tt, extracted core,\n"
                     f"signoff sim startup --at ramp={ramp * 1e6:.3g}u", fontsize=10)
    figure.align_ylabels()
    figure.tight_layout()
    figure.savefig(out)


# ------------------------------------------------------------------------------
# Model eyes
# ------------------------------------------------------------------------------
def folded(time, value, start, first=WARMUP):
    keep = time >= start + first * PERIOD
    return (time[keep] - start) % (2 * PERIOD), value[keep]


def model_eye_plot(path, out):
    time, value = read_waveform(path)
    phase, value = folded(time, value, LEAD)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    counts, phases, levels = np.histogram2d(phase * 1e9, value * 1e3, bins=(200, 160))
    axis.pcolormesh(phases, levels, np.log1p(counts.T), cmap="Blues", rasterized=True)
    axis.set_xlabel("time in two bit periods (ns)")
    axis.set_ylabel("outp - outn (mV)")
    axis.set_title("Model eye at 400 Mb/s, PRBS15, 20 uA ambient on inp, tt,\n"
                   "make eyes", fontsize=10)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


def eye_comparison_plot(model, transistor, out):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for path, colour, label in ((transistor, "tab:blue", "transistors, extracted core"),
                                (model, "tab:orange", "model")):
        time, value = read_waveform(path)
        phase, value = folded(time, value, START)
        breaks = np.flatnonzero(np.diff(phase) < 0) + 1
        for number, (part_time, part_value) in enumerate(
                zip(np.split(phase, breaks), np.split(value, breaks))):
            axis.plot(part_time * 1e9, part_value * 1e3, color=colour, linewidth=0.4,
                      label=label if number == 0 else None)
    axis.set_xlabel("time in two bit periods (ns)")
    axis.set_ylabel("outp - outn (mV)")
    axis.set_title("PRBS7 at 400 Mb/s, tt, model against transistors,\n"
                   "make eyes", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(out)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves.")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    kinds = parser.add_subparsers(dest="kind", required=True)
    receiver = kinds.add_parser("receiver", help="curves of the transistor benches")
    receiver.add_argument("--ac", type=Path, required=True, help="run folder of the ac bench")
    receiver.add_argument("--eye", type=Path, required=True, help="eye.txt of the eye bench at tt")
    receiver.add_argument("--noise", type=Path, required=True, help="run folder of the noise bench")
    receiver.add_argument("--step", type=Path, required=True, help="dcstep.txt of the dcstep bench at tt")
    receiver.add_argument("--startup", type=Path, required=True, help="startup.txt of the startup bench at tt")
    eyes = kinds.add_parser("eyes", help="eyes of the model from make eyes")
    eyes.add_argument("--prbs15", type=Path, required=True, help="model PRBS15 waveform at tt")
    eyes.add_argument("--prbs7", type=Path, required=True, help="model PRBS7 waveform at tt")
    eyes.add_argument("--transistor", type=Path, required=True, help="eye.txt of the eye bench at tt")
    args = parser.parse_args(argv)
    try:
        if args.kind == "receiver":
            response_plot(args.ac, args.out / "zt_response.png")
            eye_plot(args.eye, args.out / "eye_tt.png")
            noise_plot(args.noise, args.out / "noise_density.png")
            step_plot(args.step, args.out / "step_response.png")
            startup_plot(args.startup, args.out / "startup.png")
        else:
            model_eye_plot(args.prbs15, args.out / "model_eye_prbs15.png")
            eye_comparison_plot(args.prbs7, args.transistor, args.out / "eye_model_prbs7.png")
    except SpiceOutputError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
