# ==============================================================================
# link.py  Bit errors of the receiver under PRBS7
# ==============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tools.eye import (STEPS, EyeError, arguments, centre, load,  # noqa: E402
                       offsets, sample, statistics, symbols, waveform_path)
from tools.prbs import LENGTH  # noqa: E402

MARGIN = 1e-3


def decide(path, start, period, bits, steps=STEPS, margin=MARGIN):
    """Bit errors and decided bits over the last pattern period.

    A sample within MARGIN of 0 V, a NaN or a bit past the end of the
    record is undecided and counts as an error. The decision delay is the
    eye centre. When the eye is closed at every delay the largest opening
    lands on an edge, so the largest mean swing in magnitude places the
    decisions instead.
    """
    if bits < LENGTH:
        raise EyeError(f"--bits {bits} is shorter than one pattern "
                       f"period ({LENGTH})")
    time, value = load(path)
    sent = symbols(bits)
    indices = np.arange(bits - LENGTH, bits)
    if time[0] > start + indices[0] * period:
        raise EyeError(f"record starts at {time[0] * 1e9:.3f} ns, after the "
                       f"first decided bit at "
                       f"{(start + indices[0] * period) * 1e9:.3f} ns")
    if time[-1] < start + indices[0] * period:
        raise EyeError(f"record ends at {time[-1] * 1e9:.3f} ns, before the "
                       f"first decided bit at "
                       f"{(start + indices[0] * period) * 1e9:.3f} ns")
    delays = offsets(period, steps)
    samples = sample(time, value, start, period, indices, delays)
    opening, swing = statistics(samples, sent[indices])
    decided = samples[centre(opening if np.any(opening > 0) else np.abs(swing))]
    undecided = np.isnan(decided) | (np.abs(decided) <= margin)
    wrong = ~undecided & (np.sign(decided) != sent[indices])
    return int(wrong.sum() + undecided.sum()), int((~undecided).sum())


def main(argv=None):
    args = arguments("Bit errors of a PRBS7 record.", "link.txt", argv)
    try:
        path = waveform_path(args.waveform, "link.txt")
        errors, decided = decide(path, args.start, args.period, args.bits,
                                 args.steps)
    except EyeError as error:
        print(f"link: {error}", file=sys.stderr)
        return 1
    print(f"bit_errors = {errors}")
    print(f"decided_bits = {decided}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
