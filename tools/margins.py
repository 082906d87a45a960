# ==============================================================================
# margins.py  Saturation margin of every MOS at a corner
# ==============================================================================
import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tools import ngspice  # noqa: E402
from tools import command_bench  # noqa: E402
from tools.spice_output import SpiceOutputError, read_figures  # noqa: E402
from tools.worst import worst  # noqa: E402

KIT_PREFIX = "sky130_fd_pr__"
KIT_MOS    = {f"{KIT_PREFIX}nfet_01v8":     "nfet_01v8",
              f"{KIT_PREFIX}nfet_01v8_lvt": "nfet_01v8_lvt",
              f"{KIT_PREFIX}pfet_01v8":     "pfet_01v8",
              f"{KIT_PREFIX}pfet_01v8_lvt": "pfet_01v8_lvt"}
QUANTITIES = ["vds", "vdsat", "vgs", "vth", "id"]
GROUND     = {"0", "gnd"}
GROUPING   = "xopen"
PER_PRINT  = 10
MINUTES    = 10
RESULT     = "margins.txt"
DECK       = "margins.sp"
LOG        = "margins.log"
COLUMNS    = ["block", "instance", "type", "vds_v", "vdsat_v", "margin_mv",
              "id_ua", "vgs_v", "vth_v"]
SKIPPED    = "skipped, drain and source on one net"
DIODES     = "diode-connected, gate on drain"

# Devices that work in triode by design, listed but kept out of the block
# minimum: the start-up pull-ups and detector, the floor clamp's mirror
# output, which rests near vss while the clamp is off, and every mode device.
# The mode devices are switches, pull-downs and the gates that drive them,
# on in triode or off in either mode, and the low-gain sinks behind their
# open drain switches.
MODES      = {"bias":   ["xpdweak1", "xpdweak2", "xpdinvp", "xpdinvn", "xpdcorep",
                         "xpdcoren", "xpdstart", "xpdvbp", "xpdvbn", "xpdvbc", "xpdclamp",
                         "xpdreference"],
              "ftd":    ["xicm.xsw", "xicm.xoff"],
              "fbbuf":  ["xsw", "xpdp", "xpdn"],
              "outbuf": ["xsw", "xpdp", "xpdn"],
              "fbnet":  [f"x{end}{side}{branch}" for end in ("input", "return")
                         for side in "pn" for branch in (1, 2, 3)],
              "alcgm":  ["xlgpull1", "xlgpull2", "xswp", "xswn", "xsxp", "xsxn",
                         "xoffp", "xoffn"],
              "integ":  [f"xhold.{name}" for name in ("xcharge", "xclear", "xholdp",
                         "xholdn", "xfreep", "xfreen", "xpresetn", "xpresetp",
                         "xfollown", "xfollowp")]}
TRIODE     = {("bias", "xpull1"), ("bias", "xpull2"), ("bias", "xdetect"),
              ("bias", "xfloormirror2")} | {(block, local) for block, locals_ in MODES.items()
                                             for local in locals_}

BENCH = ["vdd     vdd   0     {vdd}",
         "xdut    inp   inn   outp  outn  vdd  0  0  0  gumtia",
         "cinp    inp   0     0.3p",
         "cinn    inn   0     0.3p",
         "coutp   outp  0     100f",
         "coutn   outn  0     100f"]


class NetlistError(Exception):
    pass


class MarginError(Exception):
    pass


@dataclass
class Subcircuit:
    name:      str
    ports:     list
    instances: list = field(default_factory=list)


@dataclass
class Device:
    path:  str
    kind:  str
    nets:  tuple

    @property
    def vector(self):
        return f"@m.{self.path}.m{KIT_PREFIX}{self.kind}"

    @property
    def block(self):
        parts = self.path.split(".")
        below = parts.index(GROUPING) + 1 if GROUPING in parts else 1
        return parts[min(below, len(parts) - 1)].removeprefix("x")

    @property
    def local(self):
        """Path below the block instance, as a short name in tables."""
        parts = self.path.split(".")
        below = parts.index(GROUPING) + 2 if GROUPING in parts else 2
        return ".".join(parts[below:]) or parts[-1]

    @property
    def shorted(self):
        return self.nets[0] == self.nets[2]

    @property
    def diode(self):
        return len(self.nets) == 4 and self.nets[0] == self.nets[1] and not self.shorted


@dataclass
class Row:
    device:  Device
    vds:     float
    vdsat:   float
    vgs:     float
    vth:     float
    current: float

    @property
    def margin_mv(self):
        return (self.vds - self.vdsat) * 1e3


