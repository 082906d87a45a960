# ==============================================================================
# noisebudget.py  Input-referred noise of the receiver by block
# ==============================================================================
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tools import ngspice  # noqa: E402
from tools import command_bench  # noqa: E402
from tools.margins import Device, NetlistError, top_text  # noqa: E402
from tools.spice_output import SpiceOutputError, read_figures  # noqa: E402

FROM_HZ    = 1e6
TO_HZ      = 200e6
PER_DECADE = 50
SOURCE     = "iphoto"
OUTPUT     = "v(outp,outn)"
TOLERANCE  = 0.01
LARGEST    = 16
MINUTES    = 10
DECK       = "noisebudget.sp"
LOG        = "noisebudget.log"
RESULT     = "noisebudget.txt"

LABELS = {"bias":   "bias",
          "stage1": "first stage",
          "ftd":    "fT doubler",
          "fbbuf":  "feedback followers",
          "fbnet":  "R_F network",
          "outbuf": "output followers",
          "integ":  "integrator",
          "alcgm":  "ALC transconductor"}

# Vectors of the noise2 plot. A MOS gives its total and one vector for each
# of its sources, a res_high_po one for its body and one for its head, each
# split again into thermal and flicker parts.
TOTAL         = "inoise_total"
MOS           = re.compile(r"^inoise_total\.m\.(?P<path>.+)\.m(?P<model>sky130_fd_pr__[a-z0-9_]+)$")
MOS_PART      = re.compile(r"^inoise_total\.m\..+\.msky130_fd_pr__[a-z0-9_]+\.\w+$")
RESISTOR      = re.compile(r"^inoise_total_r\.(?P<path>.+)\.(?P<part>rbody|rhead)$")
RESISTOR_PART = re.compile(r"^inoise_total_r\..+\.(rbody|rhead)_(thermal|1overf)$")


class BudgetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def bench_text(path, source=SOURCE):
    """Elements of a bench deck, less its title, includes, control and .end."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such bench")
    kept, control = [], False
    for line in path.read_text(errors="replace").splitlines()[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        elif not control and not re.match(r"\.inc(lude)?\s", word) and word != ".end":
            kept.append(line)
    if control:
        raise BudgetError(f"{path}: .control with no .endc")
    if not any(re.match(rf"(?i)\s*{source}\s", line) for line in kept):
        raise BudgetError(f"{path}: no source {source}")
    return "\n".join(kept)


def deck(header, netlist, wires, top, bench):
    return "\n".join([
        "* noisebudget  input-referred noise of the receiver by device",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{wires}"',
        top,
        bench,
        ".control",
        "set num_threads=1",
        "* The default sparse solver, since KLU breaks .noise. The summary",
        "* count of 1 makes ngspice keep each device's integrated noise.",
        f"noise {OUTPUT} {SOURCE} dec {PER_DECADE} {FROM_HZ:g} {TO_HZ:g} 1",
        "setplot noise2",
        "print all",
        ".endc",
        ".end"]) + "\n"


# ------------------------------------------------------------------------------
# Run and read
# ------------------------------------------------------------------------------
def simulate(folder):
    try:
        return ngspice.run(folder, DECK, LOG, MINUTES)
    except ngspice.NgspiceError as error:
        raise BudgetError(str(error)) from error


def read_noise(log):
    """(total in A rms, {device path: noise power in A^2}) of a noise2 print."""
    try:
        figures = read_figures(log)
    except SpiceOutputError as error:
        raise BudgetError(str(error)) from error
    if TOTAL not in figures:
        raise BudgetError(f"{log}: no {TOTAL} printed")
    total = figures[TOTAL]
    if not math.isfinite(total) or total <= 0:
        raise BudgetError(f"{log}: {TOTAL} is {total}")
    devices = {}
    for name, value in figures.items():
        if not name.startswith(TOTAL) or name == TOTAL:
            continue
        if MOS_PART.match(name) or RESISTOR_PART.match(name):
            continue
        match = MOS.match(name) or RESISTOR.match(name)
        if not match:
            raise BudgetError(f"{log}: noise source {name} is of no kind read here")
        if not math.isfinite(value) or value < 0:
            raise BudgetError(f"{log}: {name} is {value}")
        devices[match["path"]] = devices.get(match["path"], 0.0) + value ** 2
    if not devices:
        raise BudgetError(f"{log}: no noise of any device printed")
    return total, devices


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------
def check_sum(total, devices, tolerance=TOLERANCE):
    """Relative error of the devices' summed power against the total's."""
    error = sum(devices.values()) / total ** 2 - 1
    if abs(error) > tolerance:
        raise BudgetError(f"the devices sum to {math.sqrt(sum(devices.values())) * 1e9:.2f} nA, "
                          f"{100 * error:+.2f} % of the noise power against the total of "
                          f"{total * 1e9:.2f} nA")
    return error


def block_powers(devices):
    """{block: noise power in A^2}, largest first."""
    blocks = {}
    for path, power in devices.items():
        block = Device(path, "", ()).block
        blocks[block] = blocks.get(block, 0.0) + power
    return dict(sorted(blocks.items(), key=lambda item: -item[1]))


def largest(devices, count=LARGEST):
    """The COUNT devices of most noise power as (path, power), largest first."""
    return sorted(devices.items(), key=lambda item: -item[1])[:count]


def rst_table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()

    return [rule, line(rows[0]), rule, *map(line, rows[1:]), rule]


def nanoamperes(power):
    return f"{math.sqrt(power) * 1e9:.2f}"


def percent(power, total):
    return f"{100 * power / total ** 2:.1f}"


def format_result(corner, total, devices, count=LARGEST):
    error = check_sum(total, devices)
    summed = sum(devices.values())
    blocks = [["Block", "Function", "Noise (nA)", "Power (%)"]]
    blocks += [[block, LABELS.get(block, ""), nanoamperes(power), percent(power, total)]
               for block, power in block_powers(devices).items()]
    blocks += [["sum", "", nanoamperes(summed), percent(summed, total)],
               ["total", "ngspice", nanoamperes(total ** 2), "100.0"]]
    parts = [["Block", "Device", "Noise (nA)", "Power (%)"]]
    for path, power in largest(devices, count):
        device = Device(path, "", ())
        parts.append([device.block, device.local, nanoamperes(power), percent(power, total)])
    lines = [f"corner  {corner}",
             f"band    {FROM_HZ / 1e6:g} to {TO_HZ / 1e6:g} MHz",
             f"total   {total * 1e9:.2f} nA",
             f"devices {len(devices)}, summing to {math.sqrt(summed) * 1e9:.2f} nA, "
             f"power error {100 * error:+.3f} %",
             "",
             "Input-referred noise of each block, with its share of the noise power.",
             "",
             *rst_table(blocks),
             "",
             f"The {len(parts) - 1} devices of most noise.",
             "",
             *rst_table(parts)]
    return "\n".join(lines) + "\n"


def format_figures(total, devices):
    lines = [f"total_na = {total * 1e9:.3f}",
             f"devices_na = {math.sqrt(sum(devices.values())) * 1e9:.3f}"]
    lines += [f"{block}_pct = {100 * power / total ** 2:.2f}"
              for block, power in block_powers(devices).items()]
    return "\n".join(lines)


def measure(bench, top, wires, header, netlist, folder, corner, count=LARGEST):
    folder = Path(folder)
    (folder / DECK).write_text(deck(Path(header).resolve(), Path(netlist).resolve(),
                                    Path(wires).resolve(), top_text(top), bench_text(bench)))
    total, devices = read_noise(simulate(folder))
    (folder / RESULT).write_text(format_result(corner, total, devices, count))
    return total, devices


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Input-referred noise by block and device.")
    parser.add_argument("--bench", type=Path, default=Path("benches/noise.sp"),
                        help="noise bench whose circuit and source are taken")
    command_bench.add_arguments(parser, top=True)
    parser.add_argument("--largest", type=int, default=LARGEST,
                        help="devices listed by their own noise")
    args = parser.parse_args(argv)
    try:
        unset = command_bench.missing(args, command_bench.TOP + command_bench.NETLIST)
        if unset:
            raise BudgetError(unset)
        total, devices = measure(args.bench, args.top, args.wires, args.header,
                                 args.netlist, args.dir, args.corner, args.largest)
        print(format_figures(total, devices))
    except (BudgetError, NetlistError) as error:
        print(f"noisebudget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
