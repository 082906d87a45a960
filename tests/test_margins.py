# ==============================================================================
# test_margins.py  Saturation margin table on small netlists
# ==============================================================================
import os
import shutil
from pathlib import Path

import pytest

from tools.margins import (DIODES, Device, MarginError, NetlistError, Row, block_minima,
                           corner_table, deck, flatten, format_figures,
                           format_result, main, read_result, read_subcircuits,
                           read_values, split_devices)

CASES = Path(__file__).parent / "cases"
KIT   = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

PRINTED = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
device0_vds = 6.502110e-01
device0_vdsat = 1.203370e-01
device0_vgs = 6.502110e-01
device0_vth = 5.301220e-01
device0_id = 5.734000e-05
device1_vds = -9.000000e-01
device1_vdsat = -2.500000e-01
device1_vgs = -1.100000e+00
device1_vth = -1.000000e+00
device1_id = -2.000000e-05
Note: Simulation executed from .control section
"""

TWO = [Device("xdut.xopen.xbias.xdiode", "nfet_01v8", ("a", "a", "0", "0")),
       Device("xdut.xopen.xamp.xpair.xla", "pfet_01v8", ("b", "b", "vdd", "vdd"))]


def small_devices():
    subcircuits = read_subcircuits(CASES / "margins_cells.sp")
    read_subcircuits(CASES / "margins_wires.sp", found=subcircuits)
    read_subcircuits(CASES / "margins_top.sp", follow=False, found=subcircuits)
    return flatten(subcircuits, "xdut", ["inp", "inn", "outp", "outn", "vdd", "0", "0", "0"], "gumtia")


def write(folder, text):
    path = folder / "margins.log"
    path.write_text(text)
    return path


def row(path, margin_mv, diode=False):
    nets = ("d", "d" if diode else "g", "0", "0")
    return Row(Device(path, "nfet_01v8", nets), 0.5 + margin_mv / 1e3, 0.5, 0.8, 0.5, 1e-5)


def tables(text):
    """Lines of the corner table and of the diodes' table below it."""
    saturated, _, diodes = text.partition(f"\n\n{DIODES}\n\n")
    return saturated.splitlines(), diodes.splitlines()


def run_case(tmp_path, monkeypatch, top, netlist, corner="tt"):
    """margins.py on a small case at tt with the kit. Returns (code, output)."""
    assert KIT.is_file(), f"no SKY130 kit at {KIT}"
    assert shutil.which("ngspice"), "no ngspice"
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    header = tmp_path / "header.spice"
    header.write_text(f".lib {KIT} tt\n.temp 27\n.param vdd=1.8\n")
    code = main(["--top", str(CASES / top), "--wires", str(CASES / "margins_wires.sp"),
                 "--header", str(header), "--netlist", str(CASES / netlist),
                 "--dir", str(tmp_path), "--corner", corner])
    return code


# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------
def test_paths_through_nested_cells():
    assert [device.path for device in small_devices()] == [
        "xdut.xopen.xbias.xdiode",
        "xdut.xopen.xamp.xpair.xa",
        "xdut.xopen.xamp.xpair.xb",
        "xdut.xopen.xamp.xpair.xla",
        "xdut.xopen.xamp.xpair.xlb",
        "xdut.xopen.xamp.xtail",
        "xdut.xopen.xamp.xcap",
    ]


def test_nets_and_names():
    devices = {device.path: device for device in small_devices()}
    tail = devices["xdut.xopen.xamp.xtail"]
    assert tail.nets == ("xdut.xopen.xamp.tail", "xdut.xopen.vbn", "0", "0")
    assert tail.kind == "nfet_01v8"
    assert tail.vector == "@m.xdut.xopen.xamp.xtail.msky130_fd_pr__nfet_01v8"
    load = devices["xdut.xopen.xamp.xpair.xla"]
    assert load.nets == ("outn", "outn", "vdd", "vdd")
    assert load.block == "amp" and load.local == "xpair.xla"
    assert devices["xdut.xopen.xbias.xdiode"].block == "bias"


def test_drain_on_source_is_skipped():
    active, skipped = split_devices(small_devices())
    assert [device.path for device in skipped] == ["xdut.xopen.xamp.xcap"]
    assert len(active) == 6


def test_gate_on_drain_is_a_diode():
    diodes = [device.path for device in small_devices() if device.diode]
    assert diodes == ["xdut.xopen.xbias.xdiode", "xdut.xopen.xamp.xpair.xla",
                      "xdut.xopen.xamp.xpair.xlb"]


def test_top_includes_are_dropped():
    subcircuits = read_subcircuits(CASES / "margins_top.sp", follow=False)
    assert set(subcircuits) == {"gumtia", "gumtia_open"}
    with pytest.raises(NetlistError, match="no subcircuit small_bias"):
        flatten(subcircuits, "xdut", ["inp", "inn", "outp", "outn", "vdd", "0", "0", "0"], "gumtia")


