# ==============================================================================
# test_spicedata.py
# Tests of the wrdata readers
# ==============================================================================

import numpy as np
import pytest

from taigate.errors import MeasurementError
from taigate.spicedata import read_complex, read_real, read_wrdata


# ------------------------------------------------------------------------------
# Layout written by ngspice
# ------------------------------------------------------------------------------

def twoport_s(freq):
    omega = 2 * np.pi * freq
    feedback = 1j * omega * 0.2e-12
    y = np.empty((len(freq), 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / 100 + feedback
    y[:, 0, 1] = -feedback
    y[:, 1, 0] = 20e-3 - feedback
    y[:, 1, 1] = 1 / 200 + feedback
    unit = np.eye(2)
    return np.linalg.solve(unit + 50 * y, unit - 50 * y)


def test_sp_vectors_in_written_order(run_deck):
    folder = run_deck("twoport_sp.sp")

    freq, vectors = read_complex(folder / "sparams.txt", 4)
    expected = twoport_s(freq)

    assert len(freq) == 11
    assert freq[0] == 1e9 and freq[-1] == 3e9
    for vector, (row, column) in zip(vectors, [(0, 0), (1, 0), (0, 1), (1, 1)]):
        np.testing.assert_allclose(vector, expected[:, row, column], rtol=0, atol=1e-7)


def test_real_vectors(cases):
    scale, (first, second) = read_real(cases / "noise_negative.txt", 2)

    assert scale.tolist() == [2.3e9, 2.4e9, 2.5e9]
    assert first.tolist() == [1.26402464e-09, 0.0, 1.26402464e-09]
    assert second[2] == -4.47430481e-10


def test_header_line_is_skipped(cases):
    freq, (s11,) = read_complex(cases / "sparams_header.txt", 1)

    assert freq.tolist() == [2.3e9, 2.4e9]
    assert s11[1] == 0.12 - 0.22j


# ------------------------------------------------------------------------------
# Broken files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, reason", [
    ("missing.txt",               "file not found"),
    ("empty.txt",                 "file is empty"),
    ("noise_columns.txt",         r"noise_columns.txt:2: 3 columns where 4"),
    ("noise_text.txt",            r"noise_text.txt:2: cannot parse"),
    ("noise_nan.txt",             r"noise_nan.txt:2: non-finite"),
    ("wrdata_scale_mismatch.txt", "scale column of vector 2 differs"),
    ("wrdata_decreasing.txt",     "not strictly increasing at data row 3"),
    ("wrdata_repeated.txt",       "not strictly increasing at data row 3"),
])
def test_broken_file_raises(cases, name, reason):
    with pytest.raises(MeasurementError, match=reason) as caught:
        read_real(cases / name, 2)
    assert name in str(caught.value)


def test_wrong_vector_count_raises(cases):
    with pytest.raises(MeasurementError, match="4 columns where 6"):
        read_complex(cases / "noise_negative.txt", 2)


def test_header_after_data_raises(tmp_path):
    path = tmp_path / "late_header.txt"
    path.write_text(" 1.0e+09  2.0e+00\n frequency  v(out)\n")

    with pytest.raises(MeasurementError, match="late_header.txt:2: cannot parse"):
        read_wrdata(path)
