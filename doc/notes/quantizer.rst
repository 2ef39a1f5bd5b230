Quantizer cells
===============

The quantizer is built from four leaf cells. The adder sums the two integrator
outputs onto y, the threshold ladder sets the two thresholds from VREF, and two
comparators decide y against +Vth (H) and -Vth (L) on the rising edge of the
gated clock from the clock buffer.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports, in order
     - Notes
   * - ``adder``
     - VSS VCM X1P X1N X2P X2N YP YN
     - 143 kOhm res_high_po_0p35 units per side: 7 from X1, 10 from X2 and 20 from
       VCM, so w1 = 0.488 and w2 = 0.341. Every resistor body is on VSS.
   * - ``threshold_ladder``
     - VDD VSS BIAS_EN BIAS_ENB VREF TH TL
     - 72 equal res_high_po_0p69 units from VREF to an NMOS switch on BIAS_EN, with TH
       after 3 units and TL after 5. VDD and BIAS_ENB are not used inside the cell.
   * - ``comparator``
     - VDD VSS BIAS_EN BIAS_ENB IBIAS CLK INP INN REFP REFN Q QB
     - Resistive-load preamplifier (gain 4), regenerative latch reset while CLK is low,
       buffered NAND SR latch. Q is held low while BIAS_EN is low.
   * - ``clock_buffer``
     - VDD VSS CLK EN CLKG
     - NAND(CLK, EN) followed by three inverters, so CLKG = CLK and EN.

Comparator H takes REFP = TH and REFN = TL, and comparator L takes REFP = TL and
REFN = TH. Q is high when (INP - INN) > (REFP - REFN).

Results at tt
-------------

The figures below are from the schematic benches in ``benches/cell`` at tt, 1.8 V,
27 C, unless a corner is named.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Bench
   * - w1, w2 (differential, from x1 and x2 to y)
     - 0.488, 0.341
     - adder
   * - Pole at y with both comparators as load
     - 48 ns (x1 path), 49 ns (x2 path)
     - adder
   * - Input resistance of X1P, X2P
     - 1.96 MOhm, 2.18 MOhm
     - adder
   * - TH, TL, TH - TL
     - 0.860 V, 0.835 V, 24.7 mV
     - threshold_ladder
   * - Current from VREF, on and off
     - 2.98 uA, 1.7 pA
     - threshold_ladder
   * - TH - TL within 1% after BIAS_EN rises
     - 8.9 ns
     - threshold_ladder
   * - Wrong decisions 2 mV or more from each threshold
     - 0 of 10 (H), 0 of 10 (L)
     - comparator
   * - Input-referred offset, no mismatch (0.5 mV steps)
     - -0.25 mV (H), +0.25 mV (L)
     - comparator
   * - CLK to Q and QB, 0.5 mV overdrive
     - 1.66 ns, 1.92 ns
     - comparator
   * - CLK to Q and QB, 20 mV overdrive
     - 1.33 to 1.62 ns
     - comparator
   * - Current from VDD per comparator, including the 1 uA IBIAS diode
     - 3.50 uA
     - comparator
   * - CLK to Q and QB at ss_cold, 0.5 mV overdrive (0 wrong decisions)
     - 2.40 ns, 2.81 ns
     - comparator at ss_cold
   * - Comparator current with BIAS_EN low at ff_hot
     - 8.2 nA
     - comparator_powerdown at ff_hot
   * - CLK to CLKG, rise and fall, into 30 fF
     - 1.11 ns, 1.32 ns
     - clock_buffer
   * - CLKG 10 to 90% edges, rise and fall
     - 0.36 ns, 0.28 ns
     - clock_buffer
   * - Clock buffer current, running and with EN low
     - 98 nA, 0.27 nA (7.2 nA at ff_hot)
     - clock_buffer at tt and ff_hot

Each bench is written at tt, and ``scripts/run_cell_bench.sh NAME CORNER`` runs it at ss_cold or ff_hot with the sign-off corner's models, supply and temperature. Only the typical corner was run for the adder and the ladder. Mismatch was not run.

Design failures met
-------------------

Comparator hysteresis from the SR latch
   The first version fed the latch outputs straight into the NAND SR latch and
   decided high 4 mV or more below the threshold. The series NMOS of each NAND
   loads its latch output with a channel capacitance that depends on the stored
   state, so the latch favoured the previous decision. Two equal inverters are
   now placed between each latch output and the SR latch, and the offset is
   within the 0.5 mV step of the bench.

Metastable SR latch in power-down
   With the clock held low, the DC solution left the symmetric SR latch halfway,
   and a transient that starts there stays there. The comparator then drew 94 uA
   at its operating point. The QB gate is now a NAND3 with BIAS_EN as its third
   input, so Q is held low whenever BIAS_EN is low and the power-down state is
   defined.

Leakage of short pfet_01v8_lvt at ff, 1.98 V, 70 C
   A pfet_01v8_lvt of W = 0.42 um and L = 0.35 um leaks 266 nA when off, against
   16 nA at L = 0.5 um and 1.3 nA at L = 1 um. With L = 0.35 um the comparator drew
   1.06 uA in power-down, and the IBIAS clamp would have taken about a quarter of
   the 1 uA bias in normal operation. Every lvt PMOS of the static gates and the
   clamp now has L = 1 um, and the latch PMOS have L = 0.5 um.

Adder pole set by the resistor's own capacitance
   res_high_po carries 0.106 fF/um2 to the substrate in the model. With 0.69 um
   wide units the distributed capacitance put the y pole at 167 ns. The units are
   now res_high_po_0p35, which need a quarter of the area for the same resistance,
   and the pole is 48 ns. Note that the narrow units match less well, which is
   acceptable because the model measures w1 and w2 from the transistor run.