def test_port_count_must_match(tmp_path):
    path = tmp_path / "bad.sp"
    path.write_text(".subckt one a b\nxin a b c two\n.ends\n.subckt two a b\n.ends\n")
    with pytest.raises(NetlistError, match="3 nodes for the 2 ports of two"):
        flatten(read_subcircuits(path), "xdut", ["p", "q"], "one")


# ------------------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------------------
def test_values_in_magnitude(tmp_path):
    rows = read_values(write(tmp_path, PRINTED), TWO)
    assert rows[0].margin_mv == pytest.approx(529.874)
    assert rows[1].vds == pytest.approx(0.9)
    assert rows[1].margin_mv == pytest.approx(650.0)
    assert rows[1].current == pytest.approx(2e-5)


def test_missing_value_raises(tmp_path):
    text = PRINTED.replace("device1_vdsat = -2.500000e-01\n", "")
    with pytest.raises(MarginError, match="no value device1_vdsat"):
        read_values(write(tmp_path, text), TWO)


def test_device_with_no_value_raises(tmp_path):
    extra = TWO + [Device("xdut.xopen.xamp.xtail", "nfet_01v8", ("t", "g", "0", "0"))]
    with pytest.raises(MarginError, match="xdut.xopen.xamp.xtail"):
        read_values(write(tmp_path, PRINTED), extra)


def test_garbled_line_raises(tmp_path):
    text = PRINTED.replace("device0_vgs = 6.502110e-01", "device0_vgs = 6.50Error: x")
    with pytest.raises(MarginError, match="device0_vgs"):
        read_values(write(tmp_path, text), TWO)


def test_nan_raises(tmp_path):
    text = PRINTED.replace("device0_id = 5.734000e-05", "device0_id = nan")
    with pytest.raises(MarginError, match="device0_id"):
        read_values(write(tmp_path, text), TWO)


def test_prints_stay_short():
    text = deck("h.spice", "n.spice", "w.sp", "* top", small_devices() * 8)
    prints = [line for line in text.splitlines() if line.startswith("print")]
    assert len(prints) == 28
    assert max(map(len, prints)) < 200


# ------------------------------------------------------------------------------
# Worst pick
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [[40.0, 12.5], [12.5, 40.0]])
def test_least_margin_in_either_order(order):
    rows = [row(f"xdut.xopen.xamp.x{index}", margin) for index, margin in enumerate(order)]
    margin, found = block_minima(rows)["amp"]
    assert margin == pytest.approx(12.5)
    assert found.device.path == f"xdut.xopen.xamp.x{order.index(12.5)}"


@pytest.mark.parametrize("order", [[-3.0, 25.0], [25.0, -3.0]])
def test_figures_and_table_in_either_order(tmp_path, order):
    rows = [row("xdut.xopen.xbias.xa", order[0]), row("xdut.xopen.xbias.xb", order[1]),
            row("xdut.xopen.xftd.xcore.xm1", 80.0)]
    figures = format_figures(rows).splitlines()
    assert figures == ["min_margin_mv = -3.0", "bias_min_margin_mv = -3.0",
                       "ftd_min_margin_mv = 80.0"]
    first = tmp_path / "tt.txt"
    first.write_text(format_result("tt", rows, []))
    second = tmp_path / "ss.txt"
    second.write_text(format_result("ss_cold", [row("xdut.xopen.xbias.xa", 9.0)], []))
    table = corner_table([read_result(first), read_result(second)]).splitlines()
    assert table[1].split() == ["block", "tt", "ss_cold"]
    least = "xa" if order[0] < order[1] else "xb"
    assert table[3].split() == ["bias", "-3", "mV", least, "9", "mV", "xa"]
    assert table[4].split() == ["ftd", "80", "mV", "xcore.xm1", "no", "devices"]


@pytest.mark.parametrize("order", [[30.0, 200.0], [200.0, 30.0]])
def test_diode_is_no_block_minimum(tmp_path, order):
    rows = [row("xdut.xopen.xamp.xdiode", 5.0, diode=True),
            row("xdut.xopen.xamp.xa", order[0]), row("xdut.xopen.xamp.xb", order[1]),
            row("xdut.xopen.xamp.xother", 60.0, diode=True)]
    least = "xa" if order[0] < order[1] else "xb"
    margin, found = block_minima(rows)["amp"]
    assert margin == pytest.approx(30.0) and found.device.local == least
    margin, found = block_minima(rows, diodes=True)["amp"]
    assert margin == pytest.approx(5.0) and found.device.local == "xdiode"
    assert format_figures(rows).splitlines() == ["min_margin_mv = 30.0",
                                                 "amp_min_margin_mv = 30.0",
                                                 "amp_diode_min_margin_mv = 5.0"]
    path = tmp_path / "tt.txt"
    path.write_text(format_result("tt", rows, []))
    result = read_result(path)
    assert sorted(result.devices["amp"]) == [("xa", order[0]), ("xb", order[1])]
    assert sorted(result.diodes["amp"]) == [("xdiode", 5.0), ("xother", 60.0)]
    assert result.blocks == ["amp"]
    saturated, diodes = tables(corner_table([result]))
    assert saturated[3].split() == ["amp", "30", "mV", least]
    assert diodes[3].split() == ["amp", "5", "mV", "xdiode"]


