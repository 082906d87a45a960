# ==============================================================================
# devsweep.py  Gate sweeps of the 1.8 V transistors at a corner
# ==============================================================================
import argparse
import csv
import json
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tools.spice_output import SpiceOutputError, read_columns  # noqa: E402

# ------------------------------------------------------------------------------
# Corners and devices
# ------------------------------------------------------------------------------
CORNERS = {
    "tt":      ("tt", 1.80,  27),
    "ss_cold": ("ss", 1.62, -40),
    "ss_hot":  ("ss", 1.62, 105),
    "ff_cold": ("ff", 1.98, -40),
    "ff_hot":  ("ff", 1.98, 105),
}

DEVICES = {
    "nfet_01v8":     ("n", [0.15, 0.18, 0.25, 0.35, 0.5, 1, 2]),
    "nfet_01v8_lvt": ("n", [0.15, 0.18, 0.25, 0.35, 0.5, 1, 2]),
    "pfet_01v8":     ("p", [0.15, 0.18, 0.25, 0.35, 0.5, 1, 2]),
}

WIDTH      = 5.0
STEP       = 0.01
QUANTITIES = ["id", "gm", "gds", "cgg"]
COLUMNS    = ["l_um", "w_um", "vgs_v", "vds_v", "id_a", "gm_s", "gds_s", "cgg_f"]
SPICEINIT  = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SweepError(Exception):
    pass


def model_library():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise SweepError(f"model library {path} not found (PDK_ROOT={root})")
    return path


def vector(device, index, quantity):
    return f"@m.xm{index}.msky130_fd_pr__{device}[{quantity}]"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def deck(device, corner, output):
    """One dc sweep of |Vgs| for every length, source and bulk at the rail.

    The PMOS gate is driven by a source from its source terminal, so the
    swept value is |Vgs| for both polarities.
    """
    process, vdd, temp = CORNERS[corner]
    polarity, lengths = DEVICES[device]
    diffusion = f"ad={0.29 * WIDTH:.4g} as={0.29 * WIDTH:.4g} " \
                f"pd={2 * (WIDTH + 0.29):.4g} ps={2 * (WIDTH + 0.29):.4g}"
    lines = [f"* {device} gate sweep at {corner}",
             f".lib {model_library()} {process}",
             f".temp {temp}"]
    if polarity == "n":
        lines += ["vgate g 0 0",
                  f"vdrain d 0 {vdd / 2:.4g}"]
        source = "0"
    else:
        lines += [f"vrail s 0 {vdd:.4g}",
                  "vgate s g 0",
                  f"vdrain d 0 {vdd / 2:.4g}"]
        source = "s"
    for index, length in enumerate(lengths):
        lines.append(f"xm{index} d g {source} {source} sky130_fd_pr__{device} "
                     f"w={WIDTH:.4g} l={length:.4g} {diffusion}")
    vectors = [vector(device, index, quantity)
               for index in range(len(lengths)) for quantity in QUANTITIES]
    lines += [".control",
              "save " + " ".join(vectors),
              f"dc vgate 0 {vdd:.4g} {STEP:.4g}",
              "set wr_singlescale",
              f"wrdata {output} " + " ".join(vectors),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def run(device, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    output = folder / f"{device}.txt"
    output.unlink(missing_ok=True)
    netlist = folder / f"{device}.sp"
    netlist.write_text(deck(device, corner, output.name))
    log = folder / f"{device}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", netlist.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    trouble = [line for line in text.splitlines()
               if "error" in line.lower() or "valid modelname" in line]
    if result.returncode or trouble:
        detail = trouble[0].strip() if trouble else f"exit {result.returncode}"
        raise SweepError(f"ngspice failed on {netlist}: {detail} (see {log})")
    try:
        names, data = read_columns(output)
    except SpiceOutputError as error:
        raise SweepError(f"sweep of {device} gave no data: {error}") from error
    lengths = DEVICES[device][1]
    if data.shape[1] != 1 + len(lengths) * len(QUANTITIES):
        raise SweepError(f"{output}: {data.shape[1]} columns, expected "
                         f"{1 + len(lengths) * len(QUANTITIES)}")
    return data


def rows(device, corner, data):
    vdd = CORNERS[corner][1]
    lengths = DEVICES[device][1]
    for index, length in enumerate(lengths):
        base = 1 + index * len(QUANTITIES)
        for line in data:
            yield [length, WIDTH, line[0], vdd / 2, *line[base:base + 4]]


def sweep(corner, out, work):
    if corner not in CORNERS:
        raise SweepError(f"unknown corner '{corner}', "
                         f"known: {', '.join(CORNERS)}")
    out.mkdir(parents=True, exist_ok=True)
    for device in DEVICES:
        data = run(device, corner, work)
        with open(out / f"sweep_{device}.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            for row in rows(device, corner, data):
                writer.writerow([f"{value:.6g}" for value in row])
    process, vdd, temp = CORNERS[corner]
    conditions = {"corner": corner, "process": process, "vdd_v": vdd,
                  "temp_c": temp, "w_um": WIDTH, "vds_v": vdd / 2,
                  "devices": list(DEVICES)}
    (out / "conditions.json").write_text(json.dumps(conditions, indent=2) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the 1.8 V transistors.")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--work", type=Path,
                        help="run folder (default build/devsweep/CORNER)")
    args = parser.parse_args(argv)
    work = args.work or Path("build/devsweep") / args.corner
    try:
        sweep(args.corner, args.out, work.resolve())
    except SweepError as error:
        print(f"devsweep: {error}", file=sys.stderr)
        return 1
    print(f"devsweep: {args.corner} sweeps written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
