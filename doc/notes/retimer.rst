DAC retimer: delay element and its cost
=======================================

The retimer (``spice/retimer.spice``) samples the comparators' H and L again in two kit
flip-flops (``sky130_fd_sc_hd__dfxbp_1``) at a fixed delay after the rising edge of the
gated clock, so that the DAC edges no longer carry the comparators' overdrive-dependent
decision time. Its delay must exceed the slowest decision at every corner, 3.7 ns at
ss_cold, 2.4 ns at tt and 1.6 ns at the ff corners in the whole-circuit runs (design notes,
The third harmonic), and it adds to the loop delay, which the model bench measures.

Failure 1: twelve delay buffers tripled the cost of every whole-circuit run
---------------------------------------------------------------------------

The first retimer delayed the clock through twelve ``clkdlybuf4s50_1`` cells. Its edges
were right, but the tt ``wake`` deck (340 us, 172.5 clocks) took 462.9 s of one core under
``/usr/bin/time -v`` (``signoff sim signoff/breve_loop.toml wake --corner tt`` on
23 December 2026), 2.68 s per clock against 0.496 s per clock before the retimer
(extraction cost note). The submitted CI run of that tree failed its spec group after
4146 s. A 140 us cut of the same deck, run by hand in ngspice, took 156.5 s with the chain,
39.6 s with the flip-flops clocked straight from CLKG and 34.9 s with no retimer (26,893,
9,726 and 10,055 time points). Cause: each buffer's slow inner stage holds the solver's
step to tens of picoseconds for the whole delay, at both clock edges, about 240 extra time
points a clock.

Failure 2: one RC section let the flip-flops switch before their clock
----------------------------------------------------------------------

An inverter driving one ``res_high_po`` unit (143 um by 0.35 um) into a 3.5 um MIM, then an
inverter and a buffer, gave 5.2 ns at tt and 8.2 ns at ss_cold to the delayed clock with a
50 ps step and cut the 140 us cut to 52.6 s. The model bench then failed at ss_cold
(``quantizer: wrong decision at overdrive step 3``) and at ff_cold. On the retimer bench at
ss_cold the retimed outputs came 0.1 to 3.3 ns *before* the delayed clock once the step was
capped at 1 to 100 ns, with either integration method, and right (0.48 ns after it) with a
50 ps cap. The same happened with the buffer replaced by three delay buffers, and with two
loaded inverters of about 3 ns a stage under the trapezoidal rule. Cause: a simulation
artefact, not the circuit: the RC node's slow, smooth ramp lets the step grow to hundreds
of picoseconds while the flip-flops are about to switch, and ngspice then resolves their
state wrongly. The chain had not shown it because its fast edges keep the step short.

Fix: four loaded inverters
--------------------------

The delay is four ``inv_1`` stages, each loaded by a 7.5 um by 7.5 um MIM (about 120 fF),
and a ``buf_1`` that gives both flip-flops a sharp edge. Each stage's edge is about 2 ns,
fast enough that the step stays short at the flip-flops. On the retimer bench with a 100 ns
step cap, both integration methods gave the retimed edges after the delayed clock at all
five corners, within 0.02 to 0.26 ns of the 50 ps run (the chain was 0.47 and 0.57 ns off
under the trapezoidal rule at ss_cold). The 140 us cut took 78.5 s (15,210 time points), half the chain's.

Delay from CLKG at half supply, retimer bench (``benches/cell/retimer.sp`` through
``signoff sim benches/mechanism/mechanism.toml retimer``, 50 ps step, run on
23 December 2026), with the slowest decision seen in the whole circuit:

=========  ==============  ===========  ===========  ===============
Corner     Delayed clock   HR rising    LR falling   Slowest decision
=========  ==============  ===========  ===========  ===============
tt         3.98 ns         4.25 ns      4.23 ns      2.4 ns
ss_cold    7.39 ns         7.87 ns      7.81 ns      3.7 ns
ff_hot     2.68 ns         2.88 ns      2.86 ns      1.6 ns
ss_hot     5.32 ns         5.77 ns      5.72 ns      not measured
ff_cold    3.37 ns         3.55 ns      3.53 ns      1.6 ns
=========  ==============  ===========  ===========  ===============

The model bench at five corners (``signoff sim signoff/breve_loop.toml model``, same day)
measures the DAC edge at the retimed controls as -0.005 to 0.006 ns per e-fold of
overdrive, with a rising-to-falling skew of 0.03 to 0.10 ns, and a loop delay of 206 ns at
ss_cold, as with the chain. The retimer draws about 0.5 uA from the supply at 512 kHz
(0.9 uW), mostly the four capacitors' charge.

Not done: the slowest decision at ss_hot was not measured in the whole circuit; the
``overdrive`` bench of ``benches/mechanism/mechanism.toml`` gives it on the comparators
alone.

Reset at the falling edge
-------------------------