def test_block_of_diodes_only(tmp_path):
    rows = [row("xdut.xopen.xbias.xdiode", 5.0, diode=True), row("xdut.xopen.xamp.xa", 40.0)]
    assert format_figures(rows).splitlines() == ["min_margin_mv = 40.0",
                                                 "amp_min_margin_mv = 40.0",
                                                 "bias_diode_min_margin_mv = 5.0"]
    path = tmp_path / "tt.txt"
    path.write_text(format_result("tt", rows, []))
    saturated, diodes = tables(corner_table([read_result(path)]))
    assert saturated[3].split() == ["bias", "diodes", "only"]
    assert saturated[4].split() == ["amp", "40", "mV", "xa"]
    assert diodes[3].split() == ["bias", "5", "mV", "xdiode"]
    assert len(diodes) == 5


def test_table_refuses_a_result_without_its_diodes(tmp_path):
    rows = [row("xdut.xopen.xamp.xdiode", 5.0, diode=True), row("xdut.xopen.xamp.xa", 40.0)]
    text = format_result("tt", rows, [])
    path = tmp_path / "tt.txt"
    path.write_text(text.replace(DIODES + "\n", ""))
    with pytest.raises(MarginError, match="no table of diode-connected devices"):
        read_result(path)
    path.write_text(text.replace("devices 2", "devices 3"))
    with pytest.raises(MarginError, match="2 devices listed, the count line says 3"):
        read_result(path)
    path.write_text(text.replace("diodes  1", "diodes  0"))
    with pytest.raises(MarginError, match="1 diodes listed"):
        read_result(path)


def test_table_refuses_a_broken_row(tmp_path):
    path = tmp_path / "tt.txt"
    text = format_result("tt", [row("xdut.xopen.xbias.xa", 5.0)], [])
    path.write_text(text.replace("5.0", "five", 1))
    with pytest.raises(MarginError, match="not a number"):
        read_result(path)


# ------------------------------------------------------------------------------
# ngspice with the kit
# ------------------------------------------------------------------------------
@pytest.mark.skipif(not KIT.is_file() or not shutil.which("ngspice"),
                    reason="needs ngspice and the sky130 kit")
def test_small_receiver_at_tt(tmp_path, monkeypatch, capsys):
    code = run_case(tmp_path, monkeypatch, "margins_top.sp", "margins_cells.sp")
    output = capsys.readouterr()
    assert code == 0, output.err
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    assert set(figures) == {"min_margin_mv", "amp_min_margin_mv",
                            "bias_diode_min_margin_mv", "amp_diode_min_margin_mv"}
    assert float(figures["bias_diode_min_margin_mv"]) > 100
    result = read_result(tmp_path / "margins.txt")
    assert result.corner == "tt"
    assert sorted(local for local, _ in result.devices["amp"]) == ["xpair.xa", "xpair.xb",
                                                                   "xtail"]
    assert sorted(local for local, _ in result.diodes["amp"]) == ["xpair.xla", "xpair.xlb"]
    assert [local for local, _ in result.diodes["bias"]] == ["xdiode"]
    assert "xdut.xopen.xamp.xcap" in (tmp_path / "margins.txt").read_text()


def test_mirror_diode_with_least_margin_at_tt(tmp_path, monkeypatch, capsys):
    code = run_case(tmp_path, monkeypatch, "margins_diode_top.sp", "margins_diode_cells.sp")
    output = capsys.readouterr()
    assert code == 0, output.err
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in output.out.splitlines())}
    assert set(figures) == {"min_margin_mv", "mirror_min_margin_mv",
                            "mirror_diode_min_margin_mv"}
    assert 200 < figures["mirror_diode_min_margin_mv"] < 800
    assert figures["mirror_min_margin_mv"] > figures["mirror_diode_min_margin_mv"] + 500
    result = read_result(tmp_path / "margins.txt")
    assert [local for local, _ in result.devices["mirror"]] == ["xcopy"]
    assert [local for local, _ in result.diodes["mirror"]] == ["xref"]
    saturated, diodes = tables(corner_table([result]))
    assert saturated[3].split()[0::3] == ["mirror", "xcopy"]
    assert diodes[3].split()[0::3] == ["mirror", "xref"]


@pytest.mark.skipif(not shutil.which("ngspice"), reason="needs ngspice")
def test_failed_run_exits_non_zero(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    code = main(["--top", str(CASES / "margins_top.sp"), "--wires", str(CASES / "margins_wires.sp"),
                 "--header", str(header), "--netlist", str(CASES / "margins_cells.sp"),
                 "--dir", str(tmp_path)])
    assert code == 1
    assert "ngspice failed" in capsys.readouterr().err
