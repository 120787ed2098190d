import numpy as np
import pytest

from measure import MeasureError, SpiceDataError, read_wrdata


def test_complex_and_real_vectors(cases):
    data = read_wrdata(cases / "wrdata_ac.txt")

    assert list(data) == ["frequency", "v(xdut.buf_in)", "i(vdd)", "gain"]
    np.testing.assert_array_equal(data["frequency"], [1e9, 2e9, 3e9])
    assert data["v(xdut.buf_in)"].dtype == complex
    assert data["v(xdut.buf_in)"][0] == 0.975920136 - 0.153297176j
    assert data["i(vdd)"][2] == -2.0e-3 + 7.5e-4j
    assert data["gain"].dtype == float
    np.testing.assert_array_equal(data["gain"], [12.5, 11.0, 9.5])


def test_transient_vectors_are_real(cases):
    data = read_wrdata(cases / "wrdata_tran.txt")

    assert list(data) == ["time", "v(out)", "i(vdd)"]
    assert all(vector.dtype == float for vector in data.values())
    np.testing.assert_array_equal(data["v(out)"], [0.0, 0.25, 0.5])


@pytest.mark.parametrize(
    "name, message",
    [
        ("wrdata_missing.txt", "no such file"),
        ("wrdata_empty.txt", "empty"),
        ("wrdata_header_only.txt", "no data rows"),
        ("wrdata_no_header.txt", "wr_vecnames"),
        ("wrdata_short_row.txt", "line 3: 5 columns"),
        ("wrdata_long_row.txt", "line 4: 7 columns"),
        ("wrdata_non_numeric.txt", "line 3: non-numeric"),
        ("wrdata_nan.txt", "line 3: NaN"),
        ("wrdata_repeated_scale.txt", "wr_singlescale"),
    ],
)
def test_bad_files_are_rejected(cases, name, message):
    with pytest.raises(SpiceDataError, match=message):
        read_wrdata(cases / name)


def test_error_is_a_value_error():
    assert issubclass(SpiceDataError, MeasureError)
    assert issubclass(SpiceDataError, ValueError)


def test_missing_required_column_fails(cases):
    assert "v(out)" in read_wrdata(cases / "wrdata_tran.txt", required=("time", "v(out)"))

    with pytest.raises(SpiceDataError, match=r"no column v\(rfout\)$"):
        read_wrdata(cases / "wrdata_tran.txt", required=("time", "v(rfout)", "v(out)"))
