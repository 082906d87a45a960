# ==============================================================================
# poles.py  Poles of a frequency response by rational fit
# ==============================================================================
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tools.spice_output import SpiceOutputError, read_response  # noqa: E402

ITERATIONS = 40
REAL       = 1e-6


class PoleError(Exception):
    pass


@dataclass
class Fit:
    numerator:   np.ndarray
    denominator: np.ndarray
    scale:       float
    poles:       np.ndarray
    zeros:       np.ndarray
    error:       float

    def __call__(self, frequency):
        s = 1j * np.asarray(frequency) / self.scale
        return (np.polyval(self.numerator[::-1], s)
                / np.polyval(self.denominator[::-1], s))


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------
def fit(frequency, response, order, zeros=None, iterations=ITERATIONS):
    """Rational fit N(s)/D(s) of ORDER poles and ZEROS zeros.

    Sanathanan-Koerner iteration on a Levy start, weighted for relative
    error. D has a constant term of 1, so a pole at exactly 0 Hz is out of
    reach. Frequencies are scaled by their geometric mean to keep the
    powers of s in range.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    zeros = order - 1 if zeros is None else zeros
    if order < 1 or zeros < 0:
        raise PoleError(f"order {order} and zeros {zeros}: need order >= 1, "
                        f"zeros >= 0")
    if frequency.shape != response.shape or frequency.ndim != 1:
        raise PoleError("frequencies and values differ in shape")
    if len(frequency) < order + zeros + 2:
        raise PoleError(f"{len(frequency)} points for {order + zeros + 1} "
                        f"unknowns")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise PoleError("frequencies must be positive and increasing")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise PoleError("response holds NaN, infinity or zero")

    scale = float(np.sqrt(frequency[0] * frequency[-1]))
    s = 1j * frequency / scale
    numerator_columns = s[:, None] ** np.arange(zeros + 1)
    denominator_columns = -response[:, None] * s[:, None] ** np.arange(1, order + 1)
    matrix = np.hstack([numerator_columns, denominator_columns])
    previous = np.ones_like(s)
    for _ in range(iterations):
        weight = 1 / (np.abs(previous) * np.abs(response))
        rows = matrix * weight[:, None]
        target = response * weight
        stacked = np.vstack([rows.real, rows.imag])
        norms = np.linalg.norm(stacked, axis=0)
        solution, *_ = np.linalg.lstsq(stacked / norms,
                                       np.concatenate([target.real, target.imag]),
                                       rcond=None)
        solution = solution / norms
        numerator = solution[:zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        current = np.polyval(denominator[::-1], s)
        if np.allclose(current, previous, rtol=1e-12, atol=0):
            break
        previous = current

    poles = np.roots(denominator[::-1]) * 2 * np.pi * scale
    found = np.roots(numerator[::-1]) * 2 * np.pi * scale if zeros else np.array([])
    result = Fit(numerator, denominator, scale, poles, found, 0.0)
    result.error = float(np.max(np.abs(result(frequency) / response - 1)))
    return result


def describe(poles):
    """Real poles and complex pairs, one entry per pair, lowest first."""
    entries = []
    for pole in poles:
        size = abs(pole)
        if abs(pole.imag) <= REAL * size:
            entries.append({"kind": "real", "hz": size / (2 * np.pi),
                            "q": None, "stable": pole.real < 0})
        elif pole.imag > 0:
            entries.append({"kind": "pair", "hz": size / (2 * np.pi),
                            "q": size / (2 * abs(pole.real)) if pole.real else np.inf,
                            "stable": pole.real < 0})
    return sorted(entries, key=lambda entry: entry["hz"])


def poles(frequency, response, order, zeros=None):
    return describe(fit(frequency, response, order, zeros).poles)


def format_poles(entries):
    lines = []
    for number, entry in enumerate(entries, 1):
        line = f"pole {number:<2} {entry['kind']:<5} {entry['hz'] / 1e6:12.4f} MHz"
        if entry["q"] is not None:
            line += f"  Q {entry['q']:.3f}"
        if not entry["stable"]:
            line += "  right half-plane"
        lines.append(line)
    return "\n".join(lines)


def print_poles(entries, file=sys.stdout):
    print(format_poles(entries), file=file)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Poles of an .ac wrdata file.")
    parser.add_argument("response", type=Path, help="wrdata file of one complex vector")
    parser.add_argument("--order", type=int, required=True, help="number of poles")
    parser.add_argument("--zeros", type=int, help="number of zeros (default order - 1)")
    parser.add_argument("--vector", type=int, default=0, help="vector index in the file")
    parser.add_argument("--from-hz", type=float, default=0.0,
                        help="fit only from this frequency up, above slower loops")
    args = parser.parse_args(argv)
    try:
        frequency, response = read_response(args.response, args.vector)
        kept = frequency >= args.from_hz
        if kept.sum() < 2 * args.order + 2:
            raise PoleError(f"{args.response}: {kept.sum()} points above {args.from_hz:g} Hz, "
                            f"too few for {args.order} poles")
        frequency, response = frequency[kept], response[kept]
        result = fit(frequency, response, args.order, args.zeros)
    except (SpiceOutputError, PoleError) as error:
        print(f"poles: {error}", file=sys.stderr)
        return 1
    print_poles(describe(result.poles))
    print(f"fit error {100 * result.error:.3g} % at most")
    return 0


if __name__ == "__main__":
    sys.exit(main())
