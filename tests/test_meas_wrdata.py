import numpy as np
import pytest

from enkir_meas import MeasurementError, load_wrdata

GOOD = (
    " 0.000000000000000e+00  1.650000000000000e+00  0.000000000000000e+00  2.500000000000000e-06\n"
    " 1.000000000000000e-09  1.651000000000000e+00  1.000000000000000e-09  2.600000000000000e-06\n"
    " 2.500000000000000e-09  1.652000000000000e+00  2.500000000000000e-09 -2.700000000000000e-06\n"
)


def write(tmp_path, text, name="out.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_good_file(tmp_path):
    x, (pixel, current) = load_wrdata(write(tmp_path, GOOD), 2)
    assert np.array_equal(x, [0.0, 1e-9, 2.5e-9])
    assert np.array_equal(pixel, [1.65, 1.651, 1.652])
    assert np.array_equal(current, [2.5e-6, 2.6e-6, -2.7e-6])


def test_header_line(tmp_path):
    text = " time v(pixel) time i(vsense)\n" + GOOD
    x, values = load_wrdata(write(tmp_path, text), 2)
    assert len(x) == 3
    assert values[1][2] == pytest.approx(-2.7e-6)


def test_single_vector(tmp_path):
    x, (pixel,) = load_wrdata(write(tmp_path, "0 1.65\n1e-9 1.66\n"), 1)
    assert np.array_equal(pixel, [1.65, 1.66])


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="absent.txt"):
        load_wrdata(tmp_path / "absent.txt", 2)


def test_empty_file(tmp_path):
    with pytest.raises(MeasurementError, match="empty"):
        load_wrdata(write(tmp_path, ""), 2)


def test_header_only(tmp_path):
    with pytest.raises(MeasurementError, match="no data rows"):
        load_wrdata(write(tmp_path, " time v(pixel)\n"), 1)


def test_garbled_token(tmp_path):
    text = GOOD.replace("1.651000000000000e+00", "1.651O00000000000e+00")
    with pytest.raises(MeasurementError, match="line 2"):
        load_wrdata(write(tmp_path, text), 2)


def test_mixed_first_line_is_not_header(tmp_path):
    text = " time 1.0 time 2.0\n" + GOOD
    with pytest.raises(MeasurementError, match="line 1"):
        load_wrdata(write(tmp_path, text), 2)


def test_ragged_row(tmp_path):
    lines = GOOD.splitlines()
    lines[1] = lines[1].rsplit(None, 1)[0]
    with pytest.raises(MeasurementError, match="line 2"):
        load_wrdata(write(tmp_path, "\n".join(lines) + "\n"), 2)


def test_nan(tmp_path):
    text = GOOD.replace("1.652000000000000e+00", "nan")
    with pytest.raises(MeasurementError, match="line 3"):
        load_wrdata(write(tmp_path, text), 2)


def test_inf(tmp_path):
    text = GOOD.replace("2.600000000000000e-06", "inf")
    with pytest.raises(MeasurementError):
        load_wrdata(write(tmp_path, text), 2)


def test_wrong_vector_count(tmp_path):
    path = write(tmp_path, GOOD)
    with pytest.raises(MeasurementError, match="out.txt"):
        load_wrdata(path, 1)
    with pytest.raises(MeasurementError):
        load_wrdata(path, 3)


def test_single_row(tmp_path):
    with pytest.raises(MeasurementError):
        load_wrdata(write(tmp_path, GOOD.splitlines()[0] + "\n"), 2)


def test_bad_count(tmp_path):
    with pytest.raises(MeasurementError):
        load_wrdata(write(tmp_path, GOOD), 0)
