DAC and bias cells
==================

``bias_gen`` is a beta multiplier on res_high_po. An nfet_01v8 diode and eight
equal copies with 16 resistor units (160 kOhm) under their sources set about
0.5 uA in each branch, and a pair of pfet_01v8_lvt devices mirrors it. Each of
the five outputs is an nfet_01v8 sink of two unit devices on the diode's gate,
so it sinks about 1 uA out of the user's IBIAS pin. The sinks are not
cascoded, because at ss_cold the user's pfet_01v8 diode leaves only about 0.5 V
on the pin.

The start-up sense node is pulled up by four long pfet_01v8 devices gated by
BIAS_ENB and pulled down by a unit copy on the diode's gate. While the core is
dead the sense node is high and the injector pulls the PMOS gate down through
a series nfet_01v8 gated by BIAS_EN. With BIAS_EN low the sense node is held at
VSS, the PMOS gate is clamped to VDD and the NMOS gate to VSS.

``dac_ref`` holds REFD, the cascoded drain of the PMOS reference in
``dac_units``, at VREF with a five-transistor OTA (pfet_01v8_lvt input pair of
100 um by 10 um, tail 0.5 uA from IBIAS). R_ref is 40 input resistor units, so
I_ref = VREF/400 kOhm = 2.25 uA. The reference is 3.6 unit devices wide with
5 degeneration segments against 18 for a unit, so Ip = In = I_ref/3.6. Two
half-unit branches make VCN and VCP for the cascodes. The dominant pole sits at
VGP on 20 pF of cap_mim_m3_1, 11 pF of which returns to BIAS_ENB. When BIAS_ENB
falls at enable it pulls VGP most of the way from VDD to its running value,
which saves most of the slew.

``dac_switch`` steers each unit through two levels of switches. The L pair
chooses between the code -1 summing node and the H pair, and the H pair
chooses between the code +1 summing node and DUMP. The direct code -1 path has
an always-on switch in series, so every path has two switches. Each switch gate
has its own skewed inverter whose fast edge turns the switch on, so each pair
makes before it breaks.

Ports
-----

=========  ==========================================================
Port       Function
=========  ==========================================================
VDD, VSS   Supplies
BIAS_EN    High runs the bias, low clamps every bias gate
BIAS_ENB   Complement of BIAS_EN
IB_*       bias_gen outputs, each sinks about 1 uA
IBIAS      dac_ref bias, 1 uA sunk by bias_gen from a pfet_01v8 diode
VREF       0.9 V reference, the OTA target
VGP        Common gate of the PMOS reference and the PMOS units
VCP, VCN   PMOS and NMOS cascode gates
REFD       Cascoded drain of the PMOS reference, R_ref to VSS
IP, IN     Cascoded drains of the Ip source and the In sink
H, HB      Upper comparator latch and its complement
L, LB      Lower comparator latch and its complement
SUMP/SUMN  Summing nodes of the first integrator (0.9 V)
DUMP       Dump node, tied to VREF
=========  ==========================================================

The port order of each cell is:

* ``bias_gen``: VDD VSS BIAS_EN BIAS_ENB IB_OTA1 IB_OTA2 IB_DACREF IB_CMPH IB_CMPL
* ``dac_ref``: VDD VSS BIAS_EN BIAS_ENB IBIAS VREF VGP VCP VCN REFD
* ``dac_units``: VDD VSS BIAS_EN BIAS_ENB VGP VCP VCN REFD IP IN
* ``dac_switch``: VDD VSS H HB L LB IP IN SUMP SUMN DUMP

Results
-------

These figures are from schematic runs (``benches/cell/bias_gen.sp``,
``benches/cell/dac_ref.sp``, ``benches/cell/dac_switch.sp``,
``benches/startup.sp`` and ``benches/dac_ref_loop.sp``). Settling of the mirror
gates is the last time each gate leaves a 2 mV band about its running value.
The charge error is found from +1 and -1 pulses of 200 ns and 400 ns. The
difference of the two charges gives the unit current, and what is left of the
short pulse's charge is the error, in ns of I_unit.

