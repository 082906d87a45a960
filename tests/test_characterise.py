# ==============================================================================
# test_characterise.py  Supply rejection and overload tables
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tools.characterise import (CharacteriseError, main, overload_table,  # noqa: E402
                                psrr_summary, psrr_table, read_overload, read_psrr)

FREQUENCY = np.logspace(5, 9, 81)


def write_psrr(folder, name, gain):
    run = folder / name
    run.mkdir(parents=True)
    lines = [f" {f:.10e}  {g:.10e} " for f, g in zip(FREQUENCY, gain)]
    (run / "psrr.txt").write_text("\n".join(lines) + "\n")


def flat(value):
    return np.full_like(FREQUENCY, value)


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(0.01, 0.001, 0.1), (0.1, 0.01, 0.001)])
def test_worst_and_median_in_either_order(tmp_path, order):
    for number, value in enumerate(order, 1):
        write_psrr(tmp_path, f"tt_lg_0.0_sample_{number}", flat(value))
    groups = read_psrr(tmp_path, 3)
    frequency, gains = groups[("tt", "normal")]
    worst, median = psrr_summary(frequency, gains)
    assert np.allclose(worst, 0.1) and np.allclose(median, 0.01)
    table = psrr_table(groups)
    assert "worst      -20.0" in table and "median     -40.0" in table


def test_gains_kept_apart(tmp_path):
    write_psrr(tmp_path, "ss_cold_lg_0.0_sample_1", flat(0.01))
    write_psrr(tmp_path, "ss_cold_lg_1.0_sample_1", flat(0.02))
    groups = read_psrr(tmp_path, 1)
    assert np.allclose(groups[("ss_cold", "normal")][1][0], 0.01)
    assert np.allclose(groups[("ss_cold", "low")][1][0], 0.02)


def test_rising_response_read_at_each_point(tmp_path):
    write_psrr(tmp_path, "tt_lg_1_sample_1", FREQUENCY * 1e-9)
    rows = psrr_table(read_psrr(tmp_path, 1)).splitlines()
    assert rows[3].split()[3:] == ["-80.0", "-60.0", "-40.0", "-20.0", "0.0", "0.0"]


def test_missing_sample_fails(tmp_path):
    write_psrr(tmp_path, "tt_lg_0.0_sample_1", flat(0.01))
    write_psrr(tmp_path, "tt_lg_0.0_sample_3", flat(0.01))
    with pytest.raises(CharacteriseError, match="not 1 to 2"):
        read_psrr(tmp_path, 2)


def test_garbled_response_fails(tmp_path):
    run = tmp_path / "tt_lg_0.0_sample_1"
    run.mkdir()
    (run / "psrr.txt").write_text("1e5 nonsense\n")
    with pytest.raises(CharacteriseError):
        read_psrr(tmp_path, 1)


def test_no_runs_fails_in_the_command(tmp_path, capsys):
    assert main(["psrr", str(tmp_path), "--samples", "10"]) == 1
    assert "no sample runs" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Overload
# ------------------------------------------------------------------------------
def write_eye(folder, name, opening):
    run = folder / name
    run.mkdir(parents=True)
    text = "swing_mv = 30\n" if opening is None else f"opening_pct = {opening}\nswing_mv = 30\n"
    (run / "post.log").write_text(text)


def test_overload_table_by_amplitude(tmp_path):
    write_eye(tmp_path, "tt_amplitude_5u_lg_0.0", 95.0)
    write_eye(tmp_path, "tt_amplitude_100u_lg_0.0", 40.0)
    write_eye(tmp_path, "tt_amplitude_5u_lg_1.0", 93.0)
    write_eye(tmp_path, "tt_amplitude_100u_lg_1.0", 80.0)
    curves = read_overload(tmp_path)
    assert curves[("tt", "normal")] == {10.0: 95.0, 200.0: 40.0}
    lines = overload_table(curves).splitlines()
    assert lines[1].split() == ["Input", "(uA", "pp)", "tt,", "low", "tt,", "normal"]
    assert lines[3].split() == ["10", "93.0", "95.0"]
    assert lines[4].split() == ["200", "80.0", "40.0"]


def test_overload_missing_opening_fails(tmp_path):
    write_eye(tmp_path, "tt_amplitude_5u_lg_0.0", None)
    with pytest.raises(CharacteriseError, match="no opening_pct"):
        read_overload(tmp_path)


def test_overload_uneven_amplitudes_fail(tmp_path):
    write_eye(tmp_path, "tt_amplitude_5u_lg_0.0", 95.0)
    write_eye(tmp_path, "tt_amplitude_5u_lg_1.0", 95.0)
    write_eye(tmp_path, "tt_amplitude_100u_lg_1.0", 80.0)
    with pytest.raises(CharacteriseError, match="different amplitudes"):
        read_overload(tmp_path)
