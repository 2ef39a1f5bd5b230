# Known-SNDR code streams

import math

import numpy as np
from scipy import signal
from scipy.signal import windows

FS = 512e3
BAND = 2e3


# Third-order noise transfer function
# A Butterworth high-pass denominator at 0.13 fs/2 keeps the NTF's peak gain at 1.51, so the
# three-level quantizer does not overload at -3 dBFS, and the SQNR there is about 96 dB.
THIRD_ORDER_POLES = signal.butter(3, 0.13, "high")[1]


def modulate(inputs, order=2):
    """Error-feedback modulator with a three-level quantizer.

    Returns the codes and the shaped quantization error, so codes = inputs + error
    exactly. At order 2 the NTF is (1 - z^-1)^2 / (1 - z^-1 + 0.36 z^-2), with a peak gain
    of 1.7, so the quantizer never overloads at these inputs. Order 3 takes
    (1 - z^-1)^3 over THIRD_ORDER_POLES.
    """
    if order == 2:
        zeros, poles = [-2.0, 1.0], [-1.0, 0.36]
    elif order == 3:
        zeros, poles = [-3.0, 3.0, -1.0], [float(value) for value in THIRD_ORDER_POLES[1:]]
    else:
        raise ValueError(f"no modulator of order {order}")

    codes = np.empty(inputs.size)
    shaped_error = np.empty(inputs.size)
    errors = [0.0] * order
    shaped_past = [0.0] * order
    for index, value in enumerate(inputs.tolist()):
        feedback = 0.0
        for zero, error in zip(zeros, errors):
            feedback += zero * error
        for pole, past in zip(poles, shaped_past):
            feedback -= pole * past
        target = value + feedback
        code = min(1.0, max(-1.0, float(round(target))))
        error = code - target
        errors = [error] + errors[:-1]
        shaped_past = [error + feedback] + shaped_past[:-1]
        codes[index] = code
        shaped_error[index] = shaped_past[0]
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


def delta_sigma_stream(count, noise_power, seed, amplitude=0.5, tone_bin=None, order=2):
    """Three-level delta-sigma codes of a sine with added in-band noise, and their SNDR.

    The sine's phase is drawn from the seed, and so is its frequency (500 Hz to 1.7 kHz)
    unless tone_bin puts it on a bin of the record. The reference SNDR takes the sine's
    power from its amplitude, the added noise's power from the noise itself, and the
    modulator's own in-band noise from its shaped error, which holds no tone, so no tone
    is separated from noise to find it.
    """
    rng = np.random.default_rng(seed)
    frequency = rng.uniform(500.0, 1700.0)
    if tone_bin is not None:
        frequency = tone_bin * FS / count
    phase = rng.uniform(0.0, 2.0 * math.pi)
    sine = amplitude * np.sin(2.0 * math.pi * frequency * np.arange(count) / FS + phase)
    noise, added_power = in_band_noise(count, noise_power, rng)

    codes, shaped_error = modulate(sine + noise, order)
    quantization_power = tapered_band_power(shaped_error)
    reference = 10.0 * math.log10((amplitude ** 2 / 2.0) / (added_power + quantization_power))
    return codes, reference
