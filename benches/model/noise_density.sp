input-referred noise density of the first integrator and DAC
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/dac.spice

* The DAC current has no DC path but the input, so the DAC is held at +1 with the input
* at +FS DC. The currents then balance and the outputs stay near 0.9 V. KLU breaks
* .noise, so the default sparse solver is kept.
.options sparse

* Supply and reference
vsupply vdd 0 {vdd}
vref_source vref_src 0 0.9
rref vref_src vref 100

* Input at +FS, driven differentially from one source
vdiff diff 0 dc 0.5 ac 1
einp inp_src 0 value={0.9+v(diff)/2}
einn inn_src 0 value={0.9-v(diff)/2}

* DAC at +1
vh h 0 {vdd}
vhb hb 0 0
vl l 0 {vdd}
vlb lb 0 0

.include $ROOT/benches/first_integrator.inc

.control
set num_threads=1
op
let x1p_v = v(x1p)
let x1n_v = v(x1n)
print x1p_v x1n_v

* Density up to 100 kHz, then the total over the band. The total takes 200 points a
* decade, because at 20 ngspice's total reads 5% above the integral of its own density.
noise v(x1p,x1n) vdiff dec 20 1 100k
setplot noise1
wrdata noise_density.txt inoise_spectrum
noise v(x1p,x1n) vdiff dec 200 1 2k 1
setplot noise4
let vn_uvrms = inoise_total*1e6
print vn_uvrms
.endc
.end
