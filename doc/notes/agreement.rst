Model agreement bench
=====================

The agreement bench converts three DC inputs (-0.5, 0 and +0.5 FS) with the
whole circuit on transistors and compares each with the loop model at the same
input. The model takes the loop parameters measured on transistors at the same
corner, so the bench shows that the model stands for the circuit it was
measured on. The figure is the worst of the three differences between the
triangular-weighted means of 256 codes after VALID, in percent of full scale
(a mean code of 1.0 is full scale). The specification's limit is 0.5% FS.

How it runs
-----------

``scripts/agreement_bench.py`` is a command bench. For each input it writes
``benches/agreement.sp`` into its own folder (``minus``, ``zero`` and ``plus``
in the run folder), with signoff's header and cell netlist in place of the
deck's library and leaf netlists, the kit's standard cells and the levels in
``spice/`` by absolute path, and the sequencer's d_cosim library under the
project's root. The three ngspice runs go in parallel, one thread each. Then
the loop parameters are measured by ``breve.measure.measure_parameters`` in the
``parameters`` folder and written to ``parameters.json``, and
``breve.model.dc_mean`` gives the model's means with 16 release clocks and
seed 1.

The deck is the wake bench with a DC input: the same supply and reference
ramps, 10 kOhm per side, clock and enable edges, the sequencer in d_cosim
between kit buffers, KLU and a 100 ns step. It stops at 582 us, 3.4 clocks
after the last code it needs, and writes VALID and the two code bits with
``wrdata``.

Codes are read as the long spectrum reads them. The codes change half a clock
after each rising clock edge, so each is read a whole clock after its edge,
midway between two changes. The first code read is the decision taken on the
edge that raised VALID, and the integrators were released 16 edges before it,
which is what the model's ``release_clocks`` follows. The command fails when a
run exits non-zero or logs an ngspice error, when VALID never rises or falls
while the codes are read, when the run ends before the 256th code, when a code
reads 10, or when a loop parameter cannot be measured.

To run it while you work, use a scratch configuration that includes the
limits and copies the ``[spice]``, ``[library]`` and ``[[cell]]`` entries of
the sign-off configuration, with this bench::

   [[bench]]
   name = "agreement"
   command = "python3 scripts/agreement_bench.py"
   cell = ["bias_gen", "core", "ota2", "dac_ref", "dac_switch", "comparator",
           "threshold_ladder", "adder", "reset_switch", "clock_buffer"]
   minutes = 30

then::

   signoff sim CONFIG agreement --corner tt --out build/agreement/out -j 2

Every leaf cell must be listed in ``cell``, because ``$SIGNOFF_NETLIST`` holds
only the listed cells. It holds no kit standard cells either, unlike the
netlist that signoff gives a plain deck, so the deck keeps its ``.include`` of
the kit's ``sky130_fd_sc_hd`` SPICE and the command writes it with
``$PDK_ROOT`` expanded.

Results
-------

The figures below were printed by ``signoff sim`` at three corners, one corner
at a time, with the core's extracted netlist and every other block's schematic.
The loop parameters were measured in the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - -0.5 FS, transistors / model
     - 0 FS, transistors / model
     - +0.5 FS, transistors / model
     - error_pct_fs
   * - tt
     - -0.50103 / -0.50127
     - 0 / 0
     - 0.50115 / 0.50079
     - 0.036
   * - ss_hot
     - -0.49952 / -0.49939
     - 0 / 0
     - 0.49958 / 0.49921
     - 0.036
   * - ff_cold
     - -0.50206 / -0.50254
     - 0 / 0
     - 0.50218 / 0.50212
     - 0.048

The worst difference is about ten times inside the limit. Both means follow
the DAC's measured levels, which set the gain: the means at ±0.5 FS read 0.2%
high at tt and 0.4% high at ff_cold, where the DAC levels are 0.498 V and
-0.497 V. At 0 FS every one of the 256 codes is zero on transistors and in the
model, because y stays between the two thresholds at every decision. That input
therefore checks only that neither the comparator offsets nor the noise push
the loop out of its zero code.

Before the DAC was retimed, each corner took about 6 minutes of wall time and 15 to 17
minutes of CPU with the three runs in parallel: the three ngspice runs cost 260 to 345 s
each, about 1 s of one core per clock, and the eleven decks of the loop parameters about
35 s. The retimer raised the cost per clock (``doc/notes/retimer.rst``). Run one after
another, the three runs made this bench the longest path of a sign-off run on 8 cores:
the spec group took 1,480 s in CI's command on a clean clone at 29e6276, against 1,099 s
with the three side by side on the design of c1a47f9 (23 December 2026), so they stay
side by side.

Failures met
------------

No run failed at the three corners. Every input converted, VALID rose
65.27 us after EN as in the wake bench, and every parameter was measured.
