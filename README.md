# Taigate

Taigate is a two-stage low-noise amplifier for the 2.40 to 2.48 GHz band on SKY130, built from 1.8 V nfet_01v8 devices, MIM capacitors and high-resistance poly. A cascoded common-gate stage sets a broadband 50 ohm input match through its 1/gm and drives a damped interstage coil. A degenerated, cascoded common-source stage with an LC tank and a capacitor-divider output gives the rest of the gain. A 3-bit bank of switched MIM capacitors retunes the tank after process has moved its capacitance. The core sits at the chip's edge: it is specified in a stated package and board (ip/package.sp), with its three coils (Ls, L1, L2) on the board as lumped models with Q = 10 at 2.44 GHz, two ground pins that keep the stages' returns apart, and an enable pin that powers it down to well under 1 uA.

## 1. Block diagram

```
   board       package and pads            drawn core (taigate_core)
                                                          ENF = 0.95 EN
  VDD --L1--wire-- INTERSTAGE --+-- R1 -- VDD             |
                                |                   CASG --|-- CASG
                         M2 (gate CASG, stacked on M1)     |
                         M1 (gate BIAS_CG, bypassed)  M4 (gate CASG)
  RFIN --wire-- RFIN --Cin-- SOURCE --+       +--Cc-- M3 (gate BIAS_CS)
  GND --Ls--wire------------ SOURCE   |       |       Rdeg to VSS2
                                      |       |
  VDD --L2--wire-- TANK --+-- M4 drain, trim bank <-- TRIM[2:0], C1 -- RFOUT --wire-- RFOUT
                          |                                     C2 || Rout to VSS2
  GND ==3 wires== VSS1 (CG stage, input, bias, static pads)
  GND ==3 wires== VSS2 (CS stage, tank, bank, output, own substrate region)

  bias_tree: IREF (50 uA) --> RSHIFT --> M1 replica, source on SOURCE --> BIAS_CG
                          \--> 20 kohm --> BIAS_CS
             EN --> ENF divider --> enable inverter, replica clamp, MID follower
```

The core (both stages, the bias tree and the trim bank) is the drawn unit. Each block is one hand-written SPICE subcircuit.

| Subcircuit | File | Ports, in order |
|---|---|---|
| cg_stage | ip/cg_stage.sp | RFIN SOURCE INTERSTAGE BIAS_CG ENF VDD VSS1 |
| cs_stage | ip/cs_stage.sp | INTERSTAGE TANK RFOUT BIAS_CS ENF VSS2 |
| bias_tree | ip/bias_tree.sp | IREF EN ENF SOURCE BIAS_CG BIAS_CS MID VDD VSS1 |
| trim_bank | ip/trim_bank.sp | TANK TRIM0 TRIM1 TRIM2 MID ENF VSS2 |
| taigate_core | ip/taigate_core.sp | RFIN SOURCE INTERSTAGE TANK RFOUT IREF EN TRIM0 TRIM1 TRIM2 VDD VSS1 VSS2 |
| package | ip/package.sp | the 13 die pins, then the board side of each pin and GND |
| coil_q10 | ip/coil_q10.sp | PLUS MINUS, with ind and rdc |
| taigate_lna | ip/taigate_lna.sp | RFIN RFOUT IREF EN TRIM0 TRIM1 TRIM2 VDD GND, with rdc |

## 2. Pins and operating conditions

The pins of taigate_core are listed below. The board coils attach through their bond wires: Ls from SOURCE to the board ground, L1 from INTERSTAGE and L2 from TANK to the board supply, with the values that ip/taigate_lna.sp gives.