# ------------------------------------------------------------------------------
# Netlist reader
# ------------------------------------------------------------------------------
def logical_lines(text, source):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"(^|\s+)(\$\s|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}: line {number}: continuation "
                                   f"with no line before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def positional(words):
    """Words before the first parameter, which start at params: or a name=value."""
    kept = []
    for word in words:
        if word == "params:" or "=" in word:
            break
        kept.append(word)
    return kept


def read_subcircuits(path, follow=True, found=None, seen=()):
    """Subcircuits of a file. follow=False drops its .include lines.

    ngspice keeps the first definition of a name, so a later one is ignored
    here too.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    found = {} if found is None else found
    opened = []
    for line in logical_lines(path.read_text(errors="replace"), path):
        words = line.split()
        first = words[0]
        if first in (".include", ".inc"):
            if follow:
                name = Path(words[1].strip("'\""))
                name = name if name.is_absolute() else path.parent / name
                if name.resolve() not in seen:
                    read_subcircuits(name, follow, found, (*seen, path.resolve()))
            continue
        if first == ".subckt":
            names = positional(words[1:])
            if not names:
                raise NetlistError(f"{path}: '.subckt' with no name")
            opened.append(Subcircuit(names[0], names[1:]))
            found.setdefault(names[0], opened[-1])
        elif first == ".ends":
            if not opened:
                raise NetlistError(f"{path}: '{line}' closes no subcircuit")
            opened.pop()
        elif opened and first[0] == "x":
            names = positional(words)
            if len(names) < 2:
                raise NetlistError(f"{path}: '{line}': instance with no cell")
            opened[-1].instances.append((names[0], names[1:-1], names[-1]))
        elif opened and first[0] == "m":
            raise NetlistError(f"{path}: '{line}': a bare MOS line; only kit "
                               f"subcircuits {', '.join(KIT_MOS)} are read")
    if opened:
        raise NetlistError(f"{path}: subcircuit {opened[-1].name} has no .ends")
    return found


# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------
def flatten(subcircuits, instance, nodes, cell):
    """Kit MOS devices under one instance, with their nets named from the top."""
    devices = []

    def walk(path, cell, nets, above):
        if cell in above:
            raise NetlistError(f"{path}: {cell} instantiates itself")
        for name, local, child in subcircuits[cell].instances:
            mapped = tuple("0" if node in GROUND else nets.get(node, f"{path}.{node}")
                           for node in local)
            where = f"{path}.{name}"
            if child in KIT_MOS:
                if len(mapped) != 4:
                    raise NetlistError(f"{where}: {child} with {len(mapped)} "
                                       f"nodes, expected drain gate source bulk")
                devices.append(Device(where, KIT_MOS[child], mapped))
            elif child in subcircuits:
                ports = subcircuits[child].ports
                if len(ports) != len(mapped):
                    raise NetlistError(f"{where}: {len(mapped)} nodes for the "
                                       f"{len(ports)} ports of {child}")
                walk(where, child, dict(zip(ports, mapped)), (*above, cell))
            elif child.startswith(KIT_PREFIX) and "fet" in child:
                raise NetlistError(f"{where}: kit device {child} is not one "
                                   f"of {', '.join(KIT_MOS)}")
            elif not child.startswith(KIT_PREFIX):
                raise NetlistError(f"{where}: no subcircuit {child}")

    instance, cell = instance.lower(), cell.lower()
    if cell not in subcircuits:
        raise NetlistError(f"{instance}: no subcircuit {cell}")
    ports = subcircuits[cell].ports
    if len(ports) != len(nodes):
        raise NetlistError(f"{instance}: {len(nodes)} nodes for the "
                           f"{len(ports)} ports of {cell}")
    nets = {port: "0" if node in GROUND else node
            for port, node in zip(ports, (node.lower() for node in nodes))}
    walk(instance, cell, nets, ())
    return devices


def split_devices(devices):
    active = [device for device in devices if not device.shorted]
    skipped = [device for device in devices if device.shorted]
    return active, skipped


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def alias(index, quantity):
    return f"device{index}_{quantity}"


def top_text(path):
    """The top level less its .include lines, whose cells come from the netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such top level")
    lines = path.read_text(errors="replace").splitlines()
    return "\n".join(line for line in lines
                     if not re.match(r"(?i)\s*\.inc(lude)?\s", line))


def deck(header, netlist, wires, top, devices):
    lines = ["* margins  operating point of every MOS of the receiver",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f'.include "{wires}"',
             top,
             *BENCH,
             ".control",
             "set num_threads=1",
             "op"]
    names = []
    for index, device in enumerate(devices):
        for quantity in QUANTITIES:
            names.append(alias(index, quantity))
            lines.append(f"let {names[-1]} = {device.vector}[{quantity}]")
    for start in range(0, len(names), PER_PRINT):
        lines.append("print " + " ".join(names[start:start + PER_PRINT]))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Run and read
