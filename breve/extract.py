# Code-record measurements

import math

import numpy as np
from scipy import optimize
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
    # SNDR in dB of a three-level code record, from DC to band. The tone and DC are fitted
    # and subtracted, and the noise is summed over every in-band bin. Leaving out the bins
    # of the tone and DC lobes instead read 1.5 dB high at 16,384 codes.
    record = _codes(codes, MIN_SNDR_CODES)
    if not 0 < band <= fs / 2:
        raise ValueError(f"band {band} Hz must lie in (0, fs/2] for fs = {fs} Hz")
    if np.all(record == record[0]):
        raise ValueError("no signal in band; the record holds one code")

    # Window and transform
    # A Kaiser window (beta 18) is used instead of a 4-term Blackman-Harris, because the
    # latter's -92 dB sidelobes, summed over the band, limit the reading to about 88 dB.
    count = record.size
    window = windows.kaiser(count, beta, sym=False)
    power = np.abs(np.fft.rfft(record * window)) ** 2

    # Find the tone
    band_bins = int(math.floor(band / fs * count))
    first = lobe_bins + 1
    if band_bins < first:
        raise ValueError(f"{count} codes give no in-band bin above DC; use a longer record")
    peak = first + int(np.argmax(power[first:band_bins + 1]))

    # The tone's lobe must clear the DC lobe and the band edge, or neither the tone nor
    # the noise beside it can be told apart.
    if peak - lobe_bins <= lobe_bins or peak + lobe_bins > band_bins:
        raise ValueError(
            f"{count} codes are too short to separate the tone (bin {peak}) from DC and the "
            f"band edge (bin {band_bins}) with {lobe_bins}-bin lobes; use a longer record")

    # Fit the tone and DC
    # The fit is weighted by the window squared, so it minimises the windowed residual and
    # out-of-band shaped noise cannot leak into it. The frequency is refined off the bin
    # grid, because a tone left behind by a grid frequency reads as noise.
    weight = window ** 2
    time = np.arange(count)

    def fit(frequency_bins):
        phase = 2.0 * np.pi * frequency_bins / count * time
        basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(count)])
        gram = basis.T @ (weight[:, None] * basis)
        coefficients = np.linalg.solve(gram, basis.T @ (weight * record))
        return basis, gram, coefficients

    def leftover(frequency_bins):
        basis, _, coefficients = fit(frequency_bins)
        residual = record - basis @ coefficients
        return float(np.sum(weight * residual ** 2))

    search = optimize.minimize_scalar(
        leftover, bounds=(peak - 1.0, peak + 1.0), method="bounded",
        options={"xatol": 1e-7, "maxiter": 200})
    basis, gram, coefficients = fit(float(search.x))
    signal_power = float(coefficients[0] ** 2 + coefficients[1] ** 2) / 2.0
    if signal_power == 0.0:
        raise ValueError("no signal in band")

    # Sum the residual's in-band noise
    # Bins 1 to band_bins count twice and DC once, as for a band from -band to +band.
    residual = record - basis @ coefficients
    residual_power = np.abs(np.fft.rfft(residual * window)) ** 2
    noise_energy = float(residual_power[0] + 2.0 * np.sum(residual_power[1:band_bins + 1]))

    # Restore the noise the fit took out
    # The fit also removes the noise that lies along the tone and DC, about 10 of the 129
    # bins of a 16,384-code band with this window, which would read 0.35 dB high. The
    # removed share is exact for white noise, and it is scaled by the level of the nearest
    # bins outside the lobes in the spectrum before the fit.
    removed = np.linalg.solve(gram, basis.T @ (weight[:, None] ** 2 * basis))
    bins_per_dof = count / float(np.sum(weight))
    removed_tone = bins_per_dof * float(removed[0, 0] + removed[1, 1])
    removed_dc = bins_per_dof * float(removed[2, 2])

    clear = np.arange(first, band_bins + 1)
    clear = clear[np.abs(clear - peak) > lobe_bins]
    near_tone = clear[np.argsort(np.abs(clear - peak), kind="stable")[:2 * lobe_bins]]
    near_dc = clear[:2 * lobe_bins]
    noise_energy += removed_tone * float(np.mean(power[near_tone]))
    noise_energy += removed_dc * float(np.mean(power[near_dc]))

    noise_power = noise_energy / (count * float(np.sum(weight)))
    if not noise_power > 0.0:
        raise ValueError("no noise in band; the record is not a modulator output")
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


def rising_crossings(time_s, value, level):
    """Times at which value rises through level, interpolated."""
    above = value > level
    index = np.flatnonzero(~above[:-1] & above[1:])
    t0, t1 = time_s[index], time_s[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def transient_codes(path, vdd, count, fclk=512e3):
    """VALID time and the first `count` codes after it, from a whole-circuit wrdata table of
    VALID and the two code bits."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if table.shape[1] != 6 or table.shape[0] < 2:
        raise ValueError(f"{path} has shape {table.shape}, expected six columns")
    time_s, valid, code0, code1 = table[:, 0], table[:, 1], table[:, 3], table[:, 5]

    rises = rising_crossings(time_s, valid, vdd / 2)
    if rises.size == 0:
        raise ValueError(f"{path}: VALID never rose")

    # Read each code a whole clock after its edge
    # The codes change half a clock after each clock edge, so this reads midway between
    # two changes. The first code read is the decision taken on the edge that raised VALID.
    samples = rises[0] + (1 + np.arange(count)) / fclk
    if samples[-1] > time_s[-1]:
        raise ValueError(f"{path}: the run ends at {time_s[-1] * 1e6:.3f} us, "
                         f"before code {count} at {samples[-1] * 1e6:.3f} us")
    if np.any(np.interp(samples, time_s, valid) < vdd / 2):
        raise ValueError(f"{path}: VALID fell while the codes were read")

    # Decode {code1, code0}: 00 is 0, 01 is +1, 11 is -1
    bit0 = np.interp(samples, time_s, code0) > vdd / 2
    bit1 = np.interp(samples, time_s, code1) > vdd / 2
    if np.any(bit1 & ~bit0):
        index = int(np.flatnonzero(bit1 & ~bit0)[0])
        raise ValueError(f"{path}: code 10 at code {index}, which is not a level")
    codes = bit0.astype(int) - 2 * bit1.astype(int)
    return float(rises[0]), codes
