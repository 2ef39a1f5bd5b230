Design notes
============

SNDR extractor fits the tone
----------------------------

``sndr_db`` first left the signal's window lobe (six bins each side with a Kaiser window of beta 18) and the DC lobe out of the noise without restoring it. A second-order three-level loop with no circuit noise puts signal-dependent quantization noise within about 50 Hz of the tone, so a noiseless record read 0 to 11 dB above a whole-band reference, and every record read high by about 10·log10(B/(B-20)) for B in-band bins. The extractor now fits and subtracts the tone and DC, and puts back the noise that the fit removes. The notes on the corners and the extractor give the method and its tests.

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

The ``wake`` deck at tt, as written by signoff (337 us of clock, 172.5 periods), took 143 s of one core with the default solver and ``tran 10n``, which is 0.83 s per clock period including the model load. With ``.options klu`` and ``tran 100n`` it takes 84 s on the schematic (0.49 s per period), inside the plan's 0.5 s target, and 144 s with the extracted core (0.84 s per period), because the extracted core holds 275 MOSFETs and 79 resistors as separate devices, and evaluating them at each time point takes most of the run. Reading the netlist and models and finding the operating point take about 3 s of it. Each figure is one ngspice run of ``signoff sim`` timed with ``/usr/bin/time``. The whole CI run, with every bench at five corners and 90 offset samples, takes a few minutes of wall time on 8 cores.

Idle first OTA in the DAC benches
---------------------------------

The ``dac_switch`` and ``dac_ref_loop`` benches were moved from the ``dac_units`` schematic to the drawn core, so that a layout run sees the units' extracted wiring. With the first OTA's inputs on VREF and its outputs open, the In unit's charge error per pulse read -0.96 to +0.85 ns·I_unit, with a sign that changed from corner to corner, while Ip stayed near 0.05. The extracted core couples IN to OUTP (0.25 fF) and to OTA1's tail (0.33 fF), and the open outputs were free to move during the pulses. The benches now hold the idle OTA as an integrator on its own 0.9 V source, with 390 kOhm inputs, 20 pF and 16 MOhm across each side, and the error is at most 0.055 ns·I_unit at all five corners (Ip at tt), against the 0.5 ns·I_unit budget. In the converting loop the outputs move by about 0.1 V, so this coupling costs about 0.04 ns·I_unit.

Loop model
----------

``breve/model.py`` holds the loop as its state equations: each integrator is a leaky integrator with its loaded DC gain, followed by the lag of its loop's unity-gain frequency, and the adder output has its own pole. One clock is stepped exactly with matrix exponentials in two pieces, the old DAC level for the loop delay (latch, driver and C1/gm) and the new one for the rest of the period. The comparators decide on y at the clock edge with their measured thresholds and offsets, each DAC level is its measured input-referred value, and each pulse adds its measured charge error when its unit turns on. The input-referred thermal and flicker noise of the first integrator and DAC is drawn from the fitted ``.noise`` density with a fixed seed. Each integrator output is clipped at its measured swing limit, where its OTA's loaded gain has halved. 65,536 codes take about 3 s.

Every parameter comes from transistor runs at the corner in the ``model`` bench, with the core extracted. No parameter has a nominal fallback, and the bench stops when a measure fails.

Coefficients at the fastest RC
------------------------------

The NRZ equivalent of NTF (1 - z^-1)^2 needs path coefficients a1·g1 = 1.5 and a2·g1·g2 = 1, with the input in full-scale units and y in units of 2·vth. The fastest RC of the five corners is ss_hot, where the ``model`` bench measures g1 = 0.310 and g2 = 0.989, 1.30 and 1.31 times tt. ``design_weights`` then gives w1 = 0.477 and w2 = 0.322, against the adder's measured 0.488 and 0.341, so the built loop runs at 1.53 and 1.06 there. The adder was kept, because the differences are 2% and 6% and the model meets the SNDR row with its measured weights at every corner. At the slowest corners (ss_cold and ff_cold, g1 about 0.79 times tt) the coefficients fall to 0.94 and 0.39, and SNDR drops to 80.4 dB at ss_cold, the worst corner.

DAC levels read during their settling
-------------------------------------

The model bench first read the DAC levels from integrator slopes that began 100 ns after each step, with the -1 step coming straight from +1. The levels then read 7e-4 apart, which the model takes as an even-order DAC error, and it gave 77 to 78 dB at tt and 74.6 dB at ff_cold. Slopes over 200 ns sub-windows showed the first 200 ns after each step still settling. Each level now steps from zero and is read from 200 ns after its step, and the levels agree within 1e-4. The static asymmetry is physically small, because the +1 and -1 codes draw the same pair of unit currents through mirrored switches, and Ip - In moves only the common mode.

