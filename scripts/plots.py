#!/usr/bin/env python3
# Datasheet plots

import argparse
import json
import os
import pathlib
import sys

# Keep numpy on one thread, because the machine's cores are shared with the simulations
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from breve.model import (  # noqa: E402
    BAND_HZ, TONE_HZ, LoopParameters, output_spectrum, path_coefficients, report, sndr_sweep, transfer_functions,
)

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold")
SIZE = (6.4, 4.0)
DPI = 100
SWEEP_DBFS = np.concatenate([np.arange(-90.0, -10.0, 5.0), np.arange(-10.0, 2.5, 1.0)])


def fail(message):
    sys.exit(f"plots: {message}")


def read_parameters(folder):
    path = folder / "parameters.json"
    if not path.is_file():
        fail(f"missing {path}")
    try:
        return LoopParameters.from_dict(json.loads(path.read_text()))
    except ValueError as error:
        fail(f"{path}: {error}")


def read_columns(path, columns):
    """Numeric rows of a text file, each with exactly `columns` values."""
    if not path.is_file():
        fail(f"missing {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if rows:
                fail(f"{path}:{number}: unreadable line")
            continue
        if len(values) != columns:
            fail(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if not rows:
        fail(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        fail(f"{path}: values that are not finite")
    return data


def save(figure, path, source):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Description": source})
    plt.close(figure)
    print(f"plots: wrote {path} ({source})")


def mark_band(axis):
    axis.axvspan(axis.get_xlim()[0], BAND_HZ, color="0.9", zorder=0)
    axis.axvline(BAND_HZ, color="0.5", linestyle="--", linewidth=0.8)


# Output spectrum at tt and the worst corner

def plot_spectrum(runs, worst, path):
    figure, axis = plt.subplots(figsize=SIZE)
    curves = [("tt", "tab:blue", "tt")]
    if worst == "tt":
        curves[0] = ("tt", "tab:blue", "tt, the worst corner")
    else:
        curves.append((worst, "tab:red", f"{worst}, the worst corner"))
    for corner, colour, label in curves:
        params, figures = runs[corner]
        frequency, psd = output_spectrum(params, level_dbfs=-3.0)
        axis.semilogx(frequency[1:], psd[1:], color=colour, linewidth=0.6,
                      label=f"{label}, SNDR {figures['sndr_db']:.1f} dB")
    axis.set_xlim(frequency[1], frequency[-1])
    axis.set_ylim(-180, 5)
    mark_band(axis)
    axis.text(BAND_HZ * 0.9, -170, "2 kHz band", ha="right", fontsize=8)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("PSD (dBFS per bin)")
    axis.set_title(f"Model output spectrum, -3 dBFS at {TONE_HZ:g} Hz, 65,536 codes", fontsize=10)
    axis.legend(loc="upper left", fontsize=8)
    axis.grid(True, which="major", linewidth=0.3)
    corners = "tt" if worst == "tt" else f"tt and {worst}"
    source = f"model bench parameters at {corners}, breve.model.output_spectrum"
    save(figure, path, source)


# SNDR against input level at tt

def plot_sndr(runs, path):
    params, figures = runs["tt"]
    sndr = sndr_sweep(params, SWEEP_DBFS)
    msa = figures["msa_dbfs"]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(SWEEP_DBFS, sndr, marker="o", markersize=3, linewidth=1.0, color="tab:blue")
    axis.axvline(msa, color="tab:red", linestyle="--", linewidth=0.8)
    axis.text(msa - 1.0, min(sndr) + 5, f"MSA {msa:.1f} dBFS (model report)", ha="right", color="tab:red", fontsize=8)
    axis.set_xlabel("Input level (dBFS)")
    axis.set_ylabel("SNDR in 2 kHz (dB)")
    axis.set_title("Model SNDR against input level at tt, 16,384 codes", fontsize=10)
    axis.grid(True, linewidth=0.3)
    save(figure, path, "model bench parameters at tt, breve.model.sndr_sweep and report")
    return list(zip(SWEEP_DBFS, sndr))


# Input-referred noise density at tt

def plot_noise(folder, path):
    data = read_columns(folder / "noise_density.txt", 2)
    frequency, density = data[:, 0], data[:, 1]
    if np.any(frequency <= 0) or np.any(density <= 0):
        fail(f"{folder / 'noise_density.txt'}: frequency or density not positive")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(frequency, density * 1e9, color="tab:blue", linewidth=1.0)
    axis.set_xlim(frequency[0], frequency[-1])
    axis.yaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1.0, 2.0, 5.0)))
    axis.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    mark_band(axis)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input-referred noise (nV/\u221aHz)")
    axis.set_title("Input-referred noise density at tt (.noise)", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, path, "model bench .noise deck at tt, noise_density.txt")


