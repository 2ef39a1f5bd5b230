Core layout
===========

OTA1 half
---------

``layout/ota1.tcl`` draws the cell ``ota1`` when the core script sources it.
The cell is 58.17 um wide and 126.41 um tall, so it stands beside the DAC half
(130.67 um) without adding to the core's height. Every device is a kit
``magic::gencell`` placed at explicit coordinates, and the devices sit in rows.
From the bottom up there are the four input pair rows, two tail rows, two NMOS
rows and five PMOS rows in one n-well:

======  ===================================================================
Row     Devices, left to right
======  ===================================================================
T1      MT (10 fingers)
T2      MCL5, MNB, MT (9 fingers)
N1      MSP, MNCP, MNNC, MNCN, MSN
N2      MNPC, MAT, MAO, MAR, MBR, MBO, MBT, MCL6
P1      MTP (4 fingers), MTN (3 fingers)
P2      MTN (4 fingers), MTP (3 fingers)
P3      MPN, MXP (3 fingers), MDG, MDD, MXN (3 fingers)
P4      MCL2, MXN (2 fingers), MPPC, MXP (2 fingers), MCL1
P5      MPNC, MCP, MPB, MCN, MCL3, MCL4
======  ===================================================================

Matched pairs are placed symmetrically: MSP/MSN and MNCP/MNCN about the NMOS
cascode diode MNNC, MAT, MAO and MAR mirrored by MBT, MBO and MBR, MXP/MXN
about the CMFB diodes MDG/MDD in P3 and about MPPC in P4, and MCP/MCN about
MPB. The folding sources MTP and MTN and the
trim sources MXP and MXN are each split over two rows and crossed, so each
device has fingers on both sides of the cell. The split parts are parallel
devices, which LVS merges, so the schematic keeps one device for each.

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
higher is used. P-type ties run in the channels of the NMOS rows and n-type
ties in the well, so every diffusion lies within 15 um of a tie.

Input pair
~~~~~~~~~~

The input pair has ten units per side, each of four fingers of 12.5 um by
2 um (W = 50 um), in four rows of 22 fingers on one diffusion each:

=====  ====================  ========================
Row    Units, left to right  Meaning
=====  ====================  ========================
4      A B B A A             A is M1 (INP, drain FN)
3      B A A B B             B is M2 (INN, drain FP)
2      B A A B B
1      A B B A A
=====  ====================  ========================

The tail lies on every other strip and each unit's drain between its finger
pairs. Both halves have the same centroid in x and in y over the four rows. A
dummy finger with its gate on VSS ends each row. The four fingers of a unit
share one poly bar with exactly one contact, and no poly joins two units, so a
missing contact leaves that unit's gate open.

Rows 2 and 4 are drawn with their gate bars and contacts below the diffusion.
Rows 1 and 2 then share one gate channel (INP, INN and VSS for the dummies),
rows 2 and 3 one drain channel, and rows 3 and 4 another gate channel. In a
shared gate channel the contacts of the lower and the upper row sit one strip
apart, so their risers never meet. The gate channels hold no tie strip, because
risers from both sides cross them, so each pair row has a tie on one side only.
Its far diffusion edge lies about 14.7 um from the tie's contacts, inside the
15 um latch-up distance.

The pair row (50.67 um) and the six trunks beside it (VSS, TAIL, FN, FP, INP
and INN) set the cell's width. The pair with its ties and channels takes the
lower 66.1 um of the cell, about 3,840 um2.

The tail MT keeps the 19 units that the integrator figures were made with
(9.5 uA per input side, and 27.7 uA for the whole OTA against its 28 uA
budget), drawn as rows of 10 and 9 fingers of 2 um by 4 um.

Pads
~~~~

Each port is a metal2 pad of 0.8 um by 0.8 um on the top edge. The core script
reads them from ``ota1_pin`` and the cell size from ``ota1_size``.

