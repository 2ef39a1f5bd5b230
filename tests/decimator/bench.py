#!/usr/bin/env python3
# Decimator bench against the bit-exact model

import argparse
import json
import math
import os
import pathlib
import subprocess
import sys
import time

# Keep numpy's BLAS on one core, because the bench runs beside long simulations.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from breve import decimator, extract, model  # noqa: E402

CASES = ROOT / "tests" / "cases"
WORST_CORNER = CASES / "loop_parameters_ff_cold.json"

LEVEL_DBFS = -3.0
TONE_WORDS = {0: 1024, 1: 256}
# Mode 1 tone on bin 13 of 256 words, so that its third harmonic lies inside 250 Hz
TONE_HZ = {0: model.TONE_HZ, 1: 13 * 1e3 / 256}
TONE_SEEDS = {0: 1, 1: 2}
FFT_POINTS = 1 << 20
CODE_RATE_HZ = 512e3
WAIT_CLOCKS = 34

# Impulse records: one impulse at each input phase, spaced by more than the response
IMPULSE_SPACING_WORDS = {0: 20, 1: 18}
RESPONSE_LENGTHS = {0: 1053, 1: 8445}

# Mode 1 tone records in the folding bands, each read over 256 words on its own bin grid
ALIAS_WORDS = 256
ALIAS_TONES = 12
ALIAS_AMPLITUDE = 0.5 / ALIAS_TONES
ALIAS_SEED = 7
ALIAS_DITHER = 0.2
TIGHT_BAND_DB = 120.0
SHIFT_LIMIT_DB = 6.0
RESOLVED_MARGIN_DB = 6.0


def say(text):
    print(f"bench: {text}", flush=True)


class Stimulus:
    """One character for each clock period, with the segments that the model must match."""

    def __init__(self):
        self.parts = []
        self.edges = 0
        self.pin = 0
        self.captured = 0
        self.segments = []
        self.open = None

    def set_mode(self, value):
        self.parts.append("M" if value else "m")
        self.pin = value

    def en_low(self, clocks, mode=None, mode_after=None):
        self._close()
        if mode is not None:
            self.set_mode(mode)
        self.parts.append("_" * clocks)
        self.edges += clocks
        if mode_after is not None:
            self.set_mode(mode_after)
            self.parts.append("_" * clocks)
            self.edges += clocks
        self.captured = self.pin

    def record(self, name, codes, wait=WAIT_CLOCKS, mode_change=None):
        """Codes after a wait with en high and valid low; mode_change is (index, pin)."""
        self.parts.append("." * wait)
        self.edges += wait
        segment = {"name": name, "mode": self.captured, "first": self.edges,
                   "codes": np.asarray(codes, dtype=np.int64)}
        text = np.array(["-", "0", "+"])[segment["codes"] + 1]
        if mode_change is None:
            self.parts.append("".join(text))
        else:
            index, pin = mode_change
            self.parts.append("".join(text[:index]))
            self.set_mode(pin)
            self.parts.append("".join(text[index:]))
        self.edges += len(codes)
        self.segments.append(segment)
        self.open = segment

    def _close(self):
        if self.open is not None:
            self.open["end"] = self.edges
            self.open = None

    def text(self):
        self._close()
        return "".join(self.parts)


def expected_words(segment):
    """Words and edges that the RTL must give for a segment, cut where en falls."""
    words = decimator.decimate(segment["codes"], segment["mode"])
    edges = segment["first"] + decimator.dvalid_edges(words.size, segment["mode"])
    keep = edges + 1 < segment["end"]
    return edges[keep], words[keep]


def record_length(words, mode):
    # Codes up to the edge after which the last wanted word is seen
    ratio = decimator.RATIOS[mode]
    return ratio * (decimator.HELD_BACK_WORDS + words - 1) + decimator.DVALID_OFFSETS[mode] + 2


def tone_codes(params, mode):
    count = record_length(TONE_WORDS[mode], mode)
    run = model.sine_run(params, LEVEL_DBFS, count, seed=TONE_SEEDS[mode], frequency_hz=TONE_HZ[mode])
    return run["codes"]


