# breve-loop

breve-loop is a hard macro for a wearable biopotential and sensor SoC on SKY130. It is a second-order continuous-time delta-sigma modulator with a three-level quantizer and a three-level NRZ current-steering DAC. It is designed to reach 72 dB SNDR in a 2 kHz band at a 512 kHz clock, from 1.62 to 1.98 V over 0 to 70 C.

The input is a 1.0 Vpp differential signal about a 0.9 V common mode, driven through 10 kOhm per side. Two active-RC integrators with feed-forward paths are summed by a passive resistor adder at the quantizer, two clocked comparators decide the three levels, and the DAC feeds the first integrator only. In the DAC's zero state both unit currents go to a dump node, so the middle level is exact. A SystemVerilog sequencer holds the loop in reset, releases the integrators, counts and raises VALID.

```
 INP/INN --10k--R_in--+--[ OTA1 / C1 ]--x1--R2--[ OTA2 / C2 ]--x2
                      |        |                          |
                      |        +------- w1 --[ adder ]-- w2
                      |                          |  y
                      |   [ threshold ladder ]--[ comparator H, L ]<-- CLK & EN
                      |                               | H, L
                      +<--[ dac_switch ]<-------------+----> sequencer --> CODE[1:0], VALID
                               ^ Ip, In   ^ dump = VREF          |
                        [ dac_units ]<--[ dac_ref ]<-- VREF      +--> BIAS_EN, INT_HOLD
                        [ bias_gen ] --> every block's bias current
```

## State of the design

Every analog block is built at transistor level as an xschem schematic on the kit's devices, with the levels above in hand-written SPICE, and the whole circuit converts at every corner with the sequencer acting in the run through d_cosim. The figures below come from the schematic, with junction areas and estimated wire loads. No block is drawn yet, so every row that the specification judges on the extracted core is still judged on the schematic. The loop model, the core's layout and the sequencer's OpenROAD run are not built yet. Every row that is not met, and every part not built yet, is listed in `signoff/pending`, which CI prints.

## Results

Each figure comes from `signoff run signoff/breve_loop.toml` (or `signoff sim` of the named bench) on the schematic, unless the table says otherwise. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, low).

| Figure | tt | ss_cold | ff_hot | Limit | Bench |
|---|---|---|---|---|---|
| VALID after EN (us) | 65.2 | 65.3 | 65.3 | at most 100 | `wake` |
| Mean of 128 codes at +0.25 FS (FS) | 0.250 | 0.250 | 0.250 | 0.20 to 0.30 | `wake` |
| Active power (uW) | 89.4 | 61.1 | 134.7 | at most 160 at tt | `wake` |
| Peak x1, differential (V) | 0.068 | 0.065 | 0.160 | printed only | `wake` |
| Peak x2, differential (V) | 0.081 | 0.080 | 0.124 | printed only | `wake` |
| Power-down current at 70 C (uA) | 0.015 | 0.005 | 0.138 | at most 1 | `powerdown` |
| Input-referred noise, 1 Hz to 2 kHz (uVrms, .noise estimate) | 11.8 | 11.9 | 11.7 | at most 15 | `noise` |
| Offset, \|mean\| + 3 sigma of 30 samples (mV) | 1.34 | 1.42 | not run | at most 6 | `offset` |
| First integrator phase margin (deg) | 66.9 | 67.1 | 66.7 | at least 55 | `int1_loop` |
| First integrator CMFB phase margin (deg) | 51.2 | 54.8 | 48.4 | at least 45 | `int1_loop` |
| Second integrator phase margin (deg) | 79.5 | 80.6 | 78.2 | at least 55 | `int2_loop` |
| Second integrator CMFB phase margin (deg) | 82.0 | 87.4 | 76.6 | at least 45 | `int2_loop` |
| DAC reference loop phase margin (deg) | 60.7 | 61.3 | 62.7 | at least 55 | `dac_ref_loop` |
| Bias settling after EN (us) | 1.08 | 1.43 | 0.89 | at most 20 | `startup` |
| Bias settling after a supply ramp (us) | 5.15 | 5.74 | 4.54 | at most 20 | `startup` |
| DAC charge error per pulse, worst (ns·I_unit) | 0.051 | 0.024 | 0.015 | 0.5, plan budget | `dac_switch` (`signoff sim`, no row) |
| Sequencer bench, failed checks | 0 | | | 0 | `logic` (Verilator) |
| Sequencer outputs unknown after reset | 0 | | | 0 | `logic` (Icarus) |
| SNDR, model agreement, sequencer flow | not measured | | | see the specification | not built yet |

The mean code at +0.25 FS holds at every corner, so the DAC full scale tracks the input resistors. The offset row is held at tt and ss_cold only. A whole-circuit transient costs 0.75 s of one core per clock period at tt (131 s for the 174 periods of the `wake` deck that signoff writes, one ngspice run timed with `/usr/bin/time`), above the plan's 0.5 s target.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V. EN must be low while VDD ramps |
| INP, INN | analog in | Differential input, 1.0 Vpp full scale about 0.9 V |
| VREF | analog in | 0.9 V reference |
| CLK | digital in | 512 kHz clock. Comparators decide on the rising edge |
| EN | digital in | Enable, asynchronous. Low: bias off, integrator capacitors shorted, CODE = 0, VALID = 0 |
| CODE[1:0] | digital out | Two's complement code (01 = +1, 00 = 0, 11 = -1), registered on the falling edge, 00 until VALID |
| VALID | digital out | High from 2 + 32 clocks after EN rises until EN falls |

## Running it

You need the chip image's tools on PATH (ngspice, xschem, Verilator, Icarus Verilog, Yosys, Magic, Netgen, KLayout) and the SKY130 PDK under `$PDK_ROOT`. You also need `signoff`, the project's sign-off tool, which judges every figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

To run the main job, the whole circuit waking up and converting +0.25 FS at the typical corner, use the command below. It netlists every cell, builds the sequencer for d_cosim and prints VALID time (`valid_us`), mean code (`mean_fs`) and power (`power_uw`). It takes about 2.5 minutes.

```
make wake
```

To pass the tests on a fresh machine, run the command that CI runs. It installs the Python packages, lints and synthesises the sequencer, netlists the cells, builds the d_cosim library, runs pytest and then `signoff run` on every configuration in `signoff/`:

```
bash .ci/run
```

## Layout of the project

| Folder | Contents |
|---|---|
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `xschem/` | Leaf cells, one schematic and symbol per cell |
| `spice/` | Levels above the leaf cells: integrators, quantizer, DAC and `breve_loop` |
| `benches/` | Sign-off benches, and short cell benches in `benches/cell/` (run with `scripts/run_cell_bench.sh NAME [tt\|ss_cold\|ff_hot]`) |
| `scripts/` | Netlisting and cell-bench scripts |
| `rtl/` | Sequencer and its d_cosim wrapper |
| `breve/` | Measurement code (SNDR, mean code, offset) |
| `tests/` | pytest tests, the logic bench and planted faults |
| `doc/` | Design review findings, design notes and notes on each cell group |
