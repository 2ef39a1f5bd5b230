Behavioural view
================

``breve_loop_behavioural`` (``behavioural/breve_loop_behavioural.sv``) stands in
for the macro when you simulate the SoC around the decimator without
transistors. It holds the sequencer's own RTL (``rtl/breve_seq.sv``), so EN,
CODE and VALID follow the product edge for edge, and the loop model's exact
per-clock update in real arithmetic with the typical loop parameters. The view
is for simulation only. It is not synthesised or signed off, and it must not be
added to a synthesis or flow file list.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Type
     - Description
   * - CLK
     - in
     - logic
     - 512 kHz clock. The loop decides on the rising edge
   * - EN
     - in
     - logic
     - Enable, asynchronous. Low holds the loop at zero and clears CODE and VALID
   * - INP, INN
     - in
     - real
     - Input pins in volts. Only INP - INN is used, with full scale 0.5 V
   * - CODE[1:0]
     - out
     - logic
     - 01 = +1, 00 = 0, 11 = -1, registered on the falling edge, 00 until VALID
   * - VALID
     - out
     - logic
     - High from the 34th rising edge after EN rises (2 + 32 clocks) until EN falls

You compile the view with ``rtl/breve_seq.sv``. Both Icarus (``iverilog
-g2012``) and Verilator (``--binary --timing``) accept it, and
``verilator --lint-only -Wall`` reports nothing. The view has no delays and no
timescale of its own.

How it works
------------

The input is sampled once a clock on the falling edge, and the sample is taken
as the input's mean over that clock period. For an input slow against the
clock the two agree to a gain error of (π f / fs)² / 6, 2.5e-5 at 2 kHz. Drive
the per-clock mean, as the bench does, when you need the model's codes exactly.

On each rising edge the view advances the state (x1i, x1, x2i, x2, y) over the
period just ended with the model's two exact steps. The old DAC level holds for
the DAC delay (105 ns), the charge error of a unit turning on and the DAC edge
terms are added at that instant, and the new level holds for the rest of the
period. The adder's pole is part of the state, so the whole 155 ns loop delay
is covered. Both integrators are clipped at their swing limits. y is then
compared with both thresholds, offsets included, and H and L go to the
sequencer, which registers CODE on the falling edge.

While the sequencer holds the integrators (INT_HOLD) or EN is low, the state is
held at zero, as the shorted capacitors hold it. The loop therefore leaves the
model's reset state on the edge that releases it, 16 edges before VALID. The
reals ``x1``, ``x2`` and ``y`` inside the view can be dumped with the waveforms.

The coefficients between the two markers in the view are written by
``scripts/behavioural_coefficients.py`` from
``tests/cases/loop_parameters_typical.json``. Run the script again after the
parameters change rather than editing the numbers. To simulate another
parameter set, such as one that the ``model`` bench measured at a corner, write
it into a copy with ``--view``. The bench's ``--parameters`` option does that in
its run folder.

How it was checked
------------------

``tests/behavioural/run_behavioural.sh`` checks that the view's coefficients
match the parameter file, then builds the testbench with Icarus and with
Verilator and runs each on one core. The testbench raises EN between two edges,
drives a -3 dBFS sine at 562.5 Hz as one mean a clock period (coherent on bin
72 of 65,536 codes), records CODE on every VALID clock, and checks that VALID
rises 34 edges after EN, that CODE is 00 while VALID is low and that EN low
clears both at once. It also records every input that the view integrated. The
runner then reads the codes with the product's extractor and runs the noiseless
loop model on the same inputs from the same release edge. The check passes when
the view's SNDR is within 1 dB of the model's on those inputs and its mean code
within 1e-4 FS. The runner exits non-zero on a missing tool, a failed build or
run, a failed testbench check, output it cannot read, two simulators whose
records differ, or a failed comparison. It prints ``codes_file``, one code a line
with ``#`` headers, which ``breve.extract.read_codes`` reads, for a decimator
bench.

The figures below are from one run of ``tests/behavioural/run_behavioural.sh``
with its default options on the uncommitted tree on 24 December 2026, which took
18.7 s of one core for both simulators and the model. The same figures came out
of the run described below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - SNDR in 2 kHz, 65,536 codes
     - 88.72 dB
     - behavioural view, Icarus and Verilator
   * - Third harmonic
     - -90.83 dBc
     - behavioural view
   * - Mean code
     - 0.000000 FS
     - behavioural view
   * - VALID after EN
     - 34 rising edges
     - behavioural view, both simulators
   * - SNDR, model on the view's inputs
     - 88.72 dB, 65,536 of 65,536 codes equal
     - loop model, noiseless
   * - SNDR and third harmonic, model on its own sine
     - 87.50 dB, -88.75 dBc
     - loop model, noiseless
   * - SNDR, model on its own sine with noise (seed 1)
     - 84.71 dB
     - loop model

The Icarus and Verilator records are identical byte for byte, and both equal the
model's codes on the same inputs. The model's own sine run drops 1,024 codes
after reset and starts the sine at another phase of the loop, and a noiseless
loop's SNDR moves by 1 to 2 dB from one record to the next, so the 1.2 dB
between 88.72 and 87.50 dB is expected. Only the run on the same inputs is a
like-for-like comparison. With the parameter set that the ``model`` bench
measured at tt in the ``make plots`` run, whose DAC edge terms are not zero, the
view again matched the model code for code (88.43 dB, Icarus only).

The runner then connects the view to the decimator (``rtl/breve_decimator.sv``) as
an SoC does, with CLK, EN, CODE and VALID from the view and mode 0, and runs the
same sine with Icarus, the cheaper of the two for this record. The testbench
records DOUT on every DVALID (1,040 words) and the code that the decimator takes
on every VALID edge, and fails a DVALID wider than one clock or an unknown DOUT.
The runner checks every word and its edge against the bit-exact decimator model
on those codes, reads the last 1,024 words in 2 kHz and sets them beside the
noiseless loop model's codes at the same parameters run through the decimator
model. It fails on a missing tool, a failed build or run, a failed check, a word
that differs or a figure it cannot read. The figures below are from one run of
the runner with its default options on the uncommitted tree on 24 December 2026,
which took 30.1 s of one core in all, the decimator run included.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - SNDR of the words in 2 kHz (``sndr_words_behavioural_db``)
     - 88.68 dB
     - behavioural view and decimator RTL, Icarus
   * - Words differing from the decimator model
     - 0 of 1,040
     - behavioural view and decimator RTL
   * - SNDR of the words in 2 kHz (``sndr_words_model_db``)
     - 87.48 dB
     - loop model, noiseless, through the decimator model

The words keep the view's SNDR (88.68 dB over the 65,536 codes that they cover),
and the 1.2 dB to the model is that of the codes alone, explained above.

The bench is not yet called by ``make test`` or CI. The view was not run against
transistors. Its faithfulness to the circuit rests on the model's agreement with
the whole circuit (datasheet, Performance).

What it leaves out
------------------

- Noise. The thermal and flicker noise of the model are not drawn, so the SNDR
  reads about 4 dB above the model's noisy figure at the same parameters.
- Mismatch and the spread of offsets. Only the two comparator offsets of the
  parameter set are applied.
- The third-harmonic mechanisms found in whole-circuit runs (design notes,
  Third harmonic: DAC edges taken from the comparators), beyond what the
  model's charge error and edge terms hold.
- Supply and temperature. One parameter set is used, and VDD, VSS and VREF are
  not ports. Power, bias settling and power-down current are not modelled.
- The input network. INP and INN are ideal voltages, without the 10 kOhm
  source resistance or the input's loading.
