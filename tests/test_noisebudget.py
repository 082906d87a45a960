# ==============================================================================
# test_noisebudget.py  Noise budget by block on printed and simulated noise
# ==============================================================================
import math
import os
import shutil
from pathlib import Path

import pytest

from tools.noisebudget import (BudgetError, bench_text, block_powers, check_sum,
                               format_result, largest, main, read_noise)

CASES = Path(__file__).parent / "cases"
KIT   = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

MOS_NAME  = "inoise_total.m.xdut.xopen.xamp.xpa.msky130_fd_pr__pfet_01v8"
BODY_NAME = "inoise_total_r.xdut.xopen.xfbnet.xrp1.rbody"
HEAD_NAME = "inoise_total_r.xdut.xopen.xfbnet.xrp1.rhead"


def printed(mos=3e-9, body=math.sqrt(15) * 1e-9, head=1e-9, total=5e-9, extra=""):
    """A noise2 print with one MOS and one res_high_po, sub-sources included."""
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             "No. of Data Rows : 1",
             f"inoise_total = {total:e}",
             f"{MOS_NAME} = {mos:e}",
             f"{MOS_NAME}.id = {0.9 * mos:e}",
             f"{MOS_NAME}.1overf = {0.3 * mos:e}",
             f"{MOS_NAME}.rbps = 1.000000e-11",
             f"{BODY_NAME} = {body:e}",
             f"{BODY_NAME}_thermal = {body:e}",
             f"{BODY_NAME}_1overf = 0.000000e+00",
             f"{HEAD_NAME} = {head:e}",
             f"{HEAD_NAME}_thermal = {head:e}",
             f"{HEAD_NAME}_1overf = 0.000000e+00",
             f"onoise_total = {total * 1e3:e}",
             f"onoise_total.m.xdut.xopen.xamp.xpa.msky130_fd_pr__pfet_01v8 = {mos * 1e3:e}",
             extra]
    return "\n".join(lines) + "\n"


def write(folder, text):
    path = folder / "noisebudget.log"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Printed noise
# ------------------------------------------------------------------------------
def test_devices_from_their_totals(tmp_path):
    total, devices = read_noise(write(tmp_path, printed()))
    assert total == pytest.approx(5e-9)
    assert devices == {"xdut.xopen.xamp.xpa": pytest.approx(9e-18),
                       "xdut.xopen.xfbnet.xrp1": pytest.approx(16e-18)}


@pytest.mark.parametrize("mos, resistor, first", [(3e-9, 4e-9, "fbnet"), (4e-9, 3e-9, "amp")])
def test_blocks_and_devices_largest_first(tmp_path, mos, resistor, first):
    text = printed(mos=mos, body=resistor, head=0.0)
    total, devices = read_noise(write(tmp_path, text))
    blocks = block_powers(devices)
    assert list(blocks)[0] == first
    assert blocks[first] == pytest.approx(16e-18)
    assert largest(devices, 1)[0][1] == pytest.approx(16e-18)
    lines = format_result("tt", total, devices).splitlines()
    row = next(line for line in lines if line.startswith(first)).split()
    assert row[-2:] == ["4.00", "64.0"]
    assert next(line for line in lines if line.startswith("sum")).split()[1:] == ["5.00", "100.0"]


@pytest.mark.parametrize("text, message", [
    (printed().replace("inoise_total = ", "inoise_sum = "), "no inoise_total printed"),
    (printed(total=0.0), "inoise_total is 0.0"),
    (printed().replace(f"{MOS_NAME} = 3.000000e-09", f"{MOS_NAME} = 3.0e-09x"), "not a number"),
    (printed(mos=math.nan), "is nan"),
    (printed(extra="inoise_total_d.xdut.xopen.xesd.d1 = 1e-9"), "of no kind read here"),
    ("\n".join(line for line in printed().splitlines() if not line.startswith("inoise_total")
               or line.startswith("inoise_total =")), "no noise of any device"),
])
def test_garbled_print_fails(tmp_path, text, message):
    with pytest.raises(BudgetError, match=message):
        read_noise(write(tmp_path, text))


