# breve-loop

breve-loop is a hard macro for a wearable biopotential and sensor SoC on SKY130. It is a second-order continuous-time delta-sigma modulator with a three-level quantizer and a three-level NRZ current-steering DAC. It is designed to reach 72 dB SNDR in a 2 kHz band at a 512 kHz clock, from 1.62 to 1.98 V over 0 to 70 C.

The input is a 1.0 Vpp differential signal about a 0.9 V common mode, driven through 10 kOhm per side. Two active-RC integrators with feed-forward paths are summed by a passive resistor adder at the quantizer, two clocked comparators decide the three levels, and the DAC feeds the first integrator only. The DAC's controls are sampled again a fixed delay after the clock's rising edge, so that its edges do not follow the comparators' decision time. In the DAC's zero state both unit currents go to a dump node, so the middle level is exact. A SystemVerilog sequencer holds the loop in reset, releases the integrators, counts and raises VALID.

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

## State of the design

Every analog block is built at transistor level as an xschem schematic on the kit's devices, with the levels above in hand-written SPICE, and the whole circuit converts at all five corners with the sequencer acting in the run through d_cosim. The core (the first OTA with the DAC unit sources and their references) is drawn in Magic, passes DRC in KLayout and Magic and LVS, and every bench that holds it simulates its extracted netlist (capacitance only). The other blocks are simulated from their schematics with estimated wire loads. A loop model in Python takes every parameter from transistor runs at each corner and gives the SNDR, and it agrees with the whole circuit on transistors within 0.061% FS at three DC inputs. The sequencer and the decimation filter, which turns the codes into 24-bit words at 8 kS/s or 1 kS/s, are placed and routed by the kit's OpenROAD flow. Every row of the specification is met. What is not met or not yet run is listed in `signoff/pending`, which CI prints. The datasheet, `doc/datasheet.md`, gives every figure with the run that made it.

## Results

Each figure comes from one `signoff run signoff/breve_loop.toml` of the design at commit c1a47f9, run on 2026-12-23 with the agreement bench's three inputs side by side as they are now, which ended in SIGNOFF PASS (spec group 1,099 s, whole run 22 minutes on 8 cores). Where the Source column says extracted core, the core is its extracted layout and every other block its schematic. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high), ff_hot (ff, 1.98 V, 70 C, low), and the crossings ss_hot (ss, 1.62 V, 70 C, low) and ff_cold (ff, 1.98 V, 0 C, high).

