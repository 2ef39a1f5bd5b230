Corners and simulator settings
==============================

The modulator is signed off at five corners. Besides tt, ss_cold and ff_hot,
two crossing corners set transistor speed against the passives' RC at the
other temperature.

=======  =======  ======  ====  ==================
Corner   Process  VDD     Temp  Resistors and caps
=======  =======  ======  ====  ==================
ss_hot   ss       1.62 V  70 C  low
ff_cold  ff       1.98 V  0 C   high
=======  =======  ======  ====  ==================

At ss_hot the loop runs fastest (1/RC about 1.33 times tt) on the slowest
transistors. At ff_cold it runs slowest (about 0.77 times) on the fastest
transistors.

Sign-off benches at the crossings
---------------------------------

Every bench of the sign-off configuration was run at both crossings, one bench
at a time, with::

   signoff sim signoff/breve_loop.toml BENCH --corner ss_hot,ff_cold --out build/corners/BENCH -j 2

The benches that hold the core simulate its extracted netlist (Magic, C
only), and every other block is simulated from its schematic. Every row is
met. The offset bench ran 30 mismatch samples at each corner. The powerdown
row sets its own temperature of 70 C, so its ff_cold figure is at 70 C. The
rows that the limits hold at tt alone (function_typical, active_power) were
printed at the crossings too, for reference.

=====================  ================  ==========  ==========  ================
Row                    Figure            ss_hot      ff_cold     Limit
=====================  ================  ==========  ==========  ================
valid_time             wake.valid_us     65.267 us   65.266 us   at most 100
valid_mean             wake.mean_fs      0.24999     0.24997     0.20 to 0.30 FS
active_power           wake.power_uw     97.76 uW    86.52 uW    at most 160
powerdown_current      powerdown.idd_ua  0.0026 uA   0.141 uA    at most 1
noise                  noise.vn_uvrms    11.86 uV    11.74 uV    at most 15
offset                 offset.vos_mv     1.06 mV     1.11 mV     within 6 (3)
int1_phase_margin      int1_loop.pm_deg  62.0        63.2        at least 55
int1_cm_phase_margin   cm_pm_deg         52.9        50.1        at least 45
int2_phase_margin      int2_loop.pm_deg  78.2        80.6        at least 55
int2_cm_phase_margin   cm_pm_deg         81.9        81.5        at least 45
dac_ref_phase_margin   pm_deg            60.5        61.0        at least 55
bias_startup_enable    enable_settle_us  1.32 us     0.94 us     at most 20
bias_startup_supply    supply_settle_us  6.10 us     5.02 us     at most 20
logic_bench            logic.failures    0           0           0
logic_reset            logic.x_outputs   0           0           0
=====================  ================  ==========  ==========  ================

The offset figure is \|mean\| + 3 sigma, and the stretch limit is given in
parentheses. Sigma is 0.35 mV at ss_hot and 0.37 mV at ff_cold. At +0.25 FS
the wake bench reads integrator peaks of 0.166 V (x1) and 0.145 V (x2)
differential at ss_hot, and 0.064 V and 0.077 V at ff_cold, well inside
±0.4 V. The dac_switch bench gives a charge error of at most 0.030 ns of unit
current per pulse, against 0.5 ns, with unit currents of 0.720 uA (ss_hot) and
0.552 uA (ff_cold). A first pass on the core's schematic, with its wire
estimates, met every row too, with noise at 11.87 and 11.74 uV and offset at
1.32 and 1.35 mV.

First integrator common-mode margin
-----------------------------------

OTA1's common-mode loop has the least margin in the design. The table gives
``int1_loop`` at all five corners, on the core's schematic with its wire
estimates and on the extracted core. The margin is least where the
transistors are fast and hot.

==========  ===============  ===============  =========  =========
Corner      cm_pm_deg        cm_pm_deg        CMFB UGF   pm_deg
            (schematic)      (extracted)      (extr.)    (extr.)
