# Tests of the code-record measurements

import math

import numpy as np
import pytest
from scipy.signal import windows

from breve.extract import (
    harmonics_dbc,
    hd2_dbc,
    hd3_dbc,
    mean_code_fs,
    offset_mv,
    offset_statistic,
    read_codes,
    sndr_db,
    spectrum_figures,
    tone_dbfs,
    triangular_mean,
    worst,
)
from known_streams import delta_sigma_stream, in_band_noise, modulate

FS = 512e3
BAND = 2e3
SHORT_CODES = 8192
TONE_BIN = 9
MINUS_3_DBFS = 10 ** (-3 / 20)


def reference_sndr_db(codes, frequency):
    """SNR from a least-squares sine fit and a brick-wall band on the residual."""
    time = np.arange(codes.size) / FS
    basis = np.column_stack([
        np.cos(2 * np.pi * frequency * time),
        np.sin(2 * np.pi * frequency * time),
        np.ones(codes.size),
    ])
    coefficients, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    residual = codes - basis @ coefficients

    # Taper with a DPSS window to keep out-of-band noise out of the band
    taper = windows.dpss(codes.size, 6, sym=False)
    spectrum = 2 * np.abs(np.fft.rfft(residual * taper)) ** 2 / codes.size / np.sum(taper ** 2)
    band_bins = int(BAND / FS * codes.size)
    noise = np.sum(spectrum[1:band_bins + 1])
    signal = (coefficients[0] ** 2 + coefficients[1] ** 2) / 2
    return 10 * math.log10(signal / noise)


def stochastic_codes(amplitude, frequency, count, spread, seed):
    """Three-level codes whose mean is a sine, with white error of known variance.

    P(+1) - P(-1) equals the sine and P(+1) + P(-1) = |x| + 2 spread, so the
    error variance is |x| + 2 spread - x^2 at each sample.
    """
    rng = np.random.default_rng(seed)
    sine = amplitude * np.sin(2 * np.pi * frequency * np.arange(count) / FS)
    up = np.maximum(sine, 0) + spread
    down = np.maximum(-sine, 0) + spread
    draw = rng.random(count)
    codes = np.where(draw < up, 1.0, np.where(draw < up + down, -1.0, 0.0))
    variance = np.mean(np.abs(sine) + 2 * spread - sine ** 2)
    expected = 10 * math.log10((amplitude ** 2 / 2) / (variance * BAND / (FS / 2)))
    return codes, expected


@pytest.mark.parametrize("frequency", [531.3, 1000.7, 1703.9])
def test_sndr_matches_reference_on_modulator(frequency):
    # Add white input noise at the level of a 75 dB circuit
    rng = np.random.default_rng(11)
    count = 2 ** 17
    time = np.arange(count) / FS
    inputs = 0.5 * np.sin(2 * np.pi * frequency * time) + rng.normal(0, 7e-4, count)
    codes, _ = modulate(inputs)

    measured = sndr_db(codes)
    reference = reference_sndr_db(codes, frequency)
    print(f"modulator {frequency} Hz: sndr_db {measured:.2f} dB, reference {reference:.2f} dB")
    assert 60 < reference < 90
    assert abs(measured - reference) < 0.5


def test_sndr_known_by_construction():
    codes, expected = stochastic_codes(0.5, 1000.7, 2 ** 20, 0.0, seed=3)
    measured = sndr_db(codes)
    print(f"stochastic codes: sndr_db {measured:.2f} dB, expected {expected:.2f} dB")
    assert abs(measured - expected) < 0.3


def test_sndr_sees_doubled_noise():
    # Pick the spread that doubles the mean error variance
    amplitude = 0.5
    sine = amplitude * np.sin(2 * np.pi * 1000.7 * np.arange(2 ** 20) / FS)
    spread = np.mean(np.abs(sine) - sine ** 2) / 2

    single, expected_single = stochastic_codes(amplitude, 1000.7, 2 ** 20, 0.0, seed=3)
    double, expected_double = stochastic_codes(amplitude, 1000.7, 2 ** 20, spread, seed=4)
    drop = sndr_db(single) - sndr_db(double)
    print(f"doubled noise: drop {drop:.2f} dB, expected {expected_single - expected_double:.2f} dB")
    assert expected_single - expected_double == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert abs(drop - 10 * math.log10(2)) < 0.3