First-capacitor fault at ff_cold
--------------------------------

With ``tests/faults/c1_small.patch`` applied, the model bench measures g1 ten times its own value at every corner. In the sign-off run at c1a47f9 (23 December 2026) the model's SNDR falls to 46.2 dB at tt, 55.8 dB at ss_cold, 29.2 dB at ff_hot, 26.5 dB at ss_hot and 69.5 dB at ff_cold, so the fault fails the SNDR row at every corner. At ff_cold the linearised loop is unstable, but the three-level quantizer's gain falls with the large y, and the loop runs bounded with the second integrator held at its swing limit. An earlier tree gave 78.7 dB there, a miss that is no longer listed. Whether a saturated OTA2 recovers as fast as the model's clip is not known from the measured parameters.

Transistor spectrum against the model
-------------------------------------

``make spectrum SPECTRUM_VIEW=--schematic`` ran the whole circuit at tt with a -3 dBFS sine at 906.25 Hz for 16,384 codes after VALID, with the schematic core, in 157 minutes of one core, and read 90.0 dB. The model on parameters from the same schematic core reads 95.1 dB without device noise, 5.1 dB higher. The noiseless loop near 90 dB is limited by the DAC's even-order error: replacing the schematic core's DAC levels by the extracted core's, which differ by about 1e-4, moves the model from 95.1 to 88.1 dB, and the charge errors per pulse, which differ by 8 to 14 ps, move it by 2 to 3 dB. These differences are at the resolution of the slope and charge measurements, so the model's noiseless figure near 90 dB is uncertain by several dB, and the transistors lie inside that span. With device noise the model reads 86.1 dB (84.8 to 87.8 over eight seeds), where these errors hardly count, and the SNDR row is judged on that figure at 65,536 codes. The extracted-core spectrum was not run, because it needs about five hours of one core.

Latch integration in the whole-circuit decks
--------------------------------------------

The model bench's quantizer deck made wrong decisions at ff_cold with the trapezoidal rule and now uses Gear. The whole-circuit decks keep the trapezoidal rule. The ``wake`` deck was rerun with ``.options method=gear`` at tt and ff_cold under ``signoff sim``: VALID time and the mean of 128 codes agreed with the trapezoidal runs to five digits, power within 0.005% and the integrator peaks within 0.3%. The ``agreement`` deck has the same solver settings and DC inputs. The spectrum deck, with its sine input, was run with Gear at ss_cold beside its trapezoidal run (``make -j 2 spectrum spectrum-gear``, circuit of commit 8903a71, 2026-12-24). Gear read 79.76 dB against 80.07 dB, a third harmonic of -81.08 against -81.22 dBc, a second harmonic of -92.4 against -96.6 dBc (both near the noise along them, so upper bounds), integrator peaks of 0.095 and 0.160 V against 0.101 and 0.163 V, at 1.25 against 0.99 s of one core per clock. The SNDR and third harmonic move by less than a noiseless loop moves from one record to the next (the model's spread of ten records spans 4 dB at ss_cold), so Gear changes no figure that the decks give, and every whole-circuit deck keeps the trapezoidal rule, which costs 26% less. Note that the Gear record reads ss_cold 0.24 dB below the 80 dB stretch, so ss_cold's transistor figure sits on the stretch limit within that scatter.

Third harmonic: DAC edges taken from the comparators
-----------------------------------------------------