# ------------------------------------------------------------------------------
def simulate(folder):
    """Run the deck in FOLDER. Returns the log's path."""
    try:
        log = ngspice.run(folder, DECK, LOG, MINUTES)
    except ngspice.NgspiceError as error:
        raise MarginError(str(error)) from error
    if "Transient op finished" in log.read_text():
        print(f"margins: the operating point converged only by ngspice's "
              f"transient fallback (see {log})", file=sys.stderr)
    return log


def read_values(log, devices):
    """Rows of the printed values of DEVICES, in their order."""
    try:
        figures = read_figures(log)
    except SpiceOutputError as error:
        raise MarginError(str(error)) from error
    rows = []
    for index, device in enumerate(devices):
        values = {}
        for quantity in QUANTITIES:
            name = alias(index, quantity)
            if name not in figures:
                raise MarginError(f"{log}: no value {name}, the {quantity} of "
                                  f"{device.path}")
            if not math.isfinite(figures[name]):
                raise MarginError(f"{log}: {name}, the {quantity} of "
                                  f"{device.path}, is {figures[name]}")
            values[quantity] = abs(figures[name])
        rows.append(Row(device, values["vds"], values["vdsat"], values["vgs"],
                        values["vth"], values["id"]))
    return rows


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
def blocks(rows):
    return list(dict.fromkeys(row.device.block for row in rows))


def block_minima(rows, diodes=False):
    """{block: (margin in mV, row)} of the least margin of each block.

    Diode-connected devices cannot leave saturation, so they are left out,
    or taken alone with diodes=True. A block with none of the kind asked
    has no entry.
    """
    minima = {}
    for block in blocks(rows):
        pairs = [(row, row.margin_mv) for row in rows if row.device.block == block
                 and row.device.diode == diodes
                 and (block, row.device.local) not in TRIODE]
        if pairs:
            margin, row = worst(pairs, "min")
            minima[block] = (margin, row)
    return minima


def device_table(rows, widths=None):
    cells = [[row.device.block, row.device.path, row.device.kind,
              f"{row.vds:.4f}", f"{row.vdsat:.4f}", f"{row.margin_mv:.1f}",
              f"{row.current * 1e6:.4g}", f"{row.vgs:.4f}", f"{row.vth:.4f}"]
             for row in sorted(rows, key=lambda row: row.margin_mv)]
    widths = widths or [max(len(text) for text in column)
                        for column in zip(COLUMNS, *cells)]
    lines = ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()
             for line in [COLUMNS, *cells]]
    return lines, widths


def format_result(corner, rows, skipped):
    saturated = [row for row in rows if not row.device.diode]
    diodes = [row for row in rows if row.device.diode]
    _, widths = device_table(rows)
    lines = [f"corner  {corner}",
             f"blocks  {' '.join(blocks(rows))}",
             f"devices {len(rows)}",
             f"diodes  {len(diodes)}",
             ""]
    lines += device_table(saturated, widths)[0]
    lines += ["", DIODES]
    lines += device_table(diodes, widths)[0]
    lines += ["", SKIPPED]
    for device in skipped:
        lines.append("  ".join([device.block.ljust(widths[0]),
                                device.path.ljust(widths[1]), device.kind]))
    return "\n".join(lines) + "\n"


def format_figures(rows):
    minima = block_minima(rows)
    if not minima:
        raise MarginError("no device that can leave saturation")
    overall, _ = worst([(block, margin) for block, (margin, _) in minima.items()], "min")
    lines = [f"min_margin_mv = {overall:.1f}"]
    lines += [f"{block}_min_margin_mv = {margin:.1f}"
              for block, (margin, _) in minima.items()]
    lines += [f"{block}_diode_min_margin_mv = {margin:.1f}"
              for block, (margin, _) in block_minima(rows, diodes=True).items()]
    return "\n".join(lines)


def measure(top, wires, header, netlist, folder, corner):
    folder = Path(folder)
    subcircuits = read_subcircuits(netlist)
    read_subcircuits(wires, found=subcircuits)
    read_subcircuits(top, follow=False, found=subcircuits)
    words = positional(BENCH[1].lower().split())
    devices = flatten(subcircuits, words[0], words[1:-1], words[-1])
    active, skipped = split_devices(devices)
    if not active:
        raise MarginError("no kit MOS under xdut")
    (folder / DECK).write_text(deck(Path(header).resolve(), Path(netlist).resolve(),
                                    Path(wires).resolve(), top_text(top), active))
    rows = read_values(simulate(folder), active)
    (folder / RESULT).write_text(format_result(corner, rows, skipped))
    return rows


