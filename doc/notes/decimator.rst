Decimation filter
=================

The decimation filter (``rtl/breve_decimator.sv``) turns the modulator's three-level codes at
512 kHz into 24-bit words at 8 kS/s for the 2 kHz band (mode 0) or at 1 kS/s for the 250 Hz
ECG band (mode 1). It runs on the modulator clock. A sinc^4 CIC takes the codes down to
32 kHz (mode 0) or 4 kHz (mode 1), two half-bands decimate by four and a three-tap corrector
flattens the CIC's droop. Both modes use the same stages, delay lines and coefficients, and
mode 1 runs them at an eighth of the rate. One multiplier and one accumulator compute every
FIR stage in turn, from a fixed schedule.

=========================  =========================  ============================  ==========================
Stage                      Rate, mode 0 (mode 1)      Taps                          Folding band it stops
=========================  =========================  ============================  ==========================
CIC, sinc^4                512 to 32 kHz (to 4 kHz)   61 (509), integrators, combs  32 kHz ± 2 kHz and up
                                                                                    (4 kHz ± 250 Hz and up)
First half-band            32 to 16 kHz (4 to 2 kHz)  11 (7 not zero)               14 to 18 kHz (1.75 to
                                                                                    2.25 kHz)
Second half-band           16 to 8 kHz (2 to 1 kHz)   23 (13 not zero)              6 to 10 kHz (0.75 to
                                                                                    1.25 kHz)
Droop corrector            8 kHz (1 kHz)              3, [-a, 1 + 2a, -a]           none
=========================  =========================  ============================  ==========================

The stages can be shared because every band edge scales with the rate. In mode 1 the first
half-band passes 250 Hz and stops from 1.75 kHz at 4 kHz, which are 0.0625 and 0.4375 of its
input rate as 2 and 14 kHz are at 32 kHz. The second half-band passes 250 Hz and stops from
750 Hz at 2 kHz (0.125 and 0.375). At 1 kHz, 250 Hz is again a quarter of the corrector's
rate. Sinc^4 by 128 attenuates 4 kHz ± 250 Hz by 94.3 dB and loses 0.224 dB at 250 Hz, where
sinc^4 by 16 gives 94.1 dB at 32 kHz ± 2 kHz and 0.223 dB at 2 kHz.

Ports
-----

==========  =========  ==========================================================================
Port        Direction  Description
==========  =========  ==========================================================================
clk         in         Modulator clock, 512 kHz. Every flop runs on its rising edge
en          in         Enable. Low clears every state asynchronously, dout = 0, dvalid = 0
valid       in         VALID from the sequencer. The filter starts at the first edge with it high
code[1:0]   in         Code from the sequencer (01 = +1, 00 = 0, 11 = -1), sampled on the rising edge
mode        in         0: 8 kS/s, 2 kHz band. 1: 1 kS/s, 250 Hz band. Taken only while en is low
dout[23:0]  out        Word, two's complement. A code mean of +1 gives +2^22
dvalid      out        High for one clock with each new word
==========  =========  ==========================================================================

Operation
---------

While en is low, every register is cleared and mode is loaded on each clock edge. The clock
must run for at least one edge with en low after mode changes, and mode must be held for a
clock before en rises. A change of mode while en is high is ignored until en is next low.
The code 10, which the sequencer never gives, is read as zero.

Nothing runs after en rises until valid is high at a rising edge. That edge samples the
first code and starts the filter's decimation phase. From then on a code is taken on every
edge until en falls, as the sequencer holds valid high until then. Word m holds the codes up
to 64 m + 63 (mode 0) or 512 m + 511 (mode 1), counted from that edge as code 0. The first
16 words are held back in both modes, because the whole chain's response is 1,053 codes
long in mode 0 and 8,445 in mode 1, and word 16 is the first whose codes all came after
valid (from code 35 in mode 0 and code 259 in mode 1). dout keeps the last word between
dvalid pulses. dvalid rises after edge 64 m + 90 in mode 0 and 512 m + 538 in mode 1, so the
first word comes 1,114 clocks (2.18 ms) after valid in mode 0 and 8,730 clocks (17.1 ms) in
mode 1.