def impulse_codes(mode):
    ratio = decimator.RATIOS[mode]
    spacing = ratio * IMPULSE_SPACING_WORDS[mode] + 1
    start = ratio * (decimator.HELD_BACK_WORDS + 2)
    places = start + spacing * np.arange(ratio)
    last_word = (places[-1] + RESPONSE_LENGTHS[mode] - 1 - (ratio - 1)) // ratio
    count = ratio * last_word + decimator.DVALID_OFFSETS[mode] + 2
    codes = np.zeros(count, dtype=np.int64)
    codes[places] = 1
    return codes, places


def step_codes():
    return np.concatenate([np.zeros(300), np.ones(1500), -np.ones(1200), np.zeros(37)]).astype(np.int64)


def random_codes(count, seed):
    return np.random.default_rng(seed).integers(-1, 2, size=count)


# Folding-band tones in mode 1

def alias_bin(point):
    return abs(point - ALIAS_WORDS * round(point / ALIAS_WORDS))


def folding_points():
    """Tone choices in the records' bin grid (ALIAS_WORDS * 512 codes), each a list of code bins
    in order of preference. A band k * 1 kHz +- 250 Hz that the design stops by less than
    TIGHT_BAND_DB gets a tone at each local peak and both edges. Every other band gets one
    tone, at its worst bin or, where that alias is taken, at the next worst within
    SHIFT_LIMIT_DB of it. Bins within one of k * 1 kHz are left out, because they alias onto DC."""
    count = ALIAS_WORDS * decimator.RATIOS[1]
    design = np.abs(np.fft.rfft(ideal_response(1), count)) / decimator.FULL_SCALE
    half = ALIAS_WORDS // 4
    fixed, movable = [], []
    for order in range(1, count // (2 * ALIAS_WORDS) + 1):
        bins = order * ALIAS_WORDS + np.arange(-half, half + 1)
        bins = bins[(bins <= count // 2) & (np.abs(bins - order * ALIAS_WORDS) >= 2)]
        level = design[bins]
        if -20.0 * np.log10(level.max()) < TIGHT_BAND_DB:
            peaks = (level[1:-1] >= level[:-2]) & (level[1:-1] >= level[2:])
            chosen = set(bins[1:-1][peaks].tolist()) | {int(bins[0]), int(bins[-1])}
            fixed += [[point] for point in sorted(chosen)]
        else:
            ranked = np.argsort(-level)
            near = level[ranked] >= level.max() * 10.0 ** (-SHIFT_LIMIT_DB / 20.0)
            movable.append(bins[ranked[near]].tolist())
    return fixed + movable, design


def tone_sets(choices):
    """Tones grouped into records of at most ALIAS_TONES, their aliases two bins apart or more."""
    sets = []

    def fits(point, tones):
        return len(tones) < ALIAS_TONES and all(abs(alias_bin(point) - alias_bin(other)) >= 2
                                                for other in tones)

    for candidates in choices:
        placed = next(((point, tones) for point in candidates for tones in sets if fits(point, tones)),
                      None)
        if placed is None:
            sets.append([candidates[0]])
        else:
            placed[1].append(placed[0])
    return sets


def noise_shaped_codes(signals, seed):
    """Three-level codes of each row from a second-order error-feedback modulator."""
    # Dither is added inside the loop so that the quantization error stays free of tones,
    # and the loop shapes it with the error.
    signals = np.ascontiguousarray(np.asarray(signals, dtype=float).T)
    dither = np.random.default_rng(seed).uniform(-ALIAS_DITHER, ALIAS_DITHER, size=signals.shape)
    codes = np.zeros(signals.shape, dtype=np.int64)
    last = np.zeros(signals.shape[1])
    before = np.zeros(signals.shape[1])
    for index in range(signals.shape[0]):
        wanted = signals[index] - 2.0 * last + before
        code = np.clip(np.rint(wanted + dither[index]), -1.0, 1.0)
        codes[index] = code
        before, last = last, code - wanted
    return codes.T


def alias_records(sets):
    count = record_length(ALIAS_WORDS, 1)
    period = ALIAS_WORDS * decimator.RATIOS[1]
    rng = np.random.default_rng(ALIAS_SEED)
    time_index = np.arange(count)
    signals = np.zeros((len(sets), count))
    for row, tones in enumerate(sets):
        for point in tones:
            phase = rng.uniform(0.0, 2.0 * np.pi)
            signals[row] += ALIAS_AMPLITUDE * np.cos(2.0 * np.pi * point * time_index / period + phase)
    return noise_shaped_codes(signals, ALIAS_SEED)


def read_aliases(segment, tones, design):
    """Each tone's attenuation from its level in the codes and its alias in the words, and the
    record's floor, the largest noise bin in 250 Hz against the weakest tone."""
    ratio = decimator.RATIOS[1]
    first = ratio * decimator.HELD_BACK_WORDS
    codes = segment["codes"][first:first + ALIAS_WORDS * ratio]
    words = segment["rtl_words"][:ALIAS_WORDS] / decimator.FULL_SCALE
    if words.size != ALIAS_WORDS:
        raise RuntimeError(f"{segment['name']}: {words.size} words, expected {ALIAS_WORDS}")
    code_spectrum = np.abs(np.fft.rfft(codes)) * 2.0 / codes.size
    word_spectrum = np.abs(np.fft.rfft(words)) * 2.0 / words.size
    aliases = [alias_bin(point) for point in tones]
    tone_levels = code_spectrum[tones]
    noise = np.ones(ALIAS_WORDS // 4 + 1, dtype=bool)
    noise[:2] = False
    noise[aliases] = False
    noise_peak = float(np.max(word_spectrum[:noise.size][noise]))
    rows = []
    for point, alias, level in zip(tones, aliases, tone_levels):
        rows.append({
            "hz": point * CODE_RATE_HZ / codes.size,
            "attenuation_db": float(20.0 * np.log10(level / max(word_spectrum[alias], 1e-15))),
            "design_db": float(-20.0 * np.log10(design[point])),
            "floor_db": float(20.0 * np.log10(noise_peak / level)),
        })
    return rows


# Figures from the RTL's impulse responses

def reconstruct(segment, rtl_edges, rtl_words, places):
    """Full-rate impulse response from one impulse at each input phase."""
    mode = segment["mode"]
    ratio = decimator.RATIOS[mode]
    length = RESPONSE_LENGTHS[mode]
    index = (rtl_edges - segment["first"] - decimator.DVALID_OFFSETS[mode]) // ratio
    by_index = dict(zip(index.tolist(), zip(rtl_edges.tolist(), rtl_words.tolist())))
    response = np.zeros(length)
    filled = np.zeros(length, dtype=bool)
    delays, weights = [], []
    for place in places:
        for word in range(place // ratio, (place + length - ratio) // ratio + 1):
            tap = ratio * word + ratio - 1 - place
            if 0 <= tap < length and word in by_index:
                edge, value = by_index[word]
                response[tap] = value
                filled[tap] = True
                delays.append(edge - segment["first"] - place)
                weights.append(value)
    if not np.all(filled):
        raise RuntimeError(f"{segment['name']}: {np.count_nonzero(~filled)} taps of the response "
                           "have no word")

    # Delay from each impulse's edge to the edge that raised dvalid, weighted by the words
    delays, weights = np.array(delays, dtype=float), np.array(weights, dtype=float)
    return response, float(np.sum(delays * weights) / np.sum(weights))


def ideal_response(mode):
    """Full-rate response of the stages in floating point, from the same coefficients."""
    def spread(taps, factor):
        out = np.zeros((len(taps) - 1) * factor + 1)
        out[::factor] = taps
        return out

    first = decimator.halfband_taps(decimator.FIRST_HALFBAND) / 2.0 ** decimator.COEFFICIENT_BITS
    second = decimator.halfband_taps(decimator.SECOND_HALFBAND) / 2.0 ** decimator.COEFFICIENT_BITS
    droop = decimator.droop_taps() / 2.0 ** decimator.DROOP_BITS
    ratio = decimator.CIC_RATIOS[mode]
    response = np.ones(1)
    for _ in range(decimator.CIC_ORDER):
        response = np.convolve(response, np.ones(ratio))
    for taps, factor in ((first, ratio), (second, 2 * ratio), (droop, 4 * ratio)):
        response = np.convolve(response, spread(taps, factor))
    return response * decimator.FULL_SCALE / ratio ** decimator.CIC_ORDER


def response_figures(response, mode):
    spectrum = np.abs(np.fft.rfft(response, FFT_POINTS)) / decimator.FULL_SCALE
    frequency = np.fft.rfftfreq(FFT_POINTS, 1.0 / CODE_RATE_HZ)
    band = decimator.BANDS_HZ[mode]
    rate = decimator.OUTPUT_RATES_HZ[mode]
    passband = frequency <= band
    order = np.round(frequency / rate)
    folding = (order >= 1) & (np.abs(frequency - order * rate) <= band)
    worst = int(np.argmax(np.where(folding, spectrum, 0.0)))
    return {
        "ripple_db": float(np.max(np.abs(20.0 * np.log10(spectrum[passband])))),
        "alias_db": float(-20.0 * np.log10(spectrum[worst])),
        "alias_hz": float(frequency[worst]),
    }


def floor_db(response, mode):
    error = np.abs(np.fft.rfft(response - ideal_response(mode), FFT_POINTS)) / decimator.FULL_SCALE
    return float(20.0 * np.log10(np.max(error)))


# Measured responses for the plot
# Mode 0 is sampled every 62.5 Hz to 256 kHz, and mode 1 every 1.95 Hz to 4.5 kHz.
RESPONSE_POINTS = {0: 8192, 1: 1 << 18}
RESPONSE_TOP_HZ = {0: CODE_RATE_HZ / 2, 1: 4.5e3}


def write_response(path, responses, tones, figures):
    lines = ["# Decimator magnitude response measured on the RTL by tests/decimator/bench.py",
             "# impulse rows: FFT of the impulse reconstruction; tone rows: folding-band tone records",
             f"# impulse_floor_db 0 {figures['impulse_floor_db']:.2f}",
             f"# impulse_floor_db 1 {figures['impulse_floor_ecg_db']:.2f}",
             "# source mode frequency_hz magnitude_db floor_db"]
    for mode, response in responses.items():
        magnitude = np.abs(np.fft.rfft(response, RESPONSE_POINTS[mode])) / decimator.FULL_SCALE
        frequency = np.fft.rfftfreq(RESPONSE_POINTS[mode], 1.0 / CODE_RATE_HZ)
        floor = figures["impulse_floor_db" if mode == 0 else "impulse_floor_ecg_db"]
        for hz, value in zip(frequency, magnitude):
            if hz <= RESPONSE_TOP_HZ[mode]:
                lines.append(f"impulse {mode} {hz:.3f} {20.0 * np.log10(max(value, 1e-12)):.3f} {floor:.2f}")
    for row in tones:
        lines.append(f"tone 1 {row['hz']:.3f} {-row['attenuation_db']:.3f} {row['floor_db']:.2f}")
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--simulator", required=True, type=pathlib.Path)
    parser.add_argument("--work", required=True, type=pathlib.Path)
    parser.add_argument("--response", action="store_true",
                        help="write the measured responses to response.txt in the work folder")
    arguments = parser.parse_args()
    started = time.monotonic()

    # Loop parameters at the worst corner
    params = model.LoopParameters.from_dict(json.loads(WORST_CORNER.read_text()))
    say(f"loop parameters from {WORST_CORNER.relative_to(ROOT)}")

    # Build the stimulus
    say("running the loop model for the tone records")
    stimulus = Stimulus()
    stimulus.en_low(8, mode=0)
    tone = tone_codes(params, 0)
    stimulus.record("tone_mode0", tone, mode_change=(tone.size // 2, 1))
    stimulus.en_low(6)
    stimulus.record("tone_mode1", tone_codes(params, 1))
    stimulus.en_low(4, mode=1, mode_after=0)
    impulses0, places0 = impulse_codes(0)
    stimulus.record("impulse_mode0", impulses0)
    stimulus.en_low(5, mode=1)
    impulses1, places1 = impulse_codes(1)
    stimulus.record("impulse_mode1", impulses1, wait=0)
    stimulus.en_low(3, mode=0)
    stimulus.record("step_mode0_cut", step_codes(), wait=7)
    stimulus.en_low(4, mode=1)
    stimulus.record("random_mode1_cut", random_codes(512 * 30 + 301, 5), mode_change=(4000, 0))
    stimulus.en_low(4)
    stimulus.record("short_mode0", random_codes(300, 6))

    # Folding-band tones in mode 1
    points, design = folding_points()
    sets = tone_sets(points)
    say(f"modulating {len(points)} folding-band tones in {len(sets)} mode 1 records")
    for index, codes in enumerate(alias_records(sets)):
        stimulus.en_low(4, mode=1)
        stimulus.record(f"alias_mode1_{index}", codes)
    stimulus.en_low(4)

    arguments.work.mkdir(parents=True, exist_ok=True)
    stimulus_path = arguments.work / "stimulus.txt"
    words_path = arguments.work / "words.txt"
    stimulus_path.write_text(stimulus.text())
    say(f"{stimulus.edges} clocks in {len(stimulus.segments)} records written to {stimulus_path}")

    # Run the RTL
    say("running the RTL")
    log_path = arguments.work / "tb.log"
    with open(log_path, "w") as log:
        run = subprocess.run([str(arguments.simulator), f"+stimulus={stimulus_path}",
                              f"+words={words_path}"], stdout=log, stderr=subprocess.STDOUT)
    log_text = log_path.read_text()
    for line in log_text.splitlines():
        if line.startswith(("tb_breve_decimator", "  ")):
            print(line)
    if run.returncode != 0:
        say(f"the testbench exited with {run.returncode}")
        return 1
    results = dict(line.split()[1:3] for line in log_text.splitlines() if line.startswith("RESULT "))
    if "failures" not in results or "clocks" not in results:
        say("no result from the testbench")
        return 1
    if int(results["clocks"]) != stimulus.edges:
        say(f"the testbench ran {results['clocks']} clocks of {stimulus.edges}")
        return 1
    table = np.loadtxt(words_path, dtype=np.int64, ndmin=2)
    rtl_edges, rtl_words = table[:, 0], table[:, 1]

    # Compare every word, its value and its edge
    failures = int(results["failures"])
    expected = [expected_words(segment) for segment in stimulus.segments]
    model_edges = np.concatenate([edges for edges, _ in expected])
    model_words = np.concatenate([words for _, words in expected])
    say(f"RTL gave {rtl_words.size} words, the model {model_words.size}")
    if rtl_words.size != model_words.size:
        failures += abs(rtl_words.size - model_words.size)
    common = min(rtl_words.size, model_words.size)
    wrong = (rtl_words[:common] != model_words[:common]) | (rtl_edges[:common] != model_edges[:common])
    failures += int(np.count_nonzero(wrong))
    if np.any(wrong):
        first = int(np.flatnonzero(wrong)[0])
        say(f"first mismatch at word {first}: RTL {rtl_words[first]} at edge {rtl_edges[first]}, "
            f"model {model_words[first]} at edge {model_edges[first]}")
    for segment, (edges, words) in zip(stimulus.segments, expected):
        inside = (rtl_edges >= segment["first"]) & (rtl_edges < segment["end"])
        segment["rtl_edges"], segment["rtl_words"] = rtl_edges[inside], rtl_words[inside]
        say(f"{segment['name']}: mode {segment['mode']}, {segment['codes'].size} codes, "
            f"{np.count_nonzero(inside)} RTL words, {words.size} model words")

    by_name = {segment["name"]: segment for segment in stimulus.segments}
    figures = {"failures": failures}
    centres = {}
    responses = {}

    # Impulse responses at every phase
    for mode, name, places, suffix in ((0, "impulse_mode0", places0, ""), (1, "impulse_mode1", places1, "_ecg")):
        segment = by_name[name]
        response, group_clocks = reconstruct(segment, segment["rtl_edges"], segment["rtl_words"], places)
        responses[mode] = response
        measured = response_figures(response, mode)
        figures[f"ripple{suffix}_db"] = measured["ripple_db"]
        figures[f"alias{suffix}_db"] = measured["alias_db"]
        figures[f"alias{suffix}_worst_khz"] = measured["alias_hz"] * 1e-3
        figures[f"impulse_floor{suffix}_db"] = floor_db(response, mode)
        figures[f"group_delay{suffix}_us"] = group_clocks / CODE_RATE_HZ * 1e6
        figures[f"dc_gain{suffix}"] = float(np.sum(response) / decimator.FULL_SCALE)
        centres[mode] = int(round(np.sum(np.arange(response.size) * response) / np.sum(response)))

    # Folding-band tones in mode 1
    tones = []
    for index, points_in_set in enumerate(sets):
        tones += read_aliases(by_name[f"alias_mode1_{index}"], points_in_set, design)
    figures["alias_ecg_impulse_db"] = figures.pop("alias_ecg_db")
    figures["alias_ecg_impulse_worst_khz"] = figures.pop("alias_ecg_worst_khz")
    worst = min(tones, key=lambda row: row["attenuation_db"])
    resolved = [row for row in tones if row["attenuation_db"] + RESOLVED_MARGIN_DB < -row["floor_db"]]
    figures["alias_ecg_db"] = worst["attenuation_db"]
    figures["alias_ecg_worst_khz"] = worst["hz"] * 1e-3
    figures["alias_ecg_design_db"] = worst["design_db"]
    figures["alias_ecg_floor_db"] = worst["floor_db"]
    figures["tone_floor_ecg_db"] = max(row["floor_db"] for row in tones)
    figures["alias_ecg_tones"] = len(tones)
    figures["alias_ecg_resolved"] = len(resolved)
    figures["alias_ecg_error_db"] = max(abs(row["attenuation_db"] - row["design_db"]) for row in resolved)

    # Tone in 2 kHz at 8 kS/s against the codes, taken one filter delay before the words
    segment = by_name["tone_mode0"]
    start = 64 * decimator.HELD_BACK_WORDS + 63 - centres[0]
    codes = segment["codes"][start:start + 64 * TONE_WORDS[0]]
    words_read = decimator.word_figures(segment["rtl_words"][-TONE_WORDS[0]:], 0)
    figures["sndr_codes_db"] = extract.sndr_db(codes, fs=CODE_RATE_HZ, band=decimator.BANDS_HZ[0])
    figures["sndr_words_db"] = words_read["sndr_db"]
    figures["sndr_loss_db"] = figures["sndr_codes_db"] - figures["sndr_words_db"]
    figures["tone_gain_db"] = words_read["signal_dbfs"] - extract.tone_dbfs(
        codes, fs=CODE_RATE_HZ, band=decimator.BANDS_HZ[0])

    # Tone in 250 Hz at 1 kS/s
    segment = by_name["tone_mode1"]
    ecg = decimator.word_figures(segment["rtl_words"][-TONE_WORDS[1]:], 1)
    figures["sndr_ecg_db"] = ecg["sndr_db"]
    figures["noise_ecg_dbfs"] = ecg["noise_dbfs"]
    figures["hd3_ecg_dbc"] = ecg["hd3_dbc"]
    figures["tone_ecg_hz"] = ecg["tone_hz"]

    if arguments.response:
        path = arguments.work / "response.txt"
        write_response(path, responses, tones, figures)
        say(f"responses written to {path}")

    say(f"finished in {time.monotonic() - started:.1f} s")
    for name, value in figures.items():
        if not (isinstance(value, int) or math.isfinite(value)):
            say(f"{name} is not finite")
            return 1
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
