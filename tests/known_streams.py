# Known-SNDR code streams

import math

import numpy as np
from scipy.signal import windows

FS = 512e3
BAND = 2e3


def modulate(inputs):
    """Second-order error-feedback modulator with a three-level quantizer.

    Returns the codes and the shaped quantization error, so codes = inputs + error
    exactly. The NTF is (1 - z^-1)^2 / (1 - z^-1 + 0.36 z^-2), with a peak gain of 1.7,
    so the quantizer never overloads at these inputs.
    """
    a1, a2 = -1.0, 0.36
    codes = np.empty(inputs.size)
    shaped_error = np.empty(inputs.size)
    e1 = e2 = s1 = s2 = 0.0
    for index, value in enumerate(inputs.tolist()):
        target = value - 2.0 * e1 + e2 - a1 * s1 - a2 * s2
        code = min(1.0, max(-1.0, float(round(target))))
        error = code - target
        shaped = error - 2.0 * e1 + e2 - a1 * s1 - a2 * s2
        e2, e1, s2, s1 = e1, error, s1, shaped
        codes[index] = code
        shaped_error[index] = shaped
    return codes, shaped_error


def in_band_noise(count, power, rng):
    """Gaussian noise on the record's own bins 1 to the band edge, of about this power.

    The noise repeats over the record, so all of it is in band, and its realised power
    is returned with it.
    """
    band_bins = int(math.floor(BAND / FS * count))
    spectrum = np.zeros(count // 2 + 1, dtype=complex)
    spectrum[1:band_bins + 1] = rng.normal(size=band_bins) + 1j * rng.normal(size=band_bins)
    noise = np.fft.irfft(spectrum, count)
    noise *= math.sqrt(power / np.mean(noise ** 2))
    return noise, float(np.mean(noise ** 2))


def tapered_band_power(values):
    """Power of a tone-free sequence from DC to the band edge, DPSS taper (NW = 6)."""
    taper = windows.dpss(values.size, 6, sym=False)
    spectrum = np.abs(np.fft.rfft(values * taper)) ** 2
    band_bins = int(math.floor(BAND / FS * values.size))
    energy = spectrum[0] + 2.0 * np.sum(spectrum[1:band_bins + 1])
    return float(energy / (values.size * np.sum(taper ** 2)))


def delta_sigma_stream(count, noise_power, seed, amplitude=0.5):
    """Three-level delta-sigma codes of a sine with added in-band noise, and their SNDR.

    The sine's frequency (500 Hz to 1.7 kHz) and phase are drawn from the seed. The
    reference SNDR takes the sine's power from its amplitude, the added noise's power
    from the noise itself, and the modulator's own in-band noise from its shaped error,
    which holds no tone, so no tone is separated from noise to find it.
    """
    rng = np.random.default_rng(seed)
    frequency = rng.uniform(500.0, 1700.0)
    phase = rng.uniform(0.0, 2.0 * math.pi)
    sine = amplitude * np.sin(2.0 * math.pi * frequency * np.arange(count) / FS + phase)
    noise, added_power = in_band_noise(count, noise_power, rng)

    codes, shaped_error = modulate(sine + noise)
    quantization_power = tapered_band_power(shaped_error)
    reference = 10.0 * math.log10((amplitude ** 2 / 2.0) / (added_power + quantization_power))
    return codes, reference