@pytest.mark.parametrize("count, seeds", [(16384, 160), (65536, 48)])
def test_sndr_mean_error_on_delta_sigma_streams(count, seeds):
    # Added noise near 70 dB SNDR, well above the modulator's own
    errors = []
    for seed in range(seeds):
        codes, reference = delta_sigma_stream(count, 1.25e-8, seed)
        errors.append(sndr_db(codes) - reference)
    mean = float(np.mean(errors))
    print(f"{count} codes, {seeds} seeds: mean error {mean:+.3f} dB, sigma {np.std(errors):.3f} dB")
    assert abs(mean) < 0.3


@pytest.mark.parametrize("noise_power, order, expected_db", [
    (3e-8, 2, 70),
    (3e-9, 3, 80),
    (0.0, 2, 85),
    (0.0, 3, 96),
])
def test_sndr_mean_error_at_8192_codes_on_bin_9(noise_power, order, expected_db):
    # Tone at -3 dBFS on bin 9, SNDR from 70 to 96 dB
    errors, references = [], []
    for seed in range(80):
        codes, reference = delta_sigma_stream(
            SHORT_CODES, noise_power, seed, MINUS_3_DBFS, tone_bin=TONE_BIN, order=order)
        errors.append(sndr_db(codes, fs=FS, band=BAND) - reference)
        references.append(reference)
    mean = float(np.mean(errors))
    print(f"8192 codes, order {order}, reference {np.mean(references):.1f} dB, 80 seeds: "
          f"mean error {mean:+.3f} dB, sigma {np.std(errors):.3f} dB")
    assert abs(np.mean(references) - expected_db) < 2
    assert abs(mean) < 0.3


def harmonic_stream(hd2, hd3, seed, noise_power=1e-10):
    """Third-order stream of a sine on bin 9 with its 2nd and 3rd harmonics at hd2 and hd3 dBc.

    Dither, differenced twice so that it stays out of band, keeps the modulator's own
    harmonics below -105 dBc, so the harmonics put in are the harmonics read.
    """
    rng = np.random.default_rng(seed)
    phase = 2 * np.pi * TONE_BIN * np.arange(SHORT_CODES) / SHORT_CODES
    offsets = rng.uniform(0, 2 * np.pi, 3)
    inputs = MINUS_3_DBFS * (
        np.sin(phase + offsets[0])
        + 10 ** (hd2 / 20) * np.sin(2 * phase + offsets[1])
        + 10 ** (hd3 / 20) * np.sin(3 * phase + offsets[2]))
    dither = np.diff(rng.normal(0, 0.1, SHORT_CODES + 2), 2)
    noise, _ = in_band_noise(SHORT_CODES, noise_power, rng)
    codes, _ = modulate(inputs + dither + noise, order=3)
    return codes


@pytest.mark.parametrize("hd2, hd3", [(-65.0, -75.0), (-75.0, -65.0), (-60.0, -80.0)])
def test_harmonics_read_in_both_orders(hd2, hd3):
    # Noise along each harmonic near -100 dBc, at least 20 dB under it
    readings = []
    for seed in range(20):
        codes = harmonic_stream(hd2, hd3, seed)
        read2, read3 = harmonics_dbc(codes, fs=FS, band=BAND)
        assert (read2 > read3) == (hd2 > hd3)
        readings.append((read2 - hd2, read3 - hd3))
    errors = np.array(readings)
    print(f"HD2 {hd2:.0f} dBc, HD3 {hd3:.0f} dBc, 20 seeds: mean error "
          f"{errors[:, 0].mean():+.2f} / {errors[:, 1].mean():+.2f} dB, worst "
          f"{np.abs(errors[:, 0]).max():.2f} / {np.abs(errors[:, 1]).max():.2f} dB")
    assert np.all(np.abs(errors.mean(axis=0)) < 0.2)
    assert np.all(np.abs(errors) < 1.0)


def test_thin_harmonic_readers_agree():
    codes = harmonic_stream(-70.0, -80.0, seed=5)
    figures = spectrum_figures(codes, fs=FS, band=BAND)
    assert hd2_dbc(codes, fs=FS, band=BAND) == pytest.approx(figures["hd2_dbc"])
    assert hd3_dbc(codes, fs=FS, band=BAND) == pytest.approx(figures["hd3_dbc"])
    assert sndr_db(codes, fs=FS, band=BAND) == pytest.approx(figures["sndr_db"])
    assert tone_dbfs(codes, fs=FS, band=BAND) == pytest.approx(-3.0, abs=0.1)
    assert figures["tone_hz"] == pytest.approx(562.5, abs=0.01)