==========  ===============  ===============  =========  =========
tt          51.2             51.5             1.80 MHz   62.6
ss_cold     54.6             55.2             1.53 MHz   62.9
ff_hot      48.4             48.6             2.11 MHz   62.3
ss_hot      52.0             52.9             1.85 MHz   62.0
ff_cold     50.2             50.1             1.75 MHz   63.2
==========  ===============  ===============  =========  =========

Cell benches at the crossings
-----------------------------

``scripts/run_cell_bench.sh NAME CORNER`` takes ss_hot and ff_cold as well as
the three first corners. Every bench in ``benches/cell`` was run at both
crossings. The figures that the plan budgets are all inside their budgets.

=================================  ==============  ==============  ==============
Figure                             ss_hot          ff_cold         Budget
=================================  ==============  ==============  ==============
Adder pole, x1 and x2 paths        35.4, 36.1 ns   63.0, 64.3 ns   at most 70 ns
Adder weights w1, w2               0.488, 0.341    0.488, 0.341
TH - TL                            24.6 mV         24.8 mV
Comparator wrong decisions         0 of 20         0 of 20
Comparator CLK to Q, 0.5 mV        2.58 ns         1.16 ns         at most 10 ns
Comparator current, BIAS_EN low    0.12 nA         0.19 nA
Clock buffer delay, rise and fall  1.60, 1.82 ns   0.79, 1.01 ns
Clock buffer current, EN low       0.28 nA         0.40 nA
Reset switch on resistance         18.9 kOhm       3.5 kOhm
Reset switch leakage               0.70 pA         0.58 pA
bias_gen output current            1.263 uA        0.890 uA
bias_gen current, BIAS_EN low      0.76 nA         0.48 nA
dac_ref unit current (Ip, In)      0.720 uA        0.552 uA
dac_ref mirror gates settled       12.9 us         16.4 us         at most 20 us
dac_ref current, BIAS_EN low       15 nA           32 nA
DAC driver delay                   0.40 ns         0.21 ns         at most 15 ns
DAC switch edge                    1.23 ns         0.21 ns         at most 2 ns
=================================  ==============  ==============  ==============

The adder pole at ff_cold, 64 ns, comes nearest its budget, because the
resistors and capacitors are both high there.

Simulator settings of the whole-circuit transients
--------------------------------------------------

The wake bench runs with ``.options klu`` and ``tran 100n``, in place of the
default solver and ``tran 10n``. A 10 ns print step caps every step at 10 ns,
about 200 points per clock. Both decks were run on the same netlists at tt and
at both crossings, with the schematic of every block.

======================  ===============  ===============  ===============
Figure                  tt               ss_hot           ff_cold
======================  ===============  ===============  ===============
valid_us                65.26613         65.26690         65.26564
(KLU, 100 ns)           65.26612         65.26690         65.26564
mean_fs                 0.2499656        0.2578039        0.2499692
(KLU, 100 ns)           0.2499659        0.2578028        0.2499692
power_uw                89.35627         97.84466         86.40924
(KLU, 100 ns)           89.35623         97.84457         86.40962
x1 peak (V)             0.098587         0.16579          0.062126
(KLU, 100 ns)           0.098604         0.16577          0.062123
x2 peak (V)             0.08716          0.13973          0.080394
(KLU, 100 ns)           0.087032         0.13970          0.080436
======================  ===============  ===============  ===============

Every figure holds to five digits, and the integrator peaks to 0.15%. At ss_hot
the 128-code mean sits one code above 0.25 FS. It read 0.2422, 0.2500 and
0.2578 FS on three successive revisions of OTA1, because the loop there moves
through all three codes and the mean of 128 codes is only good to one code. On one earlier revision, KLU at 10 ns, the default solver at 100 ns, and
both at reltol=1e-4 all agreed with KLU at 100 ns to five digits.

The deck runs 340 us, and its clock toggles from 3 us, for 172.5 periods. CPU time of one thread for
``signoff sim signoff/breve_loop.toml wake --schematic --corner tt -j 1``
under ``/usr/bin/time``:

===============================  =======  ================
Settings                         CPU (s)  Per clock period
===============================  =======  ================
Default solver, tran 10n         143.4    0.83 s
KLU, tran 100n                   83.8     0.49 s
===============================  =======  ================

On the schematic this meets the plan's 0.5 s target with little to spare. At
the crossings the deck took 82 s of CPU per corner against 144 s before.

The extracted core costs more. With it, the same command (without
``--schematic``) took 144.2 s at tt, or 0.84 s per period, and about 146 s a
corner at the crossings. The extracted core holds 275 MOSFETs and 79 resistor
units as separate devices, and evaluating them (ngspice's load time) takes 96 s
of the 139 s of analysis (3,556 equations, 25,375 accepted and 7,925 rejected time
points at ss_hot). On the extracted core at tt, ``tran 500n`` took 133.5 s
(7% less) and Gear integration 177.3 s, so neither was kept. The whole-circuit
transient on the drawn core stays above the 0.5 s target.

The powerdown bench is also a whole-circuit transient, but it keeps the
default settings. With KLU and ``tran 100n`` its current moved by 0.9% at tt,
5% at ss_hot (2.53 to 2.66 nA) and 0.1% at ff_cold, while the run fell from
10 s to under 4 s a corner. The figures did not hold, and the time saved is
small. KLU is never used in a noise deck, because it breaks ``.noise``.

SNDR extractor
--------------

``sndr_db`` in ``breve/extract.py`` used to sum the windowed spectrum over
the band and leave out the bins of the tone's lobe and the DC lobe, 20 bins in
all, without putting back the noise that they hold. It read high by about
10·log10(B/(B - 20)) for B in-band bins, and at 4,096 codes (16 bins) it
could return infinity.

It now fits the tone and DC to the record by least squares, weighted by the
square of the Kaiser window (beta 18), with the tone's frequency refined off
the bin grid. The fitted tone gives the signal power, and the windowed
residual gives the noise over every bin from DC to the band edge. The fit also
takes away the noise that lies along the tone and DC, about 10 of the 129
bins of a 16,384-code band. That share is known exactly for white noise, and
it is put back at the level of the nearest bins outside the lobes. A record
whose tone lobe does not clear the DC lobe and the band edge raises a
ValueError, so 4,096 codes always raise. The extractor never returns
infinity.

The tests in ``tests/test_extract.py`` use ``tests/known_streams.py``. It
runs a second-order, three-level error-feedback modulator on a sine with
Gaussian noise placed on the record's own in-band bins. The reference SNDR
takes the sine's power from its amplitude, the added noise's power from the
noise itself, and the modulator's own in-band noise from its shaped error,
which holds no tone. It never calls the extractor.

==========================  =========  ==========  =====================
Test                        Codes      Seeds       Result
==========================  =========  ==========  =====================
Mean error, near 70 dB      16,384     160         +0.18 dB (old +1.72)
Mean error, near 70 dB      65,536     48          +0.10 dB (old +0.39)
A with twice B's noise      both       6 each way  within 0.3 dB of 3 dB
Record too short            4,096      4           ValueError
Tone at 150 Hz or 1.95 kHz  16,384     1 each      ValueError
==========================  =========  ==========  =====================

A single 16,384-code reading scatters by about 0.9 dB (sigma) about the
reference, and a 65,536-code reading by 0.5 dB, because the window weighs the
middle of the record most. Of the +0.18 dB, about 0.1 dB comes from averaging
readings in dB. Without the noise restoration the mean errors were +0.52 dB
and +0.19 dB.

Design failures met
-------------------

SNDR extractor read high
   Leaving out the tone and DC lobes dropped their noise, so the extractor
   read 1.5 dB high at 16,384 codes and gave infinity at 4,096. The tone and
   DC are now fitted and subtracted, and the noise the fit takes is put back.

No circuit failure was met at the crossings, and no cell was changed.
