# Tests of the code-record measurements

import math

import numpy as np
import pytest
from scipy.signal import windows

from breve.extract import (
    mean_code_fs,
    offset_mv,
    offset_statistic,
    read_codes,
    sndr_db,
    triangular_mean,
    worst,
)
from known_streams import delta_sigma_stream, modulate

FS = 512e3
BAND = 2e3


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