def test_harmonics_count_in_sndr():
    # Harmonics at -70 dBc pull a stream of about 93 dB down to about 67 dB
    clean = harmonic_stream(-200.0, -200.0, seed=7)
    distorted = harmonic_stream(-70.0, -70.0, seed=7)
    print(f"two harmonics at -70 dBc: SNDR {sndr_db(clean):.1f} to {sndr_db(distorted):.1f} dB")
    assert sndr_db(clean) - sndr_db(distorted) > 15


@pytest.mark.parametrize("seed", range(6))
def test_buried_harmonic_reads_as_floor(seed):
    # No harmonic at all, so each reading is the noise in the harmonic's own bins
    codes = harmonic_stream(-200.0, -200.0, seed)
    read2, read3 = harmonics_dbc(codes)
    print(f"seed {seed}: clean stream reads HD2 {read2:.1f} dBc, HD3 {read3:.1f} dBc")
    assert -115 < read2 < -90
    assert -115 < read3 < -90


def test_harmonics_reject_tone_with_harmonic_out_of_band():
    # Tone on bin 12 of 8,192 codes puts the 3rd harmonic on bin 36, beyond the band's 32
    phase = 2 * np.pi * 12 * np.arange(SHORT_CODES) / SHORT_CODES
    codes, _ = modulate(MINUS_3_DBFS * np.sin(phase))
    assert math.isfinite(hd2_dbc(codes))
    for reader in (harmonics_dbc, hd3_dbc):
        with pytest.raises(ValueError, match="outside the band"):
            reader(codes)


@pytest.mark.parametrize("codes, message", [
    ([0, 1, 2, -1] * 2048, "not one of"),
    ([0, 1, float("nan"), -1] * 2048, "NaN"),
    ([], "empty"),
    ([1, 0, -1] * 50, "at least 256"),
])
@pytest.mark.parametrize("reader", [harmonics_dbc, hd2_dbc, hd3_dbc, tone_dbfs])
def test_harmonics_reject_bad_records(reader, codes, message):
    with pytest.raises(ValueError, match=message):
        reader(codes)


def test_garbled_8192_code_record_fails():
    # A good record with one code lost to NaN and one read as 2
    codes, _ = delta_sigma_stream(SHORT_CODES, 0.0, 1, MINUS_3_DBFS, tone_bin=TONE_BIN)
    for value, message in ((float("nan"), "NaN"), (2.0, "not one of")):
        garbled = codes.copy()
        garbled[4000] = value
        for reader in (sndr_db, harmonics_dbc):
            with pytest.raises(ValueError, match=message):
                reader(garbled)


@pytest.mark.parametrize("noise_a, noise_b", [(2.5e-8, 1.25e-8), (1.25e-8, 2.5e-8)])
@pytest.mark.parametrize("count", [16384, 65536])
def test_sndr_ranks_unequal_streams(count, noise_a, noise_b):
    # Same sine and noise shape, noise power differing by a factor of 2
    for seed in range(100, 106):
        codes_a, reference_a = delta_sigma_stream(count, noise_a, seed)
        codes_b, reference_b = delta_sigma_stream(count, noise_b, seed)
        measured = sndr_db(codes_a) - sndr_db(codes_b)
        expected = reference_a - reference_b
        print(f"{count} codes, seed {seed}: A - B {measured:+.2f} dB, reference {expected:+.2f} dB")
        assert math.copysign(1.0, measured) == math.copysign(1.0, noise_b - noise_a)
        assert abs(measured - expected) < 0.5


@pytest.mark.parametrize("seed", range(4))
def test_sndr_rejects_record_too_short(seed):
    # 4,096 codes hold 16 in-band bins, fewer than two lobes and a tone
    codes, _ = delta_sigma_stream(4096, 1.25e-8, seed)
    with pytest.raises(ValueError, match="too short to separate the tone"):
        sndr_db(codes)


@pytest.mark.parametrize("frequency", [150.0, 1950.0])
def test_sndr_rejects_tone_at_dc_or_band_edge(frequency):
    sine = 0.5 * np.sin(2 * np.pi * frequency * np.arange(16384) / FS)
    codes, _ = modulate(sine)
    with pytest.raises(ValueError, match="too short to separate the tone"):
        sndr_db(codes)


@pytest.mark.parametrize("codes", [
    [1] * 4096,
    [0] * 16384,
    ([1] * 128 + [-1] * 128) * 64,
    ([1, 0, -1, 0] * 64 + [-1, 0, 1, 0] * 64) * 32,
])
def test_sndr_never_returns_infinity(codes):
    try:
        value = sndr_db(codes)
    except ValueError as error:
        print(f"raised: {error}")
        return
    print(f"read {value:.1f} dB")
    assert math.isfinite(value)


