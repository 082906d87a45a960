# ==============================================================================
# test_mismatch.py  Tests of the mismatch statistics of bench figures
# ==============================================================================
import pytest

from tools.mismatch import (FIGURES, MismatchError, bench_figures, main, read_samples,
                            statistics, table)

STEP  = FIGURES["dcstep"]
POWER = FIGURES["power"]
START = FIGURES["startup"]


def write_sample(folder, corner, number, offset, extra=""):
    run = folder / f"{corner}_sample_{number}"
    run.mkdir(parents=True)
    lines = [f"{name} = {offset if name == 'offset_mv' else 0.1}" for name in STEP]
    (run / "run.log").write_text("\n".join(lines) + "\n" + extra)


def write_power(folder, values):
    folder.mkdir(exist_ok=True)
    for number, value in enumerate(values, 1):
        run = folder / f"tt_sample_{number}"
        run.mkdir()
        (run / "run.log").write_text(f"ma = {value / 1.8:.6f}\nmw = {value}\n"
                                     f"o1_drop_v = 0.46\n")
    return folder


def write_startup(folder, values):
    folder.mkdir(exist_ok=True)
    for number, (settle, enter_25, enter_5) in enumerate(values, 1):
        run = folder / f"ss_cold_ramp_1u_sample_{number}"
        run.mkdir()
        (run / "run.log").write_text(f"started_ma = 2.77\nsettle_us = {settle}\n"
                                     f"vod_25mv_us = {enter_25}\nvod_5mv_us = {enter_5}\n")
    return folder


def row_of(text, start):
    return next(line for line in text.splitlines() if line.startswith(start)).split()


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------
def test_known_mean_and_sigma():
    greatest, where, mean, sigma = statistics([2.0, 4.0, 6.0])
    assert (greatest, where) == (6.0, 3)
    assert mean == pytest.approx(4.0)
    assert sigma == pytest.approx(2.0)


@pytest.mark.parametrize("values, where", [([1.0, 9.0, 3.0], 2), ([9.0, 1.0, 3.0], 1)])
def test_worst_in_both_orders(values, where):
    assert statistics(values)[:2] == (9.0, where)


def test_one_sample_has_no_sigma():
    with pytest.raises(MismatchError):
        statistics([1.0])


# ------------------------------------------------------------------------------
# Sample folders
# ------------------------------------------------------------------------------
def test_samples_grouped_by_corner(tmp_path):
    for number, offset in enumerate([1.0, 3.0, 2.0], 1):
        write_sample(tmp_path, "ss_cold", number, offset)
    write_sample(tmp_path, "tt", 1, 0.5)
    write_sample(tmp_path, "tt", 2, 0.7)
    corners = read_samples(tmp_path, STEP)
    assert sorted(corners) == ["ss_cold", "tt"]
    assert corners["ss_cold"][2]["offset_mv"] == 3.0
    row = row_of(table(corners, STEP), "ss_cold  offset_mv")
    assert row[3:5] == ["3.000", "2"]
    assert float(row[-1]) == pytest.approx(2.0 + 3 * 1.0)


def test_missing_figure_fails(tmp_path):
    run = tmp_path / "tt_sample_1"
    run.mkdir()
    (run / "run.log").write_text("offset_mv = 1.0\n")
    with pytest.raises(MismatchError, match="no offset_inp_mv"):
        read_samples(tmp_path, STEP)


def test_garbled_value_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, 1.0, extra="offset_mv = nope\n")
    with pytest.raises(MismatchError):
        read_samples(tmp_path, STEP)


def test_missing_log_fails(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(MismatchError):
        read_samples(tmp_path, STEP)


def test_no_samples_fails(tmp_path):
    with pytest.raises(MismatchError, match="no sample runs"):
        read_samples(tmp_path, STEP)
    with pytest.raises(MismatchError, match="no such folder"):
        read_samples(tmp_path / "absent", STEP)


def test_missing_sample_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, 0.5)
    write_sample(tmp_path, "tt", 3, 0.7)
    with pytest.raises(MismatchError, match="tt: samples 2 missing"):
        read_samples(tmp_path, STEP)
    with pytest.raises(MismatchError, match="samples 2, 4, 5 missing"):
        read_samples(tmp_path, STEP, 5)
    write_sample(tmp_path, "tt", 2, 0.6)
    with pytest.raises(MismatchError, match="1 samples past 2"):
        read_samples(tmp_path, STEP, 2)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
