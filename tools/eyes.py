# ==============================================================================
# eyes.py  PRBS15 eyes, noise and sensitivity of the model
# ==============================================================================
import argparse
import math
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tools.eye import (WARMUP, EyeError, centre, check_reach, load,  # noqa: E402
                      measure, offsets, sample, statistics, symbols)
from tools.model import ModelError, simulate  # noqa: E402
from tools.prbs import AMPLITUDE, BIAS, LENGTH, PERIOD, prbs15, write  # noqa: E402
from tools.spice_output import SpiceOutputError, read_figures  # noqa: E402

CORNERS    = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BITS       = 2**15 - 1
LEAD       = 1e-6      # lead-in at the mean photocurrents, s
TAIL       = 4         # bit periods after the last bit
STEP       = 25e-12    # maximum time step, s
PHASES     = 100       # sampling phases per bit period
AMBIENT    = 20e-6     # on inp only, A
NOISE_FROM = 10e3      # Hz
NOISE_TO   = 10e9      # Hz
Q_TARGET   = 7.034     # BER 1e-12
CONFIRM    = 0.02      # relative Q error allowed at the sensitivity amplitude
JOBS       = 2

# PRBS7 run of benches/eye.sp and its figures
SHORT_START = 20e-9
SHORT_BITS  = 254
SHORT_FROM  = 100e-9
SHORT_TO    = 660e-9

DECK = """\
* GUMTIA model, {title} at {corner}
.include "{header}"
.include "{card}"
.include "{stimulus}"
nmodel    inp   inn   outp  outn  gumtia_fit
xphoto    inp   inn   photodiode_prbs{order} delay={delay:.6g}n amplitude={amplitude:.6g}u bias={bias:.6g}u
{ambient}
cloadp    outp  0     100f
cloadn    outn  0     100f

.control
pre_osdi {osdi}
set num_threads=1
{analysis}
.endc
.end
"""

# The ambient source is the noise analysis' input, whose gain only scales
# inoise; onoise is what the estimate takes.
AMBIENT_LINE = f"iambient  0     inp   dc {AMBIENT * 1e6:g}u ac 1"
DARK_LINE    = "* No ambient light, as in benches/eye.sp"

NOISE = f"""\
noise v(outp,outn) iambient dec 40 {NOISE_FROM:g} {NOISE_TO:g}
setplot noise2
let onoise_uv = onoise_total * 1e6
print onoise_uv"""

TRAN = """\
save outp outn
tran {step} {stop:.8g}n 0 {maximum}
let vod = v(outp) - v(outn)
wrdata {wave} vod"""


class EyesError(Exception):
    pass


# ------------------------------------------------------------------------------
# Estimates
# ------------------------------------------------------------------------------
def estimate(opening, sigma):
    """Q and BER of a vertical opening against Gaussian noise of rms SIGMA."""
    if not sigma > 0:
        raise EyesError(f"output noise {sigma!r} is not positive")
    q = opening / (2 * sigma)
    return q, ber(q)


def ber(q):
    return 0.5 * math.erfc(q / math.sqrt(2))


def log10_ber(q):
    """log10 of the BER, from the asymptotic series where erfc underflows."""
    value = ber(q)
    if value > 1e-300:
        return math.log10(value)
    x = q / math.sqrt(2)
    series = 1 - 1 / (2 * x**2) + 3 / (4 * x**4)
    return (-x**2 / math.log(10) - math.log10(2 * x * math.sqrt(math.pi))
            + math.log10(series))


def ber_text(q):
    exponent = math.floor(log10_ber(q))
    mantissa = 10 ** (log10_ber(q) - exponent)
    if round(mantissa, 1) >= 10:
        mantissa, exponent = mantissa / 10, exponent + 1
    return f"{mantissa:.1f}e{exponent:d}"


