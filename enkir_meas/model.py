import json
import math
from pathlib import Path

import numpy as np

from .common import MeasurementError, as_vector, finite_vectors
from .function import core_hybrid_parameters
from .rows import read_rows

CODES = 64
SCALARS = ("z", "r", "rout", "c", "vx")


def code_rows(path, tag, columns):
    """The values of 64 rows 'tag code v1 v2 ...', checked to hold codes 0 to 63 in order."""
    rows = read_rows(path, tag, columns + 1, count=CODES)
    if not np.array_equal(rows[:, 0], np.arange(CODES)):
        raise MeasurementError(f"{path}: {tag} rows do not hold codes 0 to {CODES - 1} in order")
    return rows[:, 1:]


def code_admittances(path, tag):
    """Complex Yin per code from rows 'tag code real imaginary'."""
    parts = code_rows(path, tag, 2)
    return parts[:, 0] + 1j * parts[:, 1]


def block_parameters(path, test_current, frequency):
    """The model's parameters from the block run's log, and the block's own r, g and a per code.

    Rows 'model_block code' hold, at low frequency, the real and imaginary parts of v(in),
    v(cin), the current into z, the core's output current, the pixel source's current and the
    lone z's current; real parts answer the pixel source, imaginary parts the test current at
    cin. 'model_level' holds v(vx), v(in) and v(iref) at code 32, and 'model_code32' v(in),
    the current into z and the output current at the given frequency, the pixel source alone.
    """
    parts = code_rows(path, "model_block", 12).reshape(CODES, 6, 2)
    vin, vcin, iz, iout, _, izs = (parts[:, column] for column in range(6))
    k, g, r, a = core_hybrid_parameters(
        current_in=(iz[:, 0], iz[:, 1] + test_current),
        voltage_out=(vin[:, 0], vin[:, 1]),
        current_out=(iout[:, 0], iout[:, 1]),
        voltage_in=(vcin[:, 0], vcin[:, 1]),
    )

    # the lone z's source drives 1 v and its current leaves the source's positive end
    z = float(-1 / np.median(izs[:, 0]))
    if not (math.isfinite(z) and z > 0):
        raise MeasurementError(f"{path}: the lone z reads {z:g} ohm")
    r_model, rout = fit_branch(k, r, g, z)

    (vx, _, _), = read_rows(path, "model_level", 3, count=1)
    (vin_re, vin_im, iz_re, iz_im, iout_re, iout_im), = read_rows(path, "model_code32", 6, count=1)
    if vin_re == 0 and vin_im == 0:
        raise MeasurementError(f"{path}: v(in) is zero at code 32")
    admittance = complex(iz_re - iout_re, iz_im - iout_im) / complex(vin_re, vin_im)
    parameters = {"z": z, "r": r_model, "rout": rout, "c": capacitance(admittance, frequency),
                  "vx": float(vx), "k": k.tolist()}
    return check_parameters(parameters), {"r": r, "g": g, "a": a}


def fit_branch(k, r, g, z):
    """The model's one r and one rout from the block's per-code k, r and output conductance g.

    The block admits (1 - k)/(z + r_code) - g_code at low frequency; the model has
    (1 - k)/(z + r) + 1/rout, which is linear in 1/(z + r) and 1/rout, so both come
    from a least-squares line over the codes.
    """
    k, r, g = finite_vectors(k=k, r=r, g=g)
    _check_codes(k, "k")
    if not (math.isfinite(z) and z > 0):
        raise MeasurementError(f"z must be positive and finite, got {z!r}")
    if np.ptp(k) == 0:
        raise MeasurementError("k is the same at every code, so r and rout cannot be told apart")

    block = (1 - k) / (z + r) - g
    matrix = np.column_stack([1 - k, np.ones_like(k)])
    (slope, offset), *_ = np.linalg.lstsq(matrix, block, rcond=None)
    if not slope > 0:
        raise MeasurementError(f"the fit gives 1/(z + r) = {slope:g} S, which is not positive")
    r_model = 1 / slope - z
    if r_model < 0:
        raise MeasurementError(f"the fit gives a negative r of {r_model:g} ohm")
    if offset == 0:
        raise MeasurementError("the fit gives no output conductance at all")
    return float(r_model), float(1 / offset)


