Design notes
============

SNDR reads high when quantization noise dominates
-------------------------------------------------

``sndr_db`` leaves the signal's window lobe (six bins each side with a Kaiser window of beta 18) out of the noise. A second-order three-level loop with no circuit noise puts signal-dependent quantization noise within about 50 Hz of the tone, so a noiseless record read 0 to 11 dB above a whole-band reference. With white input noise at about 75 dB SNDR the two agree within 0.1 dB. The fix, still to be made, is to fit and subtract the sine before summing the in-band noise. Until then a figure above about 85 dB from ``sndr_db`` is not trusted.

The 4-term Blackman-Harris window was not used, because its summed sidelobes limit a pure sine to 87 to 98 dB.

VALID over a held integrator at power-up
----------------------------------------

With EN high from t = 0 and the flops starting in random states, VALID gated by EN alone could be high over a held integrator before the first clock edge. VALID is now also gated by the released integrator and by BIAS_EN, and INT_HOLD is forced high while the registered BIAS_EN is low. The logic bench checks at every half nanosecond that VALID implies a released integrator and an open bias.

Whole-circuit operating point at ss_cold
----------------------------------------

The first whole-circuit runs at ss_cold stopped at the operating point with a singular matrix in OTA2's cascode diode (W = 0.42 um, L = 20 um), while the integrator bench alone had passed. The diode is now 0.5 um wide. The ``wake`` and ``powerdown`` benches also ramp VDD and VREF from zero over 2 us with EN low, which is how the macro powers up, so the simulator always starts from a trivial operating point.

Loop delay parts
----------------

These were measured once at tt, on the schematic, with plain ngspice and ``signoff sim``:

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Run
   * - Clock edge to comparator output (latch and SR latch)
     - 1.3 to 1.7 ns (2.8 ns at ss_cold)
     - ``benches/cell/comparator.sp``
   * - Switch driver delay
     - 0.28 ns (0.43 ns at ss_cold)
     - ``dac_switch`` bench
   * - OTA1 right-half-plane zero, C1/gm of the input pair (gm = 249 uS at 9.3 uA)
     - 80 ns
     - operating point of the ``int1_loop`` deck
   * - Adder pole with the comparator inputs
     - 48 ns
     - ``benches/cell/adder.sp``

The total is about 130 ns, 6.7% of the clock period, inside the 10% (195 ns) budget.

DAC charge error per pulse
--------------------------

The ``dac_switch`` bench sends +1 and -1 pulses of 200 ns and 400 ns through the switches from the unit sources. The difference of the two charges gives I_unit, and what remains of the short pulse's charge is the error. ``signoff sim signoff/breve_loop.toml dac_switch --corner tt`` gave a worst error of 0.051 ns·I_unit at tt (Ip at +1), 0.024 at ss_cold and 0.015 at ff_hot, against the 0.5 ns·I_unit budget.

Cost of a whole-circuit transient
---------------------------------

The ``wake`` deck at tt, as written by signoff (340 us, 174 clock periods), took 131 s of one core, which is 0.75 s per clock period including the model load. That is above the plan's 0.5 s target. It was measured with ``/usr/bin/time`` on one ngspice run while other runs shared the machine. The whole CI run, with every bench at three corners and 60 offset samples, took under 3 minutes of wall time on 8 cores.
