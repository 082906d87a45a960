# ==============================================================================
# test_modecost.py  Netlists without the mode devices, and the cost table
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tools.modecost import ModeCostError, read_runs, strip, table  # noqa: E402

CELL = """.subckt small vdd vss in out pd
* follower
xf   drains in out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw  drains pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18
+    ad=2.32 as=2.32 pd=16.58 ps=16.58
xoff out pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsub vdd vss out pd inner
.ends small
"""


def test_switch_replaced_by_a_wire():
    lines = strip(CELL, "small", {"remove": ["xsw", "xoff"],
                                  "merge": {"drains": "vdd"}}).splitlines()
    assert not any(line.split()[0] in ("xsw", "xoff", "+") for line in lines if line)
    follower = next(line for line in lines if line.startswith("xf"))
    assert follower.split()[1:5] == ["vdd", "in", "out", "vss"]
    assert "pd=8.58" in follower
    assert ".subckt small vdd vss in out pd" in lines
    assert any(line.startswith("xsub vdd vss out pd inner") for line in lines)


def test_missing_device_fails():
    with pytest.raises(ModeCostError, match="no device xpull"):
        strip(CELL, "small", {"remove": ["xsw", "xoff", "xpull"]})


def test_kit_device_left_on_a_mode_pin_fails():
    with pytest.raises(ModeCostError, match="xoff still on a mode pin"):
        strip(CELL, "small", {"remove": ["xsw"], "merge": {"drains": "vdd"}})


def test_gate_tied_to_its_off_rail():
    text = strip(CELL, "small", {"remove": ["xsw"], "merge": {"drains": "vdd", "pd": "vss"}})
    assert "xoff out vss vss vss sky130_fd_pr__nfet_01v8" in text


def figures(pm, bw):
    return {"pm_deg": pm, "bw_mhz": bw, "zt_1meg_dbohm": 64.0, "peaking_db": 0.1}


@pytest.mark.parametrize("first, second, worst", [((60.0, 62.5), (58.0, 58.5), "a"),
                                                   ((58.0, 58.5), (60.0, 62.5), "b")])
def test_cost_and_largest_in_either_order(first, second, worst):
    with_modes = {"a": figures(first[0], 300), "b": figures(second[0], 300)}
    without = {"a": figures(first[1], 310), "b": figures(second[1], 310)}
    text = table(with_modes, without, ["a", "b"])
    rows = [line.split() for line in text.splitlines() if line[:2] in ("a ", "b ")]
    assert rows[0][3] == f"{first[1] - first[0]:.2f}"
    assert rows[1][3] == f"{second[1] - second[0]:.2f}"
    largest = max(first[1] - first[0], second[1] - second[0])
    assert text.splitlines()[-1] == f"largest cost {largest:.2f} deg at {worst}"


def test_missing_run_fails(tmp_path):
    with pytest.raises(ModeCostError):
        read_runs(tmp_path, ["tt"])


def test_run_without_a_figure_fails(tmp_path):
    for bench, text in (("loop", "pm_deg = 60\n"), ("ac", "bw_mhz = 300\n")):
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    with pytest.raises(ModeCostError, match="no zt_1meg_dbohm"):
        read_runs(tmp_path, ["tt"])
