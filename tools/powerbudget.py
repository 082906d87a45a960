# ==============================================================================
# powerbudget.py  Supply current and power of the receiver by block
# ==============================================================================
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tools import ngspice  # noqa: E402
from tools import command_bench  # noqa: E402
from tools.margins import NetlistError, logical_lines, positional, read_subcircuits  # noqa: E402
from tools.noisebudget import LABELS, BudgetError, bench_text, rst_table  # noqa: E402
from tools.spice_output import SpiceOutputError, read_figures  # noqa: E402

OPEN       = "gumtia_open"
SUPPLY     = "vdd"
SOURCE     = "vblock_"
NET        = "vdd_"
STEP       = "10n"
STOP       = "10u"
FROM       = "8u"
TOLERANCE  = 0.005
MINUTES    = 10
DECK       = "powerbudget.sp"
LOG        = "powerbudget.log"
RESULT     = "powerbudget.txt"

FUNCTIONS  = {**LABELS, "wires": "wire loads"}


class PowerError(Exception):
    pass


@dataclass
class Block:
    instance: str
    cell:     str
    ports:    tuple

    @property
    def name(self):
        return self.instance.removeprefix("x")

    @property
    def function(self):
        return FUNCTIONS.get(self.name, "")

    @property
    def source(self):
        return f"{SOURCE}{self.instance}"

    @property
    def net(self):
        return f"{NET}{self.instance}"

    @property
    def alias(self):
        return f"{self.instance}_a"


# ------------------------------------------------------------------------------
# Supply split
# ------------------------------------------------------------------------------
def subcircuit_range(lines, cell, source):
    """First and last raw line of the definition of CELL."""
    start = next((number for number, line in enumerate(lines)
                  if re.match(rf"(?i)\s*\.subckt\s+{re.escape(cell)}(\s|$)", line)), None)
    if start is None:
        raise NetlistError(f"{source}: no subcircuit {cell}")
    depth = 0
    for number in range(start, len(lines)):
        word = lines[number].strip().lower()
        if word.startswith(".subckt"):
            depth += 1
        elif word.startswith(".ends"):
            depth -= 1
            if depth == 0:
                return start, number
    raise NetlistError(f"{source}: subcircuit {cell} has no .ends")


def split_supply(text, subcircuits, source="top level", cell=OPEN, supply=SUPPLY):
    """CELL with each block instance on its own supply net through a 0 V source.

    Returns the text with that definition rewritten, the blocks fed from
    SUPPLY and the instances with no port on it.
    """
    raw = text.splitlines()
    start, end = subcircuit_range(raw, cell, source)
    lines = logical_lines("\n".join(raw[start:end + 1]), source)
    ports = positional(lines[0].split()[1:])[1:]
    if supply not in ports:
        raise NetlistError(f"{source}: {cell} has no port {supply}")
    kept, blocks, unpowered = [lines[0]], [], []
    for line in lines[1:-1]:
        words = line.split()
        if words[0][0] != "x":
            if words[0][0] != "." and supply in positional(words)[1:]:
                raise NetlistError(f"{source}: '{line}' is on {supply} outside any block "
                                   f"of {cell}")
            kept.append(line)
            continue
        names = positional(words)
        instance, nodes, child = names[0], names[1:-1], names[-1]
        if child not in subcircuits:
            raise NetlistError(f"{source}: {instance} of {cell} is of an unknown cell "
                               f"{child}, in no netlist read")
        if len(nodes) != len(subcircuits[child].ports):
            raise NetlistError(f"{source}: {instance}: {len(nodes)} nodes for the "
                               f"{len(subcircuits[child].ports)} ports of {child}")
        fed = tuple(port for port, node in zip(subcircuits[child].ports, nodes)
                    if node == supply)
        if not fed:
            unpowered.append(Block(instance, child, ()))
            kept.append(line)
            continue
        block = Block(instance, child, fed)
        blocks.append(block)
        nodes = [block.net if node == supply else node for node in nodes]
        kept.append(" ".join([instance, *nodes, child, *words[len(names):]]))
        kept.append(f"{block.source} {supply} {block.net} 0")
    if not blocks:
        raise NetlistError(f"{source}: no instance of {cell} on {supply}")
    kept.append(lines[-1])
    return "\n".join([*raw[:start], *kept, *raw[end + 1:]]), blocks, unpowered


