# ==============================================================================
# test_poly_noise.py  res_high_po makes thermal noise in .noise
# ==============================================================================
import math
import os
import re
import subprocess
from pathlib import Path

CASE      = Path(__file__).parent / "cases" / "poly_noise.sp"
BOLTZMANN = 1.380649e-23
KELVIN    = 300.15
BAND_HZ   = 199e6


def run_case(folder):
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    deck = folder / CASE.name
    deck.write_text(CASE.read_text().replace("{PDK_ROOT}", kit))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout))
    assert {"inoise_total", "onoise_total"} <= figures.keys(), result.stdout[-2000:]
    return float(figures["inoise_total"]), float(figures["onoise_total"])


def test_res_high_po_noise_is_4ktr(tmp_path):
    current_rms, voltage_rms = run_case(tmp_path)

    # The output noise over the current noise is the resistance itself
    resistance = voltage_rms / current_rms
    assert 500 < resistance < 800, resistance

    expected = math.sqrt(4 * BOLTZMANN * KELVIN / resistance * BAND_HZ)
    assert abs(current_rms / expected - 1) < 0.05, (current_rms, expected)
    assert abs(current_rms / expected - 1 / math.sqrt(2)) > 0.1