With a -3 dBFS tone at 562.5 Hz, whose second and third harmonics are in band, the whole circuit showed its third harmonic near -80 dBc at ss_cold and ff_cold, well above the model's. Each hypothesis below was tested with a short bench in ``benches/mechanism/mechanism.toml`` (scripts in ``scripts/mechanism/``) on the extracted core, with the loop parameters of a ``model`` bench run at the same corner. These benches were run from a scratch copy on 2026-12-23 on the tree before the mend, and they were moved into the project afterwards without a rerun. Harmonics of the noiseless model below are read over 65,536 codes (tone on bin 72).

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Hypothesis
     - Bench and figure
     - Verdict
   * - The input resistors' voltage coefficient
     - The kit's ``res_high_po`` model in ngspice has no voltage coefficient (its coefficient lines are commented out in the kit), so a simulated resistor is linear.
     - Refuted for the simulated circuit. In silicon it remains a possible contributor that no bench here can size.
   * - OTA1's summing-node excursion at low bias
     - ``ota1_transfer``: the summing-node voltage against the delivered current has a cubic term of 20 uV/uA³ at ss_cold (8 at tt, 3 at ff_hot), and the output current saturates at ±3.4 uA at ss_cold. Added to the noiseless model as an input error r3·i³, it moves the third harmonic at ss_cold from -88.6 to -87.4 dBc.
     - Refuted as the main cause.
   * - The first stage with its DAC switching, summing-node transients included
     - ``replay``: 4,096 codes of the noiseless model, with the same sine, drive the transistor first integrator and DAC through ideal switch edges at a fixed 3 ns after each clock. A least-squares fit of x1 to the linear integrator (``replay_fit.py``) leaves a third harmonic of -92.5 dBc at ss_cold, -89.9 at ff_cold and -93.2 at tt (fit floor about -105 dBc).
     - The first stage is linear enough when its DAC edges come at a fixed time.
   * - The comparators' decision time against overdrive
     - ``overdrive``: on the comparators alone the decision delay at ss_cold grows from 1.9 ns at 100 mV to 2.5 ns at 1 mV, about 0.12 ns per e-fold. In the whole circuit (``whole_circuit``, 4,096 codes, read by ``stage1_fit.py``) the DAC control edges at ss_cold came 1.9 to 3.3 ns after the clock, 2.68 ns on average below 1 mV of overdrive and 1.99 ns above 30 mV, and a rising control came 0.26 ns later than a falling one (0.17 ns at tt, 0.12 ns at ff_cold). The same fit of x1 leaves a first-stage third harmonic of -73 dBc at ss_cold, -80 at ff_cold and -75 at tt, and -87, -88 and -120 dBc once each edge's measured time is a regressor. The fitted charge per second of edge delay is 0.85 to 1.48 times the DAC step's, as it must be if the edge time is the cause.
     - Confirmed as the cause.
   * - The DAC's charge per transition against the previous code
     - A constant error for each of the six code transitions, fitted in place of the edge times, leaves -80.9 dBc at ss_cold and -84.0 dBc at ff_cold, so a fixed charge per transition explains less than the edge times do. The per-pulse error measured by the ``dac_switch`` bench is at most 0.14 ns·I_unit.
     - Refuted as a separate cause. The direction part of it belongs to the edge-time mechanism.

The mechanism is this. The DAC switches were driven straight from the comparators' SR latches, so every DAC edge came at the comparator's decision time. That time grows as the overdrive falls and is longer for a rising than for a falling latch output, and both depend on the signal, because the overdrive and the direction of each toggle follow the input. The first integrator integrates the edge time as charge at the full DAC step, unshaped by the loop. It is worst at the cold corners, where the comparators' bias current is lowest and their regeneration slowest.

The model reproduces part of the size with that equation. With an edge slope of 0.17 ns per e-fold and a rising-to-falling skew of 0.26 ns (the in-circuit figures at ss_cold), the noiseless model's third harmonic at ss_cold moves from -88.6 to -83.5 dBc, against about -80 dBc on transistors. At ff_cold (0.08 ns, 0.12 ns) it moves from -85.0 to -84.0 dBc, and at tt from -91.3 to -91.8 dBc.

The mend retimes the DAC. ``spice/retimer.spice`` samples H and L again in two kit flip-flops (``dfxbp``) clocked by the gated clock delayed through four inverters, each loaded by a MIM capacitor, and a buffer; the DAC switches follow the flip-flops' outputs. The delay to the retimed controls is 7.9 ns at ss_cold, 4.3 ns at tt, 5.8 ns at ss_hot, 3.6 ns at ff_cold and 2.9 ns at ff_hot (``benches/cell/retimer.sp``), against the slowest decisions seen in the whole circuit (3.7, 2.4 and 1.6 ns), so that even a decision on a few microvolts is complete when it is sampled. The retime comes after the rising edge and is counted in the loop delay. The falling edge was not used, because it would add 977 ns. After the mend the ``model`` bench measures the DAC edge slope at the retimed controls as -0.005 to 0.006 ns per e-fold and the skew as 0.03 to 0.10 ns at the five corners (run of 23 December 2026). The first retimer's delay, twelve kit delay buffers, gave the same edges but made every whole-circuit run 5.4 times as costly as before the retimer, and a single RC section, tried next, was mis-simulated by ngspice with its step capped at 100 ns; ``doc/notes/retimer.rst`` has both failures and their figures.

The retime adds about 6 ns to the loop delay at ss_cold, which is 206 ns there in the model bench against the plan's 195 ns (10% of the period). No row holds the loop delay, and the model carries it in its SNDR.