def instance_path(bench, subcircuits, cell=OPEN):
    """Hierarchical path of the one instance of CELL under the bench."""
    found = []

    def walk(path, instances, above):
        for name, _, child in instances:
            where = f"{path}.{name}" if path else name
            if child == cell:
                found.append(where)
            elif child in subcircuits and child not in above:
                walk(where, subcircuits[child].instances, (*above, child))

    top = []
    for line in logical_lines(bench, "bench"):
        names = positional(line.split())
        if line[0] == "x" and len(names) >= 2:
            top.append((names[0], names[1:-1], names[-1]))
    walk("", top, ())
    if len(found) != 1:
        raise NetlistError(f"bench: {len(found)} instances of {cell}, expected one")
    return found[0]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def deck(header, netlist, wires, top, bench, path, blocks, start=FROM, stop=STOP):
    lines = ["* powerbudget  supply current of the receiver by block",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f'.include "{wires}"',
             top,
             bench,
             ".control",
             "set num_threads=1",
             f"tran {STEP} {stop}",
             f"meas tran supply_a avg i({SUPPLY}) from={start} to={stop}",
             f"meas tran supply_v avg v({SUPPLY}) from={start} to={stop}"]
    lines += [f"meas tran {block.alias} avg i(v.{path}.{block.source}) from={start} to={stop}"
              for block in blocks]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Run and read
# ------------------------------------------------------------------------------
def simulate(folder):
    try:
        return ngspice.run(folder, DECK, LOG, MINUTES)
    except ngspice.NgspiceError as error:
        raise PowerError(str(error)) from error


def figure(figures, name, log, what):
    if name not in figures:
        raise PowerError(f"{log}: no value {name}, {what}")
    if not math.isfinite(figures[name]):
        raise PowerError(f"{log}: {name}, {what}, is {figures[name]}")
    return figures[name]


def read_currents(log, blocks):
    """(supply voltage, current drawn from it, {instance: current}) in V and A."""
    try:
        figures = read_figures(log)
    except SpiceOutputError as error:
        raise PowerError(str(error)) from error
    voltage = figure(figures, "supply_v", log, "the supply voltage")
    if voltage <= 0:
        raise PowerError(f"{log}: supply voltage is {voltage} V")
    # A source's current flows from its + node through it, so the supply's is
    # negative while it feeds the circuit and each block's is positive.
    total = -figure(figures, "supply_a", log, "the supply current")
    if total <= 0:
        raise PowerError(f"{log}: the supply draws {total * 1e3:.4g} mA, not a positive current")
    currents = {block.instance: figure(figures, block.alias, log,
                                       f"the supply current of {block.instance}")
                for block in blocks}
    return voltage, total, currents


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------
def check_sum(total, currents, tolerance=TOLERANCE):
    """Relative error of the blocks' summed current against the supply's."""
    error = sum(currents.values()) / total - 1
    if abs(error) > tolerance:
        raise PowerError(f"the blocks draw {sum(currents.values()) * 1e3:.4f} mA, "
                         f"{100 * error:+.2f} % of the supply's {total * 1e3:.4f} mA")
    return error


def error_percent(total, currents):
    """Sum error in percent to three places, a rounded -0 printed as 0."""
    return round(100 * (sum(currents.values()) / total - 1), 3) + 0.0