def test_missing_log_fails(tmp_path):
    with pytest.raises(BudgetError, match="no such file"):
        read_noise(tmp_path / "absent.log")


# ------------------------------------------------------------------------------
# Sum against the total
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("total, sign", [(5.2e-9, "-"), (4.8e-9, "+")])
def test_sum_that_disagrees_fails(tmp_path, total, sign):
    total, devices = read_noise(write(tmp_path, printed(total=total)))
    with pytest.raises(BudgetError, match=rf"5\.00 nA, \{sign}\d+\.\d+ % of the noise power"):
        check_sum(total, devices)
    with pytest.raises(BudgetError):
        format_result("tt", total, devices)


@pytest.mark.parametrize("total", [5.02e-9, 4.98e-9])
def test_sum_within_one_percent_passes(tmp_path, total):
    total, devices = read_noise(write(tmp_path, printed(total=total)))
    assert abs(check_sum(total, devices)) < 0.01


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def test_bench_less_its_control_and_includes():
    text = bench_text(CASES / "noisebudget_bench.sp")
    assert "iphoto  inn   inp   dc 0 ac 1" in text
    assert ".include" not in text and ".control" not in text and "noise v" not in text
    assert not text.splitlines()[0].startswith("* Noise budget test receiver")


def test_bench_without_its_source_fails(tmp_path):
    path = tmp_path / "bench.sp"
    path.write_text((CASES / "noisebudget_bench.sp").read_text().replace("iphoto", "iin"))
    with pytest.raises(BudgetError, match="no source iphoto"):
        bench_text(path)


# ------------------------------------------------------------------------------
# ngspice with the kit
# ------------------------------------------------------------------------------
def run_case(tmp_path, monkeypatch, header_text):
    assert shutil.which("ngspice"), "no ngspice"
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    return main(["--bench", str(CASES / "noisebudget_bench.sp"),
                 "--top", str(CASES / "noisebudget_top.sp"),
                 "--wires", str(CASES / "margins_wires.sp"),
                 "--header", str(header), "--netlist", str(CASES / "noisebudget_cells.sp"),
                 "--dir", str(tmp_path), "--corner", "tt"])


def test_two_resistor_blocks_at_tt(tmp_path, monkeypatch, capsys):
    assert KIT.is_file(), f"no SKY130 kit at {KIT}"
    code = run_case(tmp_path, monkeypatch, f".lib {KIT} tt\n.temp 27\n.param vdd=1.8\n")
    output = capsys.readouterr()
    assert code == 0, output.err
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in output.out.splitlines())}
    assert figures["one_pct"] == pytest.approx(75.0, abs=0.2)
    assert figures["three_pct"] == pytest.approx(25.0, abs=0.2)
    assert figures["devices_na"] == pytest.approx(figures["total_na"], rel=1e-3)
    blocks, _, devices = (tmp_path / "noisebudget.txt").read_text().partition("devices of most")
    one = next(line for line in blocks.splitlines() if line.startswith("one ")).split()
    assert float(one[1]) == pytest.approx(figures["total_na"] * math.sqrt(0.75), rel=2e-3)
    rows = [line.split() for line in devices.splitlines() if line.startswith(("one ", "three "))]
    shares = {(block, device): float(share) for block, device, _, share in rows}
    assert shares[("one", "xrp")] == pytest.approx(37.5, abs=0.2)
    assert shares[("one", "xrn")] == pytest.approx(37.5, abs=0.2)
    assert shares[("three", "xrn3")] == pytest.approx(4.2, abs=0.1)
    assert len(shares) == 8


def test_failed_run_exits_non_zero(tmp_path, monkeypatch, capsys):
    code = run_case(tmp_path, monkeypatch, ".temp 27\n.param vdd=1.8\n")
    assert code == 1
    assert "ngspice failed" in capsys.readouterr().err