| Figure | tt | ss_cold | ff_hot | ss_hot | ff_cold | Limit | Source | Bench |
|---|---|---|---|---|---|---|---|---|
| VALID after EN (us) | 65.27 | 65.27 | 65.27 | 65.27 | 65.27 | at most 100 | extracted core | `wake` |
| Mean of 128 codes at +0.25 FS (FS) | 0.250 | 0.250 | 0.250 | 0.258 | 0.250 | 0.20 to 0.30 | extracted core | `wake` |
| Active power (uW) | 90.2 | 61.8 | 135.7 | 98.4 | 87.7 | at most 160 at tt | extracted core | `wake` |
| Peak x1, differential (V) | 0.105 | 0.065 | 0.154 | 0.166 | 0.065 | printed only | extracted core | `wake` |
| Peak x2, differential (V) | 0.082 | 0.075 | 0.129 | 0.144 | 0.079 | printed only | extracted core | `wake` |
| Power-down current at 70 C (uA) | 0.016 | 0.005 | 0.138 | 0.003 | 0.142 | at most 1 | extracted core | `powerdown` |
| Input-referred noise, 1 Hz to 2 kHz (uVrms, .noise at 400 points a decade) | 11.48 | 11.65 | 11.39 | 11.60 | 11.42 | at most 15 | extracted core | `noise` |
| Offset, \|mean\| + 3 sigma of 30 samples (mV) | 1.23 | 1.34 | not held | 1.22 | not held | at most 6 | extracted core | `offset` |
| First integrator phase margin (deg) | 62.6 | 62.9 | 62.3 | 62.0 | 63.2 | at least 55 | extracted core | `int1_loop`, also in `signoff/core.toml` |
| First integrator CMFB phase margin (deg) | 51.5 | 55.2 | 48.6 | 52.9 | 50.1 | at least 45 | extracted core | `int1_loop` |
| Second integrator phase margin (deg) | 79.5 | 80.6 | 78.2 | 78.2 | 80.6 | at least 55 | schematic | `int2_loop` |
| Second integrator CMFB phase margin (deg) | 82.0 | 87.4 | 76.6 | 81.9 | 81.5 | at least 45 | schematic | `int2_loop` |
| DAC reference loop phase margin (deg) | 60.8 | 59.6 | 62.7 | 60.2 | 61.1 | at least 55 | extracted core | `dac_ref_loop` |
| Bias settling after EN (us) | 1.08 | 1.43 | 0.89 | 1.32 | 0.94 | at most 20 | schematic | `startup` |
| Bias settling after a supply ramp (us) | 5.15 | 5.74 | 4.54 | 6.10 | 5.02 | at most 20 | schematic | `startup` |
| Sequencer bench, failed checks | 0 | | | | | 0 | RTL | `logic` (Verilator) |
| Sequencer outputs unknown after reset | 0 | | | | | 0 | RTL | `logic` (Icarus) |
| SNDR at -3 dBFS at 562.5 Hz in 2 kHz (dB) | 84.5 | 83.3 | 83.8 | 83.3 | 82.9 | at least 72 | model, parameters from transistor runs with the extracted core and the retimed DAC | `model` |
| Model against transistors, worst of -0.5, 0, +0.5 FS (% FS) | 0.036 | 0.030 | 0.048 | 0.048 | 0.024 | at most 0.5 | extracted core and model | `agreement` |
| Sequencer layout, DRC and routing violations | 0 | | | | | 0 | routed layout | `flow` |
| Sequencer worst slack, slow and fast corner, 5% derate (ns) | 0.625, 0.155 | | | | | at least 0 | routed layout | `flow` |

The offset row is held at tt, ss_cold and ss_hot only. The mean code at ss_hot reads one code above 0.25 FS, because at the fast-RC corners the loop moves through all three codes and a 128-code mean is good to one code. The `model` bench measures the DAC's charge error per pulse at each corner on the extracted core, at most 0.143 ns·I_unit (+1 pulse at ff_cold), against the plan's budget of 0.5 ns·I_unit. The crossing runs of every cell bench, the first integrator's common-mode margin on schematic and layout, and the simulator settings are given in `doc/notes/corners.rst`.

A whole-circuit transient costs 1.12 s of one core per clock period at tt with the extracted core and the retimed DAC (`signoff sim signoff/breve_loop.toml wake --corner tt` under `/usr/bin/time -v`, 193.9 s for 172.5 clocks, at c1a47f9). Before the retimer it was 0.496 s with the core's identical parallel fingers merged and its shorted dummies dropped (`doc/notes/extraction_cost.rst`), against 0.84 s as Magic writes it. The retimer's first delay line, twelve delay buffers, made it 2.69 s (`doc/notes/retimer.rst`). Resetting the delay chain at the falling clock edge (commit 61078b5) brought the tt `wake` deck to 0.89 s per clock against 0.99 s without the reset, two runs of the deck as signoff writes it (extracted core), side by side on a shared machine on 24 December 2026 (`doc/notes/retimer.rst`, Cost of the candidates).

## Core layout

![Core layout](doc/core_layout.png)