Full scale and headroom
-----------------------

A code mean of +1 (every code +1) gives exactly +2^22 once the filter has filled, and a
mean of -1 gives -2^22, because every stage's DC gain is exactly one. The words have 6 dB of
headroom to ±2^23. The sum of the magnitudes of the whole chain's response is 1.47 in
both modes (1.17 after the first half-band and 1.43 after the second), so no code record can
drive any word past 1.47 · 2^22. Each stage still saturates its result at ±(2^23 - 1), which
no code record reaches.

Fixed point
-----------

=================  ===========  =================================================================
Quantity           Width        Reason
=================  ===========  =================================================================
CIC registers      30 bits      2 bits of code and 4 · log2(128) of growth, in both modes. They
                                wrap, and the combs undo the wrap because the output (at most
                                2^16 in mode 0 and 2^28 in mode 1) fits
Delay lines        24 bits      Words at 2^22 full scale with the headroom above, the first
                                half-band's line included
Coefficients       19 bits      Half-band taps scaled by 2^18 (centre 2^17). The corrector's
                                centre, 1.025 · 2^17, takes a scale of 2^17
Product            43 bits      24 by 19 bits
Accumulator        43 bits      Largest sum is 2^23 times the second half-band's tap magnitudes,
                                1.37 · 2^18, which is 2^41.5
=================  ===========  =================================================================

The CIC's sample is brought to the words' scale of 2^22 before it enters the first
half-band's line. In mode 0 it is shifted up by 6 bits, which is exact. In mode 1 it is
rounded half up by 6 bits (add 2^5, shift right arithmetically). That rounding has a step of
2^-22 of full scale at 4 kHz, which puts its noise at -149 dBFS in 250 Hz, 53 dB under the
loop's own -96 dBFS. Each FIR stage then rounds half up by its own shift, 18 bits for the
half-bands and 17 for the corrector, and saturates at ±(2^23 - 1).

Coefficients
------------

The coefficients are generated by ``scripts/decimator_coefficients.py``, which prints them
for ``breve/decimator.py`` and the RTL. Each half-band is an equiripple design (scipy remez
with bands symmetric about a quarter of its rate). Its outer taps are rounded to 2^-18 and
then moved by up to three LSB (first) or two (second), with the DC gain held at exactly
one, to keep the deepest stopband.

==================  ============================================================  ==============
Stage               Outer taps h[0], h[2], ... (centre 131072)                    Stopband alone
==================  ============================================================  ==============
First half-band     1862, -13712, 77386                                           90.9 dB
Second half-band    -90, 657, -2661, 8009, -21492, 81113                          100.9 dB
Droop corrector     a = 1634 / 2^17 = 0.01247                                     none
==================  ============================================================  ==============

The stopband figures are those of the integer taps in floating point, from the script's
search, over 14 to 16 kHz at 32 kHz and 6 to 8 kHz at 16 kHz.

The sinc^4 CIC loses 0.22 dB at 2 kHz. A half-band cannot take that back, because
H(f) + H(fs/2 - f) = 1 would turn a 0.22 dB lift at 2 kHz into about -32 dB at 6 kHz, the
start of its stopband. The three-tap corrector at 8 kHz gives 1 + 4a sin^2(pi f / 8 kHz),
which lifts 2 kHz by 2a. a = 0.013 lifts 2 kHz by exactly the droop, and the script picks
a = 0.01247 instead, which gives the flattest chain up to 2 kHz (0.0088 dB against 0.0134 dB,
floating-point design of the script). The same a gives 0.0096 dB up to 250 Hz in mode 1,
because sinc^4 by 128 droops by nearly the same amount at 250 Hz.

Targets
-------

