# ==============================================================================
# characterise.py  Supply rejection and overload tables from bench runs
# ==============================================================================
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tools.noisebudget import rst_table  # noqa: E402
from tools.spice_output import SpiceOutputError, read_figures, read_waveform  # noqa: E402

PSRR_FILE   = "psrr.txt"
PSRR_POINTS = [1e5, 1e6, 1e7, 1e8, 1e9]
GAINS       = {"0": "normal", "1": "low"}

SAMPLE_RUN   = re.compile(r"^(?P<corner>[a-z0-9_]+?)_lg_(?P<lg>[01])(\.0)?_sample_(?P<sample>\d+)$")
OVERLOAD_RUN = re.compile(r"^(?P<corner>[a-z0-9_]+?)_amplitude_(?P<amplitude>[0-9.]+)u"
                          r"_lg_(?P<lg>[01])(\.0)?$")


class CharacteriseError(Exception):
    pass


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------
def read_psrr(folder, count):
    """{(corner, gain): (frequency, [gain of each sample])} from sample runs."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CharacteriseError(f"{folder}: no such folder")
    groups = {}
    for run in sorted(folder.iterdir()):
        match = SAMPLE_RUN.match(run.name)
        if not match:
            continue
        try:
            frequency, gain = read_waveform(run / PSRR_FILE)
        except SpiceOutputError as error:
            raise CharacteriseError(str(error)) from error
        if not np.all(np.isfinite(gain)) or np.any(gain < 0):
            raise CharacteriseError(f"{run / PSRR_FILE}: gain not a finite magnitude")
        key = (match["corner"], GAINS[match["lg"]])
        groups.setdefault(key, {})[int(match["sample"])] = (frequency, gain)
    if not groups:
        raise CharacteriseError(f"{folder}: no sample runs of the form CORNER_lg_N_sample_K")
    result = {}
    for key, samples in groups.items():
        if sorted(samples) != list(range(1, count + 1)):
            raise CharacteriseError(f"{folder}: {key[0]} {key[1]} gain holds samples "
                                    f"{sorted(samples)}, not 1 to {count}")
        frequency = samples[1][0]
        for number, (other, _) in samples.items():
            if len(other) != len(frequency) or not np.allclose(other, frequency):
                raise CharacteriseError(f"{folder}: sample {number} of {key[0]} has "
                                        f"other frequencies")
        result[key] = (frequency, [samples[number][1] for number in sorted(samples)])
    return result


def psrr_summary(frequency, gains):
    """Worst (largest) and median gain over the samples at each frequency."""
    stack = np.vstack(gains)
    return stack.max(axis=0), np.median(stack, axis=0)


def decibels(value):
    return 20 * np.log10(np.maximum(value, 1e-30))


def psrr_table(groups):
    header = ["Corner", "Gain", "Statistic"] + [f"{f / 1e6:g} MHz" for f in PSRR_POINTS]
    header += ["Band maximum"]
    rows = []
    for (corner, gain), (frequency, gains) in sorted(groups.items()):
        if frequency[0] > PSRR_POINTS[0] * 1.001 or frequency[-1] < PSRR_POINTS[-1] * 0.999:
            raise CharacteriseError(f"{corner}: response covers {frequency[0]:g} to "
                                    f"{frequency[-1]:g} Hz, not 100 kHz to 1 GHz")
        worst, median = psrr_summary(frequency, gains)
        for name, curve in (("worst", worst), ("median", median)):
            points = np.interp(np.log10(PSRR_POINTS), np.log10(frequency), decibels(curve))
            rows.append([corner, gain, name] + [f"{value:.1f}" for value in points]
                        + [f"{decibels(curve.max()):.1f}"])
    return "\n".join(rst_table([header] + rows))


def psrr_plot(groups, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for (corner, gain), (frequency, gains) in sorted(groups.items()):
        worst, median = psrr_summary(frequency, gains)
        line, = axis.semilogx(frequency, decibels(worst), label=f"{corner}, {gain} gain, worst")
        axis.semilogx(frequency, decibels(median), linestyle="--", color=line.get_color(),
                      label=f"{corner}, {gain} gain, median")
    axis.set_xlabel("Supply ripple frequency (Hz)")
    axis.set_ylabel("Differential output per supply volt (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


# ------------------------------------------------------------------------------
# Overload
# ------------------------------------------------------------------------------
def read_overload(folder):
    """{(corner, gain): {peak-to-peak uA: opening %}} from amplitude runs."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CharacteriseError(f"{folder}: no such folder")
    curves = {}
    for run in sorted(folder.iterdir()):
        match = OVERLOAD_RUN.match(run.name)
        if not match:
            continue
        try:
            figures = read_figures(run / "post.log")
        except SpiceOutputError as error:
            raise CharacteriseError(str(error)) from error
        if "opening_pct" not in figures:
            raise CharacteriseError(f"{run}: no opening_pct printed")
        peak_to_peak = 2 * float(match["amplitude"])
        key = (match["corner"], GAINS[match["lg"]])
        curves.setdefault(key, {})[peak_to_peak] = figures["opening_pct"]
    if not curves:
        raise CharacteriseError(f"{folder}: no runs of the form CORNER_amplitude_Nu_lg_N")
    amplitudes = {tuple(sorted(curve)) for curve in curves.values()}
    if len(amplitudes) != 1:
        raise CharacteriseError(f"{folder}: the corners and gains hold different amplitudes")
    return curves


def overload_table(curves):
    keys = sorted(curves)
    header = ["Input (uA pp)"] + [f"{corner}, {gain}" for corner, gain in keys]
    amplitudes = sorted(curves[keys[0]])
    rows = [[f"{amplitude:g}"] + [f"{curves[key][amplitude]:.1f}" for key in keys]
            for amplitude in amplitudes]
    return "\n".join(rst_table([header] + rows))


def overload_plot(curves, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for (corner, gain), curve in sorted(curves.items()):
        amplitudes = sorted(curve)
        axis.semilogx(amplitudes, [curve[a] for a in amplitudes], marker="o",
                      linestyle="-" if gain == "normal" else "--", label=f"{corner}, {gain} gain")
    axis.axhline(60, color="grey", linewidth=0.8)
    axis.set_xlabel("Input per side (uA peak-to-peak)")
    axis.set_ylabel("Eye opening (% of mean swing)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply rejection and overload tables.")
    commands = parser.add_subparsers(dest="command", required=True)
    psrr = commands.add_parser("psrr", help="worst and median supply rejection over samples")
    psrr.add_argument("folder", type=Path, help="the psrr bench folder of a signoff sim run")
    psrr.add_argument("--samples", type=int, required=True, help="samples at each corner and gain")
    psrr.add_argument("--plot", type=Path, help="PNG curve to write")
    overload = commands.add_parser("overload", help="eye opening against input amplitude")
    overload.add_argument("folder", type=Path, help="the eye bench folder of a signoff sim run")
    overload.add_argument("--plot", type=Path, help="PNG curve to write")
    args = parser.parse_args(argv)
    try:
        if args.command == "psrr":
            groups = read_psrr(args.folder, args.samples)
            print(psrr_table(groups))
            if args.plot:
                psrr_plot(groups, args.plot)
        else:
            curves = read_overload(args.folder)
            print(overload_table(curves))
            if args.plot:
                overload_plot(curves, args.plot)
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
