import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from enkir_meas import core_two_port, load_wrdata, read_rows
from enkir_meas.model import load_parameters, model_admittance
from code_map import zin

CORNERS = ("tt", "slow", "fast", "cold")
SPEC = ROOT / "build/signoff/enkir/spec"
OUT = ROOT / "doc/plots"
PIXEL_C = 0.3e-12


def figure(width=5.0, height=3.2):
    fig, axis = plt.subplots(figsize=(width, height), dpi=100)
    axis.grid(True, which="both", linewidth=0.3)
    return fig, axis


def save(fig, name, source):
    fig.tight_layout()
    fig.savefig(OUT / name)
    plt.close(fig)
    print(f"{name}: {source}")


def core_k(corner):
    ac = read_rows(SPEC / "coverage" / corner / "run.log", "coverage_ac", 11, count=64)
    parts = ac[:, 1:].reshape(64, 5, 2)
    vin, vcin, iz, iout, _ = (parts[:, column] for column in range(5))
    k, _ = core_two_port(
        current_in=(iz[:, 0], iz[:, 1] + 1e-6),
        voltage_out=(vin[:, 0], vin[:, 1]),
        current_out=(iout[:, 0], iout[:, 1]),
        voltage_in=(vcin[:, 0], vcin[:, 1]),
    )
    return k


def zin_against_code():
    fig, axis = figure()
    codes = np.arange(64)
    for corner in CORNERS:
        axis.plot(codes, zin(SPEC, corner) / 1e3, marker=".", markersize=3, linewidth=0.8, label=corner)
    axis.set_yscale("symlog", linthresh=20)
    axis.set_ylim(-1e4, 1e4)
    axis.set_xlabel("code")
    axis.set_ylabel("dc Zin (kohm)")
    axis.legend(fontsize=7)
    save(fig, "zin_code.png", "coverage bench, pin at V_X, signoff run")


def k_against_code():
    fig, axis = figure()
    codes = np.arange(64)
    for corner in CORNERS:
        axis.plot(codes, core_k(corner), linewidth=0.8, label=corner)
    axis.axhline(1, color="black", linewidth=0.5)
    axis.set_xlabel("code")
    axis.set_ylabel("k")
    axis.legend(fontsize=7)
    save(fig, "k_code.png", "coverage bench, core at the circuit's operating point, signoff run")


def thd_spectra():
    fig, axis = figure()
    folder = SPEC / "thd" / "tt"
    (codes,) = read_rows(folder / "run.log", "thd_codes", 2, count=1)
    harmonics = np.arange(1, 10)
    for shift, (label, code) in zip((-0.12, 0.12), zip(("+20 kohm", "-50 kohm"), codes)):
        time, (current,) = load_wrdata(folder / f"thd_code{int(code)}.txt", 1)
        start = 4e-6
        grid = np.linspace(start, start + 4e-6, 4 * 512, endpoint=False)
        samples = np.interp(grid, time, current)
        spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
        level = 20 * np.log10(np.maximum(spectrum[4 * harmonics] / spectrum[4], 1e-9))
        axis.vlines(harmonics + shift, -140, level, linewidth=2.5,
                    color="C0" if shift < 0 else "C1", label=f"code {int(code)} ({label})")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("pin current (dBc)")
    axis.set_ylim(-140, 5)
    axis.set_xticks(harmonics)
    axis.legend(fontsize=7)
    save(fig, "thd_spectra.png", "thd bench at tt, pin current, signoff run")


def zin_against_frequency():
    parameters = load_parameters(SPEC / "model" / "tt" / "model_parameters.json")
    frequency = np.logspace(3, 8, 201)
    fig, axis = figure()
    for code in (0, 8, 16, 24, 40, 48, 56, 63):
        yin = np.array([model_admittance(parameters, f)[code] for f in frequency])
        zin = 1 / (yin + 2j * np.pi * frequency * PIXEL_C)
        axis.loglog(frequency, np.abs(zin) / 1e3, linewidth=0.8, label=f"code {code}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Zin| with 0.3 pF (kohm)")
    axis.legend(fontsize=6, ncol=2)
    save(fig, "zin_frequency.png", "Verilog-A model's equation with the tt parameters of the model bench, signoff run")


def flatness():
    folder = SPEC / "flatness" / "slow"
    ((code, z_dc),) = read_rows(folder / "run.log", "flatness_code", 2, count=1)
    frequency, (zin,) = load_wrdata(folder / "flatness_ac.txt", 1)
    frequency = np.real(frequency)
    fig, axis = figure()
    axis.semilogx(frequency, 20 * np.log10(np.abs(zin) / z_dc), linewidth=0.9,
                  label=f"code {int(code)}, {z_dc / 1e3:.1f} kohm, with 0.3 pF")
    pixel = 20 * np.log10(np.abs(1 / (1 / z_dc + 2j * np.pi * frequency * PIXEL_C)) / z_dc)
    axis.semilogx(frequency, pixel, linewidth=0.8, linestyle="--", label="the pixel's 0.3 pF alone")
    axis.axhline(-3, color="grey", linewidth=0.6)
    axis.set_xlim(1e5, frequency[-1])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Zin| / Zin(DC) (dB)")
    axis.legend(fontsize=6)
    save(fig, "flatness.png", "flatness bench at slow, transistors, drawn cells extracted, signoff run")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    zin_against_code()
    k_against_code()
    thd_spectra()
    zin_against_frequency()
    flatness()


if __name__ == "__main__":
    main()
