Digital layout flow
===================

The sequencer (``rtl/breve_seq.sv``, top ``breve_seq``) and the decimation filter
(``rtl/breve_decimator.sv``, top ``breve_decimator``) are placed and routed by the kit's
stock OpenROAD flow on sky130hd. ``flow/run.sh DESIGN`` runs the flow for one of them from
an empty folder, checks the final GDS in KLayout and, at the same time, in Magic, and times the routed design at
a slow and a fast corner. Each design has its own settings, ``flow/DESIGN.mk`` and
``flow/DESIGN.sdc``. You run both with ``make flow``. The work folder and logs of each are
in ``build/flow/DESIGN``. The sequencer sits inside the macro, and the decimator is a soft
block that the SoC places in its own digital domain, so the two are routed apart rather
than in one digital top.

Set-up of the sequencer
-----------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Setting
   * - Die, core
     - 60 x 60 um, core 5.52 to 54.74 um by 5.44 to 54.4 um, placement density 0.60
   * - Clock
     - 1953.125 ns (512 kHz), setup uncertainty 0.2 ns, hold uncertainty 0.05 ns
   * - Ports
     - EN, H and L driven by buf_4, 20% of the period as input and output delay,
       10 fF on each output
   * - Repair corners
     - ss, 100 C, 1.60 V and ff, -40 C, 1.95 V, hold margin 0.05 ns
   * - Timing corners
     - ss with maximum RC and ff with minimum RC, one Liberty in each OpenROAD
       session, 5% derate (0.95 early, 1.05 late)
   * - Threads
     - 2

EN clears every register and is released through the two-stage synchroniser, so the
hold (removal) checks from EN are false paths. Recovery is still timed.

Set-up of the decimator
-----------------------

The decimator keeps the sequencer's clock, derates, repair corners and cells kept out, with
these differences.

.. list-table::
   :header-rows: 1

   * - Item
     - Setting
   * - Reader
     - slang (``SYNTH_HDL_FRONTEND = slang``), because the stock Verilog-2005 reader
       refuses the design's SystemVerilog
   * - Floorplan
     - Sized by the flow from the synthesised area, 30% utilization, placement density
       0.45, which keeps the detailed router's repair passes short
   * - Ports
     - EN, VALID, CODE and MODE driven by buf_4, with half the period as input delay
       because CODE and VALID leave the sequencer on the falling edge. DOUT and DVALID
       have 20% of the period as output delay and 10 fF
   * - Global routing
     - No timing repair (``SKIP_INCREMENTAL_REPAIR``), because setup slack is about half
       the period. Hold is repaired after clock tree synthesis
   * - Threads
     - 4. Eight competed with the agreement bench's runs and made CI longer (below)

Figures
-------

The script prints these figures, and it fails when the flow stops, when a report or log
is missing, or when a figure can't be read.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``violations``
     - Sum of the four counts below
   * - ``route_violations``
     - Markers left by the detailed router (``5_route_drc.rpt``), which must agree
       with the router's closing count
   * - ``antenna_violations``
     - Net and pin antenna violations after routing
   * - ``klayout_drc_violations``
     - The flow's KLayout deck on the final GDS (metal, via and grid rules)
   * - ``magic_drc_violations``
     - The kit's full Magic deck on the final GDS
   * - ``slack_slow_ns``, ``slack_fast_ns``
     - Worst of setup and hold slack at each corner, also printed apart as
       ``setup_slack_*`` and ``hold_slack_*``
   * - ``area_um2``, ``utilization_percent``
     - Cell area of the routed design and its share of the core area, at the slow
       corner's session

Results
-------

The sequencer's last run (``bash flow/run.sh breve_seq`` at commit 663a082) gave 0
violations of every kind, a slack of 0.625 ns at the slow corner and 0.155 ns at the fast
one, and 672 um² of cells at 28% utilization. Both slacks are hold slack on the
synchroniser. Setup slack is about 584 ns at both corners, set by the half-period paths
into and out of the falling-edge decision flops. The whole script takes about 65 s.

The decimator's last run (``bash flow/run.sh breve_decimator`` at commit 24f37cd) gave 0
violations of every kind, a slack of 0.547 ns at the slow corner and 0.105 ns at the fast
one, both hold, and 75,365 um² of cells at 34% utilization. Setup slack is about 950 ns.
The script took 652 s with six other single-thread jobs on the eight cores, of which the
detailed router took 276 s, global routing 61 s, the KLayout deck 81 s and Magic's deck
about 100 s. The first routed version of the decimator, which had three more half-band
stages for its ECG mode, took 97,600 um² and 1,335 s, 946 s of it in the detailed
router. The ECG mode now runs through the same stages with a longer CIC, which cut the
flops from 1,759 to 1,045.

Failures met
------------

**Poly contact overlap in four cells.** Magic found 16 licon.8a errors (poly overlap of
a poly contact below 0.08 um) in the first routed GDS, two in each of the eight
port buffers, which hold repair had made clkdlybuf4s15_1. The KLayout deck did not
see them, because it checks metal and via rules only. The flow streams its own copy of
the cell layouts, and in that copy a2111oi_0, buf_16, clkdlybuf4s15_1 and
clkdlybuf4s18_1 break licon.8a. The kit's copy of the same four cells is clean. The
four cells are now in ``DONT_USE_CELLS``, and Magic's deck runs on every flow.

**Both flows stopped at the floorplan under make -j.** Once ``make test`` ran pytest beside
the sign-off runs with ``make -j 2``, the flow's own make inherited the parent's job server
through ``MAKEFLAGS`` and built its steps out of order. Both designs stopped with ``No rule
to make target 2_1_floorplan.sdc`` in CI at commit e9690a1. ``flow/run.sh`` now unsets
``MAKEFLAGS``, ``MFLAGS`` and ``MAKELEVEL`` before it calls the flow, and the sequencer's
flow then ran clean under a parent ``make -j 2``.

**The decimator's flow set the length of CI.** In CI at commit ae9b552 the decimator's flow
started 511 s into the sign-off run's benches, after every corner bench, and took 752 s on
four threads with Magic's deck after it, so the benches took 1,522 s against 954 s without
it and CI took 1,972 s. The flow was then given eight threads, and Magic's deck now runs beside the
KLayout deck. In CI at commit 4dc9268 that was slower, 2,059 s in all: the eight threads
competed with the agreement bench's runs, which took 1,127 s at tt against 730 s before, and
the sequencer's flow took 240 s against 60 s. The flow is back on four threads, with Magic's deck still beside the
KLayout deck.

signoff starts a configuration's benches in the order of its rows, and the decimator's rows
came after every locked row. The flow now has a configuration of its own,
``signoff/decimator_flow.toml``, and ``make test`` runs pytest and every configuration side
by side, so the routing starts with the macro's corner benches. In CI at commit f2dbd48
(24 December 2026) the macro's benches took 1,154 s, every configuration ended in SIGNOFF
PASS, and the whole of ``.ci/run`` took 1,524 s on 8 cores, inside the 30-minute aim.
