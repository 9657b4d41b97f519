import json
import math

import numpy as np
import pytest

from enkir_meas import (
    MeasurementError, capacitance, check_parameters, core_hybrid_parameters, fit_branch,
    load_parameters, model_admittance, model_netlist, save_parameters, yin_error)
from enkir_meas.model import block_parameters, code_admittances

CODES = np.arange(64)
K = 0.31 + 1.69 * (CODES / 63) ** 1.2
Z, R_CIN, ROUT, C, VX = 9.9e3, 850.0, 12e6, 0.34e-12, 1.545
TEST, FREQUENCY = 1e-6, 1e6
PORTS = "in vx iref d0 d1 d2 d3 d4 d5 vdd vss".split()


def parameters(**changes):
    values = {"z": Z, "r": R_CIN, "rout": ROUT, "c": C, "vx": VX, "k": K.tolist()}
    values.update(changes)
    return values


def yin(k, frequency):
    return (1 - k) / (Z + R_CIN) + 1 / ROUT + 2j * math.pi * frequency * C


def block_log(tmp_path, k=K, codes=CODES, level=True):
    """A block run as the model bench writes it, from a core with known k, r and rout.

    Real parts are the pixel source's solution, imaginary parts a second one with the
    test current at cin; any second solution that the core obeys serves.
    """
    conductance = -1 / ROUT
    rows = []
    for code, gain in zip(codes, k):
        vin = complex(1.0, 2e-4 * (1 + code / 64))
        iz = complex(1.0 / (Z + R_CIN), 0.37e-6 * (1 + code / 100))
        core_in = iz + 1j * TEST
        vcin = R_CIN * core_in
        iout = gain * core_in + conductance * vin
        parts = [vin, vcin, iz, iout, -(iz - iout), complex(-1 / Z, 0)]
        values = [part for value in parts for part in (value.real, value.imag)]
        rows.append(f"model_block {code} " + " ".join(f"{value:.12e}" for value in values))
    if level:
        rows.append(f"model_level {VX} 1.5 0.805")

    # code 32 at the frequency: v(in) of 1 v, so the current into z less the output current is yin
    iz32 = yin(K[32], FREQUENCY) + 0.2e-6
    rows.append(f"model_code32 1 0 {iz32.real:.12e} {iz32.imag:.12e} 0.2e-6 0")
    path = tmp_path / "blocks.log"
    path.write_text("\n".join(["Circuit: enkir model", *rows]) + "\n")
    return path


def test_known_hybrid_parameters():
    k = np.array([0.31, 1.0, 2.0])
    g = np.array([-1e-7, 3e-9, 8e-8])
    r = np.array([816.0, 850.0, 875.0])
    a = np.array([5e-7, 2e-6, 5.6e-6])
    drives = [(np.array([9e-5, 1e-6, -9e-5]), np.array([1.0, 0.98, 1.01])),
              (np.array([1.3e-6, 0.9e-6, 1.2e-6]), np.array([-3e-4, 2e-4, 4e-3]))]
    currents, voltages = zip(*drives)
    outputs = tuple(k * c + g * v for c, v in drives)
    inputs = tuple(r * c + a * v for c, v in drives)
    found = core_hybrid_parameters(currents, voltages, outputs, inputs)
    for value, known in zip(found, (k, g, r, a)):
        assert np.allclose(value, known, rtol=1e-9, atol=0)


def test_dependent_solutions_fail():
    drive = (np.array([1e-4]), np.array([1e-4 * 2]))
    with pytest.raises(MeasurementError, match="not independent"):
        core_hybrid_parameters(drive, (np.array([1.0]), np.array([2.0])), drive, drive)


