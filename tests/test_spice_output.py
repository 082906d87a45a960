# ==============================================================================
# test_spice_output.py  Readers of ngspice wrdata files and figures
# ==============================================================================
import numpy as np
import pytest

from tools.spice_output import (SpiceOutputError, read_columns, read_figures,
                                read_named, read_response, read_waveform)


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Good files
# ------------------------------------------------------------------------------
def test_pairs_of_two_vectors(tmp_path):
    path = write(tmp_path, "w.txt",
                 " 0.0e+00  1.0e+00  0.0e+00  5.0e+00\n"
                 " 1.0e-09  2.0e+00  1.0e-09  6.0e+00\n")
    time, value = read_waveform(path, 1)
    assert list(time) == [0.0, 1e-9]
    assert list(value) == [5.0, 6.0]


def test_single_scale_with_names(tmp_path):
    path = write(tmp_path, "w.txt",
                 " time  v(a)  v(b)\n"
                 " 0.0  1.0  3.0\n"
                 " 1.0  2.0  4.0\n")
    names, data = read_columns(path)
    assert names == ["time", "v(a)", "v(b)"]
    assert read_waveform(path, 1)[1].tolist() == [3.0, 4.0]


def test_response_is_complex(tmp_path):
    path = write(tmp_path, "ac.txt", " 1e6  3.0  -4.0\n 1e7  1.0  0.5\n")
    frequency, value = read_response(path)
    assert frequency.tolist() == [1e6, 1e7]
    assert value[0] == 3 - 4j


def test_figures_among_log_lines(tmp_path):
    path = write(tmp_path, "run.log",
                 "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                 "No. of Data Rows : 31\n"
                 "z1                  =  6.146798e+02\n"
                 "tdelay = 1.25e-10 targ= 2.0e-09 trig= 1.9e-09\n"
                 "Note: Simulation executed from .control section\n")
    assert read_figures(path) == {"z1": 614.6798, "tdelay": 1.25e-10}


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------
def test_missing_file(tmp_path):
    with pytest.raises(SpiceOutputError, match="no such file"):
        read_columns(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "  \n\n"])
def test_empty_file(tmp_path, text):
    path = write(tmp_path, "w.txt", text)
    with pytest.raises(SpiceOutputError, match="w.txt: file is empty"):
        read_columns(path)


def test_non_numeric_field(tmp_path):
    path = write(tmp_path, "w.txt", "0.0 1.0\n1e-9 2.O\n")
    with pytest.raises(SpiceOutputError, match=r"w.txt: line 2: non-numeric field '2.O'"):
        read_columns(path)


def test_ragged_rows(tmp_path):
    path = write(tmp_path, "w.txt", "0.0 1.0 0.0 3.0\n1e-9 2.0 1e-9\n2e-9 2.0 2e-9 4.0\n")
    with pytest.raises(SpiceOutputError, match="w.txt: line 2: 3 fields"):
        read_columns(path)


@pytest.mark.parametrize("text, message", [
    ("0.0 1.0\n1e-9 2.0\n2e-9 4.0e", "line 3: non-numeric field '4.0e'"),
    ("0.0 1.0\n1e-9 2.0\n2e-9",      "line 3: 1 fields"),
])
def test_truncated_record(tmp_path, text, message):
    path = write(tmp_path, "w.txt", text)
    with pytest.raises(SpiceOutputError, match=message):
        read_columns(path)


def test_names_without_rows(tmp_path):
    path = write(tmp_path, "w.txt", "time v(a)\n")
    with pytest.raises(SpiceOutputError, match="no data rows"):
        read_columns(path)


def test_garbled_figure(tmp_path):
    path = write(tmp_path, "run.log", "gain = 12.5\nbw_mhz = 3.1.4\n")
    with pytest.raises(SpiceOutputError, match=r"run.log: line 2: value '3.1.4' of bw_mhz"):
        read_figures(path)


def test_vector_out_of_range(tmp_path):
    path = write(tmp_path, "w.txt", "0.0 1.0\n1.0 2.0\n")
    with pytest.raises(SpiceOutputError, match="no vector 1"):
        read_waveform(path, 1)


def test_nan_is_read_as_nan(tmp_path):
    path = write(tmp_path, "w.txt", "0.0 nan\n1.0 2.0\n")
    assert np.isnan(read_waveform(path)[1][0])


def test_named_vectors_read_in_any_order(tmp_path):
    path = write(tmp_path, "w.txt",
                 " time  v(vdd)  time  vdd#branch  time  v(outp)\n"
                 " 0.0   1.8     0.0   -3.8e-3     0.0   0.70\n"
                 " 1.0   1.8     1.0   -3.9e-3     1.0   0.71\n")
    time, vectors = read_named(path)
    assert list(time) == [0.0, 1.0]
    assert list(vectors["v(outp)"]) == [0.70, 0.71]
    assert list(vectors["vdd#branch"]) == [-3.8e-3, -3.9e-3]


def test_named_vectors_need_a_header(tmp_path):
    path = write(tmp_path, "w.txt", "0.0 1.8\n1.0 1.8\n")
    with pytest.raises(SpiceOutputError, match="no header"):
        read_named(path)


def test_named_vectors_on_one_scale(tmp_path):
    path = write(tmp_path, "w.txt", "time v(a) time v(b)\n0.0 1.0 0.0 2.0\n1.0 1.0 2.0 2.0\n")
    with pytest.raises(SpiceOutputError, match="scale column"):
        read_named(path)
