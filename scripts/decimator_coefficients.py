#!/usr/bin/env python3
# Decimator coefficient design

import itertools
import os
import sys

# Keep numpy's BLAS on one core, because this runs beside long simulations.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np
from scipy import signal

FS = 512e3
CIC_RATIO = 16
CIC_ORDER = 4
COEFFICIENT_BITS = 18
DROOP_BITS = 17
BAND_HZ = 2e3

# Half-band shapes, as (taps, pass edge / fs, search span in LSB)
# Mode 1 runs the same stages at an eighth of these rates, so they are designed once here.
FIRST_HALFBAND = (11, 2e3 / 32e3, 3)
SECOND_HALFBAND = (23, 2e3 / 16e3, 2)


def halfband_taps(unique, bits=COEFFICIENT_BITS):
    """Whole impulse response of a half-band from its outer taps h[0], h[2], ..."""
    count = len(unique)
    length = 4 * count - 1
    taps = np.zeros(length, dtype=np.int64)
    for index, value in enumerate(unique):
        taps[2 * index] = value
        taps[length - 1 - 2 * index] = value
    taps[length // 2] = 1 << (bits - 1)
    return taps


def _design_halfband(length, edge, span):
    # Equiripple design, then every outer tap moved by up to span LSB with the DC gain held
    # at exactly one, keeping the set with the deepest stopband
    real = signal.remez(length, [0, edge, 0.5 - edge, 0.5], [1, 0], fs=1.0, maxiter=200)
    count = (length + 1) // 4
    scale = 1 << COEFFICIENT_BITS
    nearest = np.round(real[0:2 * count:2] * scale).astype(np.int64)

    # Stopband response of every candidate at once
    stop = np.linspace(0.5 - edge, 0.5, 600)
    centre = length // 2
    offsets = centre - 2 * np.arange(count)
    cosines = 2.0 * np.cos(2.0 * np.pi * np.outer(stop, offsets))
    steps = np.array(list(itertools.product(range(-span, span + 1), repeat=count - 1)))
    candidates = np.repeat(nearest[None, :], len(steps), axis=0)
    candidates[:, :-1] += steps
    candidates[:, -1] = (1 << (COEFFICIENT_BITS - 2)) - candidates[:, :-1].sum(axis=1)
    response = np.abs(scale / 2 + cosines @ candidates.T.astype(float))
    best = int(np.argmin(response.max(axis=0)))
    return [int(value) for value in candidates[best]]


def cic_response(frequency):
    x = np.pi * np.asarray(frequency, dtype=float) / FS
    with np.errstate(invalid="ignore", divide="ignore"):
        ratio = np.sin(CIC_RATIO * x) / (CIC_RATIO * np.sin(x))
    ratio = np.where(np.abs(np.sin(x)) < 1e-15, 1.0, ratio)
    return ratio ** CIC_ORDER


def fir_response(taps, frequency, rate):
    taps = np.asarray(taps, dtype=float)
    phase = np.exp(-2j * np.pi * np.outer(np.asarray(frequency, dtype=float) / rate,
                                          np.arange(taps.size)))
    return phase @ taps / taps.sum()


def droop_taps(a):
    return [-a, (1 << DROOP_BITS) + 2 * a, -a]


def _design_droop(first, second):
    # The outer tap that keeps the passband flattest to the band edge
    band = np.linspace(0.0, BAND_HZ, 400)
    chain = (np.abs(cic_response(band))
             * np.abs(fir_response(halfband_taps(first), band, 32e3))
             * np.abs(fir_response(halfband_taps(second), band, 16e3)))
    best = None
    for a in range(1500, 1900):
        total = chain * np.abs(fir_response(droop_taps(a), band, 8e3))
        deviation = float(np.max(np.abs(20.0 * np.log10(total))))
        if best is None or deviation < best[0]:
            best = (deviation, a)
    return best[1]


def design():
    first = _design_halfband(*FIRST_HALFBAND)
    second = _design_halfband(*SECOND_HALFBAND)
    return {"first": first, "second": second, "droop": _design_droop(first, second)}


def main():
    coefficients = design()
    print("# Python (breve/decimator.py)")
    print(f"FIRST_HALFBAND = {tuple(coefficients['first'])}")
    print(f"SECOND_HALFBAND = {tuple(coefficients['second'])}")
    print(f"DROOP_OUTER = {coefficients['droop']}")
    print("// SystemVerilog (rtl/breve_decimator.sv)")
    width = COEFFICIENT_BITS + 1
    for name, values in (("first", coefficients["first"]), ("second", coefficients["second"])):
        print(f"{name}_coefficient:")
        last = 2 * len(values) - 1
        for index, value in enumerate(values):
            literal = f"{width}'sd{value}" if value >= 0 else f"-{width}'sd{-value}"
            print(f"    4'd{index}, 4'd{last - index}: return {literal};")
    centre = (1 << DROOP_BITS) + 2 * coefficients["droop"]
    print(f"DROOP_OUTER = -{width}'sd{coefficients['droop']};")
    print(f"DROOP_CENTRE = {width}'sd{centre};")
    return 0


if __name__ == "__main__":
    sys.exit(main())
