DAC unit layout
===============

``dac_units`` is drawn by ``layout/dac_units.tcl``, which the core's script
sources before it places the cell beside ``ota1``. The cell is 76.0 um wide and
130.7 um tall (9,876 um2 of bounding box). From the top down it holds the
pads, three bands of PMOS fingers, the degeneration array and the NMOS
devices. A channel of metal1 verticals runs up the left side, and VDD (metal1)
and VSS (metal2) run up the right side, one over the other. Horizontal wiring
is metal2 and vertical wiring metal1 throughout, and nothing is drawn on
metal3 or above.

Most of the area is device area that the noise sizing set. The four NMOS
devices of 20 um by 20 um (two of them dummies) hold 1,600 um2 of gate, and
the 79 strips of the degeneration array take 66 um by 30 um.

PMOS reference and units
------------------------

MREF, MP and MP2 are split into fingers of 4 um by 4 um (18, 5 and 5), and
each finger has its cascode finger of 2 um by 1 um directly below it (MREFC,
MPC and MP2C in the same counts). The fingers sit in three bands of 13
columns on a 5 um pitch. The end columns and five inner cells are dummies,
MDP1, MDP2 and MDP3 with MDPC under them, every terminal on VDD.

An array of odd width and height is needed because MP and MP2 have five
fingers each, and five fingers can only balance about a cell centre. The
inner pattern below puts the centroid of each device on the middle cell, so a
linear gradient in either direction cancels.

======  ===========================
Band    Columns 1 to 11
======  ===========================
Top     R R P R P Q R D Q R R
Middle  D R Q D R R R P R D R
Bottom  R Q P R R R D R R Q P
======  ===========================

R is MREF, P is MP, Q is MP2 and D a dummy. Under each band run nine metal2
tracks: the three source nets to the degeneration strings (RSR, PSR, P2SR),
the three cascoded outputs (REFD, IP, GN) and the three middle nodes between
each finger and its cascode (RDS, PDS, P2DS). The gates meet on a VGP track
above each band and a VCP track below it. A VDD rail over an n-tap strip
separates the bands, and the n-well covers all three.

NMOS reference and unit
-----------------------

MNREF and MN are split into two fingers of 10 um by 20 um each and are
cross-coupled in two rows (MNREF MN over MN MNREF). MDN1 fills a row above
them and MDN2 a row below, each as two fingers of the same size with every
terminal on VSS. The lower rows are shifted 0.7 um to the right, so that the
source and drain strips of both rows can share one band of four tracks
between the rows without meeting. The shift moves a finger of each device, so
both centroids stay equal.

MNREFC and MNC are two fingers of 4 um by 1 um each, placed MNREFC MNC MNC
MNREFC. MCLG sits to their right with its own substrate tie.

Degeneration array
------------------

All 77 strips of the five strings lie in one row of 79 res_high_po_0p35
strips on a 0.83 um pitch, with a dummy strip on VSS at each end (RDD1,
RDD2). The order is mirrored about the middle strip:

  D, (P Q M N) x 3, R, (P Q M N) x 3, R, (P Q M N) x 3, R, and the mirror

P, Q, M and N are the 18-strip strings of Ip (RDP), the NMOS reference feed
(RDQ), the NMOS reference (RDM) and In (RDN), and R is the reference string
(RDR, five strips). Each string joins its strips in order of position, so the
links alternate between the top and the bottom of the array. The links run on
metal2 tracks above and below the array, each track shared by links that do
not overlap. RDP and RDQ start and end at the top, next to the PMOS sources,
and RDM and RDN at the bottom, next to the NMOS sources. RDR starts at the top
(RSR) and ends at the bottom (VDD).

Substrate ties
--------------

The substrate is tied along both sides of the degeneration array, along rails
above and below the NMOS rows, beside the NMOS rows, through an li tap strip
between the two active NMOS rows and beside MCLG. Every n-diffusion is within
the 15 um latch-up distance of a tie.

Pads
----

