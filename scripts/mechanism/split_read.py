"""Harmonics of a short whole-circuit record, for the benches that split the loop.

Reads the codes of each run folder given (spectrum_codes.txt of a whole_circuit bench, or a
codes.txt of one code per line) and prints the second and third harmonic of the 562.5 Hz
tone in dBc. The 4,096-code record holds 4.5 cycles, too few for the product extractor's
windows, so the tone and its harmonics, whose frequencies are known, are fitted by least
squares weighted by a Kaiser window (beta 12), whose sidelobes keep the shaped noise out.
A harmonic read this way holds the in-band noise along it, so a low figure is an upper
bound. Diagnostic only; the specification's figures come from breve.extract.
"""
import math
import sys
from pathlib import Path

import numpy as np
from scipy.signal import windows

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from breve.extract import _fit, read_codes, transient_codes  # noqa: E402

FCLK = 512e3
TONE_HZ = 562.5
VDD = {"tt": 1.8, "ss_cold": 1.62, "ff_cold": 1.98, "ss_hot": 1.62, "ff_hot": 1.98}


def harmonics(codes, tone_hz=TONE_HZ, fclk=FCLK):
    n = codes.size
    weight = windows.kaiser(n, 12.0, sym=False) ** 2
    bins = [order * tone_hz / fclk * n for order in (1, 2, 3)]
    basis, _, c = _fit(codes, weight, bins)
    amplitude = [math.hypot(c[1 + 2 * k], c[2 + 2 * k]) for k in range(3)]

    # In-band noise of the residual, from above the DC lobe to the band edge, scaled to the
    # whole band
    residual = (codes - basis @ c) * np.sqrt(weight)
    power = np.abs(np.fft.rfft(residual)) ** 2 * 2 / (n * np.sum(weight))
    edge = int(2e3 / fclk * n)
    noise = np.sum(power[4:edge + 1]) * edge / (edge - 3)
    return (20 * math.log10(amplitude[0]), 20 * math.log10(amplitude[1] / amplitude[0]),
            20 * math.log10(amplitude[2] / amplitude[0]), 10 * math.log10(noise / 0.5))


def codes_of(folder, count):
    folder = Path(folder)
    if (folder / "codes.txt").exists():
        return read_codes(folder / "codes.txt")[:count]
    corner = next(name for name in VDD if folder.name.startswith(name))
    return transient_codes(folder / "spectrum_codes.txt", VDD[corner], count)[1]


if __name__ == "__main__":
    count = 4096
    for folder in sys.argv[1:]:
        codes = codes_of(folder, count).astype(float)
        if codes.size < count:
            sys.exit(f"{folder}: {codes.size} codes, fewer than {count}")
        level, hd2, hd3, noise = harmonics(codes)
        print(f"{folder}: tone {level:.2f} dBFS, hd2 {hd2:.1f} dBc, hd3 {hd3:.1f} dBc, "
              f"noise {noise:.1f} dBFS in band ({count} codes)")