def test_power_known_values(tmp_path):
    folder = write_power(tmp_path / "power", [6.8, 7.1, 6.9, 7.0])
    assert bench_figures(folder) == ("mw",)
    lines = table(read_samples(folder, POWER, 4), POWER).splitlines()
    assert lines[1].split()[:4] == ["Corner", "Figure", "Samples", "Worst"]
    assert len(lines) == 5
    row = lines[3].split()
    assert row[:5] == ["tt", "mw", "4", "7.100", "2"]
    assert float(row[5]) == pytest.approx(6.95)
    assert float(row[6]) == pytest.approx(0.129, abs=1e-3)
    assert float(row[7]) == pytest.approx(6.95 + 3 * 0.12910, abs=1e-3)


@pytest.mark.parametrize("values, where", [([7.3, 6.6], "1"), ([6.6, 7.3], "2")])
def test_power_worst_in_both_orders(tmp_path, values, where):
    folder = write_power(tmp_path / "power", values)
    row = row_of(table(read_samples(folder, POWER), POWER), "tt")
    assert row[3:5] == ["7.300", where]


def test_power_without_its_figure_fails(tmp_path):
    folder = write_power(tmp_path / "power", [6.8, 7.0])
    log = folder / "tt_sample_2" / "run.log"
    log.write_text(log.read_text().replace("mw = 7.0\n", ""))
    with pytest.raises(MismatchError, match="tt_sample_2: no mw printed"):
        read_samples(folder, POWER)
    log.write_text("mw = 7.0mW\n")
    with pytest.raises(MismatchError):
        read_samples(folder, POWER)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------
def test_startup_known_values(tmp_path):
    folder = write_startup(tmp_path / "startup", [(1.4, 0.0, 0.3), (1.9, 0.0, 1.6),
                                                  (1.2, 0.0, 0.0)])
    assert bench_figures(folder) == START
    text = table(read_samples(folder, START, 3), START)
    assert row_of(text, "ss_cold_ramp_1u  settle_us")[2:5] == ["3", "1.900", "2"]
    row = row_of(text, "ss_cold_ramp_1u  vod_5mv_us")
    assert row[3:5] == ["1.600", "2"]
    assert float(row[5]) == pytest.approx(1.9 / 3, abs=1e-3)
    assert row_of(text, "ss_cold_ramp_1u  vod_25mv_us")[3:7] == ["0.000", "1", "0.000",
                                                                   "0.000"]


def test_startup_without_its_entry_times_fails(tmp_path):
    folder = write_startup(tmp_path / "startup", [(1.4, 0.0, 0.3), (1.9, 0.0, 1.6)])
    log = folder / "ss_cold_ramp_1u_sample_1" / "run.log"
    log.write_text("settle_us = 1.4\n")
    with pytest.raises(MismatchError, match="no vod_25mv_us, vod_5mv_us printed"):
        read_samples(folder, START)


def test_command_prints_a_table_for_each_bench(tmp_path, capsys):
    for number, offset in enumerate([1.0, 3.0], 1):
        write_sample(tmp_path / "dcstep", "tt", number, offset)
    write_power(tmp_path / "power", [6.8, 7.0, 6.9])
    main([str(tmp_path / "dcstep"), str(tmp_path / "power"), "--samples", "2", "3"])
    text = capsys.readouterr().out
    assert row_of(text, "tt      offset_mv")[2:4] == ["2", "3.000"]
    assert row_of(text, "tt      mw")[2:4] == ["3", "7.000"]


def test_command_refuses_an_unknown_bench_or_a_short_run(tmp_path):
    write_power(tmp_path / "ac", [6.8, 7.0])
    with pytest.raises(SystemExit, match="no figures known for a bench 'ac'"):
        main([str(tmp_path / "ac")])
    write_power(tmp_path / "power", [6.8, 7.0])
    with pytest.raises(SystemExit, match="samples 3 missing"):
        main([str(tmp_path / "power"), "--samples", "3"])