# ------------------------------------------------------------------------------
# Corner table
# ------------------------------------------------------------------------------
class Result(NamedTuple):
    corner:  str
    blocks:  list
    devices: dict
    diodes:  dict


def read_devices(path, lines, start):
    """{block: [(local path, margin in mV)]} of the table whose header is at START."""
    if start >= len(lines) or lines[start].split()[:2] != COLUMNS[:2]:
        raise MarginError(f"{path}: line {start + 1}: no header of columns")
    found = {}
    for number, line in enumerate(lines[start + 1:], start + 2):
        if not line.strip():
            break
        words = line.split()
        if len(words) != len(COLUMNS):
            raise MarginError(f"{path}: line {number}: {len(words)} fields, "
                              f"expected {len(COLUMNS)}")
        try:
            margin = float(words[COLUMNS.index("margin_mv")])
        except ValueError:
            raise MarginError(f"{path}: line {number}: margin "
                              f"'{words[5]}' is not a number") from None
        device = Device(words[1], words[2], ())
        found.setdefault(words[0], []).append((device.local, margin))
    return found


def count(path, lines, name):
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0] == name:
            try:
                return int(words[1])
            except ValueError:
                break
    raise MarginError(f"{path}: no {name} count")


def read_result(path):
    """Corner, devices that can leave saturation and diodes of a margins.txt."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    corner = next((line.split()[1] for line in lines
                   if line.startswith("corner") and len(line.split()) == 2), None)
    if corner is None:
        raise MarginError(f"{path}: no corner line")
    try:
        start = next(number for number, line in enumerate(lines)
                     if line.split()[:2] == COLUMNS[:2])
    except StopIteration:
        raise MarginError(f"{path}: no header of columns") from None
    if DIODES not in lines:
        raise MarginError(f"{path}: no table of diode-connected devices")
    found = read_devices(path, lines, start)
    diodes = read_devices(path, lines, lines.index(DIODES) + 1)
    listed = sum(map(len, found.values())) + sum(map(len, diodes.values()))
    if listed == 0:
        raise MarginError(f"{path}: no devices")
    if listed != count(path, lines, "devices"):
        raise MarginError(f"{path}: {listed} devices listed, the count line "
                          f"says {count(path, lines, 'devices')}")
    if sum(map(len, diodes.values())) != count(path, lines, "diodes"):
        raise MarginError(f"{path}: {sum(map(len, diodes.values()))} diodes "
                          f"listed, the count line says {count(path, lines, 'diodes')}")
    order = next((line.split()[1:] for line in lines if line.startswith("blocks")), [])
    order = [block for block in order if block in found or block in diodes]
    order += [block for block in dict.fromkeys((*found, *diodes)) if block not in order]

    def ordered(table):
        return {block: table[block] for block in order if block in table}

    return Result(corner, order, ordered(found), ordered(diodes))


def rst_table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(rows[0]), rule, *map(line, rows[1:]), rule])


def least(block, devices):
    pairs = [(local, margin) for local, margin in devices
             if (block, local) not in TRIODE]
    if not pairs:
        return None
    margin, local = worst(pairs, "min")
    return f"{margin:.0f} mV {local}"


def corner_table(results):
    """RST tables of the least margin of each block at each corner.

    The first table takes the devices that can leave saturation, the second
    the diode-connected ones.
    """
    corners = [result.corner for result in results]
    order = list(dict.fromkeys(block for result in results for block in result.blocks))
    main = [["block", *corners]]
    for block in order:
        cells = [block]
        for result in results:
            text = least(block, result.devices.get(block, []))
            if text is None:
                text = "diodes only" if block in result.diodes else "no devices"
            cells.append(text)
        main.append(cells)
    diodes = [["block", *corners]]
    for block in order:
        if any(block in result.diodes for result in results):
            diodes.append([block, *(least(block, result.diodes.get(block, [])) or "no diodes"
                                    for result in results)])
    text = rst_table(main)
    if len(diodes) > 1:
        text += "\n\n" + DIODES + "\n\n" + rst_table(diodes)
    return text


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Saturation margins of every MOS.")
    command_bench.add_arguments(parser, top=True)
    parser.add_argument("--table", type=Path, nargs="+", metavar="FILE",
                        help="margins.txt of several corners; prints an RST table")
    args = parser.parse_args(argv)
    try:
        if args.table:
            print(corner_table([read_result(path) for path in args.table]))
            return 0
        unset = command_bench.missing(args, command_bench.TOP + command_bench.NETLIST)
        if unset:
            raise MarginError(unset)
        rows = measure(args.top, args.wires, args.header, args.netlist, args.dir,
                       args.corner)
        print(format_figures(rows))
    except (NetlistError, MarginError) as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
