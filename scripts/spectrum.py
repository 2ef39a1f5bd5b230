"""Read the long transistor spectrum's codes and print its figures.

Runs after benches/spectrum.sp in its run folder ($SIGNOFF_DIR). The deck writes VALID and
the two code bits against time, the integrators' peaks and ngspice's CPU time (user and system,
from /proc), and the codes are read as the agreement bench reads them. The spectrum is read by
the product extractor.

With --cpu FILE, run from the deck, writes ngspice's CPU time so far to FILE. With --table
FOLDER CORNER..., prints the corners' figures from FOLDER/CORNER/figures.txt.
"""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from breve.extract import spectrum_figures, transient_codes  # noqa: E402

FCLK = 512e3
CODES = 8192
BAND_HZ = 2e3
ENABLE_S = 10e-6
TABLE = [
    ("sndr_db", "SNDR (dB)"), ("signal_dbfs", "tone (dBFS)"), ("hd2_dbc", "HD2 (dBc)"),
    ("hd3_dbc", "HD3 (dBc)"), ("x1_peak_v", "x1 peak (V)"), ("x2_peak_v", "x2 peak (V)"),
    ("cpu_s_per_clock", "CPU (s/clock)"),
]


def fail(message):
    sys.exit(f"spectrum: {message}")


def printed_values(path, names):
    # Read "name = value" lines that ngspice printed to a file
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        fail(f"{path}: {error}")

    values = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
        if not match:
            fail(f"{path}: no {name} printed")
        try:
            value = float(match.group(1))
        except ValueError:
            fail(f"{path}: {name} = {match.group(1)!r} is not a number")
        if not math.isfinite(value):
            fail(f"{path}: {name} is {value}")
        values[name] = value
    return values


def write_cpu(path):
    # Write the CPU time of the ngspice process that started this one
    # ngspice runs the command through sh, so the process tree is walked up to ngspice.
    pid = os.getppid()
    while pid > 1:
        with open(f"/proc/{pid}/stat", encoding="ascii") as handle:
            stat = handle.read()
        name = stat[stat.index("(") + 1:stat.rindex(")")]
        fields = stat[stat.rindex(")") + 2:].split()
        if name == "ngspice":
            ticks = int(fields[11]) + int(fields[12])
            with open(path, "w", encoding="ascii") as handle:
                handle.write(f"cpu_s = {ticks / os.sysconf('SC_CLK_TCK'):.2f}\n")
            return
        pid = int(fields[1])
    fail("no ngspice process above this one")


def print_table(folder, corners):
    # Print one row for each corner from its figures
    rows = []
    for corner in corners:
        values = printed_values(os.path.join(folder, corner, "figures.txt"),
                                [name for name, _ in TABLE])
        rows.append([corner] + [f"{values[name]:.4g}" for name, _ in TABLE])

    header = ["corner"] + [title for _, title in TABLE]
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    for row in [header] + rows:
        print("  ".join(cell.rjust(width) for cell, width in zip(row, widths)))


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--cpu":
        write_cpu(sys.argv[2])
        return
    if len(sys.argv) > 1 and sys.argv[1] == "--table":
        if len(sys.argv) < 4:
            fail("usage: spectrum.py --table FOLDER CORNER...")
        print_table(sys.argv[2], sys.argv[3:])
        return

    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    count = int(float(os.environ.get("SIGNOFF_CODES", CODES)))

    # Keep the band at 32 bins
    # The deck puts the tone on bin 9 of whatever record it runs, so a shortened record
    # (a quick check of the chain) is read over the same bins and its SNDR means nothing.
    band = BAND_HZ * CODES / count
    if count != CODES:
        print(f"spectrum: {count} codes, not {CODES}; band scaled to {band:.0f} Hz",
              file=sys.stderr)

    # Read the codes
    print(f"spectrum: reading {count} codes", file=sys.stderr)
    waveform = os.path.join(run, "spectrum_codes.txt")
    try:
        valid_s, codes = transient_codes(waveform, vdd, count, FCLK)
        stop_s = float(np.loadtxt(waveform, ndmin=2)[-1, 0])
    except (OSError, ValueError) as error:
        fail(str(error))
    np.savetxt(os.path.join(run, "codes.txt"), codes, fmt="%d")

    # Read the spectrum
    print("spectrum: reading SNDR and harmonics", file=sys.stderr)
    try:
        figures = spectrum_figures(codes, fs=FCLK, band=band)
    except ValueError as error:
        fail(str(error))

    # Read the deck's peaks and CPU time
    peaks = printed_values(os.path.join(run, "spectrum_peaks.txt"), ["x1_peak_v", "x2_peak_v"])
    cpu_s = printed_values(os.path.join(run, "spectrum_cpu.txt"), ["cpu_s"])["cpu_s"]
    if not cpu_s > 0:
        fail(f"ngspice reported {cpu_s} s of CPU time")

    print(f"valid_us = {(valid_s - ENABLE_S) * 1e6:.3f}")
    print(f"codes = {codes.size}")
    print(f"mean_fs = {np.mean(codes):.5f}")
    print(f"tone_hz = {figures['tone_hz']:.2f}")
    print(f"sndr_db = {figures['sndr_db']:.2f}")
    print(f"signal_dbfs = {figures['signal_dbfs']:.2f}")
    print(f"hd2_dbc = {figures['hd2_dbc']:.2f}")
    print(f"hd3_dbc = {figures['hd3_dbc']:.2f}")
    print(f"x1_peak_v = {peaks['x1_peak_v']:.4f}")
    print(f"x2_peak_v = {peaks['x2_peak_v']:.4f}")
    print(f"cpu_s_per_clock = {cpu_s / (stop_s * FCLK):.4g}")


if __name__ == "__main__":
    main()
