Taigate design review
=====================

1. Findings on the plan
-----------------------

The plan was reviewed before design work by reviewers who had no part in it. Each finding below was worked through a concrete case, and the plan was fixed without easing any limit of the specification. The last column names the testbench or run that covers the finding, or says plainly that nothing covers it yet. Figures quoted in this section were schematic figures of the first cut, from ``signoff run signoff/taigate.toml``, where they are not said to come from the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The locked configuration is of kind models, which runs no DRC, LVS or extraction, so a layout fault caught by LVS could not be declared there.
     - Blocks the design
     - The locked rows stay in ``signoff/taigate.toml``. The drawn core gets its own configuration, ``signoff/taigate_core.toml`` of kind analog, with DRC, LVS, extraction and the layout fault.
     - ``signoff run signoff/taigate_core.toml -j 1`` passes DRC in both decks and LVS, and its planted fault (one trim unit's via2 left out) is caught by LVS.
   * - R2
     - Estimated wire loads written as ideal capacitors inside taigate_core would make LVS of the drawn core fail.
     - Blocks LVS
     - The wire loads live in their own subcircuit, core_wires, which taigate_core instantiates once and loses when the core is drawn.
     - core_wires served the first cut and was removed when the core was drawn. LVS of the drawn core against taigate_core passes in ``signoff/taigate_core.toml``.
   * - R3
     - BIAS_CAS at 0.95 V leaves M1 in triode at tt and at slow_cold.
     - Blocks the design
     - BIAS_CAS came from a replica stack in the first cut. Since the review of the first cut (F1) the cascode gate sits at VDD, which gives M1 about 0.8 V of VDS, and the replica is one diode-connected M1 finger.
     - The rf testbench prints VDS - VDSAT of every device group at every corner (``op_*_margin_mv``). On the extracted core the least margin of a device that must saturate is 455 mV at tt, 204 mV at slow_hot, 227 mV at slow_cold and 715 mV at fast_cold, and 275 mV at the worst crossing.
   * - R4
     - The noise terms summed to 4.3 dB at tt and 5.2 to 5.3 dB at slow_hot, close to the 5.5 dB limit before extraction.
     - Costs margin
     - Gain moved to the interstage, M1 biased at gm Rs about 1.1, and the targets restated as 4.3 dB at tt and 5.1 dB at slow_hot.
     - The rf testbench prints ``nf_db`` and the ten largest noise contributions at every corner. On the redrawn core in its package the noise figure is 4.20 dB at tt and 5.29 dB at slow_hot (sign-off run).
   * - R5
     - The trim range was sized for a 12% MIM spread with uniform steps, and fast_cold ran out of codes.
     - Costs margin
     - The range covers the whole tank spread, the typical corner sits at code 3, and the steps are taken from the tank equation.
     - The rf testbench prints the chosen code, the peak offset and the peak of all eight codes at every corner. On the redrawn core in its package the codes are 3 (tt), 1 (slow_hot and slow_cold) and 7 (fast_cold) with the series coil, and one lower with the 0.3 ohm coil, with at most 19.1 MHz of offset (slow_hot), and the steps at tt run from 40.3 MHz (code 0 to 1) to 30.0 MHz (code 6 to 7) (sign-off run).
   * - R6
     - The model had no tank loss, and any omitted shunt loss below 8 kohm moves its peak S21 past the 0.5 dB agreement limit.
     - Breaks model agreement
     - The model carries every shunt conductance, extracted from the same block runs.
     - The model testbench takes every shunt conductance from the admittance matrix of the extracted core, less the devices' own terms (R1 with the interstage, the CS gate's bias path, the degeneration, the tank at every code and the divider). Its peak S21 agrees with the transistors within 0.15 dB at every corner (row model_agreement, sign-off run).
   * - R7
     - A planted short of the CS degeneration moved the model's IIP3 anywhere from -14 to -5 dBm, so iip3_model would not dependably catch it.
     - Blocks the faults check
     - The planted circuit fault that must move a model figure is R1 made ten times too large.
     - ``tests/faults/r1_units.patch`` draws R1 30 um long instead of 3.0 um in the schematic and the layout, and fails iip3_model in ``signoff run signoff/taigate.toml``: the faults check's run of the model testbench on the patched copy gave -14.82 dBm at slow_cold and at best -12.72 dBm over the four corners.

2. Second review of the plan
----------------------------

