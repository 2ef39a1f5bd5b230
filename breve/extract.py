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


# Windows by band width in bins
# A band of 64 bins or more (16,384 codes and up) keeps the Kaiser window with beta 18 and
# 6-bin lobes. A band of 32 to 63 bins (8,192 codes) takes beta 12, whose main lobe ends at
# 3.9 bins, so 4-bin lobes fit a tone on bin 9 and its harmonics on bins 18 and 27. Its
# -90 dB sidelobes are harmless because every tone is fitted and subtracted before the noise
# is summed. A narrower band leaves too few noise bins and is refused.
WIDE_BAND_BINS = 64
NARROW_BAND_BINS = 32
WIDE_WINDOW = (18.0, 6)
NARROW_WINDOW = (12.0, 4)
HARMONICS = (2, 3)


def _fit(record, weight, frequencies_bins):
    # Weighted least squares on DC and a cosine and sine at each frequency
    count = record.size
    time = np.arange(count)
    columns = [np.ones(count)]
    for frequency in frequencies_bins:
        phase = 2.0 * np.pi * frequency / count * time
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.column_stack(columns)
    gram = basis.T @ (weight[:, None] * basis)
    coefficients = np.linalg.solve(gram, basis.T @ (weight * record))
    return basis, gram, coefficients


def _removed_bins(basis, coefficients, weight):
    # Noise taken out by a fit, per column, in two-sided bins of the windowed spectrum
    # For white noise a weighted fit removes trace(G^-1 M) degrees of freedom, with G the
    # Gram matrix weighted by the window squared and M the same to the fourth power. The
    # tone's refined frequency takes out one more, along the tone's derivative, which is
    # appended as a last column.
    count = basis.shape[0]
    phase_step = 2.0 * np.pi * np.arange(count) / count
    derivative = phase_step * (basis[:, 2] * coefficients[1] - basis[:, 1] * coefficients[2])
    augmented = np.column_stack([basis, derivative])
    gram = augmented.T @ (weight[:, None] * augmented)
    fourth = augmented.T @ (weight[:, None] ** 2 * augmented)
    removed = np.diag(np.linalg.solve(gram, fourth))
    return count / float(np.sum(weight)) * removed


def _read(codes, fs, band, beta, lobe_bins, orders):
    record = _codes(codes, MIN_SNDR_CODES)
    if np.all(record == record[0]):
        raise ValueError("no signal in band; the record holds one code")
    return _read_record(record, fs, band, beta, lobe_bins, orders)


def _read_record(record, fs, band, beta, lobe_bins, orders):
    if not 0 < band <= fs / 2:
        raise ValueError(f"band {band} Hz must lie in (0, fs/2] for fs = {fs} Hz")
    count = record.size
    band_bins = int(math.floor(band / fs * count))
    default_beta, default_lobe = WIDE_WINDOW if band_bins >= WIDE_BAND_BINS else NARROW_WINDOW
    beta = default_beta if beta is None else float(beta)
    lobe_bins = default_lobe if lobe_bins is None else int(lobe_bins)

    # Window and transform
    window = windows.kaiser(count, beta, sym=False)
    power = np.abs(np.fft.rfft(record * window)) ** 2

    # Find the tone
    first = lobe_bins + 1
    if band_bins < first:
        raise ValueError(f"{count} codes give no in-band bin above DC; use a longer record")
    if band_bins < NARROW_BAND_BINS:
        raise ValueError(
            f"{count} codes are too short to separate the tone from DC and the band edge: the "
            f"band holds {band_bins} bins, fewer than {NARROW_BAND_BINS}; use a longer record")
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

    def leftover(frequency_bins):
        basis, _, coefficients = _fit(record, weight, [frequency_bins])
        residual = record - basis @ coefficients
        return float(np.sum(weight * residual ** 2))

    search = optimize.minimize_scalar(
        leftover, bounds=(peak - 1.0, peak + 1.0), method="bounded",
        options={"xatol": 1e-7, "maxiter": 200})
    tone_bins = float(search.x)

    # Check the harmonics asked for
    for order in orders:
        if order * tone_bins + lobe_bins > band_bins:
            raise ValueError(
                f"harmonic {order} of the tone at bin {tone_bins:.2f} falls at bin "
                f"{order * tone_bins:.2f}, outside the band of {band_bins} bins with "
                f"{lobe_bins}-bin lobes")

    # Fit DC, the tone and every harmonic whose lobe is in band
    in_band = [order for order in HARMONICS if order * tone_bins + lobe_bins <= band_bins]
    frequencies = [tone_bins] + [order * tone_bins for order in in_band]
    basis, gram, coefficients = _fit(record, weight, frequencies)
    clean = np.abs(np.fft.rfft((record - basis @ coefficients) * window)) ** 2

    # Noise taken out by the fit along each component
    removed = _removed_bins(basis, coefficients, weight)
    shares = [removed[0], removed[1] + removed[2] + removed[-1]]
    shares += [removed[1 + 2 * index] + removed[2 + 2 * index]
               for index in range(1, len(frequencies))]

    # Noise level at each component
    # Taken from the fully fitted residual over the component's own lobe, with the removed
    # share added back, so shaped noise is read where it lies and no harmonic or tone
    # sidelobe enters. Levels are per two-sided bin.
    span = 2 * lobe_bins + 1
    levels = [(clean[0] + 2.0 * np.sum(clean[1:lobe_bins + 1])) / (span - shares[0])]
    for frequency, share in zip(frequencies, shares[1:]):
        centre = int(round(frequency))
        lobe = clean[centre - lobe_bins:centre + lobe_bins + 1]
        levels.append(2.0 * float(np.sum(lobe)) / (2 * span - share))

    # Sum the in-band noise and distortion
    # The residual of the tone and DC fit keeps the harmonics, which count as distortion.
    # The noise that this fit took out along the tone and DC is put back at the local level.
    # Leaving out the lobes' bins instead read 1.5 dB high at 16,384 codes.
    basis_tone, _, coefficients_tone = _fit(record, weight, [tone_bins])
    residual = np.abs(np.fft.rfft((record - basis_tone @ coefficients_tone) * window)) ** 2
    noise_energy = float(residual[0] + 2.0 * np.sum(residual[1:band_bins + 1]))
    removed_tone = _removed_bins(basis_tone, coefficients_tone, weight)
    noise_energy += removed_tone[0] * levels[0]
    noise_energy += (removed_tone[1] + removed_tone[2] + removed_tone[3]) * levels[1]

    signal_power = float(coefficients_tone[1] ** 2 + coefficients_tone[2] ** 2) / 2.0
    if signal_power == 0.0:
        raise ValueError("no signal in band")
    noise_power = noise_energy / (count * float(np.sum(weight)))
    if not noise_power > 0.0:
        raise ValueError("no noise in band; the record is not a modulator output")

    # Read each harmonic above its own noise
    # The fitted power of a harmonic holds the noise along it, whose mean follows from the
    # coefficients' covariance at the local level. That mean is subtracted. A harmonic below
    # it cannot be told from noise and reads as the noise itself, an upper bound, so a clean
    # record reads the floor at the harmonic's bin and never minus infinity.
    fourth = basis.T @ (weight[:, None] ** 2 * basis)
    covariance = np.linalg.solve(gram, np.linalg.solve(gram, fourth).T)
    harmonics = {}
    distortion = 0.0
    for index, order in enumerate(in_band, start=1):
        cosine, sine = 1 + 2 * index, 2 + 2 * index
        fitted = float(coefficients[cosine] ** 2 + coefficients[sine] ** 2) / 2.0
        variance = levels[1 + index] / float(np.sum(weight))
        floor = variance * float(covariance[cosine, cosine] + covariance[sine, sine]) / 2.0
        harmonic = max(fitted - floor, floor)
        harmonics[order] = 10.0 * math.log10(harmonic / signal_power)
        distortion += harmonic

    return {
        "sndr_db": 10.0 * math.log10(signal_power / noise_power),
        "signal_dbfs": 10.0 * math.log10(signal_power / 0.5),
        "tone_hz": tone_bins * fs / count,
        "noise_dbfs": 10.0 * math.log10(max(noise_power - distortion, 1e-30) / 0.5),
        "harmonics_dbc": harmonics,
    }