| Pin | Direction | Description |
|---|---|---|
| RFIN | input | RF input, 50 ohm, DC blocked on chip |
| SOURCE | coil | CG source, to Ls |
| INTERSTAGE | coil | CG drain node, to L1 |
| TANK | coil | CS output tank, to L2 |
| RFOUT | output | RF output, 50 ohm through the capacitor divider |
| IREF | input | 50 uA reference current from VDD |
| EN | input | VDD turns the part on, VSS powers it down |
| TRIM0, TRIM1, TRIM2 | input | static trim code, TRIM0 the least significant bit, VDD closes a bit's switches |
| VDD | supply | 1.62 to 1.98 V |
| VSS1 | ground | CG stage, input, bias and static pads |
| VSS2 | ground | CS stage, tank, trim bank and output |

The part works from 1.62 to 1.98 V and from -40 to 85 C. Its maximum input level is -20 dBm of available power in band, up to which no nfet sees more than 1.98 V from gate to drain, drain to source, gate to source or gate to body. Code 0 gives the highest tank frequency. A die is trimmed once at 1.8 V and 27 C and keeps its code over supply and temperature. With EN low and the reference off, the core draws well under 1 uA from the board supply and the trim pins, and it settles within 1 us of EN and the reference rising together.

## 3. Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every row with its corner and source, the curves, the trim procedure, the Verilog-A model and its parameters, and the ngspice settings. The short table below is taken from it. Every figure comes from Magic's extraction of the drawn core (capacitance only), placed in the package and board of ip/package.sp with the board coils, after trim, in `signoff run signoff/taigate.toml`, and is the worst over the four corners, unless the model is named; the mismatch rows take 16 samples at tt. The rf testbench runs both coil models (the series Q = 10 coil and the one with 0.3 ohm of DC resistance) and gives the worse figure of the two; the tran, iip3, stress, power, model and production testbenches use the series coil.

| Row | Worst figure | Where | Limit |
|---|---|---|---|
| S21 at 2.44 GHz | 16.78 dB | slow_hot | at least 12 dB |
| Noise figure at 2.44 GHz | 5.29 dB (4.20 dB at tt) | slow_hot | at most 5.5 dB (stretch 4.0 dB at tt, missed) |
| S11, 2.40 to 2.48 GHz | -10.61 dB | fast_cold | at most -10 dB (stretch -15 dB, missed) |
| S12, 2.40 to 2.48 GHz | -61.83 dB | fast_cold | at most -25 dB |
| S22, 2.40 to 2.48 GHz | -10.69 dB | tt | at most -10 dB at tt |
| Peak offset from 2.44 GHz, held code | 19.1 MHz | slow_hot | at most 40 MHz |
| Least K and mu, 0.1 to 10 GHz, every code | 3.64 and 1.035 | fast_cold | above 1 |
| Least K and mu, 0.1 to 40 GHz, every code | 1.17 and 1.0009 | slow_hot | printed |
| Gain after a supply ramp | 16.81 dB | slow_hot | at least 12 dB |
| Supply power | 10.98 mW | tt | at most 14 mW |
| Two-tone IIP3, transistors | -7.33 dBm (-4.30 dBm at tt) | slow_hot | at least -12 dBm at tt, slow_hot and slow_cold |
| Two-tone IIP3, model | -6.54 dBm | slow_hot | at least -12 dBm |
| Model IIP3 against transistors | 0.80 dB | slow_cold | within 1 dB |
| Peak S21, model against transistors | 0.15 dB | fast_cold | at most 0.5 dB |
| Largest nfet voltage at -20 dBm | 1.941 V | fast_cold | at most 1.98 V |
| Interstage Q | 1.88 | slow_hot | at most 2 |
| Peak offset after the production trim | 12.6 MHz | slow_hot | at most 40 MHz |
| Power-down current | 0.0033 uA | slow_hot | at most 1 uA |
| Turn-on time | 0.62 us | slow_cold | at most 1 us |
| S11, S21 and peak offset, 16 mismatch samples at tt | -11.96 dB, 16.97 dB, 11.6 MHz | tt | as above |