A second reading of the plan found three more cases. Each was worked through the design as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The model gives a cubic term to the CS transconductance alone. With a CG intercept of -8 dBm and a CS intercept of -10 dBm the whole amplifier reaches only -12.1 dBm, while the model still prints -10 dBm.
     - Hides a linearity miss at the corners
     - The model must carry third-order terms for the CG stage and the cascode too, extracted at each corner, and its IIP3 at tt must agree with the transistor two-tone run within 1 dB.
     - The model carries a cubic in each device's gate-source and drain-source voltages for M1, M2, M3 and M4, extracted at each corner. The project row iip3_model_agreement holds the model's IIP3 within 1 dB of the transistor two-tone run at tt, slow_hot and slow_cold, and gives 0.14, 0.79 and 0.80 dB on the redrawn core in its package (sign-off run).
   * - D2
     - Each corner chose its own trim code, although a production die is trimmed once and then runs over the whole supply and temperature range. A drift of 4.7 fF after trim uses up the 8 MHz left by the step error.
     - Hides a peak offset miss
     - Every testbench now picks the code on the corner's own process, resistor, capacitor and mismatch draw, but at 1.8 V and 27 C, and holds that code at the corner's supply and temperature.
     - The rf, tran and iip3 testbenches. The rf testbench also prints ``code_at_corner``, the code that the corner's own conditions would choose. It equals the held code at all four corners.
   * - D3
     - The one-measurement production trim divides the capacitance error by the design-time step. A die at 82% of the high corner then gets code 0 (46 MHz off) where code 1 would give 13 MHz.
     - Ships a die off band
     - Scale both C0 and the step by the measured capacitance ratio, measure the neighbouring code when the confirming peak is more than half a step off, and test dice between the corners.
     - The production trim (``taigate/production.py``) scales C0 and the step by the measured ratio and measures the neighbour, and its tests hold dice at and between the corners, including one at 66% of the way to the high capacitor corner where the step division gives 33 MHz of offset and the procedure 13 MHz. The review's own die at 82% gets code 0, 10 MHz off, from both methods with the drawn core's tank, so the tests use the 66% die instead. The production testbench meets 40 MHz at every corner (12.6 MHz at slow_hot) and on the 16 mismatch samples (11.6 MHz) in the sign-off run.

3. Review of the first cut
--------------------------

