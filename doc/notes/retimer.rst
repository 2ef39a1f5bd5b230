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
