# Code-record measurements

import math

import numpy as np
from scipy.signal import windows

LEVELS = (-1, 0, 1)
MIN_SNDR_CODES = 256


def _vector(values, what):
    try:
        vector = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{what} is not numeric: {error}") from None

    if vector.ndim != 1:
        raise ValueError(f"{what} must be 1-D, got shape {vector.shape}")
    return vector


def _codes(codes, minimum=1):
    record = _vector(codes, "code record")
    if record.size == 0:
        raise ValueError("code record is empty")
    if record.size < minimum:
        raise ValueError(f"code record has {record.size} codes, needs at least {minimum}")
    if not np.all(np.isfinite(record)):
        raise ValueError("code record contains NaN or infinity")

    bad = ~np.isin(record, LEVELS)
    if np.any(bad):
        index = int(np.flatnonzero(bad)[0])
        raise ValueError(f"code {record[index]!r} at index {index} is not one of -1, 0, +1")
    return record


def sndr_db(codes, fs=512e3, band=2e3, beta=18.0, lobe_bins=6):
    """SNDR in dB of a three-level code record.

    A Kaiser window (beta 18) is used instead of a 4-term Blackman-Harris,
    because the latter's -92 dB sidelobes, summed over the band, limit the
    reading to about 88 dB. Signal power is summed over lobe_bins either
    side of the largest in-band bin, and noise plus distortion is every
    other in-band bin above the DC lobe. Noise in the excluded bins is not
    restored, because shaped noise is far from flat.
    """
    record = _codes(codes, MIN_SNDR_CODES)
    if not 0 < band <= fs / 2:
        raise ValueError(f"band {band} Hz must lie in (0, fs/2] for fs = {fs} Hz")

    # Window and transform
    count = record.size
    window = windows.kaiser(count, beta, sym=False)
    power = np.abs(np.fft.rfft(record * window)) ** 2

    # Find the signal bin
    band_bins = int(math.floor(band / fs * count))
    first = lobe_bins + 1
    if band_bins < first:
        raise ValueError(f"{count} codes give no in-band bin above DC; use a longer record")
    peak = first + int(np.argmax(power[first:band_bins + 1]))

    # Split signal and noise bins
    in_band = np.zeros(power.size, dtype=bool)
    in_band[first:band_bins + 1] = True
    signal = np.zeros(power.size, dtype=bool)
    signal[max(first, peak - lobe_bins):peak + lobe_bins + 1] = True
    signal &= in_band

    signal_power = float(np.sum(power[signal]))
    noise_power = float(np.sum(power[in_band & ~signal]))
    if signal_power == 0.0:
        raise ValueError("no signal in band")
    if noise_power == 0.0:
        return math.inf
    return 10.0 * math.log10(signal_power / noise_power)


def mean_code_fs(codes):
    """Mean code as a fraction of full scale (code +1 is +1.0 FS)."""
    return float(np.mean(_codes(codes)))


def triangular_mean(codes):
    """Mean weighted 1, 2, ..., n/2, ..., 2, 1, in FS."""
    record = _codes(codes)
    index = np.arange(record.size)
    weights = np.minimum(index + 1, record.size - index).astype(float)
    return float(np.sum(weights * record) / np.sum(weights))


def offset_mv(v_plus, v_minus):
    """Input-referred offset in mV from the +FS and -FS operating points in V.

    Half the sum is taken, so gain error, which moves the two points in
    opposite directions, cancels.
    """
    plus = np.asarray(v_plus, dtype=float)
    minus = np.asarray(v_minus, dtype=float)
    if not (np.all(np.isfinite(plus)) and np.all(np.isfinite(minus))):
        raise ValueError("operating points must be finite")
    offset = 1e3 * (plus + minus) / 2.0
    return float(offset) if offset.ndim == 0 else offset


def offset_statistic(samples_mv):
    """|mean| + 3 sigma of offset samples, sigma with ddof=1."""
    samples = _vector(samples_mv, "offset samples")
    if samples.size < 2:
        raise ValueError(f"offset statistic needs at least 2 samples, got {samples.size}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("offset samples contain NaN or infinity")
    return float(abs(np.mean(samples)) + 3.0 * np.std(samples, ddof=1))


def worst(values, sense):
    """Worst (name, value) of named figures; sense "min" means smallest is worst."""
    if sense not in ("min", "max"):
        raise ValueError(f'sense must be "min" or "max", got {sense!r}')
    if not values:
        raise ValueError("no figures to pick the worst from")

    figures = {}
    for name, value in values.items():
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"figure {name!r} is not numeric: {value!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"figure {name!r} is not finite: {value!r}")
        figures[name] = number

    pick = min if sense == "min" else max
    name = pick(figures, key=figures.get)
    return name, figures[name]


def read_codes(path):
    """Read one code per line; lines starting with '#' and blank lines are skipped."""
    codes = []
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            if text not in ("-1", "0", "1", "+1"):
                raise ValueError(f"{path}:{number}: {text!r} is not a code (-1, 0 or 1)")
            codes.append(int(text))

    if not codes:
        raise ValueError(f"{path}: no codes")
    return np.array(codes, dtype=np.int8)
