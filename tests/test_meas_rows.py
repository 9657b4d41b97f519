import pytest

from enkir_meas import MeasurementError, read_rows, zin_reach


def write(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def test_rows_read_in_order(tmp_path):
    path = write(tmp_path, "noise\nrow 0 1.5 -2e-6\nother 1\nrow 1 1.4 3e-6\n")
    rows = read_rows(path, "row", 3, count=2)
    assert rows.shape == (2, 3)
    assert rows[1, 2] == pytest.approx(3e-6)
    assert rows[0, 1] == pytest.approx(1.5)


@pytest.mark.parametrize("text", ["", "row 0 1\n", "row 0 1 x\n", "row 0 1 nan\n", "row 0 1 2 3\n"])
def test_rows_garbled_fail(tmp_path, text):
    with pytest.raises(MeasurementError):
        read_rows(write(tmp_path, text), "row", 3)


def test_rows_count_checked(tmp_path):
    with pytest.raises(MeasurementError):
        read_rows(write(tmp_path, "row 0 1 2\n"), "row", 3, count=64)


def test_rows_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_rows(tmp_path / "none.log", "row", 3)


def test_reach_takes_the_lesser_end():
    # 250 kohm positive, 210 kohm negative, in both orders
    assert zin_reach([50e-6, 4e-6, -1 / 210e3, -60e-6]) == pytest.approx(210e3)
    assert zin_reach([50e-6, 1 / 210e3, -4e-6, -60e-6]) == pytest.approx(210e3)


def test_reach_needs_both_signs():
    with pytest.raises(MeasurementError):
        zin_reach([50e-6, 10e-6, 4e-6])
