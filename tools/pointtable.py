# ==============================================================================
# pointtable.py  Worst figure of each row at each point of a run
# ==============================================================================
import argparse
import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tools.noisebudget import rst_table  # noqa: E402
from tools.spice_output import SpiceOutputError, read_figures  # noqa: E402

SENSES = ("min", "max")


class PointTableError(Exception):
    pass


def parse_column(text):
    """HEADER=row:NAME:SENSE or HEADER=figure:BENCH.NAME:SENSE as a tuple."""
    try:
        header, rest = text.split("=", 1)
        kind, name, sense = rest.rsplit(":", 2) if rest.count(":") >= 2 else (None, None, None)
    except ValueError:
        raise PointTableError(f"column '{text}' is not HEADER=KIND:NAME:SENSE") from None
    if kind not in ("row", "figure") or sense not in SENSES or not header:
        raise PointTableError(f"column '{text}' is not HEADER=row|figure:NAME:min|max")
    if kind == "figure" and "." not in name:
        raise PointTableError(f"column '{text}': a figure is BENCH.NAME")
    return header, kind, name, sense


def read_values(run):
    """{row: {point: [values]}} from the run's values.csv."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise PointTableError(f"{path}: no such file")
    rows = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PointTableError(f"{path}: no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise PointTableError(f"{path}: '{record['value']}' of {record['row']} "
                                      f"at {record['where']} is not a number") from None
            point = record["where"].split()[0]
            rows.setdefault(record["row"], {}).setdefault(point, []).append(value)
    return rows


def figure_value(run, bench, name, point):
    log = Path(run) / "spec" / bench / point / "run.log"
    try:
        figures = read_figures(log)
    except SpiceOutputError as error:
        raise PointTableError(str(error)) from error
    if name not in figures:
        raise PointTableError(f"{log}: no {name} printed")
    return figures[name]


def worst(values, sense):
    if not values or any(not math.isfinite(value) for value in values):
        raise PointTableError(f"values {values} hold no finite figure")
    return min(values) if sense == "min" else max(values)


def table(run, points, columns, digits=2):
    values = read_values(run)
    header = ["Point"] + [column[0] for column in columns]
    body = []
    for point in points:
        line = [point]
        for title, kind, name, sense in columns:
            if kind == "row":
                if name not in values or point not in values[name]:
                    raise PointTableError(f"{run}: row {name} has no value at {point}")
                value = worst(values[name][point], sense)
            else:
                bench, figure = name.split(".", 1)
                value = figure_value(run, bench, figure, point)
            line.append(f"{value:.{digits}f}")
        body.append(line)
    return "\n".join(rst_table([header] + body))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst figure of each row at each point.")
    parser.add_argument("run", type=Path, help="the --out folder of a signoff run or sim")
    parser.add_argument("--points", required=True, help="points in order, comma-separated")
    parser.add_argument("--column", action="append", required=True,
                        help="HEADER=row:ROW:min|max or HEADER=figure:BENCH.NAME:min|max")
    parser.add_argument("--digits", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        columns = [parse_column(text) for text in args.column]
        print(table(args.run, args.points.split(","), columns, args.digits))
    except PointTableError as error:
        print(f"pointtable: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