# Wake-up waveform at tt

def plot_wake(folder, path):
    # wrdata writes a time column before each vector, in the order of its list.
    data = read_columns(folder / "wake_waveform.txt", 12)
    if np.any(data[:, 2::2] != data[:, :1]):
        fail("the time columns of the wake waveform differ")
    time_us = data[:, 0] * 1e6
    vdd = np.max(data[:, 1])
    if vdd <= 0:
        fail("EN never rises in the wake waveform")
    logic = {"EN": data[:, 1], "BIAS_EN": data[:, 3], "INT_HOLD": data[:, 5], "VALID": data[:, 7]}
    x1, x2 = data[:, 9], data[:, 11]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                          gridspec_kw={"height_ratios": [1.2, 1.0]})
    for offset, (name, values) in enumerate(reversed(logic.items())):
        upper.plot(time_us, offset * 1.4 + values / vdd, linewidth=0.9)
        upper.text(time_us[-1] * 1.01, offset * 1.4 + 0.5, name, fontsize=8, va="center")
    upper.set_yticks([])
    upper.set_title("Wake-up at tt, +0.25 FS input (whole circuit, transistors)", fontsize=10)
    lower.plot(time_us, x1, linewidth=0.6, label="x1")
    lower.plot(time_us, x2, linewidth=0.6, label="x2")
    lower.set_xlabel("Time (us)")
    lower.set_ylabel("Differential (V)")
    lower.legend(loc="upper left", fontsize=8, ncol=2)
    lower.set_xlim(time_us[0], time_us[-1])
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    save(figure, path, "wake bench at tt, wake_waveform.txt")


def plot_transfer(runs, path):
    """STF and NTF magnitude at tt and at the corner of the fastest RC."""
    fastest = max(CORNERS, key=lambda corner: path_coefficients(runs[corner][0])[0])
    frequency = np.logspace(1.0, np.log10(256e3), 400)
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, style in (("tt", "-"), (fastest, "--")):
        params, figures = runs[corner]
        stf, ntf = transfer_functions(params, frequency)
        reference, _ = transfer_functions(params, [1.0])
        axis.semilogx(frequency, 20 * np.log10(np.abs(stf) / abs(reference[0])), style, color="tab:blue",
                      label=f"STF {corner}, peak {figures['stf_peak_db']:.1f} dB at {figures['stf_peak_khz']:.0f} kHz")
        axis.semilogx(frequency, 20 * np.log10(np.abs(ntf)), style, color="tab:orange", label=f"NTF {corner}")
        print(f"plots: {corner} stf_peak_db = {figures['stf_peak_db']:.2f} at {figures['stf_peak_khz']:.1f} kHz")
    axis.axvline(BAND_HZ, color="grey", linewidth=0.8)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Magnitude (dB)")
    axis.set_ylim(-120, 20)
    axis.set_title("Signal and noise transfer of the linearised loop (model)", fontsize=10)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, path, f"model bench parameters at tt and {fastest}, breve.model.transfer_functions")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from bench run folders.")
    parser.add_argument("--model", required=True, type=pathlib.Path,
                        help="folder holding one model run folder for each corner")
    parser.add_argument("--wake", required=True, type=pathlib.Path, help="the wake bench's run folder at tt")
    parser.add_argument("--out", default="doc/plots", type=pathlib.Path)
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)

    # Read the model runs and find the worst corner
    runs = {}
    for corner in CORNERS:
        params = read_parameters(arguments.model / corner)
        figures = report(params)
        runs[corner] = (params, figures)
        print(f"plots: {corner} sndr_db = {figures['sndr_db']:.2f}, msa_dbfs = {figures['msa_dbfs']:.1f}")
    worst = min(CORNERS, key=lambda corner: runs[corner][1]["sndr_db"])
    print(f"plots: worst corner {worst}, sndr_db = {runs[worst][1]['sndr_db']:.2f}")

    # Draw each plot
    plot_spectrum(runs, worst, arguments.out / "spectrum.png")
    for level, value in plot_sndr(runs, arguments.out / "sndr_level.png"):
        print(f"plots: tt {level:+.0f} dBFS, sndr_db = {value:.2f}")
    plot_noise(arguments.model / "tt", arguments.out / "noise_density.png")
    plot_transfer(runs, arguments.out / "transfer.png")
    plot_wake(arguments.wake, arguments.out / "wake.png")


if __name__ == "__main__":
    main()