Only the rising edge of CLKG needs the slow chain, but the falling edge used to ripple
through all four stages as well, for another 4 ns at tt and 7 ns at ss_cold after the
comparators had reset. Three transistors now pull the stages back together when CLKG falls.
An NMOS on ``clk_2`` and one on ``clk_4`` are driven by an unloaded ``inv_1`` of CLKG
(``clock_bar``), and a PMOS on ``clk_3`` is driven by CLKG itself. Each is 2 um by 0.15 um
(``nfet_01v8``, ``pfet_01v8``). All three are off while CLKG is high, so the rising edge and
its delay are those of the four loaded inverters. The NMOS on ``clk_2`` overpowers the
stage-2 pull-up until ``clk_1`` has risen (3.7 ns at ss_cold). At ss_cold ``clk_2`` and
``clk_4`` are low within 0.6 ns of the falling edge and ``clk_3`` is high within 1.2 ns
(retimer bench by hand, 50 ps step). That contention raises the retimer's mean supply
current from 0.50 to 0.53 uA at tt.

Delay from CLKG at half supply, retimer bench (``signoff sim benches/mechanism/mechanism.toml
retimer --corner tt,ss_cold,ff_hot,ss_hot,ff_cold``, 50 ps step, schematic, run on
24 December 2026). The last two columns come from the same decks run by hand with the step
capped at 100 ns (``tran 50p 2.2u 0 100n``, trapezoidal rule):

=========  =============  =========  ==========  ========  ================  ================
Corner     Delayed clock  HR rising  LR falling  Supply    HR and LR after   Without reset,
                                                 current   CLKD, 100 ns cap  100 ns cap
=========  =============  =========  ==========  ========  ================  ================
tt         4.00 ns        4.28 ns    4.25 ns     0.53 uA   0.27, 0.05 ns     0.27, 0.05 ns
ss_cold    7.43 ns        7.91 ns    7.85 ns     0.52 uA   0.49, 0.12 ns     0.51, 0.13 ns
ff_hot     2.70 ns        2.89 ns    2.88 ns     0.61 uA   0.18, 0.04 ns     0.18, 0.04 ns
ss_hot     5.36 ns        5.80 ns    5.75 ns     0.42 uA   0.51, 0.26 ns     0.49, 0.27 ns
ff_cold    3.38 ns        3.59 ns    3.56 ns     0.69 uA   0.18, 0.07 ns     0.20, 0.09 ns
=========  =============  =========  ==========  ========  ================  ================

The delays are within 0.04 ns of those without the reset, so the margins over the slowest
decisions do not change. The table's runs gave the three reset transistors no junction areas. With the areas of
their width added, as every MOSFET of the design has them, the same bench (``--out
build/retimer_check``, same day) moved every delay by at most 0.03 ns. With the 100 ns cap LR still follows the delayed clock by only
0.05 ns at tt and 0.04 ns at ff_hot, as it did without the reset.
In the 140 us wake cut below, the delayed clock came 4.07 to 4.08 ns after CLKG at tt and
every retimed edge 4.32 to 4.36 ns after it, never before the delayed clock, over 67 clocks.

Cost of the candidates
----------------------

Every candidate was measured on a 140 us cut of the tt ``wake`` deck. You build the cut from
the ``run.sp`` that ``signoff sim signoff/breve_loop.toml wake --corner tt`` leaves under
``spec/wake/tt/``. Set the stop time to 140 us, add ``rusage all`` after ``tran``, swap the
``dac_retimer`` text, keep the deck's own solver settings (trapezoidal rule, 100 ns step
cap, KLU) and run ``/usr/bin/time ngspice -b run.sp``. Other long simulations shared the
machine, and the same deck took between 32.5 and 46.7 s of CPU on the same day, so compare
CPU seconds only within one batch. Time points and Newton iterations repeat exactly from run
to run. The figures below come from one batch, two decks at a time, on 24 December 2026
(the deck as signoff writes it: extracted core, every other block from its schematic). The edge check is the retimer bench at the five corners with the 100 ns cap.

=====================================  ==========  ===========  ==========  =============
Candidate                              CPU         Time points  Newton      Edges after
                                                                iterations  CLKD, 5 corners
=====================================  ==========  ===========  ==========  =============
No retimer                             32.5 s      10,055       48,809      no flip-flops
Flip-flops clocked from CLKG           39.6 s      9,715        47,867      no delay
Four loaded inverters, no reset        64.0 s      15,203       77,754      yes
Reset, 2 um on stages 2 to 4 (chosen)  55.6 s      13,274       67,071      yes
Reset, 1.3 um on stages 2 to 4         59.2 s      13,484       68,740      yes
Reset, 0.84 um on stages 2 to 4        60.3 s      13,713       68,796      yes
Reset, 2 um on all four stages         60.8 s      13,252       67,553      yes
Reset, 3 um on all four stages         64.7 s      13,474       68,492      no (ff_cold)
NAND and NOR chain gated by CLKG       64.6 s      13,138       67,643      no (tt, ss_cold)
Starved ramp with a snap feedback      64.6 s      12,367       69,460      no (all five)
=====================================  ==========  ===========  ==========  =============

