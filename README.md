# Taigate

Taigate is a two-stage low-noise amplifier for the 2.40 to 2.48 GHz band on SKY130, built from 1.8 V nfet_01v8 devices, MIM capacitors and high-resistance poly. A cascoded common-gate stage sets a broadband 50 ohm input match through its 1/gm and drives a damped interstage coil. A degenerated, cascoded common-source stage with an LC tank and a capacitor-divider output gives the rest of the gain. A 3-bit bank of switched MIM capacitors retunes the tank after process has moved its capacitance. Both cascode gates sit at VDD and the off trim switches are held at mid-supply, so no device sees more than 1.98 V up to an input of -20 dBm. The three coils (Ls, L1, L2) are lumped models with Q = 10 at 2.44 GHz and sit outside the drawn core.

## 1. Block diagram

```
                      VDD                                VDD
                       |                                  |
                   L1 || R1                          L2 || trim bank <-- TRIM[2:0]
                       |                                  |     (keepers to MID = VDD/2)
                  INTERSTAGE --Cc--+                    TANK --C1--+-- RFOUT
                       |           |                      |        |
             VDD --| M2            |           VDD --| M4          C2 || Rout
                       |           |                      |        |
        BIAS_CG  --| M1 (gate      +------ BIAS_CS --| M3         VSS
                       |  bypassed)                       |
   RFIN --Cin------ SOURCE                              Rdeg
                       |                                  |
                       Ls                                VSS
                       |
                      VSS

   bias_tree: IREF (50 uA) --> RSHIFT --> diode-connected M1 replica --> BIAS_CG
                           \--> 20 kohm --> BIAS_CS
```

The core (both stages, the bias tree and the trim bank) is the drawn unit. Each block is one hand-written SPICE subcircuit.

| Subcircuit | File | Ports, in order |
|---|---|---|
| cg_stage | ip/cg_stage.sp | RFIN SOURCE INTERSTAGE BIAS_CG VDD VSS |
| cs_stage | ip/cs_stage.sp | INTERSTAGE TANK RFOUT BIAS_CS VDD VSS |
| bias_tree | ip/bias_tree.sp | IREF BIAS_CG BIAS_CS VDD VSS |
| trim_bank | ip/trim_bank.sp | TANK TRIM0 TRIM1 TRIM2 VDD VSS |
| taigate_core | ip/taigate_core.sp | RFIN SOURCE INTERSTAGE TANK RFOUT IREF TRIM0 TRIM1 TRIM2 VDD VSS |
| coil_q10 | ip/coil_q10.sp | PLUS MINUS |
| taigate_lna | ip/taigate_lna.sp | RFIN RFOUT IREF TRIM0 TRIM1 TRIM2 VDD VSS |

## 2. Pins and operating conditions

The pins of taigate_core are listed below. The coils attach at SOURCE (Ls, 10 nH, to VSS), INTERSTAGE (L1, 27 nH, to VDD) and TANK (L2, 6 nH, to VDD).

| Pin | Direction | Description |
|---|---|---|
| RFIN | input | RF input, 50 ohm, DC blocked on chip |
| SOURCE | coil | CG source, to Ls |
| INTERSTAGE | coil | CG drain node, to L1 |
| TANK | coil | CS output tank, to L2 |
| RFOUT | output | RF output, 50 ohm through the capacitor divider |
| IREF | input | 50 uA reference current from VDD |
| TRIM0, TRIM1, TRIM2 | input | static trim code, TRIM0 the least significant bit, VDD closes a bit's switches |
| VDD, VSS | supply | 1.62 to 1.98 V |

The part works from 1.62 to 1.98 V and from -40 to 85 C. Its maximum input level is -20 dBm of available power in band, up to which no nfet sees more than 1.98 V from gate to drain, drain to source, gate to source or gate to body. Code 0 gives the highest tank frequency. A die is trimmed once at 1.8 V and 27 C and keeps its code over supply and temperature.

## 3. Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every row with its corner and source, the curves, the trim procedure, the Verilog-A model and its parameters, and the ngspice settings. The short table below is taken from it. Every figure comes from Magic's extraction of the drawn core (capacitance only) with the coils outside, after trim, in `signoff run signoff/taigate.toml`, and is the worst over the four corners, unless the model is named.

| Row | Worst figure | Where | Limit |
|---|---|---|---|
| S21 at 2.44 GHz | 15.03 dB | slow_hot | at least 12 dB |
| Noise figure at 2.44 GHz | 5.14 dB (3.98 dB at tt) | slow_hot | at most 5.5 dB (stretch 4.0 dB at tt) |
| S11, 2.40 to 2.48 GHz | -10.96 dB | fast_cold | at most -10 dB (stretch -15 dB, missed) |
| S12, 2.40 to 2.48 GHz | -73.74 dB | fast_cold | at most -25 dB |
| Peak offset from 2.44 GHz, best code | 28.9 MHz | slow_hot | at most 40 MHz |
| Least K and mu, 0.1 to 10 GHz, every code | 289.8 and 1.0061 | fast_cold, slow_hot | above 1 |
| Gain after a supply ramp | 14.99 dB | slow_hot | at least 12 dB |
| Supply power | 8.50 mW | tt | at most 14 mW |
| Two-tone IIP3, transistors | -7.01 dBm | tt | at least -12 dBm |
| Two-tone IIP3, model | -9.93 dBm | slow_hot | at least -12 dBm |
| Peak S21, model against transistors | 0.13 dB | fast_cold | at most 0.5 dB |

![S-parameters at tt](doc/figures/sparameters_tt.png)

The figure shows S21 at every trim code and the other S-parameters at the chosen code at tt, with the specification's limits, drawn by `make figures` from the sign-off run. A line under every figure, repeated in the PNG's metadata, names the commit it was drawn at (with +changes when tracked files differed from it), the signoff version and whether the runs were of the extracted core, the schematic or the model. The figures cannot be drawn where git or signoff cannot be run.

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

Every figure assumes the ngspice settings of the datasheet's section 10, which `spice/.spiceinit` holds for decks run directly with ngspice (the Makefile points `SPICE_USERINIT_DIR` at that folder). A deck run without them gives other figures.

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
