# ==============================================================================
# test_pointtable.py  Worst figure of each row at each point
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tools.pointtable import PointTableError, main, parse_column, table  # noqa: E402


def run_folder(tmp_path, records, logs=()):
    spec = tmp_path / "spec"
    spec.mkdir()
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},x,schematic" for row, where, value in records]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    for bench, point, text in logs:
        folder = spec / bench / point
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    return tmp_path


@pytest.mark.parametrize("first, second", [(1.5, 7.0), (7.0, 1.5)])
def test_worst_of_a_point_in_either_order(tmp_path, first, second):
    run = run_folder(tmp_path, [("startup", "tt ramp=1u", first), ("startup", "tt ramp=100u", second),
                                ("startup", "ss_cold ramp=1u", 3.0)])
    rows = table(run, ["tt", "ss_cold"], [parse_column("Start=row:startup:max")]).splitlines()
    assert rows[3].split() == ["tt", "7.00"]
    assert rows[4].split() == ["ss_cold", "3.00"]
    rows = table(run, ["tt"], [parse_column("Start=row:startup:min")]).splitlines()
    assert rows[3].split() == ["tt", "1.50"]


def test_figure_from_the_plain_run(tmp_path):
    run = run_folder(tmp_path, [("power", "tt", 6.2)], [("power", "tt", "out_cm_v = 0.748\n")])
    rows = table(run, ["tt"], [parse_column("Out=figure:power.out_cm_v:min")], 3).splitlines()
    assert rows[3].split() == ["tt", "0.748"]


def test_missing_point_fails(tmp_path):
    run = run_folder(tmp_path, [("bandwidth", "tt", 355.0)])
    with pytest.raises(PointTableError, match="no value at ss_cold"):
        table(run, ["tt", "ss_cold"], [parse_column("BW=row:bandwidth:min")])


def test_garbled_value_fails(tmp_path):
    run = run_folder(tmp_path, [("bandwidth", "tt", "fast")])
    with pytest.raises(PointTableError, match="not a number"):
        table(run, ["tt"], [parse_column("BW=row:bandwidth:min")])


def test_missing_figure_fails(tmp_path):
    run = run_folder(tmp_path, [], [("power", "tt", "mw = 6.2\n")])
    with pytest.raises(PointTableError, match="no out_cm_v"):
        table(run, ["tt"], [parse_column("Out=figure:power.out_cm_v:min")])


@pytest.mark.parametrize("text", ["Zt", "Zt=row:transimpedance", "Zt=rows:x:min",
                                  "Zt=row:x:worst", "Out=figure:out_cm_v:min"])
def test_bad_column_fails(text):
    with pytest.raises(PointTableError):
        parse_column(text)


def test_command_fails_without_values(tmp_path, capsys):
    assert main([str(tmp_path), "--points", "tt", "--column", "BW=row:bandwidth:min"]) == 1
    assert "values.csv: no such file" in capsys.readouterr().err