Counted by their delay from the last clock edge, the four loaded inverters without the
reset add about 2,800 time points within 50 ns of the rising edges of the cut and 2,750
within 50 ns of the falling edges, against the flip-flops clocked from CLKG. The reset leaves about 670 at the falling
edges. Of the points at the rising edges, about 1,200 fall between 4 and 6 ns, where the
DAC now switches on its own instead of together with the clock edge, and the rest are the
chain's own edges between 1 and 4 ns.

The whole tt ``wake`` deck (340 us, 172.5 clocks), run by hand side by side on
24 December 2026, took 153.6 s of one core with the reset and 170.0 s without it, 0.89 and
0.99 s per clock (33,733 and 38,687 time points). In another pair the deck without a
retimer took 85.9 s against 140.7 s with the reset, 0.50 and 0.82 s per clock.
With the reset, ``signoff sim signoff/breve_loop.toml wake --corner tt`` gave the same
figures as without it on the same day (valid after 65.27 us, mean 0.2500 FS), and 90.30 uW
against 90.22 uW.

The target of 0.5 s per clock, the cost without a retimer, was not reached. The DAC switching
at a fixed delay is an event of its own, about 18 time points a clock, and the rising-edge
chain cannot be shortened without failing the edge check (below).

Failed candidates
~~~~~~~~~~~~~~~~~

A MIM size below gives the side of a square capacitor.

Starved ramp with a snap feedback
  CLKG switches a 4.6 um MIM node onto an ``nfet_01v8`` of 0.42 um by 4 um with its gate at
  VDD, and once the detecting ``inv_1`` rises a short NMOS pulls the node to ground. With a
  50 ps step the retimed edges came 4.35 ns after CLKG at tt and 7.61 ns at ss_cold. With the
  100 ns cap they came before the delayed clock at all five corners, and the delayed clock
  itself came at 4.08 ns instead of 7.13 ns at ss_cold. Cause: the ramp is straight, so the
  step doubles to 1.4 ns, and ngspice takes the snap, the buffer and both flip-flops in a
  single step. The cut had the fewest time points (12,367) but 69,460 iterations.

NAND and NOR chain gated by CLKG
  ``nand2_1`` and ``nor2_1`` stages with one input on CLKG or its inverse and a 5.5 um MIM
  on each output, so that every stage resets in parallel at the falling edge. Retimed edges
  at 4.25 ns at tt and 8.36 ns at ss_cold with a 50 ps step. With the 100 ns cap LR fell
  0.03 ns before the delayed clock at tt and both came 0.04 to 0.08 ns before it at
  ss_cold. Cause: the last stage rises through the two series PMOS of the ``nor2_1``, an
  almost straight ramp that lets the step reach 0.6 ns at the buffer. The reset transistors
  on the inverter chain save the same falling-edge points without touching the rising path.

Reset on all four stages, 3 um
  Adding a PMOS on ``clk_1`` saved nothing (13,252 time points with 2 um), and with 3 um on
  every stage LR came 0.01 ns before the delayed clock at ff_cold with the 100 ns cap. It
  shows how narrow the edge check is for every four-stage chain.

Three loaded inverters
  Three stages with 8.7 um MIMs, the reset transistors and an ``inv_1`` in place of the
  buffer (4.10 ns at tt, 7.38 ns at ss_cold with a 50 ps step) put the retimed edges before
  the delayed clock at tt, ss_cold, ff_hot and ff_cold with the 100 ns cap. The cut was not
  run.

Shorter and tapered chains
  With the reset transistors and the 100 ns cap, each of these failed the edge check at one
  or more corners: two stages of 10.5 um, 12 and 8 um, or 12 and 4 um MIMs with the buffer,
  three stages of 9, 9 and 5 um, 9, 9 and 3 um or 10, 7 and 4 um with an ``inv_1``, and four
  stages tapered to 8, 8, 8 and 4 um, 8, 8, 8 and 3 um or 9, 9, 6 and 3 um. A smaller last
  stage made the check worse, not better. Their delays and cost were not measured.

Not done: the model bench (``signoff sim signoff/breve_loop.toml model``) and the overdrive
bench were not run with the reset, nor were the whole-circuit decks at the other corners.
The design has no layout yet. Two ideas were not tried. Clocking the flip-flops from a node
inside the clock buffer needs a new port on ``dac_retimer`` and ``breve_loop``. The kit's
delay cells (``dlygate4sd*``, ``dlymetal6s2s``, ``clkdlybuf4s*``) were only read, and each
has a slow inner stage like the chain of failure 1 rather than a sharp internal node.
