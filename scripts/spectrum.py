"""Read the long transistor spectrum's codes and print their SNDR.

Runs after benches/spectrum.sp in its run folder ($SIGNOFF_DIR). The deck writes VALID and
the two code bits against time. The codes change half a clock after each clock edge that
follows VALID, so each code is read midway between two changes, one whole clock after the
edge. SNDR is read by the product extractor.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from breve.extract import sndr_db  # noqa: E402

FCLK = 512e3
CODES = 16384


def crossings(time, value, level):
    """Times at which value rises through level, interpolated."""
    above = value > level
    index = np.flatnonzero(~above[:-1] & above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    codes_wanted = int(float(os.environ.get("SIGNOFF_CODES", CODES)))

    table = np.loadtxt(os.path.join(run, "spectrum_codes.txt"))
    if table.ndim != 2 or table.shape[1] != 6:
        sys.exit(f"spectrum_codes.txt has shape {table.shape}, expected six columns")
    time, valid, code0, code1 = table[:, 0], table[:, 1], table[:, 3], table[:, 5]

    rises = crossings(time, valid, vdd / 2)
    if rises.size == 0:
        sys.exit("VALID never rose")
    start = rises[0] + 1.0 / FCLK
    samples = start + np.arange(codes_wanted) / FCLK
    if samples[-1] > time[-1]:
        sys.exit(f"the run ends at {time[-1]:.6g} s, before code {codes_wanted}")

    # Code bits {code1, code0}: 00 is 0, 01 is +1, 11 is -1
    bit0 = np.interp(samples, time, code0) > vdd / 2
    bit1 = np.interp(samples, time, code1) > vdd / 2
    codes = bit0.astype(int) - 2 * bit1.astype(int)
    np.savetxt(os.path.join(run, "codes.txt"), codes, fmt="%d")

    print(f"valid_us = {(rises[0] - 10e-6) * 1e6:.3f}")
    print(f"codes = {codes.size}")
    print(f"mean_fs = {np.mean(codes):.5f}")
    print(f"sndr_db = {sndr_db(codes, fs=FCLK, band=2e3):.2f}")


if __name__ == "__main__":
    main()