def test_fit_returns_known_r_and_rout():
    r_model, rout = fit_branch(K, np.full(64, R_CIN), np.full(64, -1 / ROUT), Z)
    assert r_model == pytest.approx(R_CIN, rel=1e-9)
    assert rout == pytest.approx(ROUT, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_fit_keeps_the_sign_of_rout(sign):
    _, rout = fit_branch(K, np.full(64, R_CIN), np.full(64, -sign / ROUT), Z)
    assert rout == pytest.approx(sign * ROUT, rel=1e-6)


def test_fit_spreads_r_over_the_codes():
    # r rising with the code: the fit lands between its ends, nearer the codes far from k = 1
    r = np.linspace(816.0, 875.0, 64)
    r_model, _ = fit_branch(K, r, np.full(64, -1 / ROUT), Z)
    assert 816.0 < r_model < 875.0


def test_fit_needs_k_to_move():
    with pytest.raises(MeasurementError, match="same at every code"):
        fit_branch(np.ones(64), np.full(64, R_CIN), np.zeros(64), Z)


def test_fit_needs_64_codes():
    with pytest.raises(MeasurementError, match="63 codes"):
        fit_branch(K[:63], np.full(63, R_CIN), np.zeros(63), Z)


def test_capacitance_from_imaginary_part():
    assert capacitance(2e-6 + 1j * 2 * math.pi * 1e6 * C, 1e6) == pytest.approx(C, rel=1e-12)
    assert capacitance(-3e-6 + 1j * 2 * math.pi * 2e6 * C, 2e6) == pytest.approx(C, rel=1e-12)


@pytest.mark.parametrize("admittance, frequency", [(1e-6 - 1e-6j, 1e6), (complex(math.nan, 1e-6), 1e6),
                                                   (1e-6j, 0.0), (1e-6j, math.inf)])
def test_capacitance_refuses(admittance, frequency):
    with pytest.raises(MeasurementError):
        capacitance(admittance, frequency)


def test_model_admittance_is_its_equation():
    found = model_admittance(parameters(), FREQUENCY)
    assert np.allclose(found, yin(K, FREQUENCY), rtol=1e-12, atol=0)
    assert found[0].real == pytest.approx((1 - K[0]) / (Z + R_CIN) + 1 / ROUT)


def test_synthetic_run_returns_its_parameters(tmp_path):
    found, block = block_parameters(block_log(tmp_path), TEST, FREQUENCY)
    assert np.allclose(found["k"], K, rtol=1e-9, atol=0)
    assert found["z"] == pytest.approx(Z, rel=1e-9)
    assert found["r"] == pytest.approx(R_CIN, rel=1e-6)
    assert found["rout"] == pytest.approx(ROUT, rel=1e-4)
    assert found["c"] == pytest.approx(C, rel=1e-9)
    assert found["vx"] == pytest.approx(VX)
    assert np.allclose(block["r"], R_CIN, rtol=1e-6)
    assert yin_error(model_admittance(found, FREQUENCY), yin(K, FREQUENCY))[0] < 1e-12


def test_run_with_a_missing_code_fails(tmp_path):
    with pytest.raises(MeasurementError, match="63 model_block rows"):
        block_parameters(block_log(tmp_path, k=K[:63], codes=CODES[:63]), TEST, FREQUENCY)


def test_run_with_codes_out_of_order_fails(tmp_path):
    codes = CODES.copy()
    codes[[4, 5]] = codes[[5, 4]]
    with pytest.raises(MeasurementError, match="in order"):
        block_parameters(block_log(tmp_path, codes=codes), TEST, FREQUENCY)


def test_run_without_its_level_fails(tmp_path):
    with pytest.raises(MeasurementError, match="model_level"):
        block_parameters(block_log(tmp_path, level=False), TEST, FREQUENCY)


@pytest.mark.parametrize("damage", ["nan", "garbled", "missing"])
def test_damaged_run_fails(tmp_path, damage):
    path = block_log(tmp_path)
    lines = path.read_text().splitlines()
    if damage == "nan":
        lines[9] = lines[9].rsplit(" ", 1)[0] + " nan"
    elif damage == "garbled":
        lines[9] = lines[9].replace("e-", "x-", 1)
    else:
        path.unlink()
    if damage != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        block_parameters(path, TEST, FREQUENCY)


def test_admittance_rows_read_as_complex(tmp_path):
    path = tmp_path / "model.log"
    path.write_text("".join(f"model_va {code} {1e-6 * code} {-2e-6}\n" for code in CODES))
    found = code_admittances(path, "model_va")
    assert found[5] == pytest.approx(5e-6 - 2e-6j)


@pytest.mark.parametrize("worst, other", [(5, 40), (40, 5)])
def test_error_picks_the_worst_code(worst, other):
    reference = yin(K, FREQUENCY)
    model = reference.copy()
    model[worst] *= 1 + 0.3e-6 / abs(reference[worst])
    model[other] *= 1 - 0.2e-6 / abs(reference[other])
    error, code = yin_error(model, reference)
    assert code == worst
    assert error == pytest.approx(0.3e-6, rel=1e-6)


def test_error_compares_magnitudes_only():
    reference = yin(K, FREQUENCY)
    assert yin_error(np.conj(reference), reference)[0] < 1e-18


@pytest.mark.parametrize("model", [np.ones(63), np.r_[np.ones(63), np.nan], np.ones((64, 2)), ["x"] * 64])
def test_error_refuses_bad_vectors(model):
    with pytest.raises(MeasurementError):
        yin_error(model, np.ones(64))


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "model_parameters.json"
    save_parameters(path, parameters(origin="a test"))
    loaded = load_parameters(path)
    assert loaded["k"] == pytest.approx(K.tolist())
    assert loaded["origin"] == "a test"


@pytest.mark.parametrize("changes", [
    {"k": K[:63].tolist()}, {"k": [math.nan] + K[1:].tolist()}, {"z": 0.0}, {"r": -1.0},
    {"rout": 0.0}, {"c": "large"}, {"vx": math.inf},
])
def test_bad_parameters_fail(changes):
    with pytest.raises(MeasurementError):
        check_parameters(parameters(**changes))


def test_missing_parameter_fails():
    values = parameters()
    del values["c"]
    with pytest.raises(MeasurementError, match="lack c"):
        check_parameters(values)


@pytest.mark.parametrize("text", ["", "{", json.dumps({"z": 1.0})])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "model_parameters.json"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        load_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        load_parameters(tmp_path / "none.json")


def test_netlist_carries_every_code():
    text = model_netlist(parameters(), "a test", PORTS)
    assert text.splitlines()[0] == "* generated by benches/model.py from a test"
    assert ".subckt enkir_model in vx iref d0 d1 d2 d3 d4 d5 vdd vss" in text
    assert "nyin in vx vss vdd d0 d1 d2 d3 d4 d5 yin" in text
    assert f"k63={K[63]:.9g}" in text and f"k0={K[0]:.9g}" in text
    assert f"rout={ROUT:.9g}" in text


def test_netlist_needs_the_ports():
    with pytest.raises(MeasurementError, match="iref"):
        model_netlist(parameters(), "a test", [port for port in PORTS if port != "iref"])
    with pytest.raises(MeasurementError, match="vx"):
        model_netlist(parameters(), "a test", [port for port in PORTS if port != "vx"])