def needed_amplitude(amplitude, q, target=Q_TARGET):
    """Amplitude for TARGET when AMPLITUDE gives Q, the model being linear."""
    if not q > 0:
        raise EyesError(f"Q = {q:.4g}, no amplitude reaches Q = {target}")
    return amplitude * target / q


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
def output_noise(log):
    """Output noise rms in V from a noise log's onoise_uv."""
    try:
        figures = read_figures(log)
    except SpiceOutputError as error:
        raise EyesError(str(error)) from error
    if "onoise_uv" not in figures:
        raise EyesError(f"{log}: no figure onoise_uv")
    value = figures["onoise_uv"]
    if not (math.isfinite(value) and value > 0):
        raise EyesError(f"{log}: onoise_uv = {value!r} is not a positive number")
    return value * 1e-6


def best_phase(time, value, start, period, indices, sent, phases):
    """Sampling phase of the largest opening, that opening and the mean swing.

    The phases are sorted first, so that a plateau's middle does not depend
    on the order in which they are given.
    """
    grid = np.sort(np.asarray(phases, dtype=float))
    samples = sample(time, value, start, period, indices, grid)
    opening, swing = statistics(samples, sent[indices])
    try:
        index = centre(opening)
    except EyeError as error:
        raise EyesError(str(error)) from error
    return grid[index], opening[index], swing[index]


def pattern_eye(path, start, period, sent, first=WARMUP, phases=PHASES):
    """Opening and phase over bits FIRST to the end of SENT."""
    try:
        time, value = load(path)
        check_reach(time, start, period, first, len(sent) - 1, phases)
    except EyeError as error:
        raise EyesError(str(error)) from error
    if np.isnan(value).any():
        raise EyesError(f"{path}: NaN in the record at "
                        f"{time[np.isnan(value)][0] * 1e9:.3f} ns")
    indices = np.arange(first, len(sent))
    phase, opening, swing = best_phase(time, value, start, period, indices, sent,
                                       offsets(period, phases))
    result = {"opening": opening, "phase": phase, "swing": swing}
    if opening <= 0:
        result["inverted"] = best_phase(time, -value, start, period, indices, sent,
                                        offsets(period, phases))[1]
    return result


def short_eye(path):
    """Eye and peak-to-peak of a PRBS7 record of the eye bench."""
    try:
        result, _ = measure(path, SHORT_START, PERIOD, SHORT_BITS)
        time, value = load(path)
    except EyeError as error:
        raise EyesError(str(error)) from error
    window = value[(time >= SHORT_FROM) & (time <= SHORT_TO)]
    if window.size < 2:
        raise EyesError(f"{path}: no points from {SHORT_FROM * 1e9:g} to "
                        f"{SHORT_TO * 1e9:g} ns")
    if result["opening"] <= 0:
        indices = np.arange(SHORT_BITS - LENGTH, SHORT_BITS)
        inverted = best_phase(time, -value, SHORT_START, PERIOD, indices,
                              symbols(SHORT_BITS), offsets(PERIOD, PHASES))[1]
        raise EyesError(f"{path}: {closed(result['opening'], inverted)}")
    return {"opening": result["opening"], "percent": result["percent"],
            "pp": float(np.ptp(window))}


def closed(opening, inverted=None):
    """Text of a closed eye, naming an output that opens when inverted."""
    text = f"eye closed, opening {opening * 1e3:.3g} mV"
    if inverted is not None and inverted > 0:
        text += (f". The inverted output opens {inverted * 1e3:.3g} mV, so ones "
                 f"come out low")
    return text


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def corner_files(model, corner, osdi):
    folder = Path(model) / "spec" / "model" / corner
    files = {"header": folder / "header.spice",
             "card": folder / "model" / "model.params",
             "osdi": Path(osdi)}
    for name, path in files.items():
        if not path.is_file():
            raise EyesError(f"no {name} {path}")
    return {name: path.resolve() for name, path in files.items()}


def deck(files, corner, title, stimulus, order, delay, amplitude, bias,
         ambient, analysis):
    return DECK.format(title=title, corner=corner, stimulus=Path(stimulus).resolve(),
                       order=order, delay=delay * 1e9, amplitude=amplitude * 1e6,
                       bias=bias * 1e6,
                       ambient=AMBIENT_LINE if ambient else DARK_LINE,
                       analysis=analysis, **files)


