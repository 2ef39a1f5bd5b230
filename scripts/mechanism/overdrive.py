# Comparator decision delay against overdrive
import os, sys, json
from pathlib import Path
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
MODEL_RUNS = Path(os.environ.get("MECHANISM_MODEL", ROOT / "build/mechanism/model/spec/model"))
import numpy as np
from breve import measure
from breve.measure import Runner, read_table, rising_edges, first_crossing
run = Path(os.environ["SIGNOFF_DIR"]); vdd = float(os.environ["SIGNOFF_VDD"]); corner = run.name
r = Runner(run, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
w1 = json.load(open(MODEL_RUNS / corner / "parameters.json"))["w1"]
C = measure.QUANTIZER_CLOCKS; ramp = C + 1; steps = 2*ramp
rows = []
for od in (0.03e-3, 0.1e-3, 0.3e-3, 1e-3, 3e-3, 10e-3, 30e-3, 100e-3):
    r.run("quantizer", {"w1": w1, "overdrive": od})
    time, cols = read_table(run / "quantizer.txt")
    clock, high, low, y, th = cols.T
    edges = rising_edges(time, clock, vdd/2)[:2*C+7]
    out = []
    for step, trace, rising in ((1, high, True), (2, high, False), (3, low, False), (4, low, True)):
        e = edges[steps+step]
        c = first_crossing(time, trace, vdd/2, e, rising)
        out.append((c - e)*1e9 if c is not None else float('nan'))
    print(f"od_mv = {od*1e3:.3g} delay_ns H+ {out[0]:.3f} H- {out[1]:.3f} L- {out[2]:.3f} L+ {out[3]:.3f}", flush=True)
