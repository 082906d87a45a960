# ==============================================================================
# tables.py  gm/ID and intrinsic delay tables with sizing lookups
# ==============================================================================
import argparse
import csv
import json
import math
import sys
from functools import lru_cache
from pathlib import Path

import numpy as np

PREFIX       = "sky130_fd_pr__"
FLOOR        = 1e-12
DELAY_GM_ID  = np.arange(3.0, 30.5, 1.0)
SUMMARY_L    = [0.15, 0.5, 1.0]
SUMMARY_GMID = [8.0, 12.0, 16.0]

QUANTITIES   = ["vgs_v", "id_w_ua_per_um", "gm_gds", "ft_ghz", "cgg_w_ff_per_um",
                "delay_ps"]
COLUMNS      = ["l_um", "w_um", "vgs_v", "vds_v", "id_a", "gm_s", "gds_s", "cgg_f"]


class TableError(Exception):
    pass


def short_name(device):
    return device[len(PREFIX):] if device.startswith(PREFIX) else device


# ------------------------------------------------------------------------------
# Sweep data
# ------------------------------------------------------------------------------
def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such sweep file (run tools/devsweep.py)")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in COLUMNS
                   if column not in (reader.fieldnames or [])]
        if missing:
            raise TableError(f"{path}: line 1: no column {', '.join(missing)}")
        try:
            records = [{key: float(value) for key, value in row.items()}
                       for row in reader]
        except (TypeError, ValueError) as error:
            raise TableError(f"{path}: line {reader.line_num}: {error}") from error
    if not records:
        raise TableError(f"{path}: no sweep rows")
    return {key: np.array([row[key] for row in records]) for key in records[0]}


def check_signs(device, length, sweep):
    """Refuse a sweep whose drain current or gm is not positive.

    Both polarities are swept in |Vgs| with ngspice's own signs, where the
    BSIM4 id and gm of a conducting NMOS or PMOS are positive. A negative
    value means a swapped sign in the sweep, which abs() would hide.
    """
    conducting = np.abs(sweep["id_a"]) > FLOOR * sweep["w_um"]
    for key, name in (("id_a", "drain current"), ("gm_s", "gm")):
        wrong = conducting & (sweep[key] <= 0)
        if wrong.any():
            first = sweep["vgs_v"][wrong][0]
            raise TableError(
                f"{device} at L = {length:g} um: {name} is negative at "
                f"{wrong.sum()} points from |Vgs| = {first:.3f} V. The sweep "
                f"must give positive id and gm for NMOS and PMOS alike. "
                f"Refusing a swapped sign")
    for key in ("gds_s", "cgg_f"):
        if (sweep[key][conducting] <= 0).any():
            raise TableError(f"{device} at L = {length:g} um: "
                             f"{key.split('_')[0]} is not positive")
    return conducting


def characterise(device, sweep):
    """Derived quantities for each length, conducting points only."""
    tables = {}
    for length in np.unique(sweep["l_um"]):
        part = {key: values[sweep["l_um"] == length]
                for key, values in sweep.items()}
        keep = check_signs(device, length, part)
        part = {key: values[keep] for key, values in part.items()}
        if len(part["vgs_v"]) < 3:
            raise TableError(f"{device} at L = {length:g} um: "
                             f"fewer than 3 conducting points")
        width = part["w_um"]
        tables[float(length)] = {
            "vgs_v":           part["vgs_v"],
            "gm_id_per_v":     part["gm_s"] / part["id_a"],
            "id_w_ua_per_um":  part["id_a"] / width * 1e6,
            "gm_gds":          part["gm_s"] / part["gds_s"],
            "ft_ghz":          part["gm_s"] / (2 * math.pi * part["cgg_f"]) * 1e-9,
            "cgg_w_ff_per_um": part["cgg_f"] / width * 1e15,
            "delay_ps":        part["cgg_f"] / part["gm_s"] * 1e12,
        }
    return tables


def branch(table):
    """Points from the last gm/ID peak below |Vgs| = VDD up to VDD.

    Walking down from VDD stops at the first gm/ID maximum. Below it, drain
    leakage of short devices raises gm/ID again, so only this branch maps
    one gm/ID to one operating point in inversion.
    """
    gm_id = table["gm_id_per_v"]
    start = len(gm_id) - 1
    while start > 0 and gm_id[start - 1] > gm_id[start]:
        start -= 1
    return {key: values[start:] for key, values in table.items()}


# ------------------------------------------------------------------------------
# Lookups
# ------------------------------------------------------------------------------
class DeviceTables:
    def __init__(self, folder):
        self.folder = Path(folder)
        conditions = self.folder / "conditions.json"
        if not conditions.is_file():
            raise TableError(f"{conditions}: missing (run tools/devsweep.py)")
        self.conditions = json.loads(conditions.read_text())
        self.devices = {}
        for device in self.conditions["devices"]:
            sweep = read_sweep(self.folder / f"sweep_{device}.csv")
            self.devices[device] = characterise(device, sweep)

    def table(self, device, length):
        device = short_name(device)
        if device not in self.devices:
            raise TableError(f"no tables for {device}, "
                             f"known: {', '.join(self.devices)}")
        lengths = self.devices[device]
        for swept in lengths:
            if abs(swept - length) < 1e-9:
                return lengths[swept]
        raise TableError(f"{device}: L = {length:g} um not swept, "
                         f"swept: {', '.join(f'{swept:g}' for swept in lengths)}")

    def at(self, device, length, gm_id):
        """Operating point of DEVICE at L and gm/ID, per unit width."""
        falling = branch(self.table(device, length))
        low, high = falling["gm_id_per_v"][-1], falling["gm_id_per_v"][0]
        if not low <= gm_id <= high:
            raise TableError(f"{short_name(device)} at L = {length:g} um: "
                             f"gm/ID = {gm_id:g} outside {low:.2f} to "
                             f"{high:.2f} /V")
        rising = falling["gm_id_per_v"][::-1]
        return {key: float(np.interp(gm_id, rising, falling[key][::-1]))
                for key in QUANTITIES}

    def width_for(self, device, length, gm_id, current):
        """Width in um carrying CURRENT in A at gm/ID."""
        if current <= 0:
            raise TableError(f"current must be positive, got {current:g} A")
        return current / (self.at(device, length, gm_id)["id_w_ua_per_um"] * 1e-6)


