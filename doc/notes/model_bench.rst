Model bench
===========

The ``model`` bench measures every parameter of the loop model on transistors
at the corner it runs at, then runs the model on them. The command
``scripts/model_bench.py`` calls ``breve.measure.measure_parameters``, which
writes each deck of ``benches/model`` into the run folder with signoff's
header and netlist, runs it with ngspice, one run and one thread at a time,
and reads the figures back. The first OTA and the DAC units are simulated from
the extracted core, and every other block from its schematic. The run folder
then holds ``parameters.json``, the decks with their logs and tables, and
``noise_density.txt`` (frequency in Hz and input-referred density in
V/sqrt(Hz), 1 Hz to 100 kHz) for the datasheet.

You run it at one corner with::

   signoff sim CONFIG model --corner tt --out build/FOLDER -j 2

where CONFIG lists the bench with every block that its decks hold (see the
bench entry below).

Decks
-----

=================  ==================================================  ===================================
Deck               Circuit and run                                     Parameters
=================  ==================================================  ===================================
int1_slope         integrator1 with the DAC and its real load, tran    g1, dac_plus_v, dac_minus_v, R_in
int1_loop          first integrator from its parts, loop broken        a1, gbw1_hz
int1_swing         first OTA closed by R_in and 16 MOhm, slow ramp     x1_limit_v
ota1_gm            core with outputs held at 0.9 V, AC; dac_ref, OP    gm1, Ip, In
int2_slope         integrator2 loaded by the quantizer, tran           g2
int2_loop          second integrator from its parts, loop broken       a2, gbw2_hz
int2_swing         second OTA closed by R2 and 100 MOhm, slow ramp     x2_limit_v
adder              quantizer level, clock held low, DC and AC          w1, w2, tau_adder_s
quantizer          quantizer and retimer, DAC switch as load, 512 kHz  vth_v, offsets, delay_latch_s, edges
dac_switch         dac_switch, dac_ref and core, pulses of both signs  delay_driver_s, charge errors
noise_density      first integrator and DAC at +1 with +FS in, .noise  noise fields
=================  ==================================================  ===================================

The integrator slopes come from steps of a DC input after the capacitors are
released: +0.1 V, DAC +1, -0.1 V and DAC -1 for the first integrator, in an
order that keeps x1 near zero, so a capacitor ten times too small still stays
in the linear range. Each DAC level starts as an input phase ends and is read
from 350 ns after its step. The slopes are solved against dx1/dt = (g1/T)(vin + vos -
vdac - x1/a1), with each window's leak taken at its own mean x1, which gives
g1 with its sign, the offset and both DAC levels. g2 is solved the same way.
Each slope is a least-squares fit over its window, which is refused when the
trace bends. R_in is the source-to-summing-node resistance per side
from the input current, so C1 = T/(g1·R_in) and delay_rhp_zero_s = C1/gm1.

The swing limit is where the OTA's incremental gain, output against its own
input, has fallen to half of its value at zero output, on the smaller side.
The loop and swing decks build the integrator from the level's parts, so the
loop can be broken or the capacitor replaced by a resistor.