def format_result(corner, voltage, total, currents, blocks, unpowered, start=FROM, stop=STOP):
    check_sum(total, currents)
    summed = sum(currents.values())

    def row(name, function, current):
        return [name, function, f"{current * 1e3:.4f}", f"{current * voltage * 1e3:.4f}",
                f"{100 * current / total:.1f}"]

    table = [["Block", "Function", "Current (mA)", "Power (mW)", "Share (%)"]]
    table += [row(block.name, block.function, currents[block.instance]) for block in blocks]
    table += [row("sum", "", summed), row("total", f"source {SUPPLY}", total)]
    lines = [f"corner  {corner}",
             f"supply  {voltage:.4f} V, averaged from {start}s to {stop}s of a transient",
             f"total   {total * 1e3:.4f} mA, {total * voltage * 1e3:.4f} mW",
             f"blocks  {len(blocks)}, summing to {summed * 1e3:.4f} mA, "
             f"current error {error_percent(total, currents):+.3f} %",
             "",
             f"Current and power that each block draws from {SUPPLY}, with its share "
             f"of the total.",
             "",
             *rst_table(table)]
    if unpowered:
        lines.append("")
        lines += [f"{block.name} ({block.function or block.cell}) has no {SUPPLY} port "
                  f"and draws nothing from the supply." for block in unpowered]
    return "\n".join(lines) + "\n"


def format_figures(voltage, total, currents, blocks):
    check_sum(total, currents)
    lines = [f"total_ma = {total * 1e3:.4f}",
             f"total_mw = {total * voltage * 1e3:.4f}",
             f"sum_error_pct = {error_percent(total, currents):.3f}"]
    for block in blocks:
        current = currents[block.instance]
        lines += [f"{block.name}_ua = {current * 1e6:.5g}",
                  f"{block.name}_mw = {current * voltage * 1e3:.4f}",
                  f"{block.name}_pct = {100 * current / total:.2f}"]
    return "\n".join(lines)


def measure(bench, top, wires, header, netlist, folder, corner, start=FROM, stop=STOP):
    folder = Path(folder)
    subcircuits = read_subcircuits(netlist)
    if OPEN in subcircuits:
        raise NetlistError(f"{netlist}: defines {OPEN}, whose first definition ngspice "
                           f"would keep in place of the split one")
    read_subcircuits(wires, found=subcircuits)
    read_subcircuits(top, follow=False, found=subcircuits)
    text = "\n".join(line for line in Path(top).read_text(errors="replace").splitlines()
                     if not re.match(r"(?i)\s*\.inc(lude)?\s", line))
    split, blocks, unpowered = split_supply(text, subcircuits, top)
    try:
        elements = bench_text(bench, SUPPLY)
    except BudgetError as error:
        raise PowerError(str(error)) from error
    path = instance_path(elements, subcircuits)
    (folder / DECK).write_text(deck(Path(header).resolve(), Path(netlist).resolve(),
                                    Path(wires).resolve(), split, elements, path, blocks,
                                    start, stop))
    voltage, total, currents = read_currents(simulate(folder), blocks)
    (folder / RESULT).write_text(format_result(corner, voltage, total, currents,
                                               blocks, unpowered, start, stop))
    return voltage, total, currents, blocks


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply current and power by block.")
    parser.add_argument("--bench", type=Path, default=Path("benches/power.sp"),
                        help="power bench whose circuit and supply are taken")
    parser.add_argument("--from", dest="start", default=FROM,
                        help=f"start of the averaged window, default {FROM}")
    parser.add_argument("--stop", default=STOP,
                        help=f"end of the transient and of the window, default {STOP}")
    command_bench.add_arguments(parser, top=True)
    args = parser.parse_args(argv)
    try:
        unset = command_bench.missing(args, command_bench.TOP + command_bench.NETLIST)
        if unset:
            raise PowerError(unset)
        voltage, total, currents, blocks = measure(args.bench, args.top, args.wires,
                                                   args.header, args.netlist, args.dir,
                                                   args.corner, args.start, args.stop)
        print(format_figures(voltage, total, currents, blocks))
    except (PowerError, NetlistError) as error:
        print(f"powerbudget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