The first cut was read as a design review, with its testbenches run at the four corners. Each finding was fixed at its cause and is covered by a testbench or a run. The figures in the last column come from the extracted core at the four corners and the ten crossings of ``make crossings``, unless they are said to be schematic figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - A -20 dBm tone at 2.44 GHz (tt, code 3) put 2.77 V from drain to source on M3 and 2.62 V on an off trim switch, whose keeper held its drain at VDD (stress testbench on the first cut's schematic).
     - Damages the part at a normal input level
     - M4 cascodes M3 and M2's gate moves to VDD, so each stage's swing divides between two devices. The off drains are kept at MID, a VDD/2 divider, and each bit's gates sit 3% below the pin, so an on switch's own ripple stays under VDD. The stated maximum input level is -20 dBm in band.
     - The stress testbench applies -20 dBm through 50 ohm at the held code and prints the largest gate-drain, drain-source, gate-source and gate-body voltage of every device group. The project row overstress holds the largest to 1.98 V at every corner. With the cascode gates at 0.95 of EN its worst is 1.941 V at fast_cold on the redrawn core in its package, and the largest drain-source voltage 1.74 V there (sign-off run). Drain and source junctions are printed too, up to 2.85 V, against a breakdown near 12 V in the kit's own n+ to p-well diode model.
   * - F2
     - The output divider was centred on 2.40 GHz, with S22 of -8.8 dB at tt (first cut's rf testbench).
     - Costs the user
     - C1 and C2 were resized so that the S22 minimum falls at 2.44 GHz with the trimmed code.
     - The rf testbench prints ``s22_db`` at every corner, and the project row s22 holds it to -10 dB at tt. On the redrawn core in its package, the worse of the two coil models, it is -10.69 dB at tt, -8.77 dB at slow_hot, -9.15 dB at slow_cold and -12.50 dB at fast_cold (sign-off run); the 0.3 ohm coil sets each of them.
   * - F3
     - Through M3's gate-drain capacitance the tank pulled the interstage to Q = 5.5 at 2.38 GHz, against 1.69 at 3.04 GHz with the tank grounded (first cut's interstage testbench at tt).
     - Costs margin in gain and stability
     - M4 holds M3's drain still, so the tank no longer reaches the interstage. L1 is now 27 nH, since the interstage's own tuning had been at 2.9 GHz.
     - The interstage testbench prints Q and peak frequency at codes 0 and 7 at every corner, and the project row interstage_q holds Q to 2. The redrawn core in its package gives Q from 1.25 to 1.88 and peaks from 2.34 to 2.54 GHz, which code 7 moves by at most 53 MHz (interstage testbench at the four corners).
   * - F4
     - At ss transistors with low resistors and capacitors, 1.62 V and 85 C, the first cut's rf testbench gives a noise figure of 5.08 dB on the schematic.
     - Costs margin
     - The replica no longer copies the coil's resistance in poly, M1 has 64 fingers and the input block is 2 x 3.5 pF. The attempts and their figures are in notes 15 and 17 of the design notes.
     - ``make crossings``, on the schematic before drawing (4.91 dB there), on the first extracted core (5.33 dB there) and on the redrawn core in its package (5.56 dB there, listed in ``signoff/pending``). The stretch row, met at tt with 3.98 dB on the first extracted core, is missed with 4.20 dB on the redrawn core in its package and is listed too.
   * - F5
     - The figures depend on the ngspice settings that the sign-off tool writes into its start-up file. The rf testbench's noise deck at tt, run by hand on the schematic, draws 5.17 mA and gives 3.62 dB without them, against 4.72 mA and 3.82 dB with them.
     - Misleads a user who reruns a deck
     - The settings are stated in README.md and kept in ``spice/.spiceinit``, and the Makefile points ngspice at that file.
     - README.md, section 4. On the extracted netlist, whose resistors carry their length alone, the same deck gives the same figures with and without the settings.

4. Review of the drawn core
---------------------------

The signed-off drawn core was read as a design review with separate decks on its extraction, the coils added and testbench runs at corners that CI did not print. Each finding was fixed at its cause on the schematic first, then drawn again and signed off on the new extraction. The figures in the last column come from ``signoff run signoff/taigate.toml`` on the extraction of the redrawn core (rf, iip3, stress and power testbenches at commit cc12647; ``make crossings`` for the crossings), unless they are said to be schematic figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - The transistors' two-tone IIP3 was -12.28 dBm at slow_hot and -11.97 dBm at slow_cold, while the model, held to the transistors at tt alone, gave -9.93 and -9.37 dBm there.
     - Hides a miss of the specification
     - M3 carries 3.5 mA with 44 ohm of degeneration, and the interface lowers the CG gain in front of it, so M3's swing is a smaller share of its overdrive (design note 29). Every device of the model has its own gate node and body effect, and its curves are taken with its source held (design note 32).
     - The iip3 testbench runs the transistors at tt, slow_hot and slow_cold in CI and prints the intercept of its lowest level beside the fit. Project rows iip3_transistor (at least -12 dBm) and iip3_model_agreement (within 1 dB) hold at those three corners: -4.30 dBm at tt, -7.33 dBm at slow_hot and -7.23 dBm at slow_cold, with the model 0.14, 0.79 and 0.80 dB above the transistors.
   * - G2
     - With a coil of 0.3 ohm of DC resistance and the same impedance at 2.44 GHz, M1's current rose by 45 to 65% and S11 fell to -7.9 dB at fast_cold, because M1's current rested on Ls's IR drop.
     - Fails the match with a real coil
     - The replica's source is SOURCE, so the coil's drop is common to M1 and its mirror (design note 27). ip/coil_q10.sp takes rdc, and a coil with rdc = 0.3 ohm moves the rest of its loss into a resistor across the inductor, with the same impedance and noise at 2.44 GHz.
     - The rf testbench trims and runs both coil models at every corner and sample and prints the worse of each figure, which the locked rows judge. With the 0.3 ohm coil S11 is -10.61 dB at fast_cold and the noise figure 5.24 dB at slow_hot; with the series coil -11.01 dB and 5.29 dB. M1 carries the same current with both, and M3's current, whose gate bias rides on SOURCE's DC level, moves by about 0.4 mA at tt.
   * - G3
     - With 0.25 nH in VSS K fell to 0.20 and mu to 0.71, and with 1 nH in VDD K was -0.22. The cascode gates sat on VDD.
     - Oscillates in a package
     - Two ground pins with three wires each, the stages' returns on their own pins, the static pads on VSS1, the cascode gates fed from ENF and decoupled to their own stage's ground, and the on-chip supply decoupling damped by 24 ohm (design notes 25 and 26).
     - The rf testbench runs in the package with both coil models and prints K and mu from 0.1 to 10 GHz, which the locked rows judge, and from 0.1 to 40 GHz: the least K is 3.64 and the least mu 1.035 up to 10 GHz (fast_cold), and 1.17 and 1.0009 up to 40 GHz. It also prints the supply-to-output gain at 1 MHz and 2.44 GHz.
   * - G4
     - 150 fF on each coil node moved the code 3 peak to 2.18 GHz, beyond code 0.
     - Off band in a package
     - ip/package.sp puts 50 fF pads on the coil pins and 150 fF on the others, and the interstage and the tank are re-centred with the pads and wires counted (design note 24).
     - Every testbench of ``signoff/taigate.toml`` places the core in the package. Every locked row is met with the interface and both coil models at the four corners and the 16 mismatch samples, with the worst S21 16.78 dB and the worst peak offset 19.1 MHz (slow_hot).
   * - G5
     - Input P1dB was near -17.7 dBm, and from -15 dBm M4 passed 1.98 V at fast_cold, which the datasheet did not state.
     - Misleads the user
     - The stress testbench sweeps the input from -35 to -5 dBm.
     - The stress testbench prints the input P1dB and the lowest level at which any nfet passes 1.98 V at every corner, and the overstress row holds -20 dBm: the largest voltage at -20 dBm is 1.941 V (fast_cold), P1dB lies between -17.9 and -15.0 dBm and the rating is first passed at -17.3 dBm (fast_cold) to -7.3 dBm (slow_hot).
   * - G6
     - M1's gate reached its bypass through about 7 ohm of thin metal, a tap ring reached ground at one end, the replica sat 17.8 um from M1 and every stripe had one via.
     - Costs NF margin and matching
     - The redraw feeds the gate bypass on met4 from both ends, straps every ring at both ends, puts the replica in M1's row with two dummies a side, stacks M2 on M1's diffusion and gives the DC paths two cuts a stripe (design note 23).
     - Hand-computed resistances in design note 23. DRC and LVS in ``signoff run signoff/taigate_core.toml -j 1``, and every row on the new extraction.
   * - G7
     - The production trim passed a die that no code could bring into band, refused a Touchstone file with a noise block, and the shipped Touchstone files were taken at each corner's own supply and temperature.
     - Ships a die off band
     - The production trim fails such a die with a failure line and exit status 3, reads version 1 noise blocks, and ``make touchstone`` also writes each corner's files at 27 C and 1.8 V.
     - tests/test_production.py, tests/test_touchstone.py and tests/test_views.py, with their inputs in tests/cases/.
   * - G8
     - No LEF, RF and coil pins inside the block, no power-down pin, and 1 Mohm beside IREF in the testbenches.
     - Costs the user
     - ``make layout`` writes a LEF abstract with Magic, every pin sits on the block's edge in the package's bond order, EN powers the core down, and the reference is 50 uA exactly.
     - signoff's lef check in ``signoff/taigate_core.toml``; the rows off_current and turn_on; the rf testbench prints S21 and S11 at 45 and 55 uA at tt: S21 17.46 and 18.08 dB and S11 -16.02 and -13.75 dB at 45 and 55 uA.

5. Review of the plan for the chip's edge
-----------------------------------------

The plan for the chip's edge was reviewed before the work began. The findings below bear on this version. P2 and P4 bear on the differential version, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A 150 fF pad on INTERSTAGE would hold R_int to 384 ohm for Q = 2, near 4.8 dB less CG gain, S21 near 10.2 dB and NF near 5.8 dB at slow_hot.
     - Blocks the design
     - The coil pins get 50 fF pads, and the pad is counted in the interstage and tank budgets.
     - The interstage testbench and the row interstage_q at every corner (at most 2), and every locked row with the interface: the interstage Q is at most 1.88 (slow_hot).
   * - P3
     - The bank's resistive paths drew about 0.2 mA, 200 times the 1 uA power-down limit.
     - Blocks the power-down row
     - Every static path is listed with its power-down state in design note 22. MID comes from a follower that ENF cuts, and the trim gate dividers return through switches that ENF opens.
     - The power testbench and the row off_current at every corner, and ``make crossings`` at ff, 1.98 V, 85 C: at most 0.0033 uA at the four corners (sign-off run) and 0.0076 uA at ff, 1.98 V, 85 C (``make crossings``), and turn-on within 0.62 us at the four corners.
   * - P5
     - One shared ground wire kept the loop behind G3, four coupled wires give about 0.49 nH, and 1 nH of VDD wire with 1.8 pF on chip resonates at 3.7 GHz.
     - Oscillates in the stated package
     - Three wires on each ground pin with k = 0.4 between neighbours, the stages' returns apart, and 24 ohm in series with the on-chip decoupling.
     - K and mu at every code and corner with the interface, both coil models, in the rf testbench: the least K is 3.64 and the least mu 1.035 up to 10 GHz (fast_cold), and 1.17 and 1.0009 up to 40 GHz.

6. Review of the chip's edge
----------------------------

The signed-off chip's edge was reviewed for what real boards add. The finding below bears on the application circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H4
     - Process alone spans the bank, so a 5% L2 puts the trimmed peak over 40 MHz off at the slow corners and fast_cold.
     - Fails peak offset on boards
     - Datasheet section 4 requires a 2% L2.
     - No testbench runs L2 off nominal.