Every port leaves the cell as a metal2 pad of 0.8 um by 0.8 um whose top edge
is the cell's top edge (y = 130.67 um). The script sets ``dac_units_pin`` to
each pad's box and ``dac_units_size`` to ``{76.0 130.67}``.

=========  =================  =========================================
Port       Pad x (um)         Comes from
=========  =================  =========================================
IN         11.6 to 12.4       MNC drains, left channel
VCN        14.6 to 15.4       NMOS cascode gates, left channel
BIAS_ENB   17.6 to 18.4       MCLG gate, left channel
VGP        20.6 to 21.4       PMOS gates, left channel
VCP        23.6 to 24.4       PMOS cascode gates, left channel
REFD       26.6 to 27.4       MREFC drains, left channel
IP         29.6 to 30.4       MPC drains, left channel
BIAS_EN    32.6 to 33.4       no device in this cell
VDD        72.2 to 73.0       right metal1 column, PMOS rails
VSS        75.2 to 76.0       right metal2 column, substrate ties
=========  =================  =========================================

Checks
------

A configuration of kind analog on ``dac_units`` alone, with the five corners
of the core, the ``dac_ref_loop`` bench and an area row, ended in SIGNOFF
PASS: no violation in KLayout's deck or in Magic's full rules, 96 devices and
10 ports matched, capacitance extracted (1,049 fF of wiring). On the extracted
cell the dac_ref loop's phase margin is 60.8 degrees at tt (60.8 on the
schematic) and 59.6 to 62.7 over the five corners. An operating point of
``dac_ref`` with the extracted cell at tt gives Ip = In = 0.6244 uA, equal to
the schematic's within 0.01%. The ``dac_switch`` bench on the extracted cell
at tt gives charge errors of -0.055 ns (Ip) and -0.013 ns (In) per +1 pulse,
against -0.051 ns and -0.011 ns on the schematic.

The extracted wiring is heavier than the schematic's estimates: GN 117 fF,
VGP 95 fF, REFD 68 fF, VCP 57 fF, IP 55 fF, VCN 32 fF and IN 29 fF, against
10 fF to 20 fF estimated. IP, REFD and the cascode gates run the full height
of the left channel.

With the devices split into fingers (nf in the schematic), the schematic
runs at tt give 66.5 and 51.2 degrees of differential and common-mode phase
margin in ``int1_loop`` and 11.77 uVrms in ``noise``, in line with the
11.8 uVrms given under Flicker noise of the DAC devices in the DAC and bias
notes.

Failures met
------------

Fingers not merged by LVS
   Each PMOS finger's middle node (drain of the finger, source of its cascode)
   first stayed local to its column. The schematic has one node for each
   device, so LVS found 28 separate stacks against 3 devices. The middle
   nodes now run on their own tracks (RDS, PDS, P2DS) and join in the left
   channel. The first version of those tracks stopped short of the last
   column, which left three fingers unmerged until the tracks were lengthened.

NMOS diffusion out of latch-up reach
   With ties only on the rails above and below the NMOS rows, the middle of
   each active row was more than 15 um from a tie (LU.2). Vertical ties on
   both sides of the rows, an li tap strip between the rows and a tie beside
   MCLG fixed it.

Metal1 notch at the dummy rows
   Two separate metal1 fills over the dummy fingers of a row left a gap next
   to the VSS rail that Magic flagged under met1.3a. One fill now covers
   both fingers of each dummy row.

Tie ends too close
   A vertical tie that stopped 0.255 um short of a rail tie broke diff/tap.3.
   It now stops well short and joins the rail on metal1.

Stale cell in the working folder
   Magic's ``load`` reads a ``dac_units.mag`` that is already in the working
   folder, and the script then paints over the old drawing. The core's build
   starts from an empty folder. A test in any other folder must delete the old
   views before it draws.

Area over the first drawing
   The first drawing was 11,009 um2. A 0.5 um track pitch in the channel and
   under the PMOS bands, VDD and VSS sharing one column on two metals, and
   tighter rails brought it to 9,876 um2.