@pytest.mark.parametrize("codes, message", [
    ([0, 1, 2, -1] * 100, "not one of"),
    ([0, 1, float("nan"), -1] * 100, "NaN"),
    (["0", "1", "x", "-1"] * 100, "not numeric"),
    ([], "empty"),
    ([1, 0, -1] * 50, "at least 256"),
    ([[1, 0], [0, -1]] * 200, "1-D"),
])
def test_sndr_rejects_bad_records(codes, message):
    with pytest.raises(ValueError, match=message):
        sndr_db(codes)


def test_sndr_rejects_short_band():
    with pytest.raises(ValueError, match="no in-band bin"):
        sndr_db([1, 0, -1, 0] * 64)


@pytest.mark.parametrize("codes, expected", [
    ([1, 1, 0, 1], 0.75),
    ([-1, 0, -1, -1, 1], -0.4),
])
def test_mean_code_keeps_sign(codes, expected):
    assert mean_code_fs(codes) == pytest.approx(expected)


@pytest.mark.parametrize("codes", [[], [0, 3], [1, float("nan")], [[1, 0]]])
def test_mean_code_rejects_bad_records(codes):
    with pytest.raises(ValueError):
        mean_code_fs(codes)


def test_triangular_mean_known_answer():
    # Weights 1, 2, 3, 2, 1; a ramp, its reverse or a plain mean give 1/15, 7/15 or 1/5
    assert triangular_mean([1, 1, 0, -1, 0]) == pytest.approx(1 / 9)
    assert triangular_mean([0, -1, 0, 1, 1]) == pytest.approx(1 / 9)
    assert triangular_mean([-1, -1, 0, 0, 0, 1]) == pytest.approx(-2 / 12)


def test_triangular_mean_rejects_bad_records():
    with pytest.raises(ValueError):
        triangular_mean([])
    with pytest.raises(ValueError):
        triangular_mean([1, -2, 0])


@pytest.mark.parametrize("v_plus, v_minus, expected", [
    (3e-3, 1e-3, 2.0),
    (-5e-3, -1e-3, -3.0),
    (4e-3, -1e-3, 1.5),
])
def test_offset_is_half_the_sum(v_plus, v_minus, expected):
    assert offset_mv(v_plus, v_minus) == pytest.approx(expected)


def test_offset_rejects_nan():
    with pytest.raises(ValueError):
        offset_mv(float("nan"), 1e-3)


def test_offset_statistic():
    # Mean 2 and sample sigma 1; population sigma would give 4.45
    assert offset_statistic([1.0, 2.0, 3.0]) == pytest.approx(5.0)
    assert offset_statistic([-1.0, -2.0, -3.0]) == pytest.approx(5.0)
    assert offset_statistic([-0.5, 0.5]) == pytest.approx(3 * math.sqrt(0.5))


@pytest.mark.parametrize("samples", [[], [1.0], [1.0, float("nan"), 2.0], [1.0, float("inf")]])
def test_offset_statistic_rejects_bad_samples(samples):
    with pytest.raises(ValueError):
        offset_statistic(samples)


def test_worst_picks_in_both_orders():
    assert worst({"tt": 75.0, "ss": 72.5}, "min") == ("ss", 72.5)
    assert worst({"ss": 72.5, "tt": 75.0}, "min") == ("ss", 72.5)
    assert worst({"tt": 2.0, "ss": 4.5}, "max") == ("ss", 4.5)
    assert worst({"ss": 4.5, "tt": 2.0}, "max") == ("ss", 4.5)
    assert worst({"ff": -3.0, "tt": -1.0}, "min") == ("ff", -3.0)


@pytest.mark.parametrize("values, sense", [
    ({}, "min"),
    ({"tt": float("nan"), "ss": 1.0}, "max"),
    ({"tt": float("inf")}, "min"),
    ({"tt": 1.0}, "lowest"),
])
def test_worst_rejects_bad_input(values, sense):
    with pytest.raises(ValueError):
        worst(values, sense)


def test_read_codes(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("# corner tt\n# fs 512000\n1\n0\n-1\n-1\n")
    assert read_codes(path).tolist() == [1, 0, -1, -1]


@pytest.mark.parametrize("text", ["1\n2\n0\n", "1\nnan\n0\n", "1\nclock lost\n", "1\n0.5\n", "", "# header only\n"])
def test_read_codes_rejects_garbled_or_empty(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_codes(path)


def test_read_codes_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_codes(tmp_path / "absent.txt")
