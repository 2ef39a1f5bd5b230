"""Read the long transistor spectrum's codes and print their SNDR.

Runs after benches/spectrum.sp in its run folder ($SIGNOFF_DIR). The deck writes VALID and
the two code bits against time, and the codes are read as the agreement bench reads them.
SNDR is read by the product extractor.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from breve.extract import sndr_db, transient_codes  # noqa: E402

FCLK = 512e3
CODES = 16384


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    count = int(float(os.environ.get("SIGNOFF_CODES", CODES)))

    print(f"spectrum: reading {count} codes", file=sys.stderr)
    try:
        valid_s, codes = transient_codes(os.path.join(run, "spectrum_codes.txt"), vdd, count, FCLK)
    except ValueError as error:
        sys.exit(f"spectrum: {error}")
    np.savetxt(os.path.join(run, "codes.txt"), codes, fmt="%d")

    print(f"valid_us = {(valid_s - 10e-6) * 1e6:.3f}")
    print(f"codes = {codes.size}")
    print(f"mean_fs = {np.mean(codes):.5f}")
    print(f"sndr_db = {sndr_db(codes, fs=FCLK, band=2e3):.2f}")


if __name__ == "__main__":
    main()