The two stretch rows are missed and listed in `signoff/pending` with their figures, as is the noise figure at one crossing outside the four corners (5.56 dB at ss transistors with low passives, 1.62 V and 85 C, from `make crossings`).

![S-parameters at tt](doc/figures/sparameters_tt.png)

The figure shows S21 at every trim code and the other S-parameters at the chosen code at tt, with the specification's limits, drawn by `make figures` from the sign-off run. A line under every figure, repeated in the PNG's metadata, names the commit it was drawn at (with +changes when tracked files outside doc/ differed from it), the signoff version and whether the runs were of the extracted core, the schematic or the model. The figures cannot be drawn where git or signoff cannot be run.

## 4. Running

The project needs the `signoff` command, which runs the testbenches at every corner and mismatch sample and holds each figure to the specification's limits. Only its last line SIGNOFF PASS means signed off. Rows not met are listed, each with its reason and figure, in `signoff/pending`. OpenVAF compiles the model and ngspice runs every testbench. Python 3.11 with numpy, scipy, scikit-rf, matplotlib and pytest runs the measurements, KLayout's Python module draws the layout, and Magic writes its LEF abstract. `.ci/run` installs the Python packages.

```
make          # layout and model, then the rf, tran, iip3, stress, model and production testbenches at tt
make check    # layout, model and unit tests, then signoff run on both configurations
```

| Target | Result |
|---|---|
| `make layout` | build/layout/taigate_core.gds from layout/taigate_core.py, and its LEF abstract build/layout/taigate_core.lef |
| `make model` | build/model/taigate_lna.osdi from model/taigate_lna.va |
| `make corners BENCH=rf` | one testbench at every corner and mismatch sample |
| `make touchstone` | build/touchstone/taigate_CORNER_codeN.s2p at each corner's own supply and temperature, and taigate_CORNER_trim_codeN.s2p at the trim conditions (27 C, 1.8 V) with the corner's process, resistor and capacitor models, for every corner and code |
| `make supply` | the core_bias testbench of signoff/taigate_core.toml at every corner and at five supplies from 1.62 to 1.98 V, in build/signoff/taigate_core.sim.core_bias/spec/core_bias/CORNER_vdd_VALUE |
| `make plots` | a whole sign-off run and the supply sweep, then the datasheet's figures and model table |
| `make figures` | the figures and model table again from the runs already in build/ |
| `make crossings` | each block's testbench at the crossings of the specification's ranges, outside CI |

Every figure assumes the ngspice settings of the datasheet's section 14, which `spice/.spiceinit` holds for decks run directly with ngspice (the Makefile points `SPICE_USERINIT_DIR` at that folder). A deck run without them gives other figures.

The production trim reads a die's Touchstone files by a pattern: `python3 -m taigate.production 'die07_code{code}.s2p'`. It exits with status 0 when the chosen code puts the S21 peak within the peak offset limit, and with status 3, after the result lines and one failure line, when it does not. A missing or unreadable file gives status 1. The files may carry a Touchstone version 1 noise block, which is checked and dropped. The taigate_CORNER_trim_codeN.s2p files are the ones to try it on, because they hold what the trim tester measures.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | Subcircuits, one block a file |
| layout/ | klayout.db script of the core, the Magic script of its LEF abstract, and the layout picture's generator |
| model/ | Verilog-A model of the amplifier |
| benches/ | Plain ngspice testbenches: trim bank, interstage, core bias |
| taigate/ | Measurement package: Touchstone files, S-parameter figures, K and mu, noise figure, IIP3 fit, trim pick, production trim, figures and tables |
| taigate/benches/ | Command testbenches rf, tran, iip3, stress, model and production that the sign-off tool runs |
| tests/ | Unit tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | Sign-off configurations (taigate.toml, taigate_core.toml), the locked limits and the pending list |
| crossings/ | Configuration of the crossing run |
| spice/ | ngspice start-up file |
| doc/ | Datasheet, design review table, design notes, figures and the generated model table |