========================  ========  ========  ========
Figure                    tt        ss_cold   ff_hot
========================  ========  ========  ========
bias output (uA)          1.02      0.87      1.21
bias_gen supply (uA)      6.25      5.34      7.41
enable settle (us)        1.08      1.38      0.95
supply settle (us)        5.15      5.68      4.62
I_unit Ip (uA)            0.630     0.641     0.612
Ip - In (nA)              0.007     0.023     0.003
dac_ref + units (uA)      5.92      5.89      5.80
VGP settle (us)           9.0       12.9      13.0
VCP, VCN settle (us)      12.0      13.7      16.8
dac_ref loop PM (deg)     66.7      66.0      68.5
dac_ref loop UGF (kHz)    84        85        77
driver delay (ns)         0.28      0.43      0.21
worst gate edge (ns)      0.36      1.55      0.21
worst charge error (ns)   0.051     0.022     0.019
========================  ========  ========  ========

The bias_gen supply current includes its five 1 uA outputs, and the dac_ref
figure includes the 1 uA that flows into IBIAS. bias_gen is 0.25 uA over its
6 uA budget at tt, mostly the 0.13 uA of the sense pull-up.

Failures met
------------

Sense pull-up outside the model bin
   A pfet_01v8 of W = 0.42 um and L = 20 um fails BSIM parameter checking at
   ss (Pclm negative), so the startup bench could not run there. The pull-up
   now uses four devices of W = 0.55 um and L = 20 um.

Power-down current through the input pair
   With VGP clamped to VDD and REFD at VSS, the input device on VGP conducted
   backwards into the tail and through the other input into the load clamp,
   14 uA in power-down. An input well tied to the tail added a forward drain
   junction on the same path. The wells now go to VDD, the load has a footer
   switch gated by BIAS_EN, and the load gate is no longer clamped.

Tail clamp kicked REFD
   A clamp that held the OTA tail at VDD in power-down coupled REFD 0.5 V below
   VSS through the input gate capacitance at enable, and VGP then overshot.
   The tail is no longer clamped.

VGP above the tail at ff_hot
   With lvt reference and unit devices, VGP sat at 1.26 V at ff_hot, above the
   1.15 V tail of the OTA, so the loop gain fell to 17 dB. The reference, the
   units and the VCN bias branch are now pfet_01v8, and VGP runs at 0.15 V
   (ss_cold) to 0.64 V (ff_hot).

Unequal switch paths at code -1
   The direct code -1 path had one switch and the zero path two, so during
   the make-before-break overlap the current favoured the direct path at both
   edges. The error was 0.79 ns per -1 pulse. An always-on switch in the direct
   path brought it to 0.006 ns.

Open points
-----------

* At ss_cold VGP runs at 0.15 V, close to the bottom of the OTA output range,
  and the loop gain is 37 dB (refd error 3.4 mV).
* I_ref/I_unit is 3.49 at ss_cold and 3.68 at ff_hot against 3.6, so I_unit is
  3% high and 2% low there.
* The supply-ramp case of the startup bench also starts with the injector dead,
  because the 5 us ramp couples the core on. The planted fault is caught by
  the enable case at every corner.
* The 20 pF of cap_mim_m3_1 in dac_ref is about 10,000 um2.

Flicker noise of the DAC devices
  The first cut read 19.2 uVrms at tt in the ``noise`` bench against 15. The
  output noise was led by flicker of the NMOS unit and its reference (W = 8,
  L = 4), the dac_ref OTA loads (W = 2, L = 10) and the PMOS reference and
  units (L = 2). Larger, longer devices at the same inversion level fixed it:
  PMOS units 20 um by 4 um and the reference 72 um by 4 um, NMOS unit and
  reference 20 um by 20 um, and each OTA load a series pair of 4 um by 20 um
  (nfet_01v8 has no model bin beyond L = 20.2 um). The bench now reads 11.8,
  11.9 and 11.7 uVrms at tt, ss_cold and ff_hot. The cost is slower mirror
  gates after enable: up to about 19 us at ff_hot in the cell bench, against
  16.8 us before and the 20 us that the plan allows before INT_HOLD falls at
  31 us. The dac_ref loop's phase margin fell from 66.7 to 60.7 degrees.

  The runs that led there, each at tt: loads at W = 2, L = 20 alone gave
  17.6 uVrms; adding PMOS units 20 by 4 and NMOS units 16 by 8 gave 13.3;
  PMOS 30 by 6 and NMOS 20 by 20 gave 12.1; a series load pair gave 11.2 but
  slowed VCN at ss_cold to 19.6 us, so the PMOS sizes went back to 20 by 4.
