# ==============================================================================
# mismatch.py  Statistics of bench figures over mismatch samples
# ==============================================================================
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools.spice_output import SpiceOutputError, read_figures
from tools.worst import worst

SAMPLE  = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>\d+)$")

# Figures of each bench, all upper bounds, so the greatest sample is worst
FIGURES = {"dcstep":  ("offset_mv", "offset_inp_mv", "offset_inn_mv", "vint_up_v", "vint_down_v"),
           "power":   ("mw",),
           "startup": ("settle_us", "vod_25mv_us", "vod_5mv_us")}


class MismatchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------
def bench_figures(folder):
    """Figures of the bench whose runs FOLDER holds, from its name."""
    name = Path(folder).name
    if name not in FIGURES:
        raise MismatchError(f"{folder}: no figures known for a bench '{name}', "
                            f"only {', '.join(FIGURES)}")
    return FIGURES[name]


def read_samples(folder, figures, count=None):
    """FIGURES of every sample run under FOLDER, as {corner: {sample: figures}}.

    Each corner must hold samples 1 to its last with none missing, and COUNT
    of them where given.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise MismatchError(f"{folder}: no such folder")
    corners = {}
    for run in sorted(folder.iterdir()):
        match = SAMPLE.match(run.name)
        if not match:
            continue
        try:
            printed = read_figures(run / "run.log")
        except SpiceOutputError as error:
            raise MismatchError(str(error)) from error
        missing = [name for name in figures if name not in printed]
        if missing:
            raise MismatchError(f"{run}: no {', '.join(missing)} printed")
        corners.setdefault(match["corner"], {})[int(match["sample"])] = printed
    if not corners:
        raise MismatchError(f"{folder}: no sample runs")
    for corner, samples in corners.items():
        expected = set(range(1, (count or max(samples)) + 1))
        if set(samples) != expected:
            absent = sorted(expected - set(samples))
            extra = sorted(set(samples) - expected)
            detail = (f"samples {', '.join(map(str, absent[:5]))} missing" if absent
                      else f"{len(extra)} samples past {count}")
            raise MismatchError(f"{folder}: {corner}: {detail}")
    return corners


def statistics(values):
    """Worst (greatest), mean and sample sigma of a list of numbers."""
    if len(values) < 2:
        raise MismatchError("at least two samples are needed for a sigma")
    greatest, where = worst(list(enumerate(values, 1)), "max")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return greatest, where, mean, sigma


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def table(corners, figures):
    rows = []
    for corner, samples in corners.items():
        for name in figures:
            values = [samples[number][name] for number in sorted(samples)]
            greatest, where, mean, sigma = statistics(values)
            rows.append((corner, name, len(values), greatest, where, mean, sigma,
                         mean + 3 * sigma))
    header = ("Corner", "Figure", "Samples", "Worst", "At sample", "Mean", "Sigma",
              "Mean + 3 sigma")
    cells = [header] + [(corner, name, str(count), f"{greatest:.3f}", str(where),
                         f"{mean:.3f}", f"{sigma:.3f}", f"{bound:.3f}")
                        for corner, name, count, greatest, where, mean, sigma, bound in rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(c.ljust(w) for c, w in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in cells[1:]]
    lines.append(rule)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mismatch statistics of bench figures.")
    parser.add_argument("folder", nargs="+",
                        help=f"a bench folder of a signoff sim run with samples, "
                             f"named after its bench ({', '.join(FIGURES)})")
    parser.add_argument("--samples", type=int, nargs="+", metavar="COUNT",
                        help="samples that each folder must hold at each corner, in order")
    arguments = parser.parse_args(argv)
    counts = arguments.samples or [None] * len(arguments.folder)
    if len(counts) != len(arguments.folder):
        parser.error(f"{len(counts)} counts for {len(arguments.folder)} folders")
    try:
        tables = []
        for folder, count in zip(arguments.folder, counts):
            figures = bench_figures(folder)
            tables.append(table(read_samples(folder, figures, count), figures))
    except MismatchError as error:
        sys.exit(f"mismatch: {error}")
    print("\n\n".join(tables))


if __name__ == "__main__":
    main()
