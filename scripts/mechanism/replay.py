# Model codes replayed into the transistor first integrator and DAC
import json, os, sys, subprocess, math
from pathlib import Path
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
MODEL_RUNS = Path(os.environ.get("MECHANISM_MODEL", ROOT / "build/mechanism/model/spec/model"))
import numpy as np
from breve import model

run = Path(os.environ["SIGNOFF_DIR"]); corner = run.name
header = os.environ["SIGNOFF_HEADER"]; netlist = os.environ["SIGNOFF_NETLIST"]
vdd = float(os.environ["SIGNOFF_VDD"])
N = int(os.environ.get("REPLAY_CODES", "2048"))
level = float(os.environ.get("REPLAY_DBFS", "-3"))
ftone = 562.5
params = model.LoopParameters.from_dict(json.load(open(MODEL_RUNS / corner / "parameters.json")))
T = params.period_s
# Codes of the noiseless model, or of a whole-circuit run (REPLAY_CODES_FILE, one code a line)
# with the sine's phase at its first code (REPLAY_PHASE_DEG)
phase_deg = float(os.environ.get("REPLAY_PHASE_DEG", "0"))
if "REPLAY_CODES_FILE" in os.environ:
    codes = np.loadtxt(os.environ["REPLAY_CODES_FILE"]).astype(int)[:N]
    if codes.size < N:
        sys.exit(f"{os.environ['REPLAY_CODES_FILE']}: {codes.size} codes, fewer than {N}")
else:
    u = model.sine_input(params, level, N, frequency_hz=ftone)
    codes = model.simulate(params, u, noise=False)["codes"]
np.savetxt(run/"codes.txt", codes, fmt="%d")
amp = params.full_scale_v*10**(level/20)

t0 = 20e-6       # first decision
# With REPLAY_RETIMER=1 the codes change 1 ns after a 512 kHz clock and the DAC follows the
# real retimer's flip-flops, as in the loop; otherwise the DAC's controls are ideal edges
# 3 ns after each clock
retimed = os.environ.get("REPLAY_RETIMER") == "1"
tl = 1e-9 if retimed else 3e-9   # latch delay
if retimed:
    retimer_includes = (f".include {os.environ['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n"
                        f".include {ROOT}/spice/retimer.spice")
    retimer = (f"xretimer vdd 0 clkg h l hr hrb lr lrb dac_retimer\n"
               f"vclock clkg 0 pulse(0 {vdd} {t0 % T} 0.3n 0.3n {T/2 - 0.3e-9} {T})")
    controls = "hr hrb lr lrb"
else:
    retimer_includes, retimer, controls = "", "", "h hb l lb"
edge = 0.2e-9
def pwl(values):
    pts = [(0.0, values[0])]
    for n in range(1, N):
        if values[n] != values[n-1]:
            t = t0 + n*T + tl
            pts += [(t, values[n-1]), (t+edge, values[n])]
    return " ".join(f"{t:.12g} {v:.6g}" for t, v in pts)
h = [vdd if c == 1 else 0.0 for c in codes]
l = [vdd if c >= 0 else 0.0 for c in codes]
# before t0 the DAC holds code[0]
hb = [vdd - x for x in h]; lb = [vdd - x for x in l]
tstop = t0 + N*T
deck = f"""replay of model codes into the first integrator
.include {header}
.include {netlist}
.include {ROOT}/spice/integrator1.spice
.include {ROOT}/spice/integrator2.spice
.include {ROOT}/spice/dac.spice
{retimer_includes}
vsupply vdd 0 {vdd}
vref_source vref_src 0 0.9
rref vref_src vref 100
cref vref 0 10p
vbias_en bias_en 0 {vdd}
vbias_enb bias_enb 0 0
vhold hold 0 pwl(0 {vdd} {t0-1e-6} {vdd} {t0-1e-6+5e-9} 0)
vholdb holdb 0 pwl(0 0 {t0-1e-6} 0 {t0-1e-6+5e-9} {vdd})
xbias vdd 0 bias_en bias_enb ib_ota1 ib_ota2 ib_dacref ib_cmph ib_cmpl bias_gen
rspare_ota2 vdd ib_ota2 900k
rspare_cmph vdd ib_cmph 900k
rspare_cmpl vdd ib_cmpl 900k
vinp inp_src 0 sin(0.9 {amp/2} {ftone} {t0} 0 {phase_deg})
vinn inn_src 0 sin(0.9 {-amp/2} {ftone} {t0} 0 {phase_deg})
rsrcp inp_src inp 10k
rsrcn inn_src inn 10k
vh hdrv 0 pwl({pwl(h)})
vhb hbdrv 0 pwl({pwl(hb)})
vl ldrv 0 pwl({pwl(l)})
vlb lbdrv 0 pwl({pwl(lb)})
rh hdrv h 500
rhb hbdrv hb 500
rl ldrv l 500
rlb lbdrv lb 500
xint1 vdd 0 bias_en bias_enb hold holdb ib_ota1 vref inp inn sump sumn x1p x1n vgp vcp vcn refd ip in integrator1
{retimer}
xdac vdd 0 bias_en bias_enb ib_dacref vref {controls} sump sumn vgp vcp vcn refd ip in dac
xr2p x1p vref 0 second_resistor
xr2n x1n vref 0 second_resistor
xadder 0 vref x1p x1n vref vref yp yn adder
cyp yp 0 50f
cyn yn 0 50f
.options klu
.control
set num_threads=1
save x1p x1n sump sumn
tran {T/16:.6g} {tstop:.9g} 0 100n
linearize x1p x1n sump sumn
let x1 = v(x1p) - v(x1n)
let vs = v(sump) - v(sumn)
wrdata replay.txt x1 vs
rusage cputime
.endc
.end
"""
(run/"replay.sp").write_text(deck)
res = subprocess.run(["ngspice", "-b", "replay.sp"], cwd=run, capture_output=True, text=True)
(run/"replay.log").write_text(res.stdout + res.stderr)
print(res.stdout[-600:])
if res.returncode: sys.exit("ngspice failed")
