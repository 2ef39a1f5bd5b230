Sequencer layout flow
=====================

The sequencer (``rtl/breve_seq.sv``, top ``breve_seq``) is placed and routed by the
kit's stock OpenROAD flow on sky130hd. ``flow/run.sh`` runs the flow from an empty
folder, checks the final GDS in KLayout and Magic, and times the routed design at a
slow and a fast corner. You run it with ``make flow``. Its work folder and logs are in
``build/flow``.

Set-up
------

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

Results
-------

The last run gave 0 violations of every kind, a slack of 0.625 ns at the slow corner
and 0.155 ns at the fast one. Both are hold slack on the synchroniser. Setup slack is
about 584 ns at both corners, set by the half-period paths into and out of the
falling-edge decision flops. The whole script
takes about 90 s, of which the flow takes about 85 s.

Failures met
------------

**Poly contact overlap in four cells.** Magic found 16 licon.8a errors (poly overlap of
a poly contact below 0.08 um) in the first routed GDS, two in each of the eight
port buffers, which hold repair had made clkdlybuf4s15_1. The KLayout deck did not
see them, because it checks metal and via rules only. The flow streams its own copy of
the cell layouts, and in that copy a2111oi_0, buf_16, clkdlybuf4s15_1 and
clkdlybuf4s18_1 break licon.8a. The kit's copy of the same four cells is clean. The
four cells are now in ``DONT_USE_CELLS``, and Magic's deck runs on every flow.
