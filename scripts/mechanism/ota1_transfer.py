# First OTA's static transfer and its cubic term
import os, sys
from pathlib import Path
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
MODEL_RUNS = Path(os.environ.get("MECHANISM_MODEL", ROOT / "build/mechanism/model/spec/model"))
import numpy as np
from breve.measure import Runner, read_table
run = Path(os.environ["SIGNOFF_DIR"])
r = Runner(run, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
r.run("ota1_transfer")
t, cols = read_table(run / "ota1_transfer.txt")
v = cols[:, 0]; i = cols[:, 1]
keep = t > 6e-6
v, i = v[keep], i[keep]
gm = np.gradient(i, v)
c = len(v)//2
print(f"gm0_us = {gm[np.argmin(abs(v))]*1e6:.4f}")
for frac in (0.9, 0.5):
    pass
# fit v as a function of i (odd polynomial) over |i| < imax
for imax in (0.5e-6, 1e-6, 1.5e-6, 2e-6):
    sel = abs(i - i[np.argmin(abs(v))]) < imax
    ii = i[sel] - i[np.argmin(abs(v))]; vv = v[sel]
    A = np.vstack([np.ones_like(ii), ii, ii**3]).T
    coef, *_ = np.linalg.lstsq(A, vv, rcond=None)
    print(f"imax_ua={imax*1e6} v0_mv={coef[0]*1e3:.4f} r1_kohm={coef[1]*1e-3:.4f} r3={coef[2]:.6g} v3_at_imax_uv={coef[2]*imax**3*1e6:.3f}")
np.savetxt(run / "curve.txt", np.column_stack([v, i]))