The core is drawn by `layout/core.tcl`, which sources `layout/ota1.tcl` and `layout/dac_units.tcl`, places the two halves side by side with their top edges aligned and joins VDD, VSS, BIAS_EN and BIAS_ENB on metal3 above them. Every device is a kit generator cell placed at explicit coordinates, and every wire is a straight rectangle, on metal1 and metal2 inside the halves and metal3 for the joining buses. The input pair is ten units per side in four common-centroid rows with dummy fingers at both ends. The DAC's PMOS reference, Ip unit and NMOS-reference feeder share one common-centroid array, the NMOS reference and In unit another, and their 77 degeneration strips lie in one interleaved row with a dummy strip at each end. `signoff run signoff/core.toml` ends in SIGNOFF PASS (DRC clean in KLayout and Magic, LVS matched, capacitance extracted, first integrator phase margin on the extracted core at five corners), and its planted fault, a missing gate contact of one input-pair unit, fails LVS.

| Part | Width (um) | Height (um) | Area (um²) |
|---|---|---|---|
| OTA1 half | 58.2 | 126.4 | 7,349 |
| DAC half | 76.0 | 130.7 | 9,876 |
| Core, bounding box with the pin buses | | | 19,570 |

The core is about twice the plan's 10,000 um². Most of it is device area that the noise and offset sizing set: the input pair holds 2,000 um² of gate, the NMOS reference and In unit with their dummies 1,600 um², and the degeneration array about 2,000 um². Routing on metal1 and metal2 only, with ties within the latch-up distance, takes much of the rest. The notes in `doc/notes/layout.rst` and `doc/notes/layout_dac.rst` give each half's floorplan and the failures met.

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

## Decimation filter

`rtl/breve_decimator.sv` turns CODE into 24-bit words at 8 kS/s in the 2 kHz band (MODE 0) or at 1 kS/s in a 250 Hz ECG band (MODE 1). It is a soft block that you place in the SoC's digital domain on the modulator clock. A bit-exact Python model (`breve/decimator.py`) is the reference for its self-checking bench, and `doc/notes/decimator.rst` gives its design.

| Port | Direction | Description |
|---|---|---|
| CLK | in | The modulator clock, 512 kHz |
| EN | in | Enable, asynchronous. Low clears every register, DOUT = 0, DVALID = 0 |
| VALID, CODE[1:0] | in | From the macro. The filter starts at the first rising edge with VALID high |
| MODE | in | 0: 8 kS/s, 2 kHz band. 1: 1 kS/s, 250 Hz band. Taken only while EN is low, with the clock running |
| DOUT[23:0] | out | Word, two's complement. A code mean of ±1 gives ±2^22 (6 dB of headroom) |
| DVALID | out | High for one clock with each word, from the 17th word after VALID |

On its RTL (`signoff sim signoff/breve_loop.toml decimator` at e8f7b72) the passband is flat within 0.0088 dB to 2 kHz and 0.0093 dB to 250 Hz, every band that folds into the passband is at least 93.5 dB down in MODE 0 and 94.3 dB in MODE 1, and the words keep the SNDR of the loop model's -3 dBFS codes at ff_cold (82.89 dB for both). In MODE 1 the same codes give 92.1 dB in 250 Hz. The kit's OpenROAD flow routes it in 75,365 um² of cells with no violation and with 0.547 ns and 0.105 ns of slack at the slow and fast corners (`bash flow/run.sh breve_decimator` at 24f37cd). The datasheet gives the rest. `behavioural/breve_loop_behavioural.sv` is a behavioural view of the macro (CLK, EN and a real-valued INP and INN in, CODE and VALID out) for simulating the SoC around the decimator without transistors; it is neither synthesised nor signed off.

## Running it

You need the chip image's tools on PATH (ngspice, xschem, Verilator, Icarus Verilog, Yosys, Magic, Netgen, KLayout) and the SKY130 PDK under `$PDK_ROOT`. You also need `signoff`, the project's sign-off tool, which judges every figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

To run the main job, the whole circuit waking up and converting +0.25 FS at the typical corner, use the command below. It netlists every cell, draws and extracts the core, builds the sequencer for d_cosim and prints VALID time (`valid_us`), mean code (`mean_fs`) and power (`power_uw`). It takes about 2.5 minutes.