@lru_cache(maxsize=None)
def load(folder):
    return DeviceTables(folder)


def width_for(device, length, gm_id, current, corner="tt"):
    return load(f"build/tables/{corner}").width_for(device, length, gm_id, current)


# ------------------------------------------------------------------------------
# Writers
# ------------------------------------------------------------------------------
def write_tables(tables, folder):
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for device, lengths in tables.devices.items():
        path = folder / f"gmid_{device}.csv"
        keys = ["vgs_v", "gm_id_per_v", "id_w_ua_per_um", "gm_gds", "ft_ghz",
                "cgg_w_ff_per_um", "delay_ps"]
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["l_um", *keys])
            for length, table in lengths.items():
                for index in range(len(table["vgs_v"])):
                    writer.writerow([f"{length:g}", *(f"{table[key][index]:.6g}"
                                                      for key in keys)])
        written.append(path)

        path = folder / f"delay_{device}.csv"
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["gm_id_per_v",
                             *(f"delay_ps_l{length:g}" for length in lengths)])
            for gm_id in DELAY_GM_ID:
                cells = []
                for length in lengths:
                    try:
                        delay = tables.at(device, length, gm_id)["delay_ps"]
                        cells.append(f"{delay:.4g}")
                    except TableError:
                        cells.append("")
                writer.writerow([f"{gm_id:g}", *cells])
        written.append(path)
    return written


def rst_table(header, rows):
    cells = [header] + rows
    widths = [max(len(row[column]) for row in cells)
              for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.rjust(width) if index else cell.ljust(width)
                         for index, (cell, width)
                         in enumerate(zip(row, widths))).rstrip()

    return "\n".join([rule, line(header), rule, *map(line, rows), rule])


def summary(tables, command):
    conditions = tables.conditions
    corner = conditions["corner"]
    title = f"GUMTIA device tables at the {corner} corner"
    condition_rows = [
        ["Process",             conditions["process"]],
        ["Supply VDD",          f"{conditions['vdd_v']:.2f} V"],
        ["Temperature",         f"{conditions['temp_c']:g} C"],
        ["Width W",             f"{conditions['w_um']:g} um"],
        ["Drain voltage magnitude", f"{conditions['vds_v']:.2f} V"],
        ["Source and bulk",     "at the rail"],
    ]
    rows = []
    for device in tables.devices:
        for length in SUMMARY_L:
            for gm_id in SUMMARY_GMID:
                try:
                    point = tables.at(device, length, gm_id)
                except TableError:
                    rows.append([device, f"{length:g}", f"{gm_id:g}",
                                 "n/a", "n/a", "n/a", "n/a", "n/a"])
                    continue
                rows.append([device, f"{length:g}", f"{gm_id:g}",
                             f"{point['vgs_v']:.3f}",
                             f"{point['id_w_ua_per_um']:.3g}",
                             f"{point['gm_gds']:.3g}",
                             f"{point['ft_ghz']:.3g}",
                             f"{point['cgg_w_ff_per_um']:.3g}"])
    header = ["Device", "L (um)", "gm/ID (1/V)", "Vgs magnitude (V)", "ID/W (uA/um)",
              "gm/gds", "fT (GHz)", "Cgg/W (fF/um)"]
    text = [
        "=" * len(title), title, "=" * len(title), "",
        f"Generated by ``{command}`` from the sweeps of",
        f"``python3 tools/devsweep.py --corner {corner} --out {tables.folder}``.",
        "",
        "1 Conditions", "============", "",
        "Each transistor is swept in gate voltage at the conditions below.",
        "",
        rst_table(["Condition", "Value"], condition_rows), "",
        "2 Operating points", "==================", "",
        "The table gives each device at three lengths and three inversion",
        "levels. Values are interpolated in gm/ID on the part of the sweep",
        "from VDD down to the first gm/ID peak. An n/a marks a gm/ID that the",
        "device does not reach at that length.",
        "",
        rst_table(header, rows), "",
    ]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build gm/ID and delay tables.")
    parser.add_argument("--data", type=Path, required=True,
                        help="sweep folder of tools/devsweep.py")
    parser.add_argument("--out", type=Path, help="table folder, default the sweep folder")
    parser.add_argument("--summary", type=Path, help="rst summary to write")
    args = parser.parse_args(argv)
    try:
        tables = DeviceTables(args.data)
        written = write_tables(tables, args.out or args.data)
        if args.summary:
            command = "python3 tools/tables.py " + " ".join(
                argv if argv is not None else sys.argv[1:])
            args.summary.write_text(summary(tables, command))
            written.append(args.summary)
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"tables: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
