# ==============================================================================
# test_powerbudget.py  Power budget by block on printed and simulated currents
# ==============================================================================
import math
import shutil
from pathlib import Path

import pytest

from tools.margins import NetlistError, read_subcircuits
from tools.powerbudget import (Block, PowerError, check_sum, format_result, instance_path,
                               main, read_currents, split_supply)

CASES = Path(__file__).parent / "cases"
BENCH = Path(__file__).parents[1] / "benches" / "power.sp"

BLOCKS = [Block("xone", "small_load", ("vdd",)),
          Block("xtwo", "small_pair", ("vdd", "vdda"))]


def printed(supply=-4e-3, one=1e-3, two=3e-3, voltage=1.8, extra=""):
    window = "from=  8.000000e-06 to=  1.000000e-05"
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             "No. of Data Rows : 1012",
             f"supply_a            =  {supply:e} {window}",
             f"supply_v            =  {voltage:e} {window}",
             f"xone_a              =  {one:e} {window}",
             f"xtwo_a              =  {two:e} {window}",
             extra]
    return "\n".join(lines) + "\n"


def write(folder, text):
    path = folder / "powerbudget.log"
    path.write_text(text)
    return path


def small_subcircuits():
    subcircuits = read_subcircuits(CASES / "powerbudget_cells.sp")
    read_subcircuits(CASES / "margins_wires.sp", found=subcircuits)
    read_subcircuits(CASES / "powerbudget_top.sp", follow=False, found=subcircuits)
    return subcircuits


def top(replace=None, by=None):
    text = (CASES / "powerbudget_top.sp").read_text()
    return text.replace(replace, by) if replace else text


# ------------------------------------------------------------------------------
# Supply split
# ------------------------------------------------------------------------------
def test_each_block_on_its_own_supply():
    text, blocks, unpowered = split_supply(top(), small_subcircuits())
    assert blocks == BLOCKS
    assert [block.instance for block in unpowered] == ["xfeed", "xwires"]
    lines = text.splitlines()
    assert "xone vdd_xone vss small_load" in lines
    assert "vblock_xone vdd vdd_xone 0" in lines
    assert "xtwo vdd_xtwo vdd_xtwo vss small_pair" in lines
    assert ["xfeed", "inp", "inn", "vss", "small_feed"] in [line.split() for line in lines]
    assert "xopen   inp   inn   outp  outn  vdd   vss   pd    lg     gumtia_open" in lines


@pytest.mark.parametrize("replace, by, message", [
    ("xfeed   inp   inn   vss                                  small_feed",
     "xfeed   inp   inn   vss                                  small_mystery", "unknown cell"),
    ("eoutn   outn  vss   inn   vss   1", "rleak   vdd   vss   1meg", "outside any block"),
    ("xtwo    vdd   vdd   vss ", "xtwo    vdd   vss ", "2 nodes for the 3 ports"),
    (".subckt gumtia_open", ".subckt gumtia_shut", "no subcircuit gumtia_open"),
    ("gumtia_open inp inn outp outn vdd vss", "gumtia_open inp inn outp outn vcc vss",
     "has no port vdd"),
    (".ends gumtia_open", "", "has no .ends"),
])
def test_wrong_top_level_fails(replace, by, message):
    with pytest.raises(NetlistError, match=message):
        split_supply(top(replace, by), small_subcircuits())


def test_path_of_the_one_open_receiver():
    bench = "vdd vdd 0 1.8\nxdut inp inn outp outn vdd 0 0 0 gumtia\n"
    assert instance_path(bench, small_subcircuits()) == "xdut.xopen"
    with pytest.raises(NetlistError, match="2 instances of gumtia_open"):
        instance_path(bench + "xtwin inp inn outp outn vdd 0 0 0 gumtia\n", small_subcircuits())


# ------------------------------------------------------------------------------
# Printed currents
# ------------------------------------------------------------------------------
def test_currents_from_their_averages(tmp_path):
    voltage, total, currents = read_currents(write(tmp_path, printed()), BLOCKS)
    assert voltage == pytest.approx(1.8)
    assert total == pytest.approx(4e-3)
    assert currents == {"xone": pytest.approx(1e-3), "xtwo": pytest.approx(3e-3)}