The passband must stay within ±0.05 dB up to the band edge (2 kHz in mode 0, 250 Hz in
mode 1). Every band that folds into the passband at the output rate, k · fout ± the band edge
for every k ≥ 1 up to 256 kHz, must be at least 90 dB down. At 8 kS/s these are 6 to 10 kHz,
14 to 18 kHz and so on; at 1 kS/s, 750 Hz to 1.25 kHz and so on. The tightest is 30 kHz in
mode 0 and 3.75 kHz in mode 1, where only the CIC stops the noise that the modulator's
second-order shaping raises. Sinc^4 gives 93.9 and 94.1 dB there with the half-bands
(sinc^3, one order above the loop's, would give 70 dB). With
the model's -3 dBFS code stream at the worst corner, the words must keep the codes' SNDR in
2 kHz within 0.3 dB.

Schedule
--------

A frame is the time of one word, 64 clocks in mode 0 and 512 in mode 1. A 9-bit counter
numbers its clocks from the first valid edge. The frame has two halves (32 or 256 clocks),
and every job is placed in the first 32 clocks of a half, so the schedule below holds in
both modes. A job takes one clock for each tap that is not zero, then one to round and write
its result into the next stage's line. The comb runs on every 16th clock in mode 0 and every
128th in mode 1, so the first half-band's line shifts between its two jobs.

==================  ================================  ==========================
Clocks of the half  Job                               Runs in
==================  ================================  ==========================
1 to 8, first       First half-band, odd output       every frame from the second
9 to 22, first      Second half-band                  every frame from the second
23 to 26, first     Droop corrector, word out         every frame from the second
1 to 8, second      First half-band, even output      every frame
==================  ================================  ==========================

34 of the 64 clocks are used in mode 0 and 34 of the 512 in mode 1. Each half-band keeps
its odd inputs in one shift register and its even inputs in another, because the centre is
the only even tap that is not zero. This stores 9 words for the 11-tap half-band and 18 for
the 23-tap one, and 3 more are stored for the corrector. The odd lines and the corrector's
line rotate by one word on each clock of their job, so every tap is read from the line's
last word and the line is back in order when the job ends. The taps are therefore taken from
the oldest to the newest, which gives the same sum because the taps are symmetric. The tap
select is a 5-way multiplexer on the last words of the lines in place of one over all 23
stored words. The accumulator loads on every clock and is cleared by the first tap of each
job, because it is read only on the write clock.

The RTL maps with Yosys (``synth -top breve_decimator``, generic cells) to the cells below.

=======================================  ======  =========================================
Cells                                    Count   Of which
=======================================  ======  =========================================
Every cell                               6,393
Flip-flops                               1,045   870 with an enable, 174 without, 1 (mode)
                                                 with neither reset nor enable
Multiplexers                             173
=======================================  ======  =========================================

The flip-flops are the delay lines (720 bits), the CIC (240), the accumulator (43), the
output (24 and dvalid) and the counters. One multiplier serves the three FIR stages in both
modes.

Verification
------------

``bash tests/decimator/run_decimator.sh`` builds the RTL with Verilator on one core,
feeds it one stimulus of 8.2 million clocks and compares every word (17,709 of them), its value
and the edge that raised dvalid, with the bit-exact model ``breve/decimator.py``. The testbench also
fails any dvalid before valid or wider than one clock. An Icarus test then checks that
dout and dvalid are never unknown from en low through a run past the first words in each
mode. The stimulus holds these records, separated by en low:

==================  ====  ==================================================================
Record              Mode  Purpose
==================  ====  ==================================================================
tone_mode0          0     Loop model codes, -3 dBFS at 562.5 Hz, 1,024 words. mode goes to 1
                          halfway while en is high, which must be ignored
tone_mode1          1     Loop model codes, -3 dBFS at 50.78 Hz (bin 13 of 256 words), taken
                          at the next en low
impulse_mode0       0     One +1 code at each of the 64 input phases. mode goes 1 then 0
                          while en is low
impulse_mode1       1     One +1 code at each of the 512 input phases, valid with en
step_mode0_cut      0     Steps to +1 and -1, en falling 29 clocks into a frame
random_mode1_cut    1     Random codes, mode goes to 0 while en is high, en falling mid-record
short_mode0         0     300 codes, en falling before the first word
alias_mode1_0 to    1     Tones in the folding bands, 274 in 23 records of 256 words, read
alias_mode1_22            as described under ECG folding bands
==================  ====  ==================================================================

The code records come from ``breve.model.sine_run`` with seeds 1 (mode 0) and 2 (mode 1) and
the parameters of ``tests/cases/loop_parameters_ff_cold.json``, the corner with the lowest
model SNDR. The frequency response is the FFT of the full-rate impulse response pieced
together from the 64 (or 512) impulse records, each word giving one tap. Its floor is the
largest difference from the floating-point response of the same coefficients. SNDR is read
by the product extractor, ``breve.extract.record_figures`` for words and
``spectrum_figures`` for codes, which share one reading (``tests/test_decimator.py`` checks
that both give the same figures on the same code record). The codes are read over the 65,536
codes that the 1,024 words cover, shifted by the filter's delay of 526 codes.

Results, all from the RTL, ``signoff sim signoff/breve_loop.toml decimator --out
/work/runs/helper_decimator3/sim`` on the uncommitted tree (22.5 s of one core, wall clock, of
which the bench itself took 11.7 s):

=========================================  ==========  ==========  ===========
Figure                                     Mode 0      Mode 1      Limit
=========================================  ==========  ==========  ===========
Failures, words differing from the model   0           0           0
Outputs unknown after reset (Icarus)       0                       0
Passband deviation, largest (dB)           0.0088      0.0093      0.05
Folding-band attenuation, smallest (dB)    93.48       94.26       90
  at                                       30.0 kHz    3.750 kHz
  read by                                  impulses    tones
Floor of that reading (dB)                 -98.5       -122.6
Floor of the impulse measurement (dB)      -98.5       -83.8
Group delay, code to dvalid                1,080 us    8,299 us
SNDR of the codes, 2 kHz (dB)              82.89
SNDR of the words (dB)                     82.89       92.13
SNDR loss (dB)                             -0.003                  ±0.3
Noise in 250 Hz without harmonics (dBFS)               -95.7
Third harmonic in 250 Hz (dBc)                         -103.0
Gain at the tone against the codes (dB)    0.003
=========================================  ==========  ==========  ===========

The group delays are measured from each impulse's edge to the edge that raised dvalid,
weighted by the words. They are the filter's own 526 and 4,222 codes plus 27 clocks of
schedule in both modes. In mode 1 the SNDR in 250 Hz is set by the noise, which lies 10 dB
above the third harmonic (-106.0 dBFS). The floating-point design of the same coefficients
gives 93.9 dB (mode 0, at 30 kHz) and 94.1 dB (mode 1, at 3.75 kHz) of folding-band
attenuation and 0.0088 and 0.0096 dB of deviation.

ECG folding bands
~~~~~~~~~~~~~~~~~

The impulse reading cannot show mode 1's attenuation. It resolves only to -83.8 dB, because
the pieced-together response of 8,445 taps carries the rounding of every word and of every
CIC sample, which a single code leaves small beside its own LSB. It reads 84.0 dB at
1.107 kHz, which is its floor and not the filter. The bench still prints that reading as
``alias_ecg_impulse_db`` beside ``impulse_floor_ecg_db``, and mode 1's passband deviation and
group delay still come from the impulses.

Mode 1's ``alias_ecg_db`` is read from tones instead. Each tone record is 256 words long
(131,072 codes after the 16 held-back words), and every tone lies on a bin of that record, so
both the codes and the words are read by a plain FFT without a window. The tones are placed
from the floating-point design of the integer taps on the same bin grid:

- In each of the 256 bands k · 1 kHz ± 250 Hz, one tone on the design's worst bin. Where that
  bin's alias is taken in every record, the next worst bin within 6 dB of it is used.
- In the bands that the design stops by less than 120 dB (k = 1, 2, 4 and 8), a tone on each
  local peak of the response and on both band edges as well.

Bins within one bin of k · 1 kHz are left out, because they alias onto DC. This gives 274
tones. They are packed into 23 records of at most 12 tones, with every alias at least two
bins from the others in its record. Each tone has an amplitude of 0.5/12 (-27.6 dBFS) and a
seeded random phase, so no record exceeds half of full scale. The codes come from a
second-order error-feedback modulator in the bench, NTF (1 - z^-1)^2, with uniform dither of
±0.2 inside the loop (seed 7). A tone's attenuation is its level in the codes over its
alias's level in the words. The floor of a record is its largest word bin in 250 Hz outside
the aliases and DC, taken against the tone. A tone counts as resolved when its alias lies at
least 6 dB above that floor, and the others read only as "at least the floor".

====================================================  ======================
Figure (mode 1, RTL, same run as above)               Value
====================================================  ======================
Smallest attenuation, ``alias_ecg_db``                94.26 dB at 3.750 kHz
Design at the same bin (floating point)               94.09 dB
Floor of that tone's record, ``alias_ecg_floor_db``   -122.6 dB
Highest floor of any record, ``tone_floor_ecg_db``    -107.9 dB
Tones, resolved                                       274, 14
Largest difference from the design, resolved          2.4 dB
====================================================  ======================

Every record's floor lies at least 17 dB below -90 dB, so the reading resolves 90 dB in
every band. The 14 resolved tones all lie in the bands k = 1, 2 and 4. Every tone in the
higher bands reads under its floor, in agreement with the design's 119 dB or more there. The
floor rises from about -124 dB in the records of low bands to -108 dB in the last records,
which hold the tones near 256 kHz, where the modulator's own noise is largest. The largest
difference from the design belongs to a tone near its floor. The worst tone, 28 dB above
its floor, reads 0.16 dB from the design. Mode 1 therefore meets 90 dB on the RTL by 4.3 dB,
and the sign-off row ``decimator_alias_ecg`` checks it. Mode 0's ``alias_db`` keeps the
impulse reading, which resolves its 93.5 dB and costs no extra records.

Response plot
~~~~~~~~~~~~~

``bash tests/decimator/run_decimator.sh --response FILE`` has the bench write both modes'
measured responses (the impulse reconstructions and the tone points) to FILE, and
``scripts/decimator_plot.py FILE PNG`` draws them. ``make plots`` does both. The figure below
was made this way from the RTL, on the uncommitted tree, with the response written to
``/work/runs/helper_decimator3/response.txt``.

.. figure:: ../plots/decimator_response.png

   Magnitude response measured on the RTL by the decimator bench (Verilator). Mode 0 to
   256 kHz from the impulses, mode 1 to 4.5 kHz from the impulses and the folding-band tones.
   The impulse floor, the -90 dB line and the bands that fold into the passband are marked.

``pytest tests/test_decimator.py`` checks the model against a floating-point chain written
with the noble identities: impulses at every phase (every seventh in mode 1) and steps within
2 LSB in both modes, steps settling at exactly ±2^22 and 0, and a 1 kHz square wave whose
fundamental must be 4/pi times the designed gain to 2e-5. Doubling one of the first
half-band's taps or swapping the sign of one of the second's moves the impulse response by
more than 100 LSB in either mode, and the tests show the impulse test catches both. They
also check the rounding of mode 1's CIC samples and that the 16 held-back words cover the
response in each mode. The tests also check that the model and the RTL hold the
generated coefficients, and that an empty record, a code outside -1, 0, +1 or a record of
the wrong shape is refused.

The planted fault ``tests/faults/decimator_truncated.patch`` makes both half-bands truncate
in place of rounding. Applied to a copy of the tree, the bench gave 11,174 failures and the
row ``decimator_bench`` missed, while every other row was still met.

Behavioural view through the decimator
--------------------------------------

``tests/behavioural/run_behavioural.sh`` also connects the behavioural view to the decimator
as an SoC does (CLK, EN, CODE and VALID from the view, mode 0) and drives the -3 dBFS sine at
562.5 Hz. The testbench records DOUT on every DVALID and the code that the decimator takes on
every VALID edge, and the runner checks each word and its edge against the bit-exact model on
those codes. The words' SNDR in 2 kHz is read over the last 1,024 of 1,040 words. Beside it,
the noiseless loop model at the same parameters is run through the decimator model and read
alike. The run is described with its figures under Behavioural view, How it was
checked.

=========================================  ==========  ==========================================
Figure (2 kHz, 1,024 words)                Value       Source
=========================================  ==========  ==========================================
SNDR of the words                          88.68 dB    behavioural view and RTL, Icarus
SNDR of the codes that the words cover     88.68 dB    behavioural view
Words differing from the decimator model   0 of 1,040  behavioural view and RTL
SNDR of the words                          87.48 dB    loop model, noiseless, through the
                                                       decimator model
=========================================  ==========  ==========================================

The 1.2 dB between the view and the model is that of the codes alone (88.72 and 87.50 dB over
65,536 codes), because the model's own sine starts at another phase of the loop.

Transistor code records
-----------------------

``scripts/decimator_record.py CODES`` runs one corner's codes of the long transistor spectrum
(``build/spectrum/<corner>/codes.txt``, 8,192 codes after VALID, -3 dBFS on bin 9) through the
RTL and prints the SNDR in 2 kHz of the codes and of the words. ``make spectrum-decimator``
runs it for every corner folder that holds codes. It builds the decimator bench's Verilator
testbench once in ``build/decimator_record`` and checks every word against the model.

8,192 codes give only 128 words at 8 kS/s, too few to settle the filter and still read a
record. The record is therefore run three times in a row, so that from the second copy on the
words are those of the record's periodic extension, and the tone stays coherent because it
lies on bin 9. The 128 words whose centres (the filter's delay of 526 codes taken off) fall
on the second copy's codes 0 to 8,191 are read as one coherent record, with the tone on bin 9
and the band on 32 bins, as the codes are read. Aligning the words with the codes in this way
matters. Shifted by eight words either way, the same record loses 0.07 and 0.18 dB.

The reading was checked on a loop model record in the same format,
``tests/cases/decimator_record_model.txt`` (typical parameters, seed 1, written by the script
with ``--write-model``). ``pytest tests/test_decimator_record.py`` runs it through the RTL and
checks the reading against the long record, whose answer is known. The model's 65,536-code
record at the same parameters and seed loses 0.002 dB from codes to words (84.72 against
84.72 dB).

==============================================  ==========  ==========================
Figure (model record, 8,192 codes)              Value       Source
==============================================  ==========  ==========================
SNDR of the codes (product extractor)           84.62 dB    loop model
SNDR of the words, 128 words, three copies      84.63 dB    RTL, Verilator
Loss, codes less words                          -0.005 dB   RTL
==============================================  ==========  ==========================

``make spectrum-decimator`` read the five transistor records of ``make spectrum`` (whole
circuit, extracted core, circuit of commit 8903a71, run on 2026-12-24) through the RTL at
commit d86a2d5. It fails when no corner folder holds ``codes.txt``.

=========  ====================  ====================  ===========
Corner     Codes, SNDR (dB)      Words, SNDR (dB)      Loss (dB)
=========  ====================  ====================  ===========
tt         86.07                 86.03                 0.039
ss_cold    80.07                 80.08                 -0.015
ff_hot     83.43                 83.44                 -0.015
ss_hot     80.11                 80.11                 0.004
ff_cold    78.05                 78.04                 0.014
=========  ====================  ====================  ===========

The words keep the transistor codes' SNDR within 0.04 dB at every corner.
