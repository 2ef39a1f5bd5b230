"""Behavioural view through the decimator, figures"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from breve import decimator, extract, model  # noqa: E402

LEVEL_DBFS = -3.0
WORDS = 1024
MODE = 0
# Centre of the mode 0 chain's 1,053-code response, which is symmetric
CENTRE_CODES = 526


def read_words(path):
    try:
        table = np.loadtxt(path, dtype=np.int64, ndmin=2)
    except ValueError as error:
        sys.exit(f"decimator_figures: {path}: {error}")
    if table.shape[1] != 2:
        sys.exit(f"decimator_figures: {path} has {table.shape[1]} columns, expected 2")
    return table[:, 0], table[:, 1]


def main():
    parser = argparse.ArgumentParser(
        description="Read the decimator's words from the behavioural view beside the model's.")
    parser.add_argument("parameters", type=Path)
    parser.add_argument("codes", type=Path)
    parser.add_argument("words", type=Path)
    args = parser.parse_args()

    params = model.LoopParameters.from_dict(json.loads(args.parameters.read_text()))
    codes = extract.read_codes(args.codes).astype(np.int64)
    clocks, words = read_words(args.words)
    if words.size < WORDS:
        sys.exit(f"decimator_figures: {words.size} words, need {WORDS}")

    # Compare the words and their edges with the bit-exact model on the view's codes
    print(f"decimator_figures: {codes.size} codes and {words.size} words", file=sys.stderr)
    expected = decimator.decimate(codes, MODE)
    if expected.size < words.size:
        sys.exit(f"decimator_figures: the codes give {expected.size} words, fewer than the "
                 f"{words.size} recorded")
    edges = decimator.dvalid_edges(words.size, MODE)
    differing = int(np.count_nonzero((expected[:words.size] != words) | (clocks - 1 != edges)))

    # Read the words and the codes that they cover
    print("decimator_figures: reading the words and the codes", file=sys.stderr)
    read = decimator.word_figures(words[-WORDS:], MODE)
    ratio = decimator.RATIOS[MODE]
    first_word = decimator.HELD_BACK_WORDS + words.size - WORDS
    start = ratio * first_word + ratio - 1 - CENTRE_CODES
    covered = codes[start:start + WORDS * ratio]
    codes_sndr = extract.sndr_db(covered, fs=params.fs_hz, band=model.BAND_HZ)

    # Run the noiseless loop model and its words through the decimator model
    print("decimator_figures: running the noiseless loop model through the decimator model",
          file=sys.stderr)
    count = ratio * (decimator.HELD_BACK_WORDS + WORDS)
    run = model.sine_run(params, LEVEL_DBFS, count, noise=False)
    own = decimator.word_figures(decimator.decimate(run["codes"], MODE)[-WORDS:], MODE)

    print(f"words = {words.size}")
    print(f"words_differing = {differing}")
    print(f"sndr_codes_behavioural_db = {codes_sndr:.2f}")
    print(f"sndr_words_behavioural_db = {read['sndr_db']:.2f}")
    print(f"tone_words_behavioural_dbfs = {read['signal_dbfs']:.3f}")
    print(f"hd3_words_behavioural_dbc = {read['hd3_dbc']:.2f}")
    print(f"sndr_words_model_db = {own['sndr_db']:.2f}")
    print(f"hd3_words_model_dbc = {own['hd3_dbc']:.2f}")
    if differing:
        sys.exit(f"decimator_figures: {differing} words differ from the decimator model")


if __name__ == "__main__":
    main()
