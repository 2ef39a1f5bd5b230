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

Only the sign-off configuration and the design review table are in place. The sequencer (`rtl/breve_seq.sv`) with its self-checking bench, reset test and planted fault, and the SNDR and offset extractors (`breve/extract.py`) under pytest are built. No analog block is built yet, so the whole circuit does not convert yet. Every row of the specification that is not met, and every cell, bench and planted fault not built yet, is listed in `signoff/pending`, which CI prints.

## Results

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Sequencer bench, failed checks | 0 | 0 | `signoff run signoff/breve_loop.toml`, bench `logic` | RTL simulation (Verilator) |
| Sequencer outputs unknown after reset | 0 | 0 | `signoff run signoff/breve_loop.toml`, bench `logic` | RTL simulation (Icarus) |
| Every other row of the specification | not measured | see the specification | benches not built yet | none |

The cost of a whole-circuit transient in CPU seconds per clock period has not been measured yet, because the whole circuit is not built.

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

You need the chip image's tools on PATH (ngspice, Verilator, Icarus Verilog, Yosys, Magic, Netgen, KLayout) and the SKY130 PDK under `$PDK_ROOT`. You also need `signoff`, the project's sign-off tool, which judges every figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

To pass the tests on a fresh machine, run the command that CI runs. It installs the Python packages, lints and synthesises the sequencer, runs pytest and then `signoff run` on every configuration in `signoff/`:

```
bash .ci/run
```

The main job, the whole circuit converting at the typical corner, is not built yet. Its command will be `make wake`.

## Layout of the project

| Folder | Contents |
|---|---|
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `rtl/` | Sequencer and its d_cosim wrapper |
| `breve/` | Measurement code (SNDR, mean code, offset) |
| `tests/` | pytest tests, the logic bench and planted faults |
| `doc/` | Design review findings and design notes |
