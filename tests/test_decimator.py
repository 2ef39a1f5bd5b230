# Tests of the decimator model

import math
import pathlib
import re
import sys

import numpy as np
import pytest

from breve import decimator, extract

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import decimator_coefficients  # noqa: E402

DESIGN = decimator_coefficients.design()


def full_rate_response(first, second, outer, mode):
    """Floating-point response of the whole chain at 512 kHz, by the noble identities."""
    def spread(taps, factor):
        out = np.zeros((len(taps) - 1) * factor + 1)
        out[::factor] = taps
        return out

    scale = 2.0 ** decimator.COEFFICIENT_BITS
    first_taps = decimator_coefficients.halfband_taps(first) / scale
    second_taps = decimator_coefficients.halfband_taps(second) / scale
    droop_taps = np.array(decimator_coefficients.droop_taps(outer)) / 2.0 ** decimator.DROOP_BITS
    ratio = decimator.CIC_RATIOS[mode]
    response = np.ones(1)
    for _ in range(4):
        response = np.convolve(response, np.ones(ratio) / ratio)
    for taps, factor in ((first_taps, ratio), (second_taps, 2 * ratio), (droop_taps, 4 * ratio)):
        response = np.convolve(response, spread(taps, factor))
    return response * decimator.FULL_SCALE


def reference_words(codes, mode):
    """Words of the designed chain in floating point, word m taken after code ratio m + ratio - 1."""
    ratio = decimator.RATIOS[mode]
    response = full_rate_response(DESIGN["first"], DESIGN["second"], DESIGN["droop"], mode)
    filtered = np.convolve(np.asarray(codes, dtype=float), response)
    return filtered[ratio - 1:len(codes):ratio]


