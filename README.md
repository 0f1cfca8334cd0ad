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

Every row below is taken on Magic's extraction of the drawn core (capacitance only) with the coils outside, after trim, in `signoff run signoff/taigate.toml`. Each figure is the worst over the four corners (tt, slow_hot, slow_cold, fast_cold) and, where the row has them, the 16 mismatch samples at tt, and the corner or sample is named beside it. The testbench that printed each one is named too.

| Row | Worst figure | Where | Limit | Testbench |
|---|---|---|---|---|
| S21 at 2.44 GHz | 15.03 dB | slow_hot | at least 12 dB | rf |
| Noise figure at 2.44 GHz | 5.14 dB | slow_hot | at most 5.5 dB | rf |
| Noise figure at tt (stretch) | 3.98 dB | tt | at most 4.0 dB | rf |
| S11, 2.40 to 2.48 GHz | -10.96 dB | fast_cold | at most -10 dB (stretch -15 dB) | rf |
| S12, 2.40 to 2.48 GHz | -73.74 dB | fast_cold | at most -25 dB | rf |
| Peak offset from 2.44 GHz, best code | 28.9 MHz | slow_hot | at most 40 MHz | rf |
| Least K, 0.1 to 10 GHz, all codes | 289.8 | fast_cold | above 1 | rf |
| Least mu, 0.1 to 10 GHz, all codes | 1.0061 | slow_hot | above 1 | rf |
| Gain of a 2.44 GHz tone after a supply ramp | 14.99 dB | slow_hot | at least 12 dB | tran |
| Supply power, idle | 8.50 mW | tt | at most 14 mW | tran |
| Two-tone IIP3 | -7.01 dBm | tt | at least -12 dBm | iip3 |
| S11, 16 mismatch samples | -12.56 dB | tt sample 16 | at most -10 dB | rf |
| S21, 16 mismatch samples | 15.60 dB | tt sample 4 | at least 12 dB | rf |
| Peak offset, 16 mismatch samples | 5.2 MHz | tt sample 3 | at most 40 MHz | rf |
| S22, 2.40 to 2.48 GHz (project row) | -16.72 dB | tt | at most -10 dB | rf |
| Largest nfet terminal voltage at -20 dBm (project row) | 1.98 V | fast_cold | at most 1.98 V | stress |
| Interstage Q at codes 0 and 7 (project row) | 1.96 | slow_hot | at most 2 | interstage |
| Idle power of the core alone | 9.94 mW | fast_cold | at most 14 mW | core_bias |

The trim codes are 3 at tt, 1 at slow_hot and slow_cold, and 6 at fast_cold. The 1.98 V of the stress row is the gate-body voltage of the two cascodes, whose gates sit at VDD. The largest drain-source voltage at -20 dBm is 1.75 V (M4, fast_cold), and the largest gate-drain voltage 1.93 V (an on trim switch). The last row comes from `signoff run signoff/taigate_core.toml -j 1`, whose DRC, LVS and extraction of the core pass.

The stretch row for S11 (-15 dB) is missed at tt, slow_cold and fast_cold, and stands in `signoff/pending`. The two rows of the Verilog-A model are not built yet and stand there too.

![S-parameters at tt](doc/figures/sparameters_tt.png)

The figure shows S21 at every trim code and the other S-parameters at the chosen code, from the tt run of the rf testbench on the extracted core. It is generated by `make plots` (`python3 -m taigate.plots`) from that run's Touchstone files.

![Layout of taigate_core](doc/figures/taigate_core_layout.png)

The drawn core is 143.7 x 129.7 um (0.0186 mm2), most of it MIM. The input blocks are on the left, M1, the bias replica and M3 share one row in the middle with M2 and M4 above them, and the trim bank is at the top right. The picture is generated by `make layout_plot` (layout/plot.py) from the GDS that `make layout` builds. The crossings that the specification's ranges allow were run on the same extraction and are recorded in doc/design_notes.rst.

## 4. Running

The project needs the `signoff` command, which runs the testbenches at every corner and mismatch sample and holds each figure to the specification's limits. Only its last line SIGNOFF PASS means signed off. Rows and parts that are not met or not built yet are listed, each with its reason and figure, in `signoff/pending`. Python 3.11 with numpy, scipy, scikit-rf, matplotlib and pytest runs the measurements, and KLayout's Python module draws the layout. `.ci/run` installs the Python packages.

```
make          # build the layout, then the rf, tran, iip3 and stress testbenches at tt
make check    # build the layout, run the unit tests, then signoff run on both configurations
```

`make layout` writes build/layout/taigate_core.gds from layout/taigate_core.py. `make corners BENCH=rf` runs one testbench at every corner and sample, `make trim_bank` and `make interstage` run the block testbenches at tt, and `make crossings` runs each block's testbench at the crossings of the specification's ranges, outside CI.

Every figure assumes these ngspice settings, which signoff writes into its own start-up file and which `spice/.spiceinit` repeats for decks run by hand (the Makefile points `SPICE_USERINIT_DIR` at that folder):

| Setting | Effect |
|---|---|
| `set num_threads=1` | one thread for each run |
| `set ng_nomodcheck` | no model parameter check at load |
| `set norefvalue` | no reference value printed in batch runs |
| `set numdgt=10` | ten digits in printed values |
| `set ngbehavior=hsa` | HSPICE-compatible parameter handling, which the kit's models expect |

A deck run without them gives other figures. The rf testbench's noise deck at tt, run by hand on the schematic, draws 5.17 mA without them and 4.72 mA with them.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | Subcircuits, one block a file |
| layout/ | klayout.db script of the core, and the layout picture's generator |
| benches/ | Plain ngspice testbenches: trim bank, interstage, core bias |
| taigate/ | Measurement package: Touchstone files, S-parameter figures, K and mu, noise figure, IIP3 fit, trim pick |
| taigate/benches/ | Command testbenches rf, tran, iip3 and stress that the sign-off tool runs |
| tests/ | Unit tests of the measurement code, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | Sign-off configurations (taigate.toml, taigate_core.toml), the locked limits and the pending list |
| crossings/ | Configuration of the crossing run |
| spice/ | ngspice start-up file |
| doc/ | Design review table, design notes and figures |
