#!/usr/bin/env python3
# Decimator response plot

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

OUTPUT_RATES_HZ = {0: 8e3, 1: 1e3}
BANDS_HZ = {0: 2e3, 1: 250.0}
TOPS_HZ = {0: 256e3, 1: 4.5e3}
LIMIT_DB = -90.0


def fail(text):
    sys.exit(f"decimator_plot: {text}")


def read_response(path):
    """Rows of the bench's response file, and its impulse floors."""
    rows = {"impulse": {0: [], 1: []}, "tone": {0: [], 1: []}}
    floors = {}
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        fail(str(error))
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if line.startswith("# impulse_floor_db"):
            floors[int(fields[2])] = float(fields[3])
            continue
        if not fields or line.startswith("#"):
            continue
        if len(fields) != 5 or fields[0] not in rows or fields[1] not in ("0", "1"):
            fail(f"{path}:{number}: cannot read {line!r}")
        try:
            rows[fields[0]][int(fields[1])].append([float(value) for value in fields[2:]])
        except ValueError:
            fail(f"{path}:{number}: cannot read {line!r}")
    if set(floors) != {0, 1} or not rows["impulse"][0] or not rows["impulse"][1] or not rows["tone"][1]:
        fail(f"{path} lacks an impulse floor, an impulse response or the tone points")
    return {source: {mode: np.array(values) for mode, values in by_mode.items()}
            for source, by_mode in rows.items()}, floors


def shade_folding_bands(axis, mode):
    rate, band = OUTPUT_RATES_HZ[mode], BANDS_HZ[mode]
    scale = 1e-3
    for order in range(1, int(TOPS_HZ[mode] / rate) + 2):
        axis.axvspan((order * rate - band) * scale, min(order * rate + band, TOPS_HZ[mode]) * scale,
                     color="tab:orange", alpha=0.15, linewidth=0)


def main():
    parser = argparse.ArgumentParser(description="Draw the decimator's RTL-measured response.")
    parser.add_argument("response", type=pathlib.Path, help="response file of the decimator bench")
    parser.add_argument("png", type=pathlib.Path)
    arguments = parser.parse_args()
    rows, floors = read_response(arguments.response)

    # Draw both modes
    print(f"decimator_plot: drawing {arguments.response}", file=sys.stderr)
    figure, axes = plt.subplots(2, 1, figsize=(7.5, 6.5))
    titles = {0: "Mode 0, 8 kS/s, 2 kHz band", 1: "Mode 1 (ECG), 1 kS/s, 250 Hz band"}
    for mode, axis in enumerate(axes):
        impulse = rows["impulse"][mode]
        shade_folding_bands(axis, mode)
        axis.plot(impulse[:, 0] * 1e-3, impulse[:, 1], color="tab:blue", linewidth=0.7,
                  label="impulse reconstruction")
        axis.axhline(floors[mode], color="tab:blue", linestyle=":", linewidth=1.0,
                     label=f"impulse floor ({floors[mode]:.1f} dB)")
        axis.axhline(LIMIT_DB, color="tab:red", linestyle="--", linewidth=1.0, label="-90 dB")
        if mode == 1:
            tones = rows["tone"][1]
            shown = tones[tones[:, 0] <= TOPS_HZ[1]]
            resolved = shown[:, 1] > shown[:, 2] + 6.0
            axis.plot(shown[resolved, 0] * 1e-3, shown[resolved, 1], "o", color="tab:green",
                      markersize=3.5, label="folding-band tones")
            axis.plot(shown[~resolved, 0] * 1e-3, shown[~resolved, 2], "v", color="tab:gray",
                      markersize=3.5, label="tone under its floor (floor shown)")
        axis.set_xlim(0.0, TOPS_HZ[mode] * 1e-3)
        axis.set_ylim(-160.0, 5.0)
        axis.set_xlabel("Frequency (kHz)")
        axis.set_ylabel("Magnitude (dB)")
        axis.set_title(titles[mode], fontsize=10)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, loc="upper right")
    figure.suptitle("breve_decimator response measured on the RTL (tests/decimator bench, Verilator)\n"
                    "shaded: bands that fold into the passband", fontsize=10)
    figure.tight_layout()
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.png, dpi=72)
    print(f"decimator_plot: wrote {arguments.png}", file=sys.stderr)


if __name__ == "__main__":
    main()
