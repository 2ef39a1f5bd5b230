"""Noiseless loop model with an input-side cubic, against the transistor spectra.

Usage: python3 scripts/mechanism/model_cubic.py CORNER K3 [RUNS]

Runs the noiseless model at CORNER on the parameters of a model bench run
(MECHANISM_MODEL, default build/spectrum_model/run/spec/model) with the input u replaced by
u - K3 u^3 (K3 in 1/V^2, from stage1_fit.py), and without it, over RUNS records of 8,192
codes of the -3 dBFS tone at 562.5 Hz from slightly different initial states. Prints the
spread of SNDR and third harmonic of each, read by the product extractor.
"""
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from breve import extract, model  # noqa: E402

MODEL_RUNS = Path(os.environ.get("MECHANISM_MODEL", ROOT / "build/spectrum_model/run/spec/model"))
SETTLE = 2000

corner, k3 = sys.argv[1], float(sys.argv[2])
runs = int(sys.argv[3]) if len(sys.argv) > 3 else 10
params = model.LoopParameters.from_dict(json.load(open(MODEL_RUNS / corner / "parameters.json")))

# Run both models over the same initial states
for cubic in (0.0, k3):
    sndr, hd3 = [], []
    for run in range(runs):
        u = model.sine_input(params, -3.0, 8192 + SETTLE)
        u = u - cubic * u ** 3
        initial = np.array([1e-3 * run, 0.0, 0.0, 0.0, 0.0])
        codes = model.simulate(params, u, noise=False, initial=initial)["codes"][SETTLE:]
        sndr.append(extract.sndr_db(codes)); hd3.append(extract.hd3_dbc(codes))
    print(f"{corner} k3 {cubic:.4g} /V^2: sndr {min(sndr):.2f} to {max(sndr):.2f} dB, "
          f"hd3 {min(hd3):.1f} to {max(hd3):.1f} dBc ({runs} runs)")
