"""Print the loop model's SNDR for the long transistor spectrum's corner, input and record.

The transistor transient holds no device noise, so the model is also run without it, and
with it over eight seeds for the figure a real part would give.
"""

import json
import sys

import numpy as np

sys.path.insert(0, ".")
from breve.model import LoopParameters, sndr_db  # noqa: E402

CODES = 16384


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: spectrum_model.py PARAMETERS.json")
    with open(sys.argv[1]) as handle:
        params = LoopParameters.from_dict(json.load(handle))

    print("model: -3 dBFS at 906.25 Hz, 16,384 codes")
    quiet = sndr_db(params, -3.0, CODES, seed=1, noise=False)
    noisy = [sndr_db(params, -3.0, CODES, seed=seed) for seed in range(1, 9)]
    print(f"model_sndr_noiseless_db = {quiet:.2f}")
    print(f"model_sndr_noise_mean_db = {np.mean(noisy):.2f}")
    print(f"model_sndr_noise_min_db = {np.min(noisy):.2f}")
    print(f"model_sndr_noise_max_db = {np.max(noisy):.2f}")


if __name__ == "__main__":
    main()
