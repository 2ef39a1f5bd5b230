"""Behavioural view figures"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from breve import extract, model  # noqa: E402

LEVEL_DBFS = -3.0
SNDR_TOLERANCE_DB = 1.0
MEAN_TOLERANCE_FS = 1e-4


def first_code_clock(path):
    for line in Path(path).read_text().splitlines():
        if not line.startswith("#"):
            break
        name, _, value = line.lstrip("# ").partition("=")
        if name.strip() == "first_code_clock":
            return int(value)
    sys.exit(f"behavioural_figures: {path} has no first_code_clock line")


def main():
    parser = argparse.ArgumentParser(
        description="Read the behavioural view's codes and set them beside the loop model's.")
    parser.add_argument("parameters", type=Path)
    parser.add_argument("codes", type=Path)
    parser.add_argument("inputs", type=Path)
    args = parser.parse_args()

    params = model.LoopParameters.from_dict(json.loads(args.parameters.read_text()))
    codes = extract.read_codes(args.codes)
    first = first_code_clock(args.codes)
    inputs = np.loadtxt(args.inputs, ndmin=1)
    count = codes.size
    if inputs.size < first + count:
        sys.exit(f"behavioural_figures: {args.inputs} holds {inputs.size} inputs, "
                 f"needs {first + count}")

    # Read the view's codes
    print(f"behavioural_figures: reading {count} codes from {args.codes}", file=sys.stderr)
    sndr = extract.sndr_db(codes, fs=params.fs_hz, band=model.BAND_HZ)
    hd3 = extract.hd3_dbc(codes, fs=params.fs_hz, band=model.BAND_HZ)
    mean = extract.mean_code_fs(codes)

    # Run the model on its own sine
    print("behavioural_figures: running the model's noiseless sine", file=sys.stderr)
    own = model.spectrum_figures(params, LEVEL_DBFS, count, noise=False)

    # Run the model on the inputs the view integrated
    # The model starts from its reset state on the first released period, as the view does.
    print("behavioural_figures: running the model on the view's inputs", file=sys.stderr)
    replay = model.simulate(params, inputs[:first + count], noise=False)["codes"][first:]
    replay_sndr = extract.sndr_db(replay, fs=params.fs_hz, band=model.BAND_HZ)
    replay_mean = extract.mean_code_fs(replay)
    differing = np.flatnonzero(replay != codes)

    sndr_difference = sndr - replay_sndr
    mean_difference = mean - replay_mean
    agree = abs(sndr_difference) <= SNDR_TOLERANCE_DB and abs(mean_difference) < MEAN_TOLERANCE_FS

    print(f"sndr_db = {sndr:.2f}")
    print(f"hd3_dbc = {hd3:.2f}")
    print(f"mean_code_fs = {mean:.6f}")
    print(f"model_sndr_db = {own['sndr_db']:.2f}")
    print(f"model_hd3_dbc = {own['hd3_dbc']:.2f}")
    print(f"replay_sndr_db = {replay_sndr:.2f}")
    print(f"replay_mean_code_fs = {replay_mean:.6f}")
    print(f"sndr_difference_db = {sndr_difference:.3f}")
    print(f"mean_difference_fs = {mean_difference:.2e}")
    print(f"codes_differing = {differing.size}")
    if differing.size:
        print(f"first_differing_code = {int(differing[0])}")
    print(f"agreement = {'pass' if agree else 'fail'}")
    if not agree:
        sys.exit(f"behavioural_figures: the view differs from the model by {sndr_difference:.3f} dB "
                 f"and {mean_difference:.2e} FS, beyond {SNDR_TOLERANCE_DB} dB or "
                 f"{MEAN_TOLERANCE_FS:.0e} FS")


if __name__ == "__main__":
    main()
