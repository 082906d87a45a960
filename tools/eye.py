# ==============================================================================
# eye.py  Eye decoding of PRBS7 records
# ==============================================================================
import argparse
import os
import warnings
from pathlib import Path

import numpy as np

from tools.prbs import LENGTH, prbs7
from tools.spice_output import SpiceOutputError, read_waveform
from tools.worst import worst

WARMUP = 32
STEPS  = 250
SPAN   = 2


class EyeError(Exception):
    pass


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
def load(path):
    try:
        time, value = read_waveform(path)
    except SpiceOutputError as error:
        raise EyeError(str(error)) from error
    if len(time) < 2:
        raise EyeError(f"{path}: fewer than two points")
    if np.any(np.diff(time) < 0):
        raise EyeError(f"{path}: time runs backwards at row "
                       f"{int(np.argmax(np.diff(time) < 0)) + 2}")
    return time, value


def symbols(bits):
    return np.where(np.array(prbs7(bits)) == 1, 1, -1)


def offsets(period, steps=STEPS):
    return np.arange(SPAN * steps) * period / steps


def sample(time, value, start, period, indices, delays):
    """Samples at start + k * period + d, rows d, columns bit k.

    Points outside the record are NaN, never the clamped end value.
    """
    at = start + indices[None, :] * period + delays[:, None]
    values = np.interp(at, time, value)
    values[(at < time[0]) | (at > time[-1])] = np.nan
    return values


# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------
def statistics(samples, sent):
    """Opening and mean swing for each delay, ignoring NaN samples."""
    ones, zeros = samples[:, sent > 0], samples[:, sent < 0]
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", RuntimeWarning)
        opening = np.nanmin(ones, axis=1) - np.nanmax(zeros, axis=1)
        swing = np.nanmean(ones, axis=1) - np.nanmean(zeros, axis=1)
    return opening, swing


def centre(opening):
    """Index of the largest opening, the middle of its plateau on ties."""
    usable = np.where(np.isnan(opening), -np.inf, opening)
    best = int(np.argmax(usable))
    if not np.isfinite(usable[best]):
        raise EyeError("no delay gives samples of both ones and zeros")
    tolerance = 1e-9 * max(abs(usable[best]), 1e-12)
    last = best
    while last + 1 < len(usable) and usable[last + 1] >= usable[best] - tolerance:
        last += 1
    return (best + last) // 2


def eye(time, value, start, period, indices, sent, steps=STEPS):
    delays = offsets(period, steps)
    samples = sample(time, value, start, period, indices, delays)
    opening, swing = statistics(samples, sent[indices])
    index = centre(opening)
    if swing[index] == 0:
        raise EyeError("the output has no swing at the eye centre")
    return {"opening": opening[index], "swing": swing[index],
            "centre": delays[index],
            "percent": 100 * opening[index] / abs(swing[index])}


def windows(bits):
    """The first pattern period after the warm-up and the last one."""
    if bits < WARMUP + LENGTH:
        raise EyeError(f"--bits {bits} leaves no full pattern period after "
                       f"the {WARMUP}-bit warm-up (need {WARMUP + LENGTH})")
    first = np.arange(WARMUP, WARMUP + LENGTH)
    last = np.arange(bits - LENGTH, bits)
    return {f"bits {window[0]} to {window[-1]}": window for window in (first, last)}


def check_reach(time, start, period, first, last, steps=STEPS):
    begin = start + first * period
    end = start + last * period + offsets(period, steps)[-1]
    if time[0] > begin or time[-1] < end:
        raise EyeError(f"record spans {time[0] * 1e9:.3f} to "
                       f"{time[-1] * 1e9:.3f} ns, the bits asked need "
                       f"{begin * 1e9:.3f} to {end * 1e9:.3f} ns")


def measure(path, start, period, bits, steps=STEPS):
    time, value = load(path)
    ranges = windows(bits)
    low = min(int(window[0]) for window in ranges.values())
    check_reach(time, start, period, low, bits - 1, steps)
    if np.isnan(value).any():
        at = time[np.isnan(value)][0]
        raise EyeError(f"{path}: NaN in the record at {at * 1e9:.3f} ns")
    sent = symbols(bits)
    eyes = {where: eye(time, value, start, period, indices, sent, steps)
            for where, indices in ranges.items()}
    _, where = worst({window: result["percent"]
                      for window, result in eyes.items()}, "min")
    return eyes[where], where


# ------------------------------------------------------------------------------
# Command line of the bench scripts
# ------------------------------------------------------------------------------
def arguments(description, name, argv):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--period", type=float, required=True, help="bit period, s")
    parser.add_argument("--start", type=float, required=True,
                        help="time at which the first bit begins at the input, s")
    parser.add_argument("--bits", type=int, required=True,
                        help="bits of the stimulus")
    parser.add_argument("--steps", type=int, default=STEPS,
                        help="delay grid points per bit period")
    parser.add_argument("waveform", nargs="?",
                        help=f"wrdata file, default $SIGNOFF_DIR/{name}")
    args = parser.parse_args(argv)
    if args.period <= 0 or args.bits <= 0 or args.steps <= 0:
        parser.error("--period, --bits and --steps must be positive")
    return args


def waveform_path(argument, name):
    if argument:
        return Path(argument)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise EyeError("no waveform file given and SIGNOFF_DIR is not set")
    return Path(folder) / name
