# ==============================================================================
# eye.py  Eye opening of the differential output under PRBS7
# ==============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tools.eye import EyeError, arguments, measure, waveform_path  # noqa: E402


def main(argv=None):
    args = arguments("Eye opening of a PRBS7 record.", "eye.txt", argv)
    try:
        path = waveform_path(args.waveform, "eye.txt")
        result, where = measure(path, args.start, args.period, args.bits,
                                args.steps)
    except EyeError as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1
    print(f"opening_pct = {result['percent']:.3f}")
    print(f"swing_mv = {result['swing'] * 1e3:.4g}")
    print(f"centre_ps = {result['centre'] * 1e12:.1f}")
    print(f"eye: worse window is {where}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