def sndr_db(codes, fs=512e3, band=2e3, beta=None, lobe_bins=None):
    """SNDR in dB of a three-level code record, from DC to band.

    The window follows the band's width in bins (see WIDE_WINDOW and NARROW_WINDOW)
    unless beta and lobe_bins are given.
    """
    return _read(codes, fs, band, beta, lobe_bins, ())["sndr_db"]


def tone_dbfs(codes, fs=512e3, band=2e3, beta=None, lobe_bins=None):
    """Level of the in-band tone in dBFS (a sine of amplitude 1 code is 0 dBFS)."""
    return _read(codes, fs, band, beta, lobe_bins, ())["signal_dbfs"]


def harmonics_dbc(codes, fs=512e3, band=2e3, beta=None, lobe_bins=None):
    """Second and third harmonic of the in-band tone in dBc, from the SNDR's spectrum.

    Both must fall in band. A harmonic below the noise in its own bins reads as that
    noise, so the reading is an upper bound there.
    """
    harmonics = _read(codes, fs, band, beta, lobe_bins, HARMONICS)["harmonics_dbc"]
    return harmonics[2], harmonics[3]


def hd2_dbc(codes, fs=512e3, band=2e3, beta=None, lobe_bins=None):
    """Second harmonic in dBc; see harmonics_dbc."""
    return _read(codes, fs, band, beta, lobe_bins, (2,))["harmonics_dbc"][2]


def hd3_dbc(codes, fs=512e3, band=2e3, beta=None, lobe_bins=None):
    """Third harmonic in dBc; see harmonics_dbc."""
    return _read(codes, fs, band, beta, lobe_bins, (3,))["harmonics_dbc"][3]


def spectrum_figures(codes, fs=512e3, band=2e3):
    """SNDR, tone level, tone frequency and both harmonics from one reading."""
    figures = _read(codes, fs, band, None, None, HARMONICS)
    harmonics = figures.pop("harmonics_dbc")
    del figures["noise_dbfs"]
    figures["hd2_dbc"], figures["hd3_dbc"] = harmonics[2], harmonics[3]
    return figures


def record_figures(record, fs, band):
    """SNDR, tone level and frequency, in-band noise without the harmonics, and each
    harmonic that lies in band, of any record in full-scale units (a sine of amplitude 1
    is 0 dBFS), read exactly as a code record is."""
    record = _vector(record, "record")
    if record.size == 0:
        raise ValueError("record is empty")
    if not np.all(np.isfinite(record)):
        raise ValueError("record contains NaN or infinity")
    figures = _read_record(record, fs, band, None, None, ())
    for order, level in figures.pop("harmonics_dbc").items():
        figures[f"hd{order}_dbc"] = level
    return figures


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