Transistor spectra of the mended circuit
----------------------------------------

``make spectrum`` ran the whole circuit with the retimed DAC and the extracted core at all five corners (8,192 codes of a -3 dBFS tone at 562.5 Hz after VALID, circuit of commit 8903a71, 2026-12-24). It read 86.1 dB at tt (third harmonic -93.9 dBc), 80.1 at ss_cold (-81.2), 83.4 at ff_hot (-84.5), 80.1 at ss_hot (-81.5) and 78.0 at ff_cold (-78.7). Before the mend the same runs read 86.9, 78.3, 79.0, 79.0 and 76.3 dB, with third harmonics of -92.9, -79.9, -81.6, -81.5 and -77.9 dBc. The retime took the decision time out of the DAC edges, and the SNDR rose by 1.1 to 4.4 dB where it had missed, but the third harmonic moved by only 1.3 dB at ss_cold, 0.8 dB at ff_cold and not at all at ss_hot. The edge-time mechanism above is therefore real but not the main cause at those corners, which is consistent with the model reproducing only part of the size with it (-83.5 against about -80 dBc at ss_cold). ff_cold still misses the 80 dB stretch on transistors, and ss_cold and ss_hot meet it by 0.1 dB.

The model does not see the remaining error. With device noise off and the same tone, level and record, the transistor SNDR lies 0.9 (ff_hot) to 4.1 dB (ss_hot) below the spread of ten noiseless model runs widened by 0.5 dB, and the third harmonic is within 3 dB of the model's at tt and ff_hot only (``make spectrum-model``). The datasheet has the table.

One more hypothesis was tested at ss_hot after these runs. The ``replay`` bench (4,096 noiseless model codes with the same sine, into the transistor first integrator and DAC with ideal edges 3 ns after each clock, parameters of the ``model`` bench at ss_hot on the same circuit, ``replay_fit.py``) leaves a first-stage third harmonic of -105.5 dBc at ss_hot, at the fit's floor, and -93.5 dBc at tt. At ss_hot the first integrator and DAC driven at fixed edges are therefore not the cause, so the third harmonic there arises in the retimed DAC switches' own edges or downstream of x1 (OTA2 carries its largest swing, 0.34 V, at ss_hot), where the first integrator's gain at 1.7 kHz, about 24 dB, is all that shapes it. This is where the search goes next. The two fit scripts failed on their first line when they were moved into the project (an import of ``json`` and ``math`` from ``pathlib``), which this run found and which is fixed.

Third harmonic after the retime: an input-side cubic in the first stage
-----------------------------------------------------------------------

The benches below split the retimed loop at ff_cold, where the third harmonic is largest, and at ss_hot. Each is a whole-circuit run of ``benches/mechanism/mechanism.toml`` (4,096 codes of the -3 dBFS tone at 562.5 Hz after VALID, extracted core, the circuit of the spectra above, run on 24 December 2026) with one block replaced by an ideal one from ``benches/mechanism/ideal_blocks.spice``. The codes' harmonics are read by ``scripts/mechanism/split_read.py``, which fits the tone and its harmonics by weighted least squares, because 4.5 cycles are too few for the product extractor. Read the same way, the first 4,096 codes of the 8,192-code spectra give -79.5 dBc at ff_cold and -81.3 dBc at ss_hot, and the baseline runs below repeat those records to the code.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Hypothesis
     - Bench and figure
     - Verdict
   * - OTA2's nonlinearity, which carries the largest swing at ss_hot
     - ``whole_circuit_ota2_ideal``: OTA2 replaced by a linear amplifier of gain 2,000. Third harmonic -79.7 dBc at ff_cold (baseline -79.5) and -79.2 dBc at ss_hot (baseline -81.3).
     - Refuted.
   * - The comparators: kickback into the adder, their input capacitance, their bias lines
     - ``whole_circuit_quantizer_ideal``: the real adder and threshold ladder feed an ideal comparison sampled by a kit flip-flop at the clock edge, with 50 fF for the comparators' input. Third harmonic -76.9 dBc at ff_cold.
     - Refuted. The 2.6 dB change is within the spread of a noiseless loop from one record to the next.
   * - The first stage in the real loop, with its retimed DAC edges
     - ``whole_circuit`` with x1 saved, fitted by ``scripts/mechanism/stage1_fit.py`` to the linear integrator of the input and the codes, with the DAC's per-pulse charge (a column in \|code\|) fitted as the model carries it. A first-stage third harmonic of -85.7 dBc is left at ff_cold and -88.2 dBc at ss_hot. At ff_cold it lies exactly in antiphase with a u³ term of the input, and at ss_hot in phase with it, so it is an input-side cubic, u - k3 u³, with k3 = +1.68e-3 /V² (compressive) at ff_cold and -1.16e-3 /V² (expansive) at ss_hot. Columns for each code transition and for x1² and x1³ do not remove it.
     - Confirmed as the remaining cause.

