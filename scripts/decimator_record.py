#!/usr/bin/env python3
# Transistor code record through the decimator RTL

import argparse
import json
import os
import pathlib
import subprocess
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "decimator"))

from breve import decimator, extract, model  # noqa: E402
import bench  # noqa: E402

CODES = 8192
TONE_BIN = 9
CODE_RATE_HZ = 512e3
BAND_HZ = 2e3
MODE = 0
REPEATS = 3
PERIOD_WORDS = CODES // decimator.RATIOS[MODE]
# Centre of the mode 0 chain's 1,053-code response, which is symmetric
CENTRE_CODES = 526
SOURCES = [ROOT / "rtl" / "breve_decimator.sv", ROOT / "tests" / "decimator" / "tb_breve_decimator.sv"]
MODEL_PARAMETERS = ROOT / "tests" / "cases" / "loop_parameters_typical.json"
MODEL_SEED = 1


def say(text):
    print(f"decimator_record: {text}", file=sys.stderr, flush=True)


def fail(text):
    sys.exit(f"decimator_record: {text}")


def build(work):
    """Verilator build of the decimator bench's testbench, redone when a source is newer."""
    binary = work / "verilator" / "tb_breve_decimator"
    if binary.exists() and all(binary.stat().st_mtime > path.stat().st_mtime for path in SOURCES):
        say(f"reusing {binary}")
        return binary
    say(f"building tb_breve_decimator with Verilator in {work}")
    log = work / "verilator.log"
    with open(log, "w") as handle:
        result = subprocess.run(
            ["verilator", "--binary", "--timing", "-j", "1", "--timescale", "1ns/1ps", "-Wno-fatal",
             "-Wno-lint", "-Wno-style", "--top-module", "tb_breve_decimator",
             "-Mdir", str(work / "verilator"), "-o", "tb_breve_decimator"] + [str(path) for path in SOURCES],
            stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not binary.exists():
        print(log.read_text(), file=sys.stderr)
        fail("Verilator build failed")
    return binary


def run_rtl(binary, codes, work):
    """Words and edges of the RTL for one record in mode 0, checked against the model."""
    stimulus = bench.Stimulus()
    stimulus.en_low(8, mode=MODE)
    stimulus.record("record", codes)
    stimulus.en_low(4)
    stimulus_path = work / "stimulus.txt"
    words_path = work / "words.txt"
    stimulus_path.write_text(stimulus.text())

    say(f"running {stimulus.edges} clocks through the RTL")
    log_path = work / "tb.log"
    with open(log_path, "w") as log:
        result = subprocess.run([str(binary), f"+stimulus={stimulus_path}", f"+words={words_path}"],
                                stdout=log, stderr=subprocess.STDOUT)
    log_text = log_path.read_text()
    if result.returncode != 0:
        print(log_text, file=sys.stderr)
        fail(f"the testbench exited with {result.returncode}")
    results = dict(line.split()[1:3] for line in log_text.splitlines() if line.startswith("RESULT "))
    if results.get("failures") != "0" or results.get("clocks") != str(stimulus.edges):
        print(log_text, file=sys.stderr)
        fail("the testbench reported failed checks or a short run")
    table = np.loadtxt(words_path, dtype=np.int64, ndmin=2)

    edges, words = bench.expected_words(stimulus.segments[0])
    if table.shape[0] != words.size or np.any(table[:, 1] != words) or np.any(table[:, 0] != edges):
        fail(f"the RTL's {table.shape[0]} words differ from the model's {words.size}")
    return table[:, 1]


def read_record(words):
    """The period of words centred on the second copy of the record.

    The record is run three times in a row, so from the second copy on the words are those of
    the record's periodic extension. The 128 words whose centres lie on its codes 0 to 8,191
    (the filter's delay of 526 codes taken off) are read as one coherent record.
    """
    first = (CODES + CENTRE_CODES - decimator.RATIOS[MODE] + 1) // decimator.RATIOS[MODE]
    index = first - decimator.HELD_BACK_WORDS
    return words[index:index + PERIOD_WORDS]


def write_model_case(path):
    params = model.LoopParameters.from_dict(json.loads(MODEL_PARAMETERS.read_text()))
    say(f"running the loop model at {MODEL_PARAMETERS.relative_to(ROOT)}, seed {MODEL_SEED}")
    run = model.sine_run(params, -3.0, CODES, seed=MODEL_SEED, frequency_hz=TONE_BIN * CODE_RATE_HZ / CODES)
    header = (f"Written by scripts/decimator_record.py --write-model from breve.model.sine_run, "
              f"{MODEL_PARAMETERS.relative_to(ROOT)}, seed {MODEL_SEED}\n"
              f"-3 dBFS on bin {TONE_BIN}, {CODES} codes after the model's settle, "
              "one code a line as build/spectrum/<corner>/codes.txt")
    np.savetxt(path, run["codes"], fmt="%d", header=header)
    say(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(
        description="Run one corner's transistor codes through the decimator RTL and read both.")
    parser.add_argument("codes", type=pathlib.Path, help="codes.txt of the long transistor spectrum")
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "decimator_record")
    parser.add_argument("--write-model", action="store_true",
                        help="write a loop model record in the same format to CODES and stop")
    arguments = parser.parse_args()

    if arguments.write_model:
        write_model_case(arguments.codes)
        return

    # Read the codes
    try:
        codes = extract.read_codes(arguments.codes).astype(np.int64)
    except (OSError, ValueError) as error:
        fail(str(error))
    if codes.size != CODES:
        fail(f"{arguments.codes} holds {codes.size} codes, expected {CODES}")
    say(f"read {codes.size} codes from {arguments.codes}")

    # Run the record three times through the RTL
    arguments.work.mkdir(parents=True, exist_ok=True)
    binary = build(arguments.work)
    words = run_rtl(binary, np.tile(codes, REPEATS), arguments.work)
    period = read_record(words)

    # Read the codes and the words alike
    say("reading the codes and the words")
    try:
        code_figures = extract.spectrum_figures(codes, fs=CODE_RATE_HZ, band=BAND_HZ)
        word_figures = decimator.word_figures(period, MODE)
    except ValueError as error:
        fail(str(error))

    print(f"codes = {codes.size}")
    print(f"words = {period.size}")
    print(f"sndr_codes_db = {code_figures['sndr_db']:.2f}")
    print(f"sndr_words_db = {word_figures['sndr_db']:.2f}")
    print(f"sndr_loss_db = {code_figures['sndr_db'] - word_figures['sndr_db']:.3f}")
    print(f"tone_codes_dbfs = {code_figures['signal_dbfs']:.3f}")
    print(f"tone_words_dbfs = {word_figures['signal_dbfs']:.3f}")
    print(f"tone_words_hz = {word_figures['tone_hz']:.2f}")


if __name__ == "__main__":
    main()