```
make wake
```

To run the loop model with its parameters measured on transistors at tt, and to compare it with the whole circuit at three DC inputs, use the targets below. Each builds the netlists and the drawn core first. The first takes about a minute and prints every parameter, `sndr_db` and `stf_peak_db`. The second takes about six minutes on three cores. Once `make model` has built them, `signoff sim signoff/breve_loop.toml model --corner ss_cold` runs the model at another corner.

```
make model
make agreement
```

To redraw the datasheet's plots from the model at five corners and the `wake` bench at tt, use `make plots` (about 5 minutes). To place and route the sequencer and the decimator with the kit's OpenROAD flow, use `make flow` (about 1 minute for the sequencer and 11 minutes for the decimator, on two and four threads). To run the decimator's bench, or the behavioural view into the decimator, use `signoff sim signoff/breve_loop.toml decimator` or `signoff sim signoff/breve_loop.toml behavioural` (each under half a minute). `make spectrum-decimator` reads each corner's transistor codes from `make spectrum` through the decimator's RTL. The transistor spectra, 8,192 codes of a -3 dBFS sine at 562.5 Hz after VALID at each of the five corners, are `make spectrum`. The target runs the five corners in parallel, one core each, for about 2.6 hours outside CI, and prints a table of `sndr_db`, tone level, `hd2_dbc`, `hd3_dbc`, both integrators' peaks and the CPU time per clock. `make -j 2 spectrum spectrum-gear` runs the same record at ss_cold with Gear integration beside them. The whole circuit with the model's largest tone at the STF peak, +5.5 dBFS at 141.5 kHz, is `signoff sim benches/long/spectrum.toml stf_tone --corner ss_hot` (about 11 minutes of one core). The short benches that split the loop to find the third harmonic are in `benches/mechanism/mechanism.toml` (see `doc/design_notes.rst`).

To draw the core and sign it off on its own, use the commands below. `make layout` writes `build/layout/core.mag` and `core.gds` in a few seconds, and `make doc/core_layout.png` redraws the picture above with KLayout.

```
make netlist lvs layout
signoff run signoff/core.toml
```

To pass the tests on a fresh machine, run the command that CI runs. It installs the Python packages and runs `make wake` as above. It then lints and synthesises the sequencer and the decimator, and runs pytest and `signoff run` on every configuration in `signoff/`, all side by side. The decimator's flow has a configuration of its own, `signoff/decimator_flow.toml`, because signoff starts a configuration's benches in the order of its rows, and in the macro's configuration the flow's rows come after every locked row, so its twelve minutes of routing began only after every corner bench:

```
bash .ci/run
```

## Layout of the project

| Folder | Contents |
|---|---|
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `xschem/` | Leaf cells, one schematic and symbol per cell |
| `spice/` | Levels above the leaf cells: integrators, quantizer, DAC retimer, DAC and `breve_loop` |
| `layout/` | Magic scripts that draw the core and its two halves |
| `benches/` | Sign-off benches, the model bench's decks in `benches/model/`, the long spectrum in `benches/long/`, the third-harmonic benches in `benches/mechanism/`, and short cell benches in `benches/cell/` (run with `scripts/run_cell_bench.sh NAME [tt\|ss_cold\|ff_hot]`) |
| `scripts/` | Netlisting, cell-bench, model, agreement, spectrum and plot scripts |
| `rtl/` | Sequencer, its d_cosim wrapper, and the decimation filter |
| `behavioural/` | Behavioural view of the macro for SoC simulation (not synthesised, not signed off) |
| `breve/` | Loop model, its transistor measurements, code-record measurements (SNDR, mean code, offset) and the decimator's bit-exact model |
| `flow/` | OpenROAD flow script, and the settings of the sequencer and the decimator |
| `tests/` | pytest tests, the sequencer's and decimator's logic benches, the behavioural view's bench and planted faults |
| `doc/` | Datasheet and its plots, design review findings, design notes and notes on each cell group |