def capacitance(admittance, frequency):
    """The C of an admittance G + sC, from its imaginary part at one frequency."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasurementError(f"frequency must be positive and finite, got {frequency!r}")
    admittance = complex(admittance)
    if not (math.isfinite(admittance.real) and math.isfinite(admittance.imag)):
        raise MeasurementError(f"admittance is not finite: {admittance!r}")
    value = admittance.imag / (2 * math.pi * frequency)
    if value < 0:
        raise MeasurementError(f"the admittance is inductive at {frequency:g} Hz ({value:g} F)")
    return value


def model_admittance(parameters, frequency):
    """Yin per code of the model, (1 - k)/(z + r) + 1/rout + sC."""
    parameters = check_parameters(parameters)
    k = np.array(parameters["k"])
    s = 2j * math.pi * frequency
    return (1 - k) / (parameters["z"] + parameters["r"]) + 1 / parameters["rout"] + s * parameters["c"]


def yin_error(model, transistors):
    """Largest difference of abs(Yin) over the codes, and its code."""
    model = _admittances(model, "model")
    transistors = _admittances(transistors, "transistors")
    difference = np.abs(np.abs(model) - np.abs(transistors))
    code = int(np.argmax(difference))
    return float(difference[code]), code


def check_parameters(parameters):
    """The model's parameters, checked: z, r, rout, c, vx and 64 values of k."""
    if not isinstance(parameters, dict):
        raise MeasurementError(f"parameters must be a mapping, got {type(parameters).__name__}")
    missing = [name for name in (*SCALARS, "k") if name not in parameters]
    if missing:
        raise MeasurementError(f"parameters lack {', '.join(missing)}")

    checked = dict(parameters)
    for name in SCALARS:
        try:
            value = float(parameters[name])
        except (TypeError, ValueError):
            raise MeasurementError(f"{name} is not a number: {parameters[name]!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        checked[name] = value
    if checked["z"] <= 0:
        raise MeasurementError(f"z must be positive, got {checked['z']:g}")
    if checked["r"] < 0 or checked["c"] < 0:
        raise MeasurementError("r and c must not be negative")
    if checked["rout"] == 0:
        raise MeasurementError("rout must not be zero")

    k = as_vector(parameters["k"], "k")
    _check_codes(k, "k")
    bad = np.flatnonzero(~np.isfinite(k)).tolist()
    if bad:
        raise MeasurementError(f"k holds NaN or inf at codes {bad}")
    checked["k"] = [float(value) for value in k]
    return checked


def save_parameters(path, parameters):
    checked = check_parameters(parameters)
    Path(path).write_text(json.dumps(checked, indent=1) + "\n")


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error})") from None
    return check_parameters(parameters)


def model_netlist(parameters, origin, ports, name="enkir_model"):
    """An ngspice subcircuit that loads the compiled model with these parameters."""
    parameters = check_parameters(parameters)
    missing = [port for port in ("in", "vx", "iref", "d0", "d1", "d2", "d3", "d4", "d5", "vdd", "vss")
               if port not in ports]
    if missing:
        raise MeasurementError(f"the ports lack {', '.join(missing)}")

    scalars = " ".join(f"{key}={parameters[key]:.9g}" for key in SCALARS)
    gains = [f"k{code}={value:.9g}" for code, value in enumerate(parameters["k"])]
    lines = [
        f"* generated by benches/model.py from {origin}",
        "* load the compiled model first: pre_osdi build/model/enkir.osdi (make build/model/enkir.osdi)",
        f".subckt {name} {' '.join(ports)}",
        "nyin in vx vss vdd d0 d1 d2 d3 d4 d5 yin",
        "* iref sinks its 10 uA near the 0.8 V of the reference diode at tt",
        "xiref iref vss vss rhigh w=1u l=56u b=0",
        f".model yin enkir_va {scalars}",
    ]
    if "cmp" in ports:
        # the trim's ports are left to the logic; its comparator output rests low
        lines.insert(-1, "xcmp cmp vss vss rhigh w=1u l=56u b=0")
    if "pdl" in ports:
        # the power-down is not modelled: its copy for the logic rests low
        lines.insert(-1, "xpdl pdl vss vss rhigh w=1u l=56u b=0")
    lines += ["+ " + " ".join(gains[start:start + 8]) for start in range(0, CODES, 8)]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def _check_codes(values, name):
    if len(values) != CODES:
        raise MeasurementError(f"{name} holds {len(values)} codes, {CODES} expected")


def _admittances(values, name):
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    _check_codes(array, name)
    bad = np.flatnonzero(~np.isfinite(array)).tolist()
    if bad:
        raise MeasurementError(f"{name} holds NaN or inf at codes {bad}")
    return array
