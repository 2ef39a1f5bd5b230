Integrator cells
================

The two integrator OTAs (``ota1``, ``ota2``) are fully differential folded
cascodes with an nfet_01v8_lvt input pair, pfet_01v8 folding sources, lvt
PMOS cascodes and cascoded nfet_01v8 sinks. Every bias comes from the 1 uA
that bias_gen pulls out of IBIAS through a pfet_01v8 diode. Each folding
source is split into a fixed pfet_01v8 part mirrored from that diode and an
lvt trim part whose gate is driven by the common-mode feedback. The feedback
uses one lvt sense pair per output against VCM, so the outputs see no
resistive load. With BIAS_EN low every bias gate is clamped to its rail.
``reset_switch`` is a transmission gate of lvt devices.

Ports
-----

========  =====================================================
Port      Function
========  =====================================================
VDD, VSS  Supplies
BIAS_EN   High runs the bias, low clamps every bias gate
BIAS_ENB  Complement of BIAS_EN
IBIAS     1 uA sunk by bias_gen out of a pfet_01v8 diode
VCM       Output common-mode target (VREF)
INP, INN  Summing nodes, OUTP rises when INP rises above INN
OUTP      Positive output
OUTN      Negative output
========  =====================================================

``reset_switch`` has VDD, VSS, HOLD, HOLDB, A and B, and closes A to B
while HOLD is high.

Results
-------

The signoff benches ``int1_loop`` and ``int2_loop`` close each OTA in its
integrator, built from the level's own resistors and capacitors, with the
next stage as load (OTA1 as part of ``core``, with the DAC switches on its
summing nodes). The differential loop gain is taken by voltage and current
injection at the OTA inputs. The CMFB loop closes inside the cell, so its gain
is taken from how the output common mode follows VCM, T = H/(1 - H). At tt
this agreed with the loop gain found by freezing the CMFB gate node, in a
first-cut bench of OTA1 alone (1.89 MHz and 55.7 degrees against 1.86 MHz and
57 degrees). The table gives the figures of the last CI run, on the schematic.

======================  =======  =======  =======  =======  =======  =======
Figure                  int1 tt  int1 ss  int1 ff  int2 tt  int2 ss  int2 ff
======================  =======  =======  =======  =======  =======  =======
Loaded DC gain (dB)     42.8     41.6     43.8     39.7     38.5     40.8
Loop unity gain (MHz)   7.05     5.64     8.79     6.12     4.61     8.10
pm_deg                  66.9     67.1     66.7     79.5     80.6     78.2
CMFB unity gain (MHz)   2.01     1.70     2.36     1.18     0.90     1.53
cm_pm_deg               51.2     54.8     48.4     82.0     87.4     76.6
======================  =======  =======  =======  =======  =======  =======

The ss column is ss_cold (1.62 V, 0 C, resistors and capacitors high) and the
ff column ff_hot (1.98 V, 70 C, low). OTA1 draws 27.7 uA and OTA2 8.0 uA at
tt. In the first-cut bench of each OTA alone, every device in both OTAs stayed
saturated at ss_cold with OTA1 outputs at 1.216 V and 0.698 V and OTA2
outputs at 1.170 V and 0.606 V, the input pair's tail sat at 0.42 V (OTA1) and
0.40 V (OTA2), and in OTA1 the folding sources had 0.29 of the input pair's gm
and the sinks 0.11. Power-down current at ff and 70 C was 2 nA (ota1) and
0.8 nA (ota2). That bench was replaced by the two signoff benches above.

The reset switch measures 6.9 kOhm at 0.9 V at tt (25 kOhm at ss_cold) and
discharges 20 pF from 0.4 V to 0.4 mV in 1.2 us at tt (3.7 us at ss_cold)
(``scripts/run_cell_bench.sh reset_switch``). It leaks 0.46 pA at ff_hot with
its ends 0.4 V apart (``scripts/run_cell_bench.sh reset_switch_leak ff_hot``).

Known limits
------------

OTA2 has 39.7 dB of loaded gain at tt in its integrator. No gain figure was
set for it. OTA1's loaded gain has 1.6 dB of margin over 40 dB at ss_cold.
The CMFB sense pairs are not degenerated, so at a full ±0.25 V swing the
output common mode moves by up to 60 mV.

Design failures
---------------

Narrow-width mirror error
  A W = 1 um IBIAS diode mirrored into a single W = 8 um folding source gave
  5.1 uA instead of 8 uA, and the output common mode fell to 0.56 V. Every
  mirror now uses fingers of one unit width (nf).

Fold node too low
  The lvt cascode-bias diode (W = 0.5 um, L = 20 um) was so strongly
  inverted that the fold nodes sat 0.6 V below VDD, which leaves no room
  for the output swing at 1.62 V. Widening it to 2.2 um put them about
  0.33 V below VDD at ss_cold.

CMFB gate pole
  Raising the trim share to five units at L = 8 um put a pole at the CMFB
  gate near the loop's unity gain, and cm_pm_deg fell to 45. The CMFB diode
  and trim sources are now L = 4 um, which gives 54 to 58 degrees.

Folding source at the saturation edge
  At ss_cold with OUTP at 1.2 V the fixed folding source had Vds 5 mV below
  Vdsat. Shortening it from L = 8 um to 6 um lowered its Vdsat.

Model bin
  An nfet_01v8 cascode-bias diode at L = 25 um found no model bin (the
  longest is 20 um), so it is now L = 20 um.

Cascode diode at the edge of the model bins
  OTA2's NMOS cascode diode was W = 0.42 um, L = 20 um. In the whole-circuit
  run at ss_cold the operating point failed with a singular matrix at that
  device's internal drain node, although the integrator bench alone had passed.
  W = 0.5 um, as in OTA1, fixed it; the cascode gate moves by a few millivolts.
