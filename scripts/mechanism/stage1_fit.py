# First-stage error of a whole-circuit run, with and without the DAC edge times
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
run = sys.argv[1]
corner = next(name for name in ("ss_cold", "ss_hot", "ff_cold", "ff_hot", "tt")
              if run.rstrip("/").split("/")[-1].startswith(name))
params = model.LoopParameters.from_dict(json.load(open(MODEL_RUNS / corner / "parameters.json")))
vdd = {"tt": 1.8, "ss_cold": 1.62, "ff_cold": 1.98, "ss_hot": 1.62, "ff_hot": 1.98}[corner]
T = params.period_s
t, clk, high, hb, low, lb, x1, x2, y = np.load(f"{run}/diag.npy").T
half = vdd/2
up = np.flatnonzero((clk[:-1] < half) & (clk[1:] >= half))
edges = t[up] + (half - clk[up])/(clk[up+1]-clk[up])*(t[up+1]-t[up])
edges = edges[edges > 90e-6]; N = edges.size - 2
after = edges[:N] + 300e-9
H = (np.interp(after, t, high) > half).astype(int); L = (np.interp(after, t, low) > half).astype(int)
def cross_after(trace, e, limit=100e-9):
    i0 = np.searchsorted(t, e); i1 = np.searchsorted(t, e+limit)
    seg = trace[i0:i1] > half
    ch = np.flatnonzero(seg[1:] != seg[:-1])
    if ch.size == 0: return np.nan
    k = i0 + ch[0]
    return t[k] + (half - trace[k])/(trace[k+1]-trace[k])*(t[k+1]-t[k]) - e
dH = np.r_[0, np.diff(H)]; dL = np.r_[0, np.diff(L)]
tH = np.zeros(N); tL = np.zeros(N); tHb = np.zeros(N); tLb = np.zeros(N)
for i in range(N):
    if dH[i]: tH[i] = cross_after(high, edges[i]); tHb[i] = cross_after(hb, edges[i])
    if dL[i]: tL[i] = cross_after(low, edges[i]); tLb[i] = cross_after(lb, edges[i])
codes = H + L - 1
xs = np.interp(edges[1:N+1] - 5e-9, t, x1)
amp = params.full_scale_v*10**(-3/20); w = 2*math.pi*562.5
s = edges[:N]; Te = np.diff(edges[:N+1])
uin = amp*(np.cos(w*s) - np.cos(w*(s+Te)))/(w*Te)
d = codes.astype(float); dp = np.r_[d[0], d[:-1]]
xprev = np.r_[xs[0], xs[:-1]]; ph = w*(s + Te)
def linear_columns():
    return {"U": np.cumsum(uin), "D": np.cumsum(d), "Dp": np.cumsum(dp), "X": np.cumsum(xprev),
            "one": np.ones(N), "u": uin, "d": d, "dp": dp}
def fit(with_timing):
    cols = linear_columns()
    if with_timing:
        mH = np.nanmean(tH[dH != 0]); mL = np.nanmean(tL[dL != 0])
        cols["TH"] = np.cumsum(dH*np.where(dH != 0, 0.5*(tH+tHb) - mH, 0))
        cols["TL"] = np.cumsum(dL*np.where(dL != 0, 0.5*(tL+tLb) - mL, 0))
    for k in (2, 3):
        cols[f"s{k}"] = np.sin(k*ph); cols[f"c{k}"] = np.cos(k*ph)
    skip = 128; names = list(cols); A = np.vstack([cols[k] for k in names]).T[skip:]
    yv = xs[skip:]; coef, *_ = np.linalg.lstsq(A, yv, rcond=None); c = dict(zip(names, coef))
    a = c["U"]; out = []
    for k in (2, 3):
        hx = math.hypot(c[f"s{k}"], c[f"c{k}"]); out.append(20*math.log10(hx*k*w*T/a/amp))
    extra = ""
    if with_timing:
        unit = -(c["D"] + c["Dp"])   # x1 per clock per code
        # expected: one comparator moves the DAC by one code, so a delay dt costs unit*dt/T
        extra = f" TH {c['TH']/(unit/T):+.3f} TL {c['TL']/(unit/T):+.3f} (1.0 expected)"
    print(f"{corner} timing={with_timing}: hd2 {out[0]:.1f} hd3 {out[1]:.1f}{extra}")
fit(False); fit(True)


# Input-side cubic
# The DAC's per-pulse charge error (|code|) is fitted as a column of its own, because the
# model carries it. What is left at the third harmonic is compared with an input error
# -k3 u^3: k3 > 0 compresses the input, k3 < 0 expands it.
def fit_cubic():
    cols = linear_columns()
    cols["A"] = np.cumsum(np.abs(d)).astype(float)
    harmonic = dict(cols)
    for k in (2, 3):
        harmonic[f"s{k}"] = np.sin(k*ph); harmonic[f"c{k}"] = np.cos(k*ph)
    cubic = dict(cols); cubic["U3"] = np.cumsum(uin**3)
    skip = 128
    results = []
    for columns in (harmonic, cubic):
        names = list(columns); A = np.vstack([columns[k] for k in names]).T[skip:]
        coef, *_ = np.linalg.lstsq(A, xs[skip:], rcond=None); results.append(dict(zip(names, coef)))
    c, q = results
    hd3 = 20*math.log10(math.hypot(c["s3"], c["c3"])*3*w*T/c["U"]/amp)
    k3 = -q["U3"]/q["U"]
    print(f"{corner} with |code|: hd3 {hd3:.1f} dBc; input cubic k3 {k3:.4g} /V^2 "
          f"(alone {20*math.log10(abs(k3)*amp**2/4):.1f} dBc)")
fit_cubic()
# timing against overdrive and against input phase
th_h = params.vth_v + params.offset_high_v
yd = np.interp(edges[:N] - 2e-9, t, y)
sel = dH != 0
od = np.abs(yd[sel] - th_h); tm = 0.5*(tH[sel] + tHb[sel])
for lo, hi in ((0, 1e-3), (1e-3, 3e-3), (3e-3, 10e-3), (10e-3, 30e-3), (30e-3, 1)):
    m = (od >= lo) & (od < hi)
    if m.any(): print(f"  H overdrive {lo*1e3:.0f}-{hi*1e3:.0f} mV: n={m.sum()} mean delay {np.nanmean(tm[m])*1e9:.3f} ns")
# against the input sign
up_t = dH[sel] > 0
print(f"  H rising mean {np.nanmean(tm[up_t])*1e9:.3f} ns, falling {np.nanmean(tm[~up_t])*1e9:.3f} ns")
