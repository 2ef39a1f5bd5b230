# breve-loop datasheet

breve-loop is a second-order continuous-time delta-sigma modulator for biopotential and sensor front ends on SKY130. It converts a 1.0 Vpp differential input in a 2 kHz band into a three-level code at 512 kHz, with 72 dB SNDR or more at -3 dBFS from 1.62 to 1.98 V and 0 to 70 C. It is delivered as a hard macro with its first integrator's OTA and the DAC unit sources drawn and extracted, and the other blocks as transistor schematics.

## Features

- Two active-RC integrators with feed-forward paths into a passive adder, and a three-level quantizer of two clocked comparators
- Three-level NRZ current-steering DAC into the first integrator, with an exact middle level (both units go to a dump node)
- DAC controls retimed at a fixed delay after the clock's rising edge, so the comparators' decision time does not reach the integrator
- DAC full scale set by VREF across res_high_po matched to the input resistors, so full scale tracks the reference
- Wake-up sequencer in synthesisable SystemVerilog: holds the integrators in reset, releases them, counts and raises VALID
- Power-down with EN low: bias off, clock gated at its first stage, integrator capacitors shorted, code 0

## Block diagram

```
 INP/INN --10k--R_in--+--[ OTA1 / C1 ]--x1--R2--[ OTA2 / C2 ]--x2
                      |        |                          |
                      |        +------- w1 --[ adder ]-- w2
                      |                          |  y
                      |   [ threshold ladder ]--[ comparator H, L ]<-- CLK & EN
                      |                               | H, L
                      +<--[ dac_switch ]<--[ retimer ]+----> sequencer --> CODE[1:0], VALID
                               ^ Ip, In   ^ dump = VREF          |
                        [ dac_units ]<--[ dac_ref ]<-- VREF      +--> BIAS_EN, INT_HOLD
                        [ bias_gen ] --> every block's bias current
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V. EN must be low while VDD ramps |
| INP, INN | analog in | Differential input, 1.0 Vpp full scale about 0.9 V |
| VREF | analog in | 0.9 V reference |
| CLK | digital in | 512 kHz clock. The comparators decide on the rising edge |
| EN | digital in | Enable, asynchronous. Low: bias off, integrator capacitors shorted, CODE = 0, VALID = 0 |
| CODE[1:0] | digital out | Two's complement code (01 = +1, 00 = 0, 11 = -1), registered on the falling edge, 00 until VALID |
| VALID | digital out | High from 2 + 32 clocks after EN rises until EN falls |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 70 | C |
| Clock | | 512 | | kHz |
| VREF | | 0.9 | | V |
| Input common mode | | 0.9 | | V |
| Input full scale, differential | | 1.0 | | Vpp |
| Source resistance, each side | | 10 | | kOhm |

Every figure below was simulated at five corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high), ff_hot (ff, 1.98 V, 70 C, low), and the crossings ss_hot (ss, 1.62 V, 70 C, low) and ff_cold (ff, 1.98 V, 0 C, high). The crossings set the transistors' speed against the passives' RC: ss_hot has the fastest RC (g1 1.30 times tt) and ss_cold and ff_cold the slowest (0.79 times).

## Performance

Each figure comes from one `signoff run signoff/breve_loop.toml` of the design at commit c1a47f9, run on 2026-12-23 with the agreement bench's three inputs side by side as they are now, which ended in SIGNOFF PASS. Where the Source column says extracted core, the core (the first OTA with the DAC unit sources and their references) is its extracted layout, capacitance only, and every other block is its schematic with estimated wire loads. The SNDR row is the loop model's, with every parameter measured on transistors at the corner. The sequencer rows come from its RTL and from its routed layout, at one corner of their own.

| Figure | tt | ss_cold | ff_hot | ss_hot | ff_cold | Min | Max | Limit | Source | Bench |
|---|---|---|---|---|---|---|---|---|---|---|
| SNDR at -3 dBFS at 562.5 Hz in 2 kHz (dB) | 84.5 | 83.3 | 83.8 | 83.3 | 82.9 | 82.9 | 84.5 | at least 72 (stretch 80) | model, parameters from transistor runs with the extracted core and the retimed DAC | `model` |
| Second and third harmonic at -3 dBFS (dBc) | -106.5, -88.7 | -104.1, -87.9 | -105.8, -88.2 | -105.1, -86.5 | -104.4, -86.2 | | | printed only | same model run | `model` |
| Largest tone at the STF peak with both integrators inside their swing limits (dBFS) | 6 or more | 6 or more | 6 or more | 5.5 | 6 or more | | | printed only, searched to +6 dBFS | same model run | `model` |
| Input-referred noise, 1 Hz to 2 kHz, .noise at 400 points a decade (uVrms) | 11.48 | 11.65 | 11.39 | 11.60 | 11.42 | 11.39 | 11.65 | at most 15 | extracted core | `noise` |
| Offset, \|mean\| + 3 sigma of 30 samples (mV) | 1.23 | 1.34 | not held | 1.22 | not held | 1.22 | 1.34 | at most 6 (stretch 3), tt and slow corners | extracted core, kit mismatch | `offset` |
| VALID after EN (us) | 65.27 | 65.27 | 65.27 | 65.27 | 65.27 | 65.27 | 65.27 | at most 100 | whole circuit, extracted core | `wake` |
| Mean of 128 codes at +0.25 FS (FS) | 0.250 | 0.250 | 0.250 | 0.258 | 0.250 | 0.250 | 0.258 | 0.20 to 0.30 | whole circuit, extracted core | `wake` |
| Model against transistors, worst of -0.5, 0, +0.5 FS (% FS) | 0.036 | 0.030 | 0.048 | 0.048 | 0.024 | 0.024 | 0.048 | at most 0.5 | whole circuit, extracted core, and model | `agreement` |
| Active power (uW) | 90.2 | 61.8 | 135.7 | 98.4 | 87.7 | 61.8 | 135.7 | at most 160 at tt, 1.8 V | whole circuit, extracted core | `wake` |
| Supply current with EN low, 70 C (uA) | 0.016 | 0.005 | 0.138 | 0.003 | 0.142 | 0.003 | 0.142 | at most 1 | whole circuit, extracted core | `powerdown` |
| First integrator phase margin (deg) | 62.6 | 62.9 | 62.3 | 62.0 | 63.2 | 62.0 | 63.2 | at least 55 | extracted core | `int1_loop` |
| First integrator CMFB phase margin (deg) | 51.5 | 55.2 | 48.6 | 52.9 | 50.1 | 48.6 | 55.2 | at least 45 | extracted core | `int1_loop` |
| Second integrator phase margin (deg) | 79.5 | 80.6 | 78.2 | 78.2 | 80.6 | 78.2 | 80.6 | at least 55 | schematic | `int2_loop` |
| Second integrator CMFB phase margin (deg) | 82.0 | 87.4 | 76.6 | 81.9 | 81.5 | 76.6 | 87.4 | at least 45 | schematic | `int2_loop` |
| DAC reference loop phase margin (deg) | 60.8 | 59.6 | 62.7 | 60.2 | 61.1 | 59.6 | 62.7 | at least 55 | extracted core | `dac_ref_loop` |
| Bias within 5% after EN, from zero (us) | 1.08 | 1.43 | 0.89 | 1.32 | 0.94 | 0.89 | 1.43 | at most 20 | schematic | `startup` |
| Bias within 5% after a supply ramp (us) | 5.15 | 5.74 | 4.54 | 6.10 | 5.02 | 4.54 | 6.10 | at most 20 | schematic | `startup` |
| Sequencer bench, failed checks | 0 | | | | | 0 | 0 | 0 | RTL (Verilator) | `logic` |
| Sequencer outputs unknown after reset | 0 | | | | | 0 | 0 | 0 | RTL (Icarus) | `logic` |
| Sequencer layout, DRC and routing violations | 0 | | | | | 0 | 0 | 0 | routed layout, OpenROAD flow | `flow` |
| Sequencer worst slack, slow corner, 5% derate (ns) | 0.625 | | | | | 0.625 | 0.625 | at least 0 | routed layout, OpenROAD flow | `flow` |
| Sequencer worst slack, fast corner, 5% derate (ns) | 0.155 | | | | | 0.155 | 0.155 | at least 0 | routed layout, OpenROAD flow | `flow` |

The offset is held at tt, ss_cold and ss_hot only, as the specification states. Active power is held at tt; the other corners' figures are printed by the same `wake` runs. The mean code at ff_hot reads one code below 0.25 FS, because at the fast-RC corners the loop uses all three codes and a 128-code mean is good to one code.

The `model` bench also prints the loop's linear figures and the integrators' swing at -3 dBFS (same run):

| Figure | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| g1, g2 (per clock) | 0.239, 0.754 | 0.191, 0.606 | 0.307, 0.963 | 0.310, 0.989 | 0.189, 0.591 |
| Path coefficients a1·g1, a2·g1·g2 (target 1.5, 1.0 at the fastest RC) | 1.18, 0.62 | 0.94, 0.40 | 1.51, 1.02 | 1.53, 1.06 | 0.93, 0.38 |
| STF peaking (dB) | 6.6 | 5.2 | 9.3 | 10.0 | 4.8 |
| Out-of-band NTF peak (dB) | 7.6 | 6.0 | 10.4 | 10.9 | 5.7 |
| Largest closed-loop pole, linearised | 0.53 | 0.54 | 0.56 | 0.59 | 0.51 |
| Maximum stable amplitude (dBFS) | -0.5 | -0.5 | -0.5 | -0.5 | -0.5 |
| Peak x1, x2 at -3 dBFS, differential (V) | 0.108, 0.210 | 0.093, 0.161 | 0.165, 0.324 | 0.172, 0.335 | 0.093, 0.154 |
| Loop delay: latch, driver, C1/gm and adder pole (ns) | 149 | 200 | 111 | 120 | 181 |
| Charge error per +1 and -1 pulse (ns·I_unit) | -0.043, 0.036 | 0.042, 0.013 | -0.118, 0.010 | 0.048, 0.017 | -0.143, 0.010 |
| Ip + In (uA), Ip - In (nA) | 1.249, 0.011 | 1.118, 0.027 | 1.421, 0.008 | 1.441, 0.038 | 1.103, 0.007 |

The maximum stable amplitude is the highest input level, in 0.5 dB steps, at which neither integrator output reaches its swing limit (where its OTA's loaded gain has halved). Both integrators stay within ±0.4 V differential at -3 dBFS at every corner. The loop delay at ss_cold, 206 ns in the sign-off run's `model` bench, is 10.5% of the clock period, just over the plan's 10% budget, because C1/gm, the adder pole and the retimer's delay (7.9 ns) are all slowest there. The model includes it.

## Spectrum and SNDR

![Model output spectrum](plots/spectrum.png)

The SNDR row is the loop model's, over 65,536 codes of a -3 dBFS sine at 562.5 Hz (bin 72), whose second and third harmonics lie in band, read by the product extractor with every parameter measured on transistors at the corner, the core extracted and the DAC retimed. It is 84.5 dB at tt and 82.9 dB at ff_cold, the worst corner (the sign-off run above). The model's DAC edge time against overdrive and direction, which set the third harmonic before the DAC was retimed, is measured at the retimed controls as -0.005 to 0.006 ns per e-fold of overdrive and 0.03 to 0.10 ns from rising to falling (see the design notes).

![SNDR against input level](plots/sndr_level.png)

SNDR rises with input level up to about -4 dBFS, stays within 2 dB of its peak of about 86 dB up to -0.5 dBFS, the maximum stable amplitude at every corner, and falls by more than 20 dB at 0 dBFS, where the loop overloads (model at tt, 16,384 codes a level, `make plots` at c1a47f9).

The whole circuit on transistors, with the extracted core and the retimed DAC, was run by `make spectrum` at every corner: 8,192 codes of a -3 dBFS sine at 562.5 Hz after VALID, ngspice's trapezoidal rule, circuit of commit 8903a71, run on 2026-12-24 (about 2.2 hours of one core a corner). The transistor transient has no device noise, so it is set beside the noiseless model at the same tone, level and record length, run from ten slightly different initial states, and beside the model with noise over eight seeds (`make spectrum-model`, model parameters from the `model` bench at each corner on the same circuit).

| Corner | SNDR (dB) | Tone (dBFS) | HD2, HD3 (dBc) | x1, x2 peak (V) | CPU (s a clock) | Model without noise, SNDR (dB) | Model without noise, HD3 (dBc) | Model with noise, SNDR (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 86.1 | -2.98 | -99.9, -93.9 | 0.120, 0.213 | 0.97 | 87.7 to 91.7 | -97.0 to -89.3 | 84.5 (82.7 to 86.5) |
| ss_cold | 80.1 | -2.94 | -96.6, -81.2 | 0.101, 0.163 | 0.99 | 84.4 to 88.6 | -94.7 to -85.1 | 83.2 (82.4 to 85.2) |
| ff_hot | 83.4 | -3.02 | -99.7, -84.5 | 0.182, 0.322 | 0.94 | 84.8 to 89.0 | -90.1 to -86.0 | 84.1 (82.3 to 85.2) |
| ss_hot | 80.1 | -3.01 | -92.0, -81.5 | 0.181, 0.340 | 0.91 | 84.7 to 87.4 | -88.2 to -85.1 | 83.0 (80.6 to 84.2) |
| ff_cold | 78.0 | -2.96 | -97.8, -78.7 | 0.094, 0.150 | 1.01 | 82.4 to 87.5 | -88.3 to -83.4 | 81.8 (80.1 to 83.3) |

The 80 dB stretch is met on transistors at tt, ff_hot, ss_cold (80.07 dB) and ss_hot (80.11 dB), and missed at ff_cold (78.05 dB). The same ss_cold record run with Gear integration in place of the trapezoidal rule reads 79.76 dB and -81.1 dBc (`make spectrum-gear`, same run), within a noiseless loop's scatter from one record to the next, so the decks keep the trapezoidal rule and ss_cold sits on the stretch limit. The third harmonic is still the largest error at the cold corners and at ss_hot. Against the same runs before the mend (78.3, 76.3, 79.0 and 79.0 dB at ss_cold, ff_cold, ss_hot and ff_hot), the retimed DAC raised the SNDR by 1.1 to 4.4 dB at those four corners, but moved the third harmonic by only 1.3 dB at ss_cold, 0.8 dB at ff_cold and not at all at ss_hot (2.9 dB at ff_hot). The model does not yet see this error: the transistor SNDR lies below the noiseless model's spread widened by 0.5 dB at every corner (by 0.9 dB at ff_hot up to 4.1 dB at ss_hot), and the third harmonic is within 3 dB of the model's only at tt and ff_hot. Both are listed in `signoff/pending`. The SNDR row stays the noisy model's figure at 65,536 codes, as the specification's limit is judged on it.

![STF and NTF](plots/transfer.png)

The STF peaks at 6.6 dB near 100 kHz at tt and at 10.0 dB near 141 kHz at ss_hot, the corner of the fastest RC (the `model` bench of the sign-off run above; `make plots` draws it). A tone at the STF peak keeps both integrators inside their swing limits up to +6 dBFS at four corners and +5.5 dBFS at ss_hot in the model. One whole-circuit transistor run at ss_hot with that tone, +5.5 dBFS at 141.5 kHz (`signoff sim benches/long/spectrum.toml stf_tone --corner ss_hot` at 29e6276, 512 codes after VALID, extracted core), converts it without overload: the integrators peak at 0.531 V (x1) and 0.695 V (x2) differential against swing limits of 0.585 V and 1.042 V measured by the `model` bench at ss_hot, and the mean code stays at 0.002 FS. The run printed VALID's absolute time under the name `valid_us`; the deck now prints it as `valid_at_us`.

## Noise

![Input-referred noise density](plots/noise_density.png)

The input-referred noise of the first integrator and DAC is 11.5 uVrms from 1 Hz to 2 kHz at tt and 11.7 uVrms at ss_cold, integrated at 400 points a decade (`noise` bench, extracted core). The density above, from the `model` bench's `.noise` deck at tt (`make plots` at c1a47f9), is 208 nV/√Hz white with a flicker corner near 140 Hz. The model draws its noise from this fit at each corner.

## Power-down and wake-up

![Wake-up at tt](plots/wake.png)

With EN low the bias is off, the clock is stopped at its first gate, the integrator capacitors are shorted, CODE is 00 and VALID is low. The supply current is then at most 0.141 uA at 70 C (ff_cold, `powerdown` bench, with CLK running). EN must be low while VDD ramps.

When EN rises, the sequencer synchronises it in two clocks and raises BIAS_EN, releases the integrators 16 clocks later (INT_HOLD falls) and raises VALID 16 clocks after that, 65.27 us after EN at every corner. The first code after VALID already tracks the input: the mean of the 128 codes after VALID at +0.25 FS is 0.250 to 0.258 FS over the five corners. The waveform above is the `wake` bench at tt with the extracted core (`make plots` at c1a47f9). Once the bias is up, the reset switches hold x1 and x2 near zero until INT_HOLD falls, and then they carry the loop's shaped quantization noise.

## Decimation filter

`rtl/breve_decimator.sv` turns CODE at 512 kHz into 24-bit words. It is a soft block in synthesisable SystemVerilog that you place in the SoC's digital domain beside the macro, on the modulator clock. A sinc^4 CIC decimates by 16 (mode 0) or 128 (mode 1), two half-bands decimate by four and a three-tap corrector takes out the CIC's droop. Both modes share the stages and one multiplier. `doc/notes/decimator.rst` gives the stages, coefficients, word widths and schedule.

| Pin | Direction | Description |
|---|---|---|
| CLK | in | The modulator clock, 512 kHz |
| EN | in | Enable, asynchronous. Low clears every register, DOUT = 0, DVALID = 0 |
| VALID, CODE[1:0] | in | From the macro. The filter starts at the first rising edge with VALID high |
| MODE | in | 0: 2 kHz band at 8 kS/s. 1: 250 Hz ECG band at 1 kS/s. Taken only while EN is low, with the clock running |
| DOUT[23:0] | out | Word, two's complement. A code mean of +1 gives +2^22, so the words have 6 dB of headroom. Saturates at ±(2^23 - 1), which no code record reaches |
| DVALID | out | High for one clock with each new word. Low until the filter has filled, 16 words after VALID |

| Figure | Mode 0 | Mode 1 | Target | Source |
|---|---|---|---|---|
| Output rate (kS/s), band (Hz) | 8, 2,000 | 1, 250 | | |
| Passband deviation, largest (dB) | 0.0088 | 0.0093 | at most ±0.05 | RTL impulse responses |
| Attenuation of every band that folds into the passband, smallest (dB) | 93.5 at 30 kHz | 94.3 at 3.75 kHz | at least 90 | RTL, impulses (mode 0), tones in the folding bands (mode 1) |
| Group delay, code to DVALID (ms) | 1.08 | 8.30 | stated | RTL |
| First word after VALID (ms) | 2.18 | 17.1 | | RTL |
| SNDR of the words against the codes, -3 dBFS at 562.5 Hz (dB) | 82.89 against 82.89 | | loss at most 0.3 | RTL, loop model codes at ff_cold |
| SNDR in 250 Hz, -3 dBFS at 50.8 Hz (dB) | | 92.1 | printed | RTL, loop model codes at ff_cold |
| Noise in 250 Hz without harmonics (dBFS), third harmonic (dBc) | | -95.7, -103.0 | printed | same run |
| Words differing from the bit-exact model, outputs unknown after reset | 0, 0 | 0, 0 | 0 | RTL (Verilator, Icarus) |

The figures come from `signoff sim signoff/breve_loop.toml decimator` at commit e8f7b72 (2026-12-24), which measures the RTL's own responses: the frequency response is pieced together from impulses at every input phase, and in mode 1, where that reading's floor is -84 dB, from 274 tones placed in the folding bands. The code records come from the loop model at ff_cold, the corner with the lowest model SNDR. In mode 1 the SNDR is set by the input-referred thermal and flicker noise that the model draws, which falls by about 9 dB in the eight times narrower band, while the shaped quantization noise falls far more.

![Decimator response](plots/decimator_response.png)

Routed by the kit's OpenROAD flow (`bash flow/run.sh breve_decimator` at commit 24f37cd), the decimator takes 75,365 um² of cells at 34% utilization, with no routing, antenna or DRC violation in KLayout and Magic. Its worst slack is 0.547 ns at the slow corner and 0.105 ns at the fast one, both hold, with a 5% derate; setup slack is about 950 ns.

A behavioural view of the macro for the SoC's own simulation, `behavioural/breve_loop_behavioural.sv`, takes CLK, EN and a real-valued INP and INN and gives CODE and VALID, with the sequencer's RTL inside and the loop model's step at the typical corner in real arithmetic. It is not synthesised and not signed off. Its 65,536 codes of a -3 dBFS sine at 562.5 Hz equal the noiseless loop model's on the same input code for code (SNDR 88.7 dB), and through the decimator its words read 88.7 dB in 2 kHz, against 87.5 dB for the model's own noiseless record through the decimator model, whose sine starts at another phase (`behavioural` bench at commit e8f7b72, Icarus). `doc/notes/behavioural.rst` says what it leaves out.

The transistor codes of `make spectrum` (whole circuit, extracted core, 8,192 codes of a -3 dBFS tone at 562.5 Hz after VALID, circuit of commit 8903a71, run on 2026-12-24) read through the decimator's RTL (`make spectrum-decimator`) give words whose SNDR in 2 kHz is that of the codes within 0.04 dB at every corner: 86.03 against 86.07 dB at tt, 80.08 against 80.07 at ss_cold, 83.44 against 83.43 at ff_hot, 80.11 against 80.11 at ss_hot and 78.04 against 78.05 at ff_cold. The 128 words of each record are read from the record run three times through the filter, as `doc/notes/decimator.rst` describes.

## Planted faults

Each planted fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the tree. It must turn a passing row into a failing one.

| Fault | What it does | Caught by | Result |
|---|---|---|---|
| `startup_injector` | Ties the beta multiplier's start-up injector so that it never fires | `bias_startup_enable` at every corner | caught |
| `early_valid` | VALID compares against the wrong count and rises while INT_HOLD is high | `logic_bench` | caught |
| `c1_small` | Writes the first integrator's capacitors ten times too small | `sndr`, through the model's measured g1 | caught at every corner (46.2, 55.8, 29.2, 26.5 and 69.5 dB at tt, ss_cold, ff_hot, ss_hot and ff_cold, in the sign-off run above) |
| `core_gate_contact` | Leaves out a gate contact of one input-pair unit in the core layout | LVS in `signoff run signoff/core.toml` | caught |
| `decimator_truncated` | Truncates both half-bands' results in place of rounding them | `decimator_bench` | caught (11,174 words differ from the model, CI run at e9690a1) |

At ff_cold the faulty loop is unstable when linearised, but the three-level quantizer's gain falls with the large y, and the model runs it bounded with the second integrator held at its swing limit; its SNDR there, 69.5 dB, is the closest to the limit.

## What is not met

Every row of the specification is met at every corner it is held at, including both stretch rows (SNDR at least 80 dB, 82.9 dB worst at ff_cold in the model; offset at most 3 mV, 1.34 mV worst at ss_cold). These are not met:

| Item | Figure | Reason |
|---|---|---|
| Loop delay at ss_cold | 206 ns, 10.5% of T, with the DAC retimed | Just over the plan's 10% budget, not a row of the specification; the model includes it |
| SNDR on transistors at ff_cold, -3 dBFS at 562.5 Hz, 8,192 codes | 78.05 dB against the 80 dB stretch (third harmonic -78.7 dBc) | The third harmonic's main cause at the cold corners is not yet found; the retimed DAC removed the comparators' decision time from the DAC edges but moved it by 0.8 dB there. Listed in `signoff/pending` |
| Model against the transistor spectra | transistor SNDR 0.9 to 4.1 dB below the noiseless model's spread, third harmonic within 3 dB at tt and ff_hot only | The model lacks the third harmonic's mechanism at the cold corners and ss_hot. Listed in `signoff/pending` |
| Core area | 19,570 um² | The plan budgeted 10,000 um², not a row of the specification. Most of it is gate and resistor area that the noise and offset sizing set |

A whole-circuit transient with the retimed DAC costs 1.12 s of one core per clock at tt with the extracted core (`wake` deck under `/usr/bin/time -v` at c1a47f9), against 0.496 s before the retimer (`doc/notes/retimer.rst`). Resetting the delay chain at the falling clock edge (commit 61078b5) brought the tt `wake` deck to 0.89 s per clock against 0.99 s without the reset, two runs of the deck as signoff writes it (extracted core), side by side on a shared machine on 24 December 2026 (`doc/notes/retimer.rst`, Cost of the candidates).