The noiseless loop itself makes a third harmonic of -84 to -89 dBc at these corners with a three-level quantizer at -3 dBFS, which the model carries. The first-stage cubic adds to it. ``scripts/mechanism/model_cubic.py`` runs the noiseless model with the input replaced by u - k3 u³, over ten records from slightly different initial states, on the parameters of the ``make spectrum-model`` run:

=========  ===================  ===================  =====================  ==================
Corner     Model, k3 = 0        Model with k3        Transistors            Transistors HD3
           SNDR / HD3           SNDR / HD3           (make spectrum)
=========  ===================  ===================  =====================  ==================
ff_cold    83.1-86.7 dB         78.2-80.2 dB         78.05 dB               -78.7 dBc
           -88.7 to -83.8 dBc   -81.0 to -78.3 dBc
ss_hot     84.2-87.9 dB         80.8-84.0 dB         80.11 dB               -81.5 dBc
           -89.5 to -85.2 dBc   -84.4 to -81.0 dBc
=========  ===================  ===================  =====================  ==================

With k3 the model's third harmonic holds the transistors' at both corners, and its SNDR spread, widened by 0.5 dB, holds ff_cold and misses ss_hot by 0.16 dB. With the other sign of k3 at ss_hot the model reads -93.6 to -89.5 dBc, so the sign read from the phase is the one that matters. The same fit at the other corners (``whole_circuit``, circuit of commit 61078b5 with the retimer reset at the falling edge, 24 December 2026) gives k3 = 1.53e-3 /V² at ss_cold (codes' third harmonic -77.6 dBc on 4,096 codes), 0.40e-3 at tt (-96.0 dBc) and -0.89e-3 at ff_hot (-83.5 dBc). The cubic is largest at the cold corners, as the third harmonic is.

Three more runs locate it in OTA1. With OTA1's bias current raised through an ideal mirror of the bias generator's output (``whole_circuit_ota1_bias``, ``--at ota1_bias_extra=0.5`` and ``1.0``), k3 at ff_cold falls from 1.68e-3 to 0.96e-3 and 0.74e-3 /V², and the codes' third harmonic from -79.5 to -81.2 and -82.8 dBc. At ss_hot doubling the bias takes k3 from -1.16e-3 to -0.50e-3 /V² and the third harmonic from -81.3 to -84.3 dBc. The cubic is therefore OTA1's, and more bias is the direction of the mend. It is not OTA1's static transfer, whose cubic term (``ota1_transfer``) is ten times too small, and replaying the ff_cold run's own codes into the first stage alone (``replay`` with ``REPLAY_CODES_FILE``, ideal edges 3 ns after each clock, or the real retimer with ``REPLAY_RETIMER=1``) leaves -89.3 and -90.3 dBc at a phase of -45 degrees, not the loop's -92 degrees. What the closed loop adds to OTA1's response is not yet reproduced by a first-stage bench. A run of the ff_cold baseline with ``-D reltol=1e-4``, to check that the cubic is not the simulator's, did not finish within the bench's 120 minutes and gave no figure.

k3 is not yet a parameter of ``breve/model.py``, because the ``model`` bench has no short bench that measures it on transistors, and a whole-circuit run of 4,096 codes costs about 70 minutes of one core. Both stay listed in ``signoff/pending``.

DAC level mismatch read from the settling
-----------------------------------------

With the 562.5 Hz tone the model's second harmonic at ss_cold was -81.6 dBc, and the model's SNDR there fell below 80 dB. It came from the measured outer DAC levels, which differed by 434 ppm at ss_cold and 207 ppm at tt, against an Ip - In of 48 ppm. Reading both levels after equal steps left the mismatch unchanged, but starting each window 350 ns after its step instead of 200 ns brought it to 28 ppm at ss_cold and 14 ppm at tt. The OTA's settling after the step had read as a level mismatch. ``benches/model/int1_slope.sp`` now holds each DAC level for 800 ns and reads it from 350 ns. With the first capacitor ten times too small (the ``c1_small`` patch) the deck still reads straight ramps, and the model then gives 45.9 dB at tt and 70.0 dB at ff_cold.