@pytest.mark.parametrize("one, two", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_table_of_unequal_blocks(tmp_path, one, two):
    voltage, total, currents = read_currents(write(tmp_path, printed(one=one, two=two)), BLOCKS)
    lines = format_result("tt", voltage, total, currents, BLOCKS,
                          [Block("xfeed", "small_feed", ())]).splitlines()
    rows = {line.split()[0]: line.split()[-3:] for line in lines
            if line.startswith(("one ", "two ", "sum ", "total "))}
    assert rows["one"] == [f"{one * 1e3:.4f}", f"{one * 1.8e3:.4f}", f"{one / 4e-3 * 100:.1f}"]
    assert rows["two"] == [f"{two * 1e3:.4f}", f"{two * 1.8e3:.4f}", f"{two / 4e-3 * 100:.1f}"]
    assert rows["sum"] == rows["total"] == ["4.0000", "7.2000", "100.0"]
    assert "feed (small_feed) has no vdd port and draws nothing from the supply." in lines


@pytest.mark.parametrize("text, message", [
    (printed().replace("xtwo_a", "xtwo_b"), "no value xtwo_a"),
    (printed().replace("supply_v", "supply_w"), "no value supply_v"),
    (printed().replace("1.000000e-03", "1.0e-03x"), "not a number"),
    (printed(two=math.nan), "xtwo_a, the supply current of xtwo, is nan"),
    (printed(supply=4e-3), "not a positive current"),
    (printed(voltage=0.0), "supply voltage is 0.0"),
    ("", "file is empty"),
])
def test_garbled_print_fails(tmp_path, text, message):
    with pytest.raises(PowerError, match=message):
        read_currents(write(tmp_path, text), BLOCKS)


def test_missing_log_fails(tmp_path):
    with pytest.raises(PowerError, match="no such file"):
        read_currents(tmp_path / "absent.log", BLOCKS)


# ------------------------------------------------------------------------------
# Sum against the supply
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("two, sign", [(3.05e-3, "+"), (2.95e-3, "-")])
def test_sum_that_disagrees_fails(tmp_path, two, sign):
    voltage, total, currents = read_currents(write(tmp_path, printed(two=two)), BLOCKS)
    with pytest.raises(PowerError, match=rf"\{sign}1\.25 % of the supply's 4\.0000 mA"):
        check_sum(total, currents)
    with pytest.raises(PowerError):
        format_result("tt", voltage, total, currents, BLOCKS, [])


@pytest.mark.parametrize("two", [3.018e-3, 2.982e-3])
def test_sum_within_half_a_percent_passes(tmp_path, two):
    _, total, currents = read_currents(write(tmp_path, printed(two=two)), BLOCKS)
    assert abs(check_sum(total, currents)) < 0.005


# ------------------------------------------------------------------------------
# ngspice on the power bench
# ------------------------------------------------------------------------------
def run_case(tmp_path, monkeypatch, header_text, netlist="powerbudget_cells.sp"):
    assert shutil.which("ngspice"), "no ngspice"
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    return main(["--bench", str(BENCH), "--top", str(CASES / "powerbudget_top.sp"),
                 "--wires", str(CASES / "margins_wires.sp"), "--header", str(header),
                 "--netlist", str(CASES / netlist), "--dir", str(tmp_path), "--corner", "tt"])


def test_two_resistor_blocks(tmp_path, monkeypatch, capsys):
    code = run_case(tmp_path, monkeypatch, ".temp 27\n.param vdd=1.8\n")
    output = capsys.readouterr()
    assert code == 0, output.err
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in output.out.splitlines())}
    assert figures == {"total_ma": pytest.approx(4.0, rel=1e-4),
                       "total_mw": pytest.approx(7.2, rel=1e-4),
                       "sum_error_pct": pytest.approx(0.0, abs=1e-3),
                       "one_ua": pytest.approx(1000, rel=1e-4),
                       "one_mw": pytest.approx(1.8, rel=1e-4),
                       "one_pct": pytest.approx(25.0, abs=0.01),
                       "two_ua": pytest.approx(3000, rel=1e-4),
                       "two_mw": pytest.approx(5.4, rel=1e-4),
                       "two_pct": pytest.approx(75.0, abs=0.01)}
    result = (tmp_path / "powerbudget.txt").read_text()
    assert "wires (wire loads) has no vdd port" in result
    assert "feed (small_feed) has no vdd port" in result


def test_failed_run_exits_non_zero(tmp_path, monkeypatch, capsys):
    code = run_case(tmp_path, monkeypatch, ".temp 27\n")
    assert code == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_netlist_with_the_open_receiver_fails(tmp_path, monkeypatch, capsys):
    code = run_case(tmp_path, monkeypatch, ".temp 27\n.param vdd=1.8\n",
                    netlist="powerbudget_top.sp")
    assert code == 1
    assert "defines gumtia_open" in capsys.readouterr().err