The quantizer deck steers y through the adder with a slow ramp of 0.25 mV per
clock across each threshold (3 mV either side of 25 mV), then steps it by
10 mV of overdrive. y and TH - TL are read 5 ns before each clock edge, so
vth_v is the ladder's separation under load. Each threshold is read from the
count of high decisions along its ramp, which for a clean ramp is the midpoint
of the last low and the first high decision, and each offset is that threshold
less ±vth_v. delay_latch_s is the
longest of the four overdrive steps from CLKG at half supply to the retimed H or
L at half supply at the DAC switch, so it holds the retimer's delay and joins the
driver delay, which starts there. The deck runs a second time with 1 mV of
overdrive. edge_slope_s is the growth of each step's delay per e-fold fall of its
overdrive (measured against the ramp's threshold), averaged over the four steps,
and edge_skew_s is the mean delay of the two rising controls less that of the two
falling ones at 10 mV. The model moves each DAC toggle by
edge_slope_s·ln(10 mV/overdrive) ± edge_skew_s/2 against the loop delay.

The charge error per pulse follows the method of the cell bench: 200 ns and
400 ns pulses of each sign, the difference of their charges giving the unit
current and the rest of the short pulse's charge the error, averaged over Ip
and In. The noise fit is least squares in log density over 1 Hz to 100 kHz,
and the bench fails if its integral over 1 Hz to 2 kHz differs by more than 5%
in power from the deck's own .noise total.

The bench fails with a message naming the deck when ngspice exits non-zero,
reports an error or a failed measure, a figure is missing or not finite, a
quantity that can only be positive is not, a slope window is not straight, a
swing sweep does not reach half gain, or a comparator ramp does not cross its
threshold or mixes its decisions over more than 1 mV. No parameter has a default.

Results
-------

The table gives the parameters at three corners, with the extracted core, from the sign-off run at 7d68df1 (``signoff run signoff/breve_loop.toml``). The datasheet gives the main ones at all five corners.

========================  ========  ========  ========
Parameter                 tt        ss_hot    ff_cold
========================  ========  ========  ========
g1                        0.2391    0.3102    0.1890
g2                        0.7538    0.9885    0.5906
a1                        140.8     128.7     153.3
a2                        97.0      89.4      106.6
gbw1_hz (MHz)             6.50      7.13      6.10
gbw2_hz (MHz)             6.12      7.08      5.49
w1                        0.4878    0.4878    0.4878
w2                        0.3415    0.3415    0.3415
tau_adder_s (ns)          58.6      44.3      74.7
dac_plus_v                0.4994    0.5010    0.4982
dac_minus_v               -0.4993   -0.5009   -0.4981
vth_v (mV)                24.80     24.67     24.86
offset_high_v (mV)        -0.18     -0.29     -0.24
offset_low_v (mV)         0.17      0.29      0.23
delay_latch_s (ns)        1.60      2.52      1.10
delay_driver_s (ns)       0.27      0.38      0.21
delay_rhp_zero_s (ns)     89.0      72.8      104.8
charge_error_plus (ns)    -0.043    0.048     -0.143
charge_error_minus (ns)   0.036     0.017     0.010
noise white (nV/rtHz)     208.5     208.3     210.6
noise flicker (uV/rtHz)   2.25      2.33      2.17
noise exponent            0.956     0.959     0.954
x1_limit_v                1.21      0.58      1.43
x2_limit_v                1.28      1.04      1.46
========================  ========  ========  ========

The charge errors are in ns of unit current, and the noise densities are the
square roots of the fitted white density and of the flicker density at 1 Hz.
Other figures of the same runs:

========================  ========  ========  ========
Figure                    tt        ss_hot    ff_cold
========================  ========  ========  ========
R_in (kOhm)               399.9     347.7     451.6
gm1 (uS)                  229.5     248.8     218.3
C1 (pF)                   20.43     18.11     22.88
Ip + In (uA)              1.2488    1.4409    1.1032
Ip - In (nA)              0.011     0.038     0.007
vn_uvrms (deck)           11.50     11.62     11.44
vn_uvrms (fit)            11.51     11.63     11.47
sndr_db (model)           85.0      85.9      84.8
loop_delay_ns (model)     149.4     120.0     180.8
run time (s, wall)        50        44        46
========================  ========  ========  ========

The run time is that of ``signoff sim`` for the bench, the core's extraction,
eleven ngspice runs and the model's report included, on a shared machine, in
the runs made while the bench was written. R_in, gm1, C1, the noise totals and
the run times are from those runs too.
The adder pole (74.7 ns) and OTA1's right-half-plane zero (104.8 ns) are above
their first-cut budgets of 70 ns and 100 ns at ff_cold, where the resistors and
capacitors are high. The loop delay of 180.8 ns stays within 10% of T
(195 ns) there, but at ss_cold it is 200 ns, just over it.

Bench failures
--------------

DC sweeps under signoff's HSPICE mode
   signoff runs ngspice with ``ngbehavior=hsa``, under which a DC sweep solves
   a full operating point, with gmin stepping, at every step. The first
   integrator's swing sweep of 121 steps took 66 s. The swing decks now close
   each OTA with resistors only, so the loop holds no slow pole, and ramp the
   input over 320 us in a transient (3 to 4 s). The half-gain swing reads 0.3%
   below that of a 1 mV DC sweep, and the gain at zero agrees to 0.01%.

Swing sweep too short at ff_cold
   With ±30 mV of x1, OTA2 closed by 100 MOhm did not reach half gain at
   ff_cold, because its 108 of gain is close to the closure's 100. The ramp is
   now ±60 mV over 320 us. A faster ramp read the swing 1% low, from the
   current into the output capacitance.

Integrated noise reads high in ngspice
   At 20 points a decade, ngspice's ``inoise_total`` of the first integrator
   is 11.77 uVrms at tt, while the integral of its own input-referred density
   is 11.47 uVrms, 5% less in power. The total converges on the integral as the
   points get closer (11.50 uVrms at 200 points a decade), as expected if each
   interval is referred to the input with the gain at one of its ends, which
   falls as 1/f in an integrator. The deck takes its total at 200 points a
   decade, and the fit then agrees within 0.5% in power.

Ringing in the DAC switch transient
   The cell bench's 0.2 ns step took 200 s with the extracted core. With a
   20 ns step and the trapezoidal rule, the summing-node currents rang between
   pulses and the charge errors read up to 7 ns. Gear integration with a 5 ns
   step stays within 0.06 ns of the fine run and takes 8 s.

Comparator decisions under the trapezoidal rule
   With a 100 ns step limit, the trapezoidal rule misresolved the latch at
   ff_cold: comparator L decided low four times with y 49 mV above its
   threshold. At a 2 ns limit it still made wrong decisions up to 2 mV from
   the threshold at ss_hot. With Gear integration the decisions are monotonic
   at all three corners, and the offsets agree between 100 ns and 5 ns step
   limits.

Known limits
------------

The first OTA's incremental gain falls to a plateau near half of its value at
zero, from about 0.6 V of differential swing at ss_hot and 0.8 V at tt, and
collapses only above 1.1 V. x1_limit_v therefore reads 0.58 V at ss_hot, where
the plateau lies just below half, and 1.21 V at tt, where it lies just above.
In the model at -3 dBFS, x1 stays below 0.18 V at every corner run, so the limit
matters only in overload.

DAC levels read during their settling
  The DAC windows first started 100 ns after each step, and the -1 step came
  straight from +1. The levels then read 7e-4 apart (0.49911 V against
  -0.49875 V at tt), and the model, which takes that asymmetry as an even-order
  error of the DAC, gave 77 to 78 dB at tt and 74.6 dB at ff_cold. Slopes over
  200 ns sub-windows showed the first 200 ns after each step still settling.
  Each level now steps from zero and is read from 200 ns after its step, and
  the levels agree within 1e-4 (0.49939 V and -0.49929 V at tt), with the
  model at 85.0 dB at tt.

Comparator decisions near the threshold
  At ff_hot comparator H decided high at 23.99 mV and low at 24.24 and 24.49
  mV on the slow ramp, so the bench stopped on a ramp that was not monotonic.
  The threshold is now read from the count of high decisions, and the bench
  stops only when the mixed band is wider than 1 mV.
