# ==============================================================================
# test_tables.py  gm/ID tables from synthetic and ngspice sweeps
# ==============================================================================
import csv
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools import tables
from tools.tables import DeviceTables, TableError

ROOT      = Path(__file__).resolve().parents[1]
THERMAL   = 0.02585
SLOPE     = 1.3
THRESHOLD = 0.45
SPECIFIC  = 2e-6
WIDTH     = 5.0
LENGTHS   = [0.15, 0.5]


# ------------------------------------------------------------------------------
# Synthetic device
# ------------------------------------------------------------------------------
def ekv(vgs, length):
    """Current and gm of an EKV-style device, exact derivative."""
    overdrive = (vgs - THRESHOLD) / (2 * SLOPE * THERMAL)
    soft = np.logaddexp(0, overdrive)
    current = SPECIFIC * WIDTH / length * soft**2
    gm = (SPECIFIC * WIDTH / length * 2 * soft / (1 + np.exp(-overdrive))
          / (2 * SLOPE * THERMAL))
    return current, gm


def gm_id_of(vgs):
    current, gm = ekv(vgs, 1.0)
    return gm / current


def vgs_for(gm_id):
    low, high = 0.0, 1.8
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if gm_id_of(middle) > gm_id else (low, middle)
    return (low + high) / 2