def run_deck(folder, name, text):
    """Runs NAME.sp in FOLDER and returns its log, NAME.log.

    tools/model.py logs every run to run.log, so the log is renamed for the
    next deck. A failed run leaves run.log in place.
    """
    (folder / f"{name}.sp").write_text(text)
    try:
        log = simulate(folder, f"{name}.sp")
    except ModelError as error:
        raise EyesError(str(error)) from error
    return log.rename(folder / f"{name}.log")


def prbs15_run(files, corner, folder, stimulus, name, amplitude, bias):
    stop = LEAD + (BITS + TAIL) * PERIOD
    analysis = TRAN.format(step=f"{STEP * 1e12:g}p", stop=stop * 1e9,
                           maximum=f"{STEP * 1e12:g}p", wave=f"{name}.txt")
    title = f"PRBS15 eye at {2e6 * amplitude:.4g} uA peak-to-peak"
    run_deck(folder, name, deck(files, corner, title, stimulus, 15, LEAD,
                                amplitude, bias, True, analysis))
    return pattern_eye(folder / f"{name}.txt", LEAD, PERIOD,
                       np.where(np.array(prbs15(BITS)) == 1, 1, -1))


def corner_run(corner, model, osdi, stimulus, out):
    """Figures of one corner and the reasons of its failures."""
    folder = Path(out) / corner
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    result = {"corner": corner, "failures": []}
    try:
        files = corner_files(model, corner, osdi)
    except EyesError as error:
        result["failures"].append(str(error))
        return result

    # Output noise
    try:
        log = run_deck(folder, "noise", deck(files, corner, "output noise",
                                             stimulus, 15, LEAD, AMPLITUDE, BIAS,
                                             True, NOISE))
        result["noise"] = output_noise(log)
    except EyesError as error:
        result["failures"].append(str(error))

    # Eye at 20 uA peak-to-peak
    try:
        eye = prbs15_run(files, corner, folder, stimulus, "prbs15", AMPLITUDE, BIAS)
        result["opening"] = eye["opening"]
        if eye["opening"] <= 0:
            result["closed"] = True
            raise EyesError(closed(eye["opening"], eye.get("inverted")))
    except EyesError as error:
        result["failures"].append(str(error))
    if result["failures"]:
        return result

    # Sensitivity, scaled then confirmed
    try:
        result["q"], result["ber"] = estimate(result["opening"], result["noise"])
        amplitude = needed_amplitude(AMPLITUDE, result["q"])
        result["sensitivity"] = 2 * amplitude
        check = prbs15_run(files, corner, folder, stimulus, "sensitivity",
                           amplitude, max(BIAS, amplitude))
        result["check"] = check["opening"] / (2 * result["noise"])
        if abs(result["check"] / Q_TARGET - 1) > CONFIRM:
            raise EyesError(f"the run at {2e6 * amplitude:.3g} uA peak-to-peak "
                            f"gives Q = {result['check']:.4g}, not {Q_TARGET} "
                            f"within {100 * CONFIRM:g} %")
    except EyesError as error:
        result["failures"].append(str(error))
    return result


def corner_task(corner, model, osdi, stimulus, out):
    result = corner_run(corner, model, osdi, stimulus, out)
    print(f"eyes: {corner} {'failed' if result['failures'] else 'done'}",
          file=sys.stderr)
    return result


def prbs7_comparison(model, osdi, out, transistor):
    """Model and transistor eyes under the eye bench's PRBS7 at tt."""
    folder = Path(out) / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("prbs7.sp", "prbs7.log", "prbs7.txt"):
        (folder / name).unlink(missing_ok=True)
    try:
        files = corner_files(model, "tt", osdi)
        analysis = TRAN.format(step="5p", stop=SHORT_TO * 1e9, maximum="10p",
                               wave="prbs7.txt")
        run_deck(folder, "prbs7", deck(files, "tt", "PRBS7 eye", ROOT / "benches"
                                       / "stimulus" / "prbs7.sp", 7, SHORT_START,
                                       AMPLITUDE, BIAS, False, analysis))
        return {"model": short_eye(folder / "prbs7.txt"),
                "transistors": short_eye(transistor)}
    except EyesError as error:
        return {"failure": str(error)}


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
HEADER = ["Corner", "Opening (mV)", "Noise (uV rms)", "Q", "BER estimate",
          "Sensitivity (uA pp)", "Q at sensitivity"]


