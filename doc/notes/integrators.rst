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

The loop benches close each OTA in its integrator with the kit's resistors and
capacitors and the next stage as load. The differential loop gain is taken by
voltage and current injection at the OTA inputs. The CMFB loop closes inside
the cell, so its gain is taken from how the output common mode follows VCM,
T = H/(1 - H). At tt this agreed with the loop gain found by freezing the
CMFB gate node (1.89 MHz and 55.7 degrees against 1.86 MHz and 57 degrees).

=====================  =======  =======  =======  =======  =======  =======
Figure                 ota1 tt  ota1 ss  ota1 ff  ota2 tt  ota2 ss  ota2 ff
=====================  =======  =======  =======  =======  =======  =======
Supply current (uA)    27.7     27.6     27.9     8.0      7.9      8.1
Loaded DC gain (dB)    40.4     40.2     40.2     35.8     35.7     35.7
Loop unity gain (MHz)  6.97     7.14     6.54     4.51     4.63     4.22
pm_deg                 67.1     66.8     67.6     85.4     85.2     85.8
CMFB unity gain (MHz)  1.91     1.93     1.84     0.82     0.82     0.81
cm_pm_deg              55.7     57.7     54.1     90.5     92.2     89.0
Tail node (V)          0.455    0.419    0.502    0.430    0.395    0.474
=====================  =======  =======  =======  =======  =======  =======

The ss column is ss at 1.62 V and 0 C, the ff column ff at 1.98 V and 70 C.
At ss_cold every device in both OTAs stays saturated with OTA1 outputs at
1.216 V and 0.698 V and OTA2 outputs at 1.170 V and 0.606 V. In OTA1 the
folding sources have 0.29 of the input pair's gm and the sinks 0.11.
Power-down current at ff and 70 C is 2 nA (ota1) and 0.8 nA (ota2).

The reset switch measures 6.9 kOhm at 0.9 V at tt (25 kOhm at ss_cold),
discharges 20 pF from 0.4 V to 0.4 mV in 1.2 us at tt (3.7 us at ss_cold)
and leaks 0.46 pA at ff and 70 C with its ends 0.4 V apart.

Known limits
------------

OTA2 has 35.8 dB of loaded gain at tt. No gain figure was set for it.
OTA1's gain has about 0.4 dB of margin over 40 dB.
The CMFB sense pairs are not degenerated, so at a full ±0.25 V swing the
output common mode moves by up to 60 mV.
The benches read the tail and fold nodes by their schematic names
(``xdut.tail``, ``xdut.fp``), which an extracted netlist must keep.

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
