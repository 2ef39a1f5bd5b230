"""Model figures for the transistor spectra's tone, level and record, one corner a line.

The transistor transient holds no device noise, so the model is run without it from ten
slightly different initial states, and the transistor figure is judged against that spread
widened by 0.5 dB, its third harmonic within 3 dB of the spread's. The noisy figure over
eight seeds is what a real part would give.
"""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from breve.model import LoopParameters, noiseless_spread, spectrum_figures  # noqa: E402

CODES = 8192
WIDENING_DB = 0.5
HD3_TOLERANCE_DB = 3.0


def read_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        name, _, value = line.partition("=")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            continue
    return figures


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: spectrum_model.py MODEL_RUNS SPECTRUM_DIR (each holding a folder a corner)")
    model_runs, spectra = Path(sys.argv[1]), Path(sys.argv[2])
    corners = sorted(path.name for path in spectra.iterdir() if (path / "figures.txt").is_file())
    if not corners:
        sys.exit(f"spectrum_model: no corner figures under {spectra}")

    print("model: -3 dBFS at 562.5 Hz, 8,192 codes, against the transistor spectra")
    print("corner  transistor sndr/hd3   model noiseless sndr (ten runs)   hd3        "
          "model with noise (8 seeds)   sndr inside  hd3 within 3 dB")
    for corner in corners:
        parameters = model_runs / corner / "parameters.json"
        if not parameters.is_file():
            sys.exit(f"spectrum_model: missing {parameters}")
        params = LoopParameters.from_dict(json.loads(parameters.read_text()))
        transistor = read_figures(spectra / corner / "figures.txt")
        for name in ("sndr_db", "hd3_dbc"):
            if name not in transistor:
                sys.exit(f"spectrum_model: {corner} has no {name}")

        quiet = noiseless_spread(params, -3.0, CODES)
        sndr = np.array([figures["sndr_db"] for figures in quiet])
        hd3 = np.array([figures["hd3_dbc"] for figures in quiet])
        noisy = [spectrum_figures(params, -3.0, CODES, seed=seed)["sndr_db"] for seed in range(1, 9)]

        inside = sndr.min() - WIDENING_DB <= transistor["sndr_db"] <= sndr.max() + WIDENING_DB
        near = hd3.min() - HD3_TOLERANCE_DB <= transistor["hd3_dbc"] <= hd3.max() + HD3_TOLERANCE_DB
        print(f"{corner:8s}{transistor['sndr_db']:6.1f} / {transistor['hd3_dbc']:6.1f}      "
              f"{sndr.min():5.1f} to {sndr.max():5.1f}                     "
              f"{hd3.min():6.1f} to {hd3.max():6.1f}   {np.mean(noisy):5.1f} ({np.min(noisy):.1f} to "
              f"{np.max(noisy):.1f})         {'yes' if inside else 'no':11s}  {'yes' if near else 'no'}")


if __name__ == "__main__":
    main()
