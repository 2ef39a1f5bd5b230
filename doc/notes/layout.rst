Core layout
===========

OTA1 half
---------

``layout/ota1.tcl`` draws the cell ``ota1`` when the core script sources it.
Every device is a kit ``magic::gencell`` placed at explicit coordinates, and
the devices sit in rows. From the bottom up there are the two input pair rows,
the tail row, one NMOS row with the bias mirrors, the cascodes and the
common-mode sense pairs, and then three PMOS rows in one n-well: the folding
sources, the trim sources with the bias and CMFB diodes, and the cascodes with
the cascode diode and the bias clamps. Matched pairs are placed symmetrically
in their row: MSP/MSN, MNCP/MNCN, the CMFB pairs and their tails about the NMOS
cascode diode, MXP/MXN about the CMFB diodes MDG/MDD, and MCP/MCN about the
PMOS cascode diode. MTP and MTN sit side by side.

Between two rows runs a channel. Its lower half holds one metal2 track for each
gate net of the row below, its upper half one track for each source and drain
net of the row above, and a tie strip separates the halves. Every strip and
gate rises or drops on metal1 to its track, and sources on VSS or VDD land on
the tie strip instead. Two nets whose spans do not overlap can share one track
height, and the script stops with an error if they come closer than 0.4 um.
Nets that appear in more than one channel run on metal1 trunks in the columns
at both sides of the cell, 0.6 um apart; those on the right start above the
input pair and run beside the shorter rows. A diode-connected PMOS has its drain
strapped to its gate pads, so its drain needs no track. No metal3 or
higher is used. P-type ties run in the channels between the NMOS rows and
n-type ties in the well, so every diffusion lies within 15 um of a tie.

The input pair has ten units per side, each of four fingers of 12.5 um by
2 um (W = 50 um), in two rows of 42 fingers on one diffusion each:

=====  ====================  ========================
Row    Units, left to right  Meaning
=====  ====================  ========================
1      A B B A A B B A A B   A is M1 (INP, drain FN)
2      B A A B B A A B B A   B is M2 (INN, drain FP)
=====  ====================  ========================

The tail lies on every other strip and each unit's drain between its finger
pairs. Both halves have the same centroid over the two rows. A dummy finger
with its gate on VSS ends each row. The four fingers of a unit share one poly
bar with exactly one contact, and no poly joins two units, so a missing contact
leaves that unit's gate open.

The tail MT is one row of 19 fingers of 2 um by 4 um. It keeps the 19 units
that the integrator figures were made with: 9.5 uA per input side, and 27.7 uA
for the whole OTA against its 28 uA budget.

Pads
~~~~

Each port is a metal2 pad of 0.8 um by 0.8 um on the top edge. The core script
reads them from ``ota1_pin`` and the cell size (103.97 um by 73.43 um) from
``ota1_size``.

==========  ================  ==========  ================
Port        Pad x (um)        Port        Pad x (um)
==========  ================  ==========  ================
INN         0.20 to 1.00      BIAS_EN     89.16 to 89.96
INP         3.20 to 4.00      IBIAS       91.96 to 92.76
VSS         6.20 to 7.00      OUTN        94.76 to 95.56
VCM         9.20 to 10.00     VDD         97.56 to 98.36
BIAS_ENB    12.00 to 12.80    OUTP        100.56 to 101.36
==========  ================  ==========  ================

Every pad spans y = 72.63 um to 73.43 um.

Schematic changes for the drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============  ===========================  ==================================
Device          Was                          Now
==============  ===========================  ==================================
M1, M2          W = 500, L = 2, nf = 10      M1A to M1J, M2A to M2J, each
                                             W = 50, L = 2, nf = 4
MD1 to MD4      (none)                       W = 12.5, L = 2, TAIL, VSS, TAIL
MCP, MCN        nf = 1                       nf = 12 (W = 30, L = 1)
MNCP, MNCN      nf = 1                       nf = 4 (W = 10, L = 1)
MT              comment "tail 18 units"      comment states 19 units, 19 uA
==============  ===========================  ==================================

On the schematic after these changes, ``int1_loop`` at tt gave pm_deg = 66.5
and cm_pm_deg = 51.2, and ``noise`` at tt gave 11.77 uVrms.

Results
~~~~~~~

A scratch configuration of kind analog with the five corners of the core's
limits signed the cell off (SIGNOFF PASS):

=========================  ======================================
Check                      Result
=========================  ======================================
DRC, KLayout and Magic     clean
LVS                        matched
Area                       7,638 um2
Supply current, extracted  27.5 uA (ss_cold) to 27.9 uA (ff_hot)
=========================  ======================================

The supply current comes from an operating point of the extracted cell with
1 uA drawn from IBIAS. With the core drawn from both halves and extracted,
``int1_loop`` gave pm_deg = 62.1 (ss_hot) to 63.3 (ff_cold) against 66.5 on
the schematic at tt, and cm_pm_deg = 48.1 (ff_hot) to 54.6 (ss_cold). The
wiring capacitance lowers the loop unity gain at tt from 7.17 MHz to 6.46 MHz.
``noise`` at tt gave 11.77 uVrms on the extracted core.

The planted fault ``tests/faults/core_gate_contact.patch`` leaves out the gate
contact of one INP unit in row 1. Applied to a copy of the tree, it fails LVS
(eight groups of nfet_01v8_lvt in the layout against seven in the schematic,
one of them on a floating gate net), and the same copy without it matches.

The half takes 7,638 um2, most of the 10,000 um2 that breve-loop architecture
(Blocks) allows the whole core. The input pair with its dummies, ties and
channels takes about 3,400 um2, and the channels with their tie strips take
nearly half the height, because every net stays on metal1 and metal2.

Design failures
~~~~~~~~~~~~~~~

Finger width off the grid
  The first pair had eight units per side of four 15.625 um fingers. The
  generator drew 15.63 um, so each side was 500.16 um wide and the gate
  contacts broke licon.14 and li.3. Fingers of 12.5 um in units of 50 um fixed
  it.

Latch-up distance
  With ties only under the pair and below the well, Magic reported 90 LU.2 and
  38 LU.3 errors. A tie strip now runs in most channels.

Gate and drain track of one net
  A net with a gate track and a drain track in the same channel got a single
  track, and its gate risers crossed the tie strip. The two halves of a channel
  now keep their own tracks.