def row(result):
    cells = [result["corner"]]
    if result.get("closed"):
        cells.append("closed")
    else:
        cells.append(f"{result['opening'] * 1e3:.2f}" if "opening" in result else "failed")
    cells.append(f"{result['noise'] * 1e6:.1f}" if "noise" in result else "failed")
    cells.append(f"{result['q']:.1f}" if "q" in result else "failed")
    cells.append(ber_text(result["q"]) if "q" in result else "failed")
    cells.append(f"{result['sensitivity'] * 1e6:.2f}" if "sensitivity" in result else "failed")
    if "check" in result:
        cells.append(f"{result['check']:.3f}" + (" failed" if result["failures"] else ""))
    else:
        cells.append("failed")
    return cells


def table(rows):
    widths = [max(len(cells[column]) for cells in rows)
              for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(rows[0]), rule, *(line(cells) for cells in rows[1:]), rule]


def difference(model, transistors):
    return f"{100 * (model - transistors) / abs(transistors):+.1f} %"


def comparison_line(comparison):
    if "failure" in comparison:
        return f"The PRBS7 comparison at tt failed, {comparison['failure']}."
    model, transistors = comparison["model"], comparison["transistors"]
    return (f"Under the PRBS7 of the eye bench at tt the model opens "
            f"{model['opening'] * 1e3:.2f} mV against the transistors' "
            f"{transistors['opening'] * 1e3:.2f} mV "
            f"({difference(model['opening'], transistors['opening'])}), "
            f"{model['percent']:.1f} % of the swing against "
            f"{transistors['percent']:.1f} %, and swings "
            f"{model['pp'] * 1e3:.2f} mV peak-to-peak against "
            f"{transistors['pp'] * 1e3:.2f} mV "
            f"({difference(model['pp'], transistors['pp'])}).")


def report(results, comparison):
    lines = [
        f"The table gives the behavioural model's eye under PRBS15 at "
        f"{1e-6 / PERIOD:.0f} Mb/s, with {2e6 * AMPLITUDE:g} uA peak-to-peak per "
        f"input and {AMBIENT * 1e6:g} uA of ambient light on inp, at each corner.",
        f"The opening is the vertical opening at the best sampling phase over "
        f"bits {WARMUP} to {BITS - 1}. The noise is the rms output noise of the "
        f"model's .noise from {NOISE_FROM / 1e3:g} kHz to {NOISE_TO / 1e9:g} GHz.",
        "The BER is an estimate, 0.5 erfc(Q / sqrt 2) with Q = opening / (2 noise), "
        "because the transient runs carry no noise.",
        f"The sensitivity is the peak-to-peak current per input for an estimated "
        f"BER of 1e-12 (Q = {Q_TARGET}), and the last column gives Q from a run "
        f"at that amplitude.",
        "",
        *table([HEADER, *(row(result) for result in results)]),
        "",
        comparison_line(comparison),
    ]
    failures = [f"{result['corner']} failed, {failure}."
                for result in results for failure in result["failures"]]
    if failures:
        lines += ["", *failures]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="PRBS15 eyes, noise, BER estimate "
                                     "and sensitivity of the behavioural model.")
    parser.add_argument("--model", type=Path, default=ROOT / "build" / "eyes" / "model",
                        help="signoff sim output folder of the model bench")
    parser.add_argument("--transistor", type=Path, required=True,
                        help="eye.txt of the transistor eye bench at tt")
    parser.add_argument("--osdi", type=Path, default=ROOT / "build" / "gumtia.osdi")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "eyes")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, choices=[1, 2], default=JOBS,
                        help="corners at once")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown corner {unknown[0]}")

    (args.out / "eyes.rst").unlink(missing_ok=True)
    stimulus = write(args.out / "stimulus" / "prbs15.sp", 15)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda corner: corner_task(
            corner, args.model, args.osdi, stimulus, args.out), corners))
    comparison = prbs7_comparison(args.model, args.osdi, args.out, args.transistor)

    text = report(results, comparison)
    (args.out / "eyes.rst").write_text(text)
    print(text, end="")
    failed = any(result["failures"] for result in results) or "failure" in comparison
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