def write_sweep(folder, sign=1.0, gm_sign=1.0, device="nfet_01v8"):
    folder.mkdir(parents=True, exist_ok=True)
    conditions = {"corner": "tt", "process": "tt", "vdd_v": 1.8, "temp_c": 27,
                  "w_um": WIDTH, "vds_v": 0.9, "devices": [device]}
    (folder / "conditions.json").write_text(json.dumps(conditions))
    with open(folder / f"sweep_{device}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["l_um", "w_um", "vgs_v", "vds_v", "id_a", "gm_s", "gds_s", "cgg_f"])
        for length in LENGTHS:
            for vgs in np.arange(0, 1.801, 0.01):
                current, gm = ekv(vgs, length)
                writer.writerow([length, WIDTH, f"{vgs:.3f}", 0.9, sign * current,
                                 gm_sign * sign * gm, current / 20 + 1e-12,
                                 2e-15 * WIDTH * length])
    return folder


# ------------------------------------------------------------------------------
# Lookups
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("gm_id", [8.0, 12.0, 16.0])
def test_width_for_matches_the_device(tmp_path, gm_id):
    device = DeviceTables(write_sweep(tmp_path / "tt"))
    current = 100e-6
    per_width = ekv(vgs_for(gm_id), 0.5)[0] / WIDTH
    expected = current / per_width
    found = device.width_for("sky130_fd_pr__nfet_01v8", 0.5, gm_id, current)
    assert abs(found / expected - 1) < 0.01
    assert abs(2 * found / expected - 1) > 0.01


def test_operating_point_quantities(tmp_path):
    point = DeviceTables(write_sweep(tmp_path / "tt")).at("nfet_01v8", 0.15, 12.0)
    current, gm = ekv(vgs_for(12.0), 0.15)
    cgg = 2e-15 * WIDTH * 0.15
    assert abs(point["vgs_v"] - vgs_for(12.0)) < 1e-3
    assert abs(point["ft_ghz"] / (gm / (2 * math.pi * cgg) * 1e-9) - 1) < 0.01
    assert abs(point["delay_ps"] / (cgg / gm * 1e12) - 1) < 0.01
    assert abs(point["cgg_w_ff_per_um"] - 0.3) < 1e-9


def test_out_of_range_gm_id(tmp_path):
    device = DeviceTables(write_sweep(tmp_path / "tt"))
    with pytest.raises(TableError, match="gm/ID = 40 outside"):
        device.at("nfet_01v8", 0.5, 40.0)


def test_length_not_swept(tmp_path):
    device = DeviceTables(write_sweep(tmp_path / "tt"))
    with pytest.raises(TableError, match="L = 0.3 um not swept, swept: 0.15, 0.5"):
        device.at("nfet_01v8", 0.3, 10.0)


def test_module_lookup_reads_corner_folder(tmp_path, monkeypatch):
    write_sweep(tmp_path / "build/tables/tt")
    monkeypatch.chdir(tmp_path)
    tables.load.cache_clear()
    assert tables.width_for("nfet_01v8", 0.5, 12.0, 50e-6) > 0


# ------------------------------------------------------------------------------
# Sign convention
# ------------------------------------------------------------------------------
def test_swapped_gm_sign_is_refused(tmp_path):
    with pytest.raises(TableError, match="gm is negative .* Refusing a swapped sign"):
        DeviceTables(write_sweep(tmp_path / "tt", gm_sign=-1.0))


def test_swapped_pmos_sweep_is_refused(tmp_path):
    with pytest.raises(TableError, match="pfet_01v8 at L = 0.15 um: drain current is negative"):
        DeviceTables(write_sweep(tmp_path / "tt", sign=-1.0, device="pfet_01v8"))


def test_sweep_without_gm_column(tmp_path):
    folder = write_sweep(tmp_path / "tt")
    path = folder / "sweep_nfet_01v8.csv"
    path.write_text(path.read_text().replace("gm_s", "gm", 1))
    with pytest.raises(TableError, match="line 1: no column gm_s"):
        DeviceTables(folder)


def test_missing_sweep(tmp_path):
    with pytest.raises(TableError, match="conditions.json: missing"):
        DeviceTables(tmp_path)


# ------------------------------------------------------------------------------
# Writers
# ------------------------------------------------------------------------------
def test_tables_and_summary_files(tmp_path):
    folder = write_sweep(tmp_path / "tt")
    summary = tmp_path / "summary.rst"
    out = tmp_path / "tables"
    result = subprocess.run([sys.executable, str(ROOT / "tools/tables.py"), "--data", str(folder),
                             "--out", str(out), "--summary", str(summary)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (out / "gmid_nfet_01v8.csv").is_file()
    rows = list(csv.DictReader(open(out / "delay_nfet_01v8.csv")))
    assert rows[0]["gm_id_per_v"] == "3"
    text = summary.read_text()
    assert "Generated by ``python3 tools/tables.py" in text
    assert "1 Conditions" in text and "2 Operating points" in text


def test_refusal_exits_non_zero(tmp_path):
    folder = write_sweep(tmp_path / "tt", gm_sign=-1.0)
    result = subprocess.run([sys.executable, str(ROOT / "tools/tables.py"), "--data", str(folder)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "gm is negative" in result.stderr


# ------------------------------------------------------------------------------
# ngspice sweep
# ------------------------------------------------------------------------------
def test_typical_sweep(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools/devsweep.py"), "--corner", "tt",
                             "--out", str(tmp_path / "tt"), "--work", str(tmp_path / "work")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    device = DeviceTables(tmp_path / "tt")
    nmos = device.at("nfet_01v8", 0.15, 12.0)
    lvt = device.at("nfet_01v8_lvt", 0.15, 12.0)
    pmos = device.at("pfet_01v8", 0.5, 12.0)
    assert 0.6 < nmos["vgs_v"] < 1.0
    assert lvt["vgs_v"] < nmos["vgs_v"]
    assert 0.9 < pmos["vgs_v"] < 1.4
    assert nmos["ft_ghz"] > device.at("nfet_01v8", 0.5, 12.0)["ft_ghz"] > pmos["ft_ghz"]


def test_unknown_kit_root(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools/devsweep.py"), "--corner", "tt",
                             "--out", str(tmp_path / "tt"), "--work", str(tmp_path / "work")],
                            capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/usr/local/bin", "PDK_ROOT": str(tmp_path / "nokit")})
    assert result.returncode == 1
    assert "nokit/sky130A/libs.tech/combined/sky130.lib.spice not found" in result.stderr


def test_unknown_corner(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools/devsweep.py"), "--corner", "nominal",
                             "--out", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "invalid choice: 'nominal'" in result.stderr
