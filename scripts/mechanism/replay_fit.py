# First-stage error of a replay run
import json
import math
import os
import sys
from pathlib import Path
import numpy as np
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
MODEL_RUNS = Path(os.environ.get("MECHANISM_MODEL", ROOT / "build/mechanism/model/spec/model"))
from breve import model
def analyse(run, extra=None, quiet=False):
    corner = run.rstrip("/").split("/")[-1]
    params = model.LoopParameters.from_dict(json.load(open(MODEL_RUNS / corner / "parameters.json")))
    T = params.period_s; t0 = 20e-6
    d = np.loadtxt(f"{run}/replay.txt"); t = d[:,0]; x1 = d[:,1]
    codes = np.loadtxt(f"{run}/codes.txt").astype(int); N = codes.size
    amp = params.full_scale_v*10**(-3/20); w = 2*math.pi*562.5
    # x1 at the end of clock n (just before decision n+1)
    ts = t0 + (np.arange(N)+1)*T - 5e-9
    xs = np.interp(ts, t, x1)
    n = np.arange(N); s = n*T
    uin = amp*(np.cos(w*s) - np.cos(w*(s+T)))/(w*T)
    dcur = codes.astype(float); dprev = np.r_[0.0, dcur[:-1]]
    trans = np.abs(dcur - dprev)
    xprev = np.r_[0.0, xs[:-1]]
    ph = w*(s + T)
    cols = {"U": np.cumsum(uin), "D": np.cumsum(dcur), "Dp": np.cumsum(dprev), "X": np.cumsum(xprev),
            "one": np.ones(N), "u": uin, "d": dcur, "dp": dprev}
    if extra is not None:
        for k, v in extra(uin, dcur, dprev).items(): cols[k] = np.cumsum(v)
    for k in (2, 3):
        cols[f"s{k}"] = np.sin(k*ph); cols[f"c{k}"] = np.cos(k*ph)
    skip = 256
    names = list(cols); A = np.vstack([cols[k] for k in names]).T[skip:]
    y = xs[skip:]
    coef, *_ = np.linalg.lstsq(A, y, rcond=None); c = dict(zip(names, coef))
    res = y - A @ coef
    a = c["U"]
    out = {}
    for k in (2, 3):
        hx = math.hypot(c[f"s{k}"], c[f"c{k}"])
        e = hx*k*w*T/a
        out[k] = 20*math.log10(e/amp)
    # precision of the harmonic estimate from the residual
    sig = np.std(res)*math.sqrt(2/len(y))*3*w*T/a/amp
    if not quiet:
        print(f"{corner}: a={a:.5f} dac={c['D']:.5f} dprev={c['Dp']:.5f} leak={c['X']:.3g} res={np.std(res)*1e3:.3f} mV  hd2={out[2]:.1f} hd3={out[3]:.1f} dBc (1-sigma floor {20*math.log10(sig):.1f} dBc)")
    return c, out
if __name__ == "__main__":
    for run in sys.argv[1:]:
        analyse(run)