def impulse_mismatch(mode, **coefficients):
    """Largest difference in LSB between the model's words for one code impulse at every
    input phase and the designed chain's."""
    ratio = decimator.RATIOS[mode]
    length = full_rate_response(DESIGN["first"], DESIGN["second"], DESIGN["droop"], mode).size
    spacing = ratio * (length // ratio + 2) + 1
    phases = range(0, ratio, 7 if mode == 1 else 1)
    codes = np.zeros(ratio * 4 + spacing * len(phases), dtype=np.int64)
    codes[ratio * 4 + spacing * np.arange(len(phases))] = 1
    words = decimator.all_words(codes, mode, **coefficients)
    return float(np.max(np.abs(words - reference_words(codes, mode))))


# Coefficients

def test_coefficients_are_the_designed_ones():
    assert decimator.FIRST_HALFBAND == tuple(DESIGN["first"])
    assert decimator.SECOND_HALFBAND == tuple(DESIGN["second"])
    assert decimator.DROOP_OUTER == DESIGN["droop"]


def test_rtl_holds_the_model_coefficients():
    text = (ROOT / "rtl" / "breve_decimator.sv").read_text()

    def table(function):
        body = re.search(rf"function automatic .* {function}\(.*?endfunction", text, re.S).group(0)
        values = {}
        for taps, sign, value in re.findall(r"((?:4'd\d+,?\s*)+):\s*return (-?)19'sd(\d+);", body):
            for tap in re.findall(r"4'd(\d+)", taps):
                values[int(tap)] = int(sign + value)
        return values

    def expected(outer):
        taps = list(outer) + list(outer)[::-1]
        return dict(enumerate(taps))

    assert table("first_coefficient") == expected(decimator.FIRST_HALFBAND)
    assert table("second_coefficient") == expected(decimator.SECOND_HALFBAND)
    assert f"HALFBAND_CENTRE = 19'sd{1 << (decimator.COEFFICIENT_BITS - 1)};" in text
    assert f"DROOP_OUTER = -19'sd{decimator.DROOP_OUTER};" in text
    centre = (1 << decimator.DROOP_BITS) + 2 * decimator.DROOP_OUTER
    assert f"DROOP_CENTRE = 19'sd{centre};" in text


def test_halfbands_have_unit_dc_gain():
    for outer in (decimator.FIRST_HALFBAND, decimator.SECOND_HALFBAND):
        assert int(np.sum(decimator.halfband_taps(outer))) == 1 << decimator.COEFFICIENT_BITS


# Impulse, step and tone

@pytest.mark.parametrize("mode", [0, 1])
def test_impulse_response_matches_the_design(mode):
    assert impulse_mismatch(mode) <= 2.0


@pytest.mark.parametrize("mode", [0, 1])
@pytest.mark.parametrize("fault", ["first_doubled", "second_sign"])
def test_coefficient_fault_is_caught(fault, mode):
    first, second = list(decimator.FIRST_HALFBAND), list(decimator.SECOND_HALFBAND)
    if fault == "first_doubled":
        first[1] *= 2
    else:
        second[3] = -second[3]
    mismatch = impulse_mismatch(mode, first=tuple(first), second=tuple(second))
    assert mismatch > 100.0


@pytest.mark.parametrize("mode", [0, 1])
@pytest.mark.parametrize("level", [1, 0, -1])
def test_step_settles_exactly_at_full_scale(mode, level):
    ratio = decimator.RATIOS[mode]
    words = decimator.decimate(np.full(ratio * 40, level), mode)
    assert np.all(words == level * decimator.FULL_SCALE)


@pytest.mark.parametrize("mode", [0, 1])
def test_step_response_matches_the_design(mode):
    scale = decimator.RATIOS[mode] // 64
    codes = np.concatenate([np.zeros(2000 * scale), np.ones(3000 * scale),
                            -np.ones(3000 * scale)]).astype(np.int64)
    words = decimator.all_words(codes, mode)
    assert np.max(np.abs(words - reference_words(codes, mode))) <= 2.0
    assert words.size == codes.size // decimator.RATIOS[mode]


def test_cic_scale_rounds_half_up_in_mode_1():
    samples = np.array([31, 32, 95, 96, -32, -33, 1 << 28, -(1 << 28)])
    expected = [0, 1, 1, 2, 0, -1, 1 << 22, -(1 << 22)]
    assert list(decimator.cic_scale(samples, 1)) == expected
    assert list(decimator.cic_scale(samples[:2], 0)) == [31 << 6, 32 << 6]


def test_square_wave_fundamental_has_the_known_level():
    # Codes +1 for 256 clocks and -1 for 256, a 1 kHz square wave of fundamental 4/pi
    codes = np.tile(np.r_[np.ones(256), -np.ones(256)], 200).astype(np.int64)
    words = decimator.decimate(codes, 0)[-1024:] / decimator.FULL_SCALE
    time = np.arange(words.size) / 8e3
    basis = np.column_stack([np.cos(2 * np.pi * 1e3 * time), np.sin(2 * np.pi * 1e3 * time),
                             np.ones(words.size)])
    fit = np.linalg.lstsq(basis, words, rcond=None)[0]
    frequency = np.array([1e3])
    gain = (decimator_coefficients.cic_response(frequency)
            * decimator_coefficients.fir_response(decimator_coefficients.halfband_taps(DESIGN["first"]), frequency, 32e3)
            * decimator_coefficients.fir_response(decimator_coefficients.halfband_taps(DESIGN["second"]), frequency, 16e3)
            * decimator_coefficients.fir_response(decimator_coefficients.droop_taps(DESIGN["droop"]), frequency, 8e3))
    expected = 4 / math.pi * float(np.abs(gain[0]))
    assert math.hypot(fit[0], fit[1]) == pytest.approx(expected, rel=2e-5)


def test_word_count_and_edges():
    assert decimator.all_words(np.zeros(64 * 20 + 63), 0).size == 20
    assert decimator.decimate(np.zeros(512 * 20), 1).size == 20 - decimator.HELD_BACK_WORDS
    assert list(decimator.dvalid_edges(3, 0)) == [64 * 16 + 90, 64 * 17 + 90, 64 * 18 + 90]
    assert list(decimator.dvalid_edges(2, 1)) == [512 * 16 + 538, 512 * 17 + 538]


@pytest.mark.parametrize("mode", [0, 1])
def test_held_back_words_cover_the_response(mode):
    ratio = decimator.RATIOS[mode]
    length = full_rate_response(DESIGN["first"], DESIGN["second"], DESIGN["droop"], mode).size
    first_code = ratio * decimator.HELD_BACK_WORDS + ratio - length
    assert 0 <= first_code < ratio


# Refused records

@pytest.mark.parametrize("codes, message", [
    ([], "empty"),
    ([0, 1, 2, 0], "not one of"),
    ([0, -2, 1], "not one of"),
    ([0.5, 1.0], "not one of"),
    (np.zeros((4, 2)), "1-D"),
    (["a", "b"], "not codes"),
])
def test_garbled_or_empty_record_is_refused(codes, message):
    with pytest.raises(ValueError, match=message):
        decimator.decimate(codes, 0)


def test_unknown_mode_is_refused():
    with pytest.raises(ValueError, match="mode"):
        decimator.decimate([0, 1, -1], 2)


# Word record reading

def test_record_reading_matches_the_code_reading():
    rng = np.random.default_rng(3)
    count = 16384
    sine = 0.7 * np.sin(2 * np.pi * 18 * np.arange(count) / count)
    codes = np.clip(np.round(sine + rng.normal(0, 0.3, count)), -1, 1).astype(int)
    ours = extract.record_figures(codes.astype(float), 512e3, 2e3)
    theirs = extract.spectrum_figures(codes, fs=512e3, band=2e3)
    for name in ("sndr_db", "signal_dbfs", "hd2_dbc", "hd3_dbc"):
        assert ours[name] == pytest.approx(theirs[name], abs=1e-9)


@pytest.mark.parametrize("mode, count, tone_bin", [(0, 4096, 151), (1, 4096, 151)])
def test_word_reader_finds_a_known_snr(mode, count, tone_bin):
    rate, band = decimator.OUTPUT_RATES_HZ[mode], decimator.BANDS_HZ[mode]
    rng = np.random.default_rng(11)
    amplitude, sigma = 0.5, 1e-4
    record = amplitude * np.sin(2 * np.pi * tone_bin * np.arange(count) / count)
    record = record + rng.normal(0, sigma, count)
    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * band / rate))
    figures = extract.record_figures(record, rate, band)
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.3)
    assert figures["tone_hz"] == pytest.approx(tone_bin * rate / count, rel=1e-6)


def test_word_reader_refuses_a_short_record():
    with pytest.raises(ValueError, match="fewer than 32"):
        decimator.word_figures(np.ones(100), 1)
