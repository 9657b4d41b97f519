import numpy as np
import pytest

from enkir_meas import MeasurementError, logic_leakage, wake_time

RELEASE = 1e-6


def write_wake(path, time, supply, pin, vcin):
    np.savetxt(path, np.column_stack([time, supply, time, pin, time, vcin]))
    return path


def traces(tmp_path, tau_supply=0.2e-6, tau_pin=0.3e-6, tau_cin=0.1e-6):
    time = np.linspace(0, 9e-6, 9001)
    after = np.clip(time - RELEASE, 0, None)
    on = time > RELEASE
    supply = np.where(on, 1e-3 * (1 - np.exp(-after / tau_supply)), 0)
    pin = np.where(on, 5e-6 * (1 - np.exp(-after / tau_pin)), 0)
    vcin = 1.5 - np.where(on, 0.1 * np.exp(-after / tau_cin), 0.1)
    return write_wake(tmp_path / "wake.txt", time, supply, pin, vcin)


def test_slowest_trace_sets_the_time(tmp_path):
    path = traces(tmp_path)
    seconds, settled = wake_time(path, RELEASE, 1e-3, 5e-6, 1.5)
    # the pin current's 1% band: 0.3 us times ln(100)
    assert settled
    assert seconds == pytest.approx(0.3e-6 * np.log(100), rel=0.01)


def test_each_trace_can_be_the_slowest(tmp_path):
    path = traces(tmp_path, tau_supply=0.5e-6, tau_pin=0.1e-6)
    seconds, _ = wake_time(path, RELEASE, 1e-3, 5e-6, 1.5)
    assert seconds == pytest.approx(0.5e-6 * np.log(100), rel=0.01)
    path = traces(tmp_path, tau_supply=0.1e-6, tau_pin=0.1e-6, tau_cin=0.4e-6)
    seconds, _ = wake_time(path, RELEASE, 1e-3, 5e-6, 1.5)
    # v(cin) within 1 mV of a 100 mV step: 0.4 us times ln(100)
    assert seconds == pytest.approx(0.4e-6 * np.log(100), rel=0.01)


def test_floor_of_the_pin_band(tmp_path):
    time = np.linspace(0, 9e-6, 9001)
    on = time > RELEASE
    after = np.clip(time - RELEASE, 0, None)
    supply = np.where(on, 1e-3, 0)
    # 1% of 0.1 uA is 1 nA, the floor of 20 nA binds: 0.1 us times ln(1 uA / 20 nA)
    pin = np.where(on, 0.1e-6 + 1e-6 * np.exp(-after / 0.1e-6), 0)
    vcin = np.full_like(time, 1.5)
    path = write_wake(tmp_path / "wake.txt", time, supply, pin, vcin)
    seconds, _ = wake_time(path, RELEASE, 1e-3, 0.1e-6, 1.5)
    assert seconds == pytest.approx(0.1e-6 * np.log(1e-6 / 20e-9), rel=0.02)


def test_a_block_that_never_wakes_is_not_settled(tmp_path):
    time = np.linspace(0, 9e-6, 901)
    zero = np.zeros_like(time)
    path = write_wake(tmp_path / "wake.txt", time, zero, zero, zero + 1.5)
    seconds, settled = wake_time(path, RELEASE, 1e-3, 5e-6, 1.5)
    assert not settled
    assert seconds == pytest.approx(8e-6)


def test_garbled_wake_input_fails(tmp_path):
    path = traces(tmp_path)
    with pytest.raises(MeasurementError):
        wake_time(tmp_path / "missing.txt", RELEASE, 1e-3, 5e-6, 1.5)
    with pytest.raises(MeasurementError):
        wake_time(path, 20e-6, 1e-3, 5e-6, 1.5)
    with pytest.raises(MeasurementError):
        wake_time(path, RELEASE, 0.0, 5e-6, 1.5)
    (tmp_path / "short.txt").write_text("0 1\n1e-6 2\n")
    with pytest.raises(MeasurementError):
        wake_time(tmp_path / "short.txt", RELEASE, 1e-3, 5e-6, 1.5)


def test_leakage_by_corner(tmp_path):
    path = tmp_path / "leakage.txt"
    path.write_text("# generated\nleakage_typ_nw = 12\nleakage_slow_nw = 216  # hot cells\nleakage_fast_nw = 6.6\n")
    assert logic_leakage(path, "tt", 27) == pytest.approx(10e-9)
    assert logic_leakage(path, "ss", 85) == pytest.approx(200e-9)
    assert logic_leakage(path, "ss", -20) == pytest.approx(200e-9)
    assert logic_leakage(path, "ff", -20) == pytest.approx(5e-9)
    assert logic_leakage(path, "ff", 85) == pytest.approx(200e-9)


@pytest.mark.parametrize("text, process", [
    ("leakage_typ_nw = 12\n", "ss"),
    ("leakage_typ_nw = twelve\n", "tt"),
    ("leakage_typ_nw 12\n", "tt"),
    ("leakage_typ_nw = -3\n", "tt"),
    ("leakage_typ_nw = 12\n", "nokit"),
])
def test_garbled_leakage_fails(tmp_path, text, process):
    path = tmp_path / "leakage.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        logic_leakage(path, process, 27)


def test_missing_leakage_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        logic_leakage(tmp_path / "leakage.txt", "tt", 27)