==========  ================  ==========  ================
Port        Pad x (um)        Port        Pad x (um)
==========  ================  ==========  ================
INN         0.20 to 1.00      BIAS_EN     45.26 to 46.06
INP         3.20 to 4.00      IBIAS       48.06 to 48.86
VSS         6.20 to 7.00      OUTN        50.86 to 51.66
VCM         9.20 to 10.00     VDD         53.66 to 54.46
BIAS_ENB    12.00 to 12.80    OUTP        56.66 to 57.46
==========  ================  ==========  ================

Every pad spans y = 125.61 um to 126.41 um.

Schematic changes for the drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============  ===========================  ==================================
Device          Was                          Now
==============  ===========================  ==================================
M1, M2          W = 500, L = 2, nf = 10      M1A to M1J, M2A to M2J, each
                                             W = 50, L = 2, nf = 4
MD1 to MD8      (none)                       W = 12.5, L = 2, TAIL, VSS, TAIL
MCP, MCN        nf = 1                       nf = 10 (W = 30, L = 1)
MNCP, MNCN      nf = 1                       nf = 4 (W = 10, L = 1)
MT              comment "tail 18 units"      comment states 19 units, 19 uA
==============  ===========================  ==================================

MCP and MCN have ten fingers of 3 um so that the top PMOS row fits the cell's
width. On the schematic after these changes, ``int1_loop`` at tt gave
pm_deg = 66.5 and cm_pm_deg = 51.5, and ``noise`` at tt gave 11.77 uVrms.

Results
~~~~~~~

A scratch configuration of kind analog with the five corners of the core's
limits signed the cell off (SIGNOFF PASS):

=========================  ======================================
Check                      Result
=========================  ======================================
DRC, KLayout and Magic     clean
LVS                        matched
Area                       7,349 um2
Supply current, extracted  27.5 uA (ss_cold) to 27.9 uA (ff_hot)
=========================  ======================================

The supply current comes from an operating point of the extracted cell with
1 uA drawn from IBIAS. The core drawn from both halves, run through the checks
of its own sign-off configuration, ended in SIGNOFF PASS with the planted fault
caught. Its bounding box is 19,570 um2. On the extracted core, ``int1_loop``
gave:

=========  ======  =========  =========
Corner     pm_deg  cm_pm_deg  ugf (MHz)
=========  ======  =========  =========
tt         62.6    51.5       6.50
ss_cold    62.9    55.2       5.20
ff_hot     62.3    48.6       8.09
ss_hot     62.0    52.9       7.13
ff_cold    63.2    50.1       6.10
=========  ======  =========  =========

The wiring capacitance lowers the loop unity gain at tt from 7.16 MHz on the
schematic to 6.50 MHz. ``noise`` at tt gave 11.77 uVrms on the extracted core.

The planted fault ``tests/faults/core_gate_contact.patch`` leaves out the gate
contact of the last unit of row 1 (on INP). Applied to a copy of the tree, it
fails LVS (eight groups of nfet_01v8_lvt in the layout against seven in the
schematic, one of them on a floating gate net), and the same copy without it
matches.

The half takes 7,349 um2, most of the 10,000 um2 that breve-loop architecture
(Blocks) allows the whole core. With the DAC half beside it, 5 um apart, and
the buses above, the core's bounding box is 139.2 um by 140.6 um. The input
pair row and its trunks keep the half from getting narrower, and the channels
with their tie strips take nearly 40 % of the height, because every net stays
on metal1 and metal2.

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

Dummy width
  In four rows the pair has eight dummy fingers, and LVS found 100 um of
  dummies against 50 um in the schematic. MD5 to MD8 were added.

Tie strip short of the row end
  Once the rows were of nearly equal width, the tie strip under N1 stopped
  0.4 um short of MSN's last source strip, which then floated beside it
  (met1.2). The metal1 of every p-type tie strip now runs 0.35 um past the
  strip's end.

Drawing over an old cell
  Run in a folder that still held ``ota1.mag``, the script loaded the old cell
  and drew the new one on top of it, which shorted every port to the
  substrate. Draw in an empty folder (``make layout`` removes
  ``build/layout`` first).
