Taigate design notes
====================

Each note records a design failure met while building Taigate, with its cause and fix. Figures are schematic figures from the runs named in each note.

1. Stacked diode replicas put IREF above the supply
---------------------------------------------------

The first bias tree stacked a diode-connected M2 replica on a diode-connected M1 replica, so that M1 would sit at VDS = VGS1. An operating-point run of that first cut at tt put the IREF pin at 1.87 V, above the 1.8 V supply, because nfet_01v8 at 0.15 um needs about 0.81 V of VGS at the planned 20 uA/um and the stack holds two of them plus body effect.

The fix feeds IREF through a poly level shift (RSHIFT) before the M2 replica, whose gate sits at the top of the stack while its drain drives the M1 replica gate. The M1 replica then runs at VDS = VGS1 - VGS2 + IREF x RSHIFT. In the rf testbench M1 now has 204 mV of VDS - VDSAT at tt and 235 mV at slow_cold, and the same testbench prints IREF at 1.30 V at tt.

2. A resistor-fed CS replica had too little headroom
----------------------------------------------------

With nfets alone, the one bench reference can feed only one stack from the supply. The first cut fed the CS replica from VDD through a poly resistor, and an operating-point run of it at tt put BIAS_CS at 1.20 V, which leaves 0.6 V across the feed resistor at 1.8 V and much less at 1.62 V with a slow threshold.

BIAS_CS is now a tap on RSHIFT. M3 uses the finger and current density of the M1 replica, so its gate needs VGS1 plus its degeneration drop, and the lower part of RSHIFT supplies that drop. The M3 current is then IREF times a poly resistor ratio. The rf testbench gives 2.59 mA in M3 at tt.

3. ngspice crashed on device vectors and S-parameter measures
-------------------------------------------------------------

ngspice 45 stopped with a segmentation fault on ``print`` of several ``@m`` device vectors in one line, and on ``meas`` over the vectors of an ``sp`` analysis. The testbenches copy each device vector with ``let`` before printing it, and every S-parameter figure is computed in Python from the wrdata output.

4. mu fell to 1.0001 below the band
-----------------------------------

The first tt rf run gave mu = 1.0001 at 0.1 GHz. The capacitor divider is lossless there, so the magnitude of S22 approached 1 and mu approached its inverse. A 2 kohm poly resistor from RFOUT to VSS (Rout) now gives the output a real loss at low frequency for about 0.2 dB of gain.

The least mu then moved to 10 GHz at code 7, where C2 again shorts the output. It is 1.0095 at tt and 1.0077 at slow_cold, which is a thin margin to carry into extraction.

5. The first two-tone levels were past the weakly nonlinear range
------------------------------------------------------------------

The first iip3 run used tones of -33 to -21 dBm available power and gave an IM3 slope of 3.55, so the fit refused it. At -21 dBm the gain had already compressed by about 2 dB, because the degenerated CS stage runs out of current once the interstage swing approaches M3's current times (Rdeg + 1/gm). The levels are now -41 to -29 dBm, where the run gives slopes of 0.986 and 3.018 and an IIP3 of -7.65 dBm at tt. Note that the compression point lies only about 10 dB above the intercept fit's levels, so a large interferer compresses the CS stage well before the intercept suggests.

6. The first tank sat one code low
----------------------------------

With the first fixed tank MIM (9 x 9 um) and the resized trim bank, the tt peak at code 0 was 2.43 GHz and the trim picked code 0. The fixed tank MIM is now 5.75 x 5.75 um, and tt picks code 3 with the peak 4.5 MHz from 2.44 GHz.

7. The trim bank could not meet all its budgets
-----------------------------------------------

The first cut of the bank (4.3 um MIM unit and a 12 um switch) gave a 33 fF step and a switched-unit Q of about 25 at tt. The bank now uses a 4.25 um unit with a 24 um switch whose gate is fed through 21 kohm, so the gate follows the drain through Cgd and the off capacitance falls. The trim_bank testbench gives a 29.94 fF step at tt, 35.1 fF at slow_hot and 25.3 fF at fast_cold.

The switched-unit Q is about 52 at tt but about 31 at slow_hot, against a budget of 40, in single-unit AC runs outside the committed testbench. A wider switch would push the off capacitance past 0.3 of the unit. The slow corners use low codes with few switches on, which limits the effect, and the rows pass there. The miss is a budget of the plan and not a row of the specification, so it is recorded here and in the datasheet's section 16 rather than in ``signoff/pending``.

The same runs estimate that an off switch drain reaches about VDD + 0.77 V under a 1 V tank swing, above the device rating. The stress testbench of note 10 confirmed it, and the keepers now return to mid-supply.

8. The tank sharpens the interstage
-----------------------------------

The interstage testbench injects a current into INTERSTAGE. With the tank grounded the interstage resonates at 3.04 GHz with Q = 1.69 (130 fF with L1 = 21 nH), as the plan intends. With the tank live, M3's gate-drain capacitance couples the tuned tank back into the interstage, which then peaks at 2.38 GHz with Q = 5.5 and 736 ohm at 2.44 GHz. The combined response meets every row at the four corners, but the interstage is sharper than the plan's loaded Q of 2. The cascode of note 10 removes the coupling, and note 12 retunes the interstage on its own.

9. The idle current was read before the bias had settled
---------------------------------------------------------

The first tran testbench read the idle current from 600 to 700 ns after a 100 ns supply ramp. At slow_cold the current still moved by 2.5% between the 100 ns windows before and in that span, because BIAS_CG charges its 3.6 pF bypass through 20 kohm and settles with a time constant near 110 ns. The testbench now starts the tone at 1.2 us, reads the idle current from 1.1 to 1.2 us and prints the change from the window before (``idle_drift_pct``), which is 0.024% at slow_cold and 0.004% at tt.

10. The tank swing overstressed M3 and the off trim switches
------------------------------------------------------------

A 2.44 GHz tone of -20 dBm available power at tt (code 3) swung TANK about 1.05 V either side of VDD. The stress testbench of the first cut gave 2.77 V from drain to source and 2.11 V from drain to gate on M3, and 2.62 V from drain to source and 2.40 V from drain to gate on an off trim switch, whose drain keeper held it at VDD. The interstage swing also put 1.81 V across M2 at tt, which grows with VDD.

M4 now cascodes M3 with its gate at VDD, and M2's gate moves from the replica stack to VDD as well, so each stage's swing divides between two devices. The keepers of the off switches return to MID, a 10 kohm divider at VDD/2, so an off drain swings about mid-supply. The same run on the repaired schematic gives at most 1.67 V from drain to source (M4) and 1.80 V overall at tt, where 1.80 V is the cascode gates' own gate-body voltage at VDD.

11. An on trim switch put its own ripple above VDD
--------------------------------------------------

With the trim pins at VDD, an on switch carries its unit's RF current, so its drain ripples by about 12 mV and its gate, which follows through Cgd, by half that. The stress testbench at fast_cold gave 1.987 V from gate to drain, above the 1.98 V limit, although nothing but that ripple sits on top of the supply. Each bit's gates now sit behind a 3 kohm and 100 kohm divider, 3% below the pin, which gives 1.93 V at fast_cold for a few percent more on-resistance.

12. The cascode left the interstage tuned to 2.9 GHz
----------------------------------------------------

Once M4 stopped M3's gate-drain capacitance from coupling the tank back, the interstage testbench gave the same resonance with the tank live and grounded, 2.91 GHz with Q = 1.67 and 143 fF. That is the interstage's own tuning, which the first cut had hidden, and S21 at 2.44 GHz fell to 15.3 dB. L1 is now 27 nH, so the interstage peaks near 2.5 GHz at codes 0 and 7 with Q between 1.3 and 1.7 at every corner.

13. The replica copied a coil resistance that does not move with the resistor corner
-------------------------------------------------------------------------------------

The bias replica carried a poly resistor equal to 44 times Ls's 15 ohm of series resistance, so that M1's source drop would be mirrored. The coil is outside the core and does not follow the poly corners, so at ss with low resistors (1.62 V, 85 C) M1 drew 2.02 mA against 2.18 mA at slow_hot, and the noise figure there was 5.10 dB. The replica's source is now grounded and M1 has 64 fingers, so Ls's fixed 32 mV drop holds M1 near 2.07 mA at every corner and crossing.

14. M4 came within 7 mV of its rating at a crossing
---------------------------------------------------

With 110 ohm of degeneration, the crossing of ss transistors with low passives at 1.98 V and -40 C gave 18.1 dB of S21 and 1.973 V from drain to source on M4 at -20 dBm. The drain-source voltage of M4 at the tank's peak is the tank amplitude plus nearly a threshold, so it follows the gain. The degeneration is now five 620 ohm units (125 ohm) with RSHIFT lengthened to hold 2.5 mA in M3, which takes 0.8 dB of gain, gives 1.90 V there and moves the two-tone intercept at tt from -8.0 to -7.3 dBm.

15. Noise margin and the noise figure stretch row
-------------------------------------------------

The crossing of ss transistors with low resistors and capacitors at 1.62 V and 85 C is the noisiest case, because M1's gm is lowest there and the devices are hot while the source stays at 290 K. The first cut gave 5.08 dB there and 4.02 dB at tt. The attempts below are rf testbench runs on the schematic, at tt and at that crossing.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 36

   * - Attempt
     - NF at tt
     - NF at crossing
     - Outcome
   * - L1 21 to 30 nH after the cascode, so the interstage peaks in band
     - 3.88 dB
     - 5.10 dB
     - Kept, in the retuned form of note 12
   * - R1 from 810 ohm to 1.2 and 1.6 kohm, for less damping noise
     - 3.67 and 3.55 dB
     - 4.81 and 4.67 dB
     - Refused. The CS stage then sees so much swing that the two-tone IM3 slope reaches 3.6 and the fit is no longer in the weakly nonlinear range, even with more degeneration.
   * - M1 at 50 to 72 fingers with the replica source grounded and 2 x 3.5 pF input blocks
     - 3.74 to 3.53 dB
     - 4.93 to 4.63 dB
     - 64 fingers kept. S11 at fast_cold falls from -13.1 dB at 56 fingers to -11.6 dB at 64 and -10.5 dB at 72, so more current buys noise with the input match.
   * - Final schematic, with the degeneration of note 14
     - 3.77 dB
     - 4.91 dB
     - The stretch row is met at tt and the crossing keeps 0.59 dB to the 5.5 dB limit.

16. Crossings of the specification's ranges
-------------------------------------------

``make crossings`` runs the rf, tran, stress, trim_bank, interstage and power testbenches once at the four locked corners and ten crossings, outside CI, through ``crossings/taigate_crossings.toml``. The crossings are slow transistors cold at 1.98 V (``ss_cold_hv``), fast transistors hot at 1.62 V (``ff_hot_lv``), and ss transistors with low resistors and capacitors and ff transistors with high ones, each at -40 and 85 C and at 1.62 and 1.98 V. Every run holds the code that the trim chose at 27 C and 1.8 V on the same die. In the tables below, Code is that code, Peak the peak offset, mu the least mu factor, Tone the gain of the tran testbench, Stress the largest terminal voltage at -20 dBm, Int Q the interstage Q and Margin the least VDS - VDSAT of any device that must saturate.

The first run was made on the schematic before the core was drawn, with a 9 x 9 um fixed tank MIM, R1 5.9 um long and RSHIFT in one piece. Every row was met at every case. Stress never falls below the supply, because the cascode gates sit at VDD and their gate-body voltage is the supply itself.

=============== ==== ======= ======= ======= ======= ======= ======= ======= ======= =======
Case            Code     S21      NF     S11    Peak      mu    Tone  Stress   Int Q  Margin
\                        dB      dB      dB     MHz              dB       V             mV
=============== ==== ======= ======= ======= ======= ======= ======= ======= ======= =======
tt                 3   16.89    3.77  -14.55    12.1    1.01   16.87    1.80    1.45     454
slow_hot           1   16.13    4.74  -17.14     3.1    1.01   16.10    1.67    1.66     199
slow_cold          1   17.01    3.10  -13.92     2.1    1.01   16.98    1.70    1.60     228
fast_cold          6   17.65    2.76  -11.64    13.3    1.02   17.63    1.98    1.26     718
ss_cold_hv         1   17.69    2.84  -12.01     6.9    1.01   17.67    1.98    1.58     544
ff_hot_lv          6   15.91    4.67  -18.21    10.8    1.02   15.89    1.62    1.32     366
ss_low_cold_lv     6   16.64    3.26  -13.59     2.5    1.02   16.62    1.76    1.27     312
ss_low_cold_hv     6   17.34    2.99  -11.77     7.4    1.02   17.31    1.98    1.26     629
ss_low_hot_lv      6   15.70    4.91  -16.68     2.6    1.02   15.68    1.62    1.33     290
ss_low_hot_hv      6   16.38    4.58  -14.63     7.8    1.02   16.36    1.98    1.32     607
ff_high_cold_lv    1   17.11    2.92  -14.73    15.7    1.01   17.09    1.65    1.56     305
ff_high_cold_hv    1   17.96    2.62  -11.93    21.7    1.01   17.94    1.98    1.55     627
ff_high_hot_lv     1   16.32    4.49  -18.80    15.9    1.01   16.30    1.62    1.63     270
ff_high_hot_hv     1   17.07    4.10  -15.49    22.6    1.01   17.05    1.98    1.62     593
=============== ==== ======= ======= ======= ======= ======= ======= ======= ======= =======

The second run was made on Magic's extraction of the drawn core, after the changes of note 17. Every row is met at every case again. The worst cases are the noise figure at ss with low passives, 85 C and 1.62 V (5.33 dB, 0.17 dB inside the limit), S11 at fast_cold (-10.96 dB) and the interstage Q at slow_hot (1.96). The trim_bank testbench simulates the bank's own schematic in both runs, because the bank is drawn inside the core and not as a cell of its own. Its least on-state unit Q is 30.2 at slow_hot.

=============== ==== ======= ======= ======= ======= ======= ======= ======= ======= =======
Case            Code     S21      NF     S11    Peak      mu    Tone  Stress   Int Q  Margin
\                        dB      dB      dB     MHz              dB       V             mV
=============== ==== ======= ======= ======= ======= ======= ======= ======= ======= =======
tt                 3   16.01    3.98  -14.17     4.0   1.009   15.98    1.80    1.75     455
slow_hot           1   15.03    5.14  -17.35    28.9   1.006   14.98    1.62    1.96     204
slow_cold          1   16.04    3.38  -14.33    22.7   1.007   16.00    1.66    1.88     227
fast_cold          6   16.99    2.84  -10.96    14.2   1.014   16.97    1.98    1.55     715
ss_cold_hv         1   16.86    3.06  -12.35    14.5   1.007   16.83    1.98    1.87     543
ff_hot_lv          6   15.16    4.82  -16.45     8.4   1.012   15.14    1.62    1.61     366
ss_low_cold_lv     6   15.74    3.55  -13.89     4.2   1.013   15.72    1.68    1.53     310
ss_low_cold_hv     6   16.52    3.23  -12.02     9.3   1.013   16.50    1.98    1.53     627
ss_low_hot_lv      6   14.69    5.33  -16.63     0.4   1.012   14.67    1.62    1.59     291
ss_low_hot_hv      6   15.47    4.93  -14.74     6.0   1.012   15.45    1.98    1.59     608
ff_high_cold_lv    1   16.30    3.00  -13.65     8.5   1.007   16.27    1.62    1.87     304
ff_high_cold_hv    1   17.21    2.68  -11.28     3.6   1.007   17.18    1.98    1.88     627
ff_high_hot_lv     1   15.45    4.63  -17.16    13.3   1.007   15.41    1.62    1.95     275
ff_high_hot_hv     1   16.27    4.21  -14.54     7.7   1.007   16.23    1.98    1.95     598
=============== ==== ======= ======= ======= ======= ======= ======= ======= ======= =======

The third run was made on the redrawn core at the chip's edge, in the package with both coil models, after the retune of notes 24 to 30. It adds the power testbench. Code gives the series coil's code and then the 0.3 ohm coil's; S21, NF, S11, Peak and mu are the worse of the two coils, P1dB is the input compression point of the stress testbench, Margin takes M1 to M4 and the replica, Off is the power-down current from the board VDD and the three trim pins, and On the turn-on time. Every row is met at every case except the noise figure at ``ss_low_hot_lv``, 5.56 dB against 5.5 dB, which ``signoff/pending`` lists: the low resistor corner lowers R1 and with it the interstage's impedance, and note 28 gives the noise terms. At ff, 1.98 V and 85 C (``ff_high_hot_hv``) the power-down current is 0.0076 uA, the largest of the run, and the turn-on time 0.60 us. The largest stress is 1.941 V (fast_cold), every case at 1.98 V lies between 1.939 and 1.941 V, and the interstage Q reaches 1.88 at slow_hot. The trim bank's schematic gives its least on-state unit Q, 30.2, at slow_hot again.

=============== ==== ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= =======
Case            Code     S21      NF     S11    Peak      mu    Tone  Stress    P1dB   Int Q  Margin     Off      On
\                         dB      dB      dB     MHz              dB       V     dBm              mV      uA      us
=============== ==== ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= =======
tt               3/2   17.66    4.20  -14.23    10.9   1.048   17.77   1.765  -15.33    1.65     471  0.0018    0.53
slow_hot         1/0   16.78    5.29  -18.42    19.1   1.043   16.80   1.593  -17.72    1.88     250  0.0033    0.61
slow_cold        1/0   17.93    3.52  -14.22    10.2   1.045   17.99   1.611  -17.91    1.82     270  0.0002    0.62
fast_cold        7/5   18.50    3.08  -10.61    18.3   1.035   18.56   1.941  -14.99    1.44     700  0.0007    0.44
ss_cold_hv       1/0   18.68    3.21  -12.02    10.1   1.045   18.82   1.940  -15.32    1.81     564  0.0002    0.61
ff_hot_lv        7/5   16.56    5.11  -16.98    13.0   1.046   16.62   1.590  -15.82    1.48     377  0.0069    0.46
ss_low_cold_lv   6/5   17.07    3.74  -14.10    11.2   1.044   17.16   1.671  -16.26    1.48     314  0.0002    0.48
ss_low_cold_hv   6/5   17.85    3.43  -11.94    19.7   1.040   17.99   1.939  -14.66    1.47     608  0.0002    0.47
ss_low_hot_lv    6/5   15.90    5.56  -18.17     7.1   1.051   15.97   1.591  -15.99    1.52     296  0.0033    0.47
ss_low_hot_hv    6/5   16.65    5.18  -15.56    11.7   1.048   16.80   1.941  -14.30    1.52     591  0.0039    0.47
ff_high_cold_lv  1/0   18.37    3.20  -13.21    16.3   1.045   18.45   1.589  -16.92    1.77     355  0.0005    0.60
ff_high_cold_hv  1/0   19.27    2.88  -10.69    25.0   1.045   19.40   1.939  -15.43    1.76     654  0.0006    0.58
ff_high_hot_lv   1/0   17.39    4.85  -17.17     8.3   1.042   17.50   1.591  -16.93    1.83     329  0.0070    0.61
ff_high_hot_hv   1/0   18.19    4.44  -14.15    17.7   1.042   18.36   1.941  -14.97    1.83     630  0.0076    0.60
=============== ==== ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= =======


17. What the extraction moved
-----------------------------

The first rf run on the extracted core put tt at code 0 with the peak 32 MHz below 2.44 GHz. About 90 fF more sits on TANK in the extraction. Part of it is wiring, and part is met4 over met3 under each MIM's top plate, which Magic counts as wiring although the top plate shields it, so every MIM reads 4 to 6% high. The fixed tank MIM is now 6 x 6 um against 9 x 9 um on the schematic, and the extracted tt picks code 3 with the peak 4 MHz from 2.44 GHz. The schematic alone now sits one code high, and at fast_cold its tank runs out of range (113 MHz), which is why every row is taken on the extraction.

RSHIFT is drawn as five straight segments, and each segment brings a head of its own. The first extraction had 9.5 kohm there against 7.4 kohm in the one-piece schematic resistor, and 3.05 mA in M3. The schematic now lists the five segments as drawn, 2 um each, and M3 draws 2.49 mA in both views.

The interstage capacitance grew from 160 to 190 fF, mostly wiring on INTERSTAGE and on M1's drain, and the interstage Q reached 2.05 at slow_hot against the project's limit of 2. R1 is now 5.5 um long instead of 5.9 um, which gives 1.96 and costs 0.05 dB of noise figure there. The wiring on M1's drain (71 fF) also doubles M2's share of the output noise, from 4 to 8.5% at slow_hot. Together these take the noise figure at slow_hot from 4.74 dB on the schematic to 5.14 dB. The least mu is 1.0061 on the extraction (slow_hot, at 10 GHz), so the thin margin of note 4 holds.

One more attempt was made at the noise margin on the extraction. Ls at 9 nH instead of 10 nH gives 5.04 dB at slow_hot, because its smaller series resistance lets M1 draw more current, but S11 at fast_cold falls to -10.71 dB, so Ls stays at 10 nH.

18. A model built from pin admittances missed the intercept by 2 dB
-------------------------------------------------------------------

The first Verilog-A model took each stage from the admittances at the core's pins and a DC curve of each stage's transconductance, with the CS stage seen from its gate through the degeneration. Its peak S21 agreed with the extracted core within 0.14 dB at tt, but its two-tone IIP3 was -4.87 dBm against -7.01 dBm on the transistors. A two-tone run of the extracted core at tt, run outside the testbenches with every internal net saved, showed the missing distortion at the interstage: IM3 there was 13 dB higher than in the model at -29 dBm. The CS stage's own IM3 appears on its degeneration node and returns through M3's gate-source capacitance to the gate and the interstage, and the model had no such path.

The model now keeps the CS gate, the degeneration node and both cascode nodes. The testbench makes those nets ports of a copy of the extracted netlist, so every capacitance of the model is one entry of the admittance matrix, and each device is a cubic in its gate-source and drain-source voltages. BSIM's charge model makes the gate-to-drain and drain-to-gate capacitances unequal by about 30 fF in M3, so each device also carries a channel transcapacitance, without which the model's peak sat 45 MHz low and 0.9 dB off.

The three attempts, each a run of the model testbench at tt, are listed below against the transistors' -7.01 dBm.

.. list-table::
   :header-rows: 1

   * - Model
     - Peak S21 error
     - IIP3
   * - Stages from pin admittances, CS seen from its gate
     - 0.14 dB
     - -4.87 dBm
   * - Explicit degeneration node, M3 body effect as a linear gmb
     - 0.13 dB
     - -9.35 dBm
   * - Explicit degeneration node, M3 body as a second gate of gain gmb/gm
     - 0.13 dB
     - -6.80 dBm

The second attempt took M3's curvature with its source held, so the body's own curvature was lost. A composite DC check shows it: the model's CS stage, solved with its degeneration, gave twice the second- and third-order terms of the transistors' own curve from gate to drain. Treating the body as a second gate whose curvature follows the gate's gives 0.54 and -0.88 mA/V2 and mA/V3 against 0.60 and -0.93 on the transistors, and the intercept within 0.2 dB.

19. Wide DC sweeps gave false terms at the slow corners
-------------------------------------------------------

With the DC sweeps spanning the full two-tone swing of the top level (0.6 V on TANK), M4 entered its linear region at slow_hot, the fifth-order fit missed the curve by 0.3% and M3's transconductance came out at 8 mS against 22 mS from the admittance column. The spans now cover the swing of the lower intercept levels and stay inside saturation at every corner (0.3 V on TANK, 0.2 V on INTERSTAGE, 20 mV on SOURCE). The DC sweeps run with a relative tolerance of 1e-6, and every device's transconductance from DC now agrees with its admittance column to four digits.

20. The model diverges above its fitted range
---------------------------------------------

With R1 ten times too large the interstage swing triples, and at -29 dBm the model's polynomials leave their fitted range and its output grows without bound. The intercept fit now takes the lowest levels whose fundamental and IM3 keep slopes near 1 and 3, dropping the top level and then the next while they miss, down to three levels, which is how the architecture defines IIP3. The model is a weakly nonlinear model and does not describe compression.

With R1 at 3.0 um and the fault's 30 um, the model's transient at -29 dBm per tone went further at slow_cold: it stopped on a time step too small, ngspice exited with an error, and the model testbench gave no figure, so the planted fault was reported by an error and not by a missed row. The model's two-tone run now makes one deck a level, lowest first. A level whose transient stops that way ends the sweep, as a level off its slopes ends the fit, and the testbench prints the count as ``levels_stopped``. A stop among the lowest three levels, or any other ngspice error, is still an error. With the fault the model testbench at slow_cold now runs three levels and gives -14.82 dBm against the -12 dBm limit (``signoff sim signoff/taigate.toml model --corner slow_cold`` on a copy with the patch); on the intact core every level runs at every corner.

21. A longer R1 could not be joined to VDD
------------------------------------------

The damping resistor's planted units fault draws R1 ten times too long, 55 um when R1 was 5.5 um. Drawn as one segment in the first layout, its VDD head landed above the decoupling capacitor, whose VSS strip lay between the head and the VDD riser, and LVS found R1 open at VDD. That fault's layout folded the longer resistor into two segments. In the present core R1 is 3.0 um long and hangs from the INTERSTAGE level in a slot beside the VDD track, which no other net's level crosses. The fault draws it as one 30 um segment that reaches further down the slot, and LVS of the faulty core matches its schematic.

22. Power-down and the static paths of the core
-----------------------------------------------

EN at VDD turns the core on. Inside the bias tree, EN reaches the enable logic through an 11 kohm and 200 kohm divider with 0.4 pF to VSS1 (ENF, 0.95 of EN). ENF drives a 1 um inverter with a 100 kohm pull-up (ENB), and ENB drives a 1 um clamp from the replica node TOP to VSS1. ENF also gates a 2.5 um follower from VDD whose source, loaded by 50 kohm, is MID, and the 1 um switches that return the bank's gate dividers to VSS2. The cascode gates take ENF through 10 kohm in their own stages (note 30). With EN low and the reference off, the clamp holds TOP, and through RSHIFT and the isolation resistors IREF, BIAS_CG and BIAS_CS, at VSS1. Both cascode gates follow ENF to ground, the follower has no gate drive, so MID falls to VSS1, and the divider switches open.

Every static path of the core is listed below with its current in the on state and in power-down. The figures are the operating points that the power testbench prints (``on_point_*`` and ``off_point_*``) on the schematic at tt with code 7, where every switch is closed, unless another case is named.

.. list-table::
   :header-rows: 1
   :widths: 28 24 18 30

   * - Path
     - Devices
     - On, tt
     - Power-down
   * - Board VDD, L1 and R1, INTERSTAGE to SOURCE and Ls
     - M2, M1
     - 2161 uA
     - both gates at ground, 4.8 pA (0.52 nA at ff, 1.98 V, 85 C)
   * - Board VDD, L2, TANK to VSS2
     - M4, M3, Rdeg
     - 2671 uA
     - both gates at ground, 6.4 pA (0.65 nA at ff, 1.98 V, 85 C)
   * - IREF pin to SOURCE
     - RSHIFT, replica
     - 50 uA, the reference
     - no reference, TOP clamped
   * - VDD to VSS1 through ENB
     - inverter pull-up, inverter
     - 17.8 uA
     - ENF at VSS1, the inverter off, 0.2 pA
   * - EN pin to VSS1 through ENF
     - enable divider
     - 8.5 uA, from EN
     - EN at ground, no current
   * - VDD to MID, MID to VSS1 and through every keeper of a closed switch to VSS2
     - MID follower, 50 kohm, keepers, switches
     - 68.9 uA, 7.7 uA of it in each keeper
     - ENF at VSS1, the follower off, MID at VSS1, 1.4 pA
   * - TOP to VSS1
     - replica clamp
     - off, 0.1 pA
     - on, with nothing to carry
   * - Each high trim pin to VSS2 through its gate divider
     - 3 kohm, 100 kohm, divider switch
     - 14.0 uA at slow_cold, 1.62 V
     - ENF at VSS1, the switch open, 22 fA
   * - ENF to the cascode gates, TOP and IREF to the gate biases
     - gate feeds, isolation resistors
     - gates only
     - gates only
   * - RFOUT to VSS2, the decoupling branch
     - Rout, 1.8 pF and 24 ohm
     - no DC, RFOUT sits behind C1
     - no DC

The bank of the previous core was the largest static load. In an operating point of that bank's schematic at tt, its MID divider drew 95 uA at code 0. At code 7 each trim pin drew 17.4 uA into its 3 kohm and 100 kohm gate divider (19.1 uA at 1.98 V), and each keeper drew 6.7 uA into its closed switch. The design review estimated 90, 19 and 9 uA, the last with MID held at 0.9 V. The gate dividers were first removed, so that the trim pins drove gates only, and came back (note 30) behind switches that ENF opens, so a high trim pin draws current only while the part is on. MID now comes from a follower that EN cuts, so the keepers into closed switches draw from MID only while the part is on. The MID divider had no way to turn off, because holding MID at VSS1 in power-down would have put the full supply across its upper half.

The first cut of the follower took its gate from IREF. The stress testbench's deck at -20 dBm, run with the off drains probed, gave MID at 0.41 V at fast_cold (code 3) and an off drain that swung from -0.29 to 1.14 V, which forward biased its junction by 0.29 V. The follower now takes ENF, which puts MID near half the supply. The same probed runs on the schematic give the off-drain swings below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Mean MID
     - Off drain
   * - tt
     - 0
     - 0.91 V
     - 0.25 to 1.56 V
   * - slow_hot
     - 0
     - 0.73 V
     - 0.31 to 1.17 V
   * - slow_cold
     - 0
     - 0.68 V
     - 0.20 to 1.17 V
   * - fast_cold
     - 3
     - 0.98 V
     - 0.25 to 1.73 V

Over the fourteen cases of the crossing run, probed the same way, the off drain stays between 0.03 V (ss with low passives, 1.62 V, -40 C) and 1.79 V (ff with high passives, 1.98 V, -40 C).

The first cut also gated the inverter from the EN pin itself. The EN bond wire couples to its neighbours, so the stress testbench at fast_cold gave 2.002 V from gate to source on the inverter, above the 1.98 V rating, although EN sat at the supply. The divider holds ENF 5% below EN and its capacitor takes the ripple down about 35 dB. Every device of the bias tree now stays at or below 1.88 V in the stress testbench at every case at 1.98 V.

The power testbench enters power-down from the on state at code 7 and averages the current from the board VDD and the three trim pins from 2 to 3 us. It then raises EN and the reference together with 2 ns edges under a 2.44 GHz tone at the trimmed code. Its figures on the schematic are given below. The averaged current still holds the tail of the discharge of the nodes that only leakage holds, so it reads above the power-down operating point (20 pA at tt, 1.4 nA at ff, 1.98 V, 85 C).

.. list-table::
   :header-rows: 1

   * - Case
     - Off current
     - Turn-on
   * - tt
     - 1.39 nA
     - 0.31 us
   * - slow_hot
     - 2.41 nA
     - 0.38 us
   * - slow_cold
     - 0.013 nA
     - 0.38 us
   * - fast_cold
     - 0.35 nA
     - 0.24 us
   * - ff, high passives, 1.98 V, 85 C
     - 4.97 nA
     - 0.39 us

The gain stays more than 20 dB down for the first 90 to 170 ns after the edge, because the 50 uA reference must first charge the M1 gate bypass and the CS coupling capacitor, about 4 pC in all. The M1 gate then settles through its 20 kohm with a time constant near 80 ns, and the gain comes within 1 dB after 0.24 to 0.40 us over the fourteen cases. The enable logic adds 17.8 uA from VDD and 8.5 uA from EN at tt, and the tran testbench gives 8.85 mW of supply power at tt against 8.84 mW before the change.

The first cut of this circuit, with the cascode gates at EN and the trim gates at the full pin level, still missed the stress row at fast_cold. Note 30 gives that case and its fix. The figures in the table above that name tt come from that first cut; the divider row comes from the power testbench on the extraction of the present core.

23. M1's gate and the tap rings reached ground through thin met1
-----------------------------------------------------------------

In the first layout, M1's gate straps were 0.29 um met1 lines fed from the east end of the row only, and all the gate current reached the bypass capacitors through one 0.32 um met2 neck, a 0.8 um via pad and a 0.8 um met4 line. The tap ring under M1, the replica and M3 was tied to VSS at its east end only, and M2's ring hung from its west end. These paths sat in series with the gate bypass, which is sized for 18 ohm in all, and between the bodies and the ground pin.

In the present core, M2 stands on M1's diffusion, and M1's gates are contacted at both ends of every finger on met1 straps along the row. A 1 um gate column at each end of the row is stacked to met4. The west one drops onto the bypass plate directly below it, and the east one reaches the plate through a 5 um met4 band under the row. Every ring has 0.8 um of met1 along its rows, and both of its ends reach its stage's ground on met4. The CG ring's west end joins the bypass's ground strip and its east end the bias tree's 3 um trunk. The CS rings meet on a ground plane under their gate filter, and the trim switches' ring joins the CS trunk at one end and a trunk beside the bank at the other. The table below compares the two drawings.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Path
     - First layout
     - Present core
     - Change
   * - M1 gate wiring, from the poly contacts to the bypass plate
     - 6.8 ohm
     - 1.2 ohm
     - both ends fed, columns stacked to met4
   * - M1 gate contacts, licon and mcon at both ends of each finger
     - 1.3 ohm
     - 1.7 ohm
     - 48 fingers instead of 64
   * - M1 gate poly, fingers of 2.5 um contacted at both ends
     - 1.0 ohm
     - 1.4 ohm
     - 48 fingers instead of 64
   * - M1's ring, farthest point to the ground pin
     - 13.3 ohm
     - 3.6 ohm
     - both ends to ground trunks
   * - Worst ring, farthest point to the ground pin
     - 20.6 ohm (M2's)
     - 3.6 ohm (the CG ring)
     - both ends to ground trunks

The gate path from the poly to the bypass plate now totals 4.3 ohm. The contact and poly figures were first computed for 46 fingers (1.8 and 1.5 ohm) and scale as the inverse of the finger count. The CG ring holds M1, M2 and the replica in one row about 50 um long, which makes it the worst; the two fingers added to that row lengthen it by 1.8 um, which the 3.6 ohm figure, computed for the 46-finger row, does not count. The CS rings reach 2.1 ohm and the trim switches' ring 2.3 ohm.

The figures are hand computations from the drawn geometry, segment by segment, with the typical sheet and cut resistances of Magic's sky130A extraction rules: 0.125 ohm per square on met1 and met2, 0.047 on met3 and met4, 48.2 on gate poly, and 152 ohm for a licon on poly, 9.3 for an mcon, 4.5 for a via and 3.41 for a via2 or via3. Each via array counts its drawn cuts. A strap loaded by equal gate currents counts as the power it dissipates divided by the square of the total current, about a third of its resistance when fed from one end and a twelfth when fed from both, and each finger's poly counts a twelfth of its own. A ring path runs along the metal from the middle of the ring side farthest from ground, or from the far end where a ring is tied at one end only, to the labelled ground pin on the block's edge (VSS1 at the south-west corner, VSS2 at the south-east corner). The licons into the taps, 585 ohm each, and the substrate under them are the same in both drawings and are left out.

24. The pads and bond wires pulled both resonators and cost 4 dB of gain
-------------------------------------------------------------------------

With the package of the application circuit around the first drawn core, the tank at code 3 fell from 2.44 to 2.21 GHz at tt and S21 at 2.44 GHz to 9.9 dB. The TANK pad, the TANK wire in series with L2 and about 80 fF of wiring moved the tank, and the 50 fF pad on INTERSTAGE raised its capacitance to about 230 fF, which holds R_int near 400 ohm for a loaded Q of 2. These runs, and the other schematic runs of notes 25 to 29, were made on the schematic with an estimate of the wiring load taken from the first extraction (300 fF on RFIN, 250 fF on SOURCE, 30 to 60 fF on INTERSTAGE, 80 fF on TANK, 50 fF on RFOUT, 200 fF on BIAS_CG, 20 to 60 fF on BIAS_CS) in a scratch copy that is not part of the project.

The fixed tank MIM had to go, because with the pad, the wire and a larger divider the bank's seven units would otherwise swing less than the 13% the corners need, and the slow corners ran out of codes 39 to 44 MHz below 2.44 GHz. C1 and C2 were resized to 16 and 15 um, which moved the S22 minimum back to 2.44 GHz. The gain came back by moving current into the CS stage (note 29).

The coils were then set on the extraction of the stacked core (note 28), where the interstage carries about 215 fF and SOURCE far less wiring than the estimate. L2 is 4.25 nH, which balances the worst peak offsets of the slow and fast corners (19.1 MHz at slow_hot with the low-resistance coil), L1 is 18.8 nH, which centres the interstage at tt, and R1 is 3 um long (about 510 ohm), which leaves the interstage Q at 1.88 at slow_hot. Ls is back at 10 nH: with the true wiring on SOURCE a larger Ls lowers the noise figure, 5.43 dB at slow_hot with 6 nH against 5.29 dB with 10 nH, and leaves S11 at fast_cold near -10.6 dB.

25. A static pad on the CS ground made a ground resonance near 9 GHz
--------------------------------------------------------------------

With every pad's ESD capacitance returned to the ground of its own stage, the least K with the series coil model fell to 0.74 at 10 GHz at tt. Each trim pad's 150 fF and its bond wire, held at the board by the trim source, formed a path in parallel with the VSS2 wires, and the VSS2 impedance rose to a peak near 9 GHz, where M3's degeneration turned it into gain. Dropping the trim pads' capacitance to 1 fF took K to 36. The static pads (IREF, EN, TRIM0 to TRIM2 and VDD) now return their diodes to VSS1, and only RFOUT's pad sits on VSS2. K then stays above 7 up to 10 GHz and above 1.15 up to 40 GHz with both coil models at every corner on the schematic.

26. The tank reached the interstage through the package
-------------------------------------------------------

The interstage testbench's resonance moved by 207 MHz between codes 0 and 7 in the first package, against 57 MHz on the first drawn core, so the tank was again pulling the interstage. Three paths were found by making one wire ideal at a time: the CS devices' drain and source junctions returned the tank current into VSS1 through the shared substrate, the VDD wire sat between the INTERSTAGE and TANK wires, and both ground wires carried part of the tank current. The CS stage, the tank and the bank now have their bodies on VSS2, in a substrate region of their own in the layout, INTERSTAGE and TANK sit between pins that are quiet at RF on the board, and each ground has three wires. On the extraction of the present core the interstage peak moves by 25 to 54 MHz between codes 0 and 7 at the four corners, and its Q is at most 1.88 (slow_hot).

27. M1's mirror sets its current, so its width trades noise against the match
-----------------------------------------------------------------------------

M1 used to run below 64 times the replica's current because Ls's 15 ohm of series resistance held its source 32 mV up. With a coil of 0.3 ohm the current rose by 45 to 65%. The replica's source is now SOURCE itself, so the coil's drop is common to both and M1 carries its finger count times 50 uA. The finger count is then the only handle on M1's transconductance, and gm rises by about 35% from slow_hot to fast_cold at a fixed current, so the noise figure at slow_hot and S11 at fast_cold pull it in opposite directions. The attempts below are schematic runs with the wiring estimate of note 24.

.. list-table::
   :header-rows: 1

   * - M1, with M2 of the same width
     - NF at slow_hot
     - S11 at fast_cold
   * - 44 fingers, 2.2 mA
     - 5.46 dB
     - -11.19 dB
   * - 46 fingers, 2.3 mA
     - 5.35 dB
     - -10.63 dB
   * - 48 fingers, 2.4 mA
     - 5.24 dB
     - -10.13 dB
   * - 52 fingers, 2.6 mA
     - 5.06 dB
     - -9.28 dB

A longer channel did not help: 48 fingers of 0.18 um gave 5.70 dB and 46 fingers of 0.25 um 6.31 dB at slow_hot in an earlier state of the schematic, because gm fell faster than the channel noise. On the extraction the source node carries less wiring than the estimate, its reactance at fast_cold came out inductive, and S11 there is -10.7 dB with 48 fingers and Ls at 6 nH. M1 has 48 fingers, which gives 5.29 dB at slow_hot and -10.61 dB at fast_cold (low-resistance coil) with Ls at 10 nH.

The input block has three MIM plates (10.5 pF), which leaves 6 ohm of series reactance for the source node to cancel.

28. Noise figure at slow_hot with the interface
-----------------------------------------------

The pads, the package and the mirror-set M1 took the noise figure at slow_hot from 5.14 dB on the first drawn core to 5.5 dB on the schematic with the wiring estimate. At slow_hot M1 gives 44% of the output noise against the source's 29%, R1 11% and the CS stage 7%, and the short-channel M1 makes about 2.2 times the channel noise of a long one for its transconductance. The attempts below are schematic runs at slow_hot, except the last two, which are rf testbench runs on the extraction.

.. list-table::
   :header-rows: 1

   * - Attempt
     - NF at slow_hot
     - Outcome
   * - M2 drawn on M1's diffusion, so the cascode node loses its wiring (70 fF on the first drawn core, worth 0.15 dB)
     - 5.47 dB against 5.50 dB
     - kept, with a contacted stripe on the cascode node, which LVS needs
   * - CS gate net kept short (20 fF instead of 60 fF of wiring) and the interstage retuned
     - 5.34 dB
     - kept as a layout target
   * - Degeneration from 44 to 31 ohm
     - 5.31 dB
     - refused: 1.3 dB more gain puts the rating level below -20 dBm at fast_cold
   * - A 3 kohm resistor from TANK to INTERSTAGE, with R1 removed, damping the interstage through the CS stage's gain
     - 4.79 dB
     - refused: the interstage Q then follows the code (1.5 at code 0, 9.5 at code 7) and S22 at tt falls to -6 dB
   * - Cascode gates at 0.95 of EN instead of EN (note 30)
     - 5.50 dB against 5.41 dB
     - kept, because the rating needs it
   * - M1's gate taken one RSHIFT segment below its replica's, with more fingers, to flatten gm over the corners
     - 5.55 dB at 64 fingers
     - refused: the current spread between fast_cold and slow_hot stayed at 12%, and S11 at fast_cold fell to -10.7 dB
   * - Interstage centred at slow_hot instead of tt (L1 17.6 nH), on the extraction
     - 5.53 dB against 5.54 dB
     - refused: the interstage Q at slow_hot rises to 1.96
   * - 48 fingers and Ls at 10 nH, on the extraction
     - 5.29 dB
     - kept

The crossing of ss transistors with low passives at 1.62 V and 85 C remains 0.06 dB over the limit on the extraction (5.56 dB). There the resistor corner lowers R1 by 14%, the interstage Q falls to about 1.5 and R1 gives 13% of the output noise. It is listed in ``signoff/pending``.

29. The slow-corner intercept
-----------------------------

The first drawn core gave -12.28 dBm at slow_hot and -11.97 dBm at slow_cold on its transistors, because M3 had 0.35 V of headroom under a cascode gated at 1.62 V and its fourth- and fifth-order terms there were as large as its cubic. The interface lowered the CG gain in front of M3, which alone took the slow_hot intercept to -8.8 dBm at 11 dB of S21. The gain was then won back in the CS stage itself: M3 now carries 3.5 mA with 44 ohm of degeneration, so its gate swing is a smaller share of its overdrive. On the extraction of the present core the transistors give -4.30 dBm at tt, -7.33 dBm at slow_hot and -7.23 dBm at slow_cold (iip3 testbench), with the least saturation margin 266 mV at slow_hot.

The model follows the transistors within 0.14 dB at tt but is 0.79 dB optimistic at both slow corners (-6.54 and -6.43 dBm), where the IM3 slope of the transistors is 3.16 against 3.07 at tt. Fourth- and fifth-order gate terms were added to every device as an attempt, fitted from the same DC sweeps: the model then gave -6.49 dBm at slow_hot, no nearer, so the missing distortion is not in the devices' static curves. The model holds linear capacitances, and the off trim switches' junctions on TANK and the devices' own capacitances move with the swing; at the slow corners six of the seven units are off. The fourth- and fifth-order terms were removed again, and the row iip3_model_agreement is met with 0.21 dB to spare.

30. The cascode gates and the closed trim switches passed 1.98 V at fast_cold
----------------------------------------------------------------------------

With both cascode gates held at EN, the stress testbench gave 2.035 V from gate to body on M4 at fast_cold at -20 dBm, because M4's Cgd puts about 5% of the tank swing on its gate, and 1.996 V on M2. A closed trim switch, whose gate sat at the full trim pin level once the gate dividers had gone, reached 1.998 V from drain to gate from its own ripple and the flux of the TANK wire beside the trim wires. Both cascode gates now hang from ENF, 0.95 of EN, and each bit's gates sit 3% below the pin behind a divider whose lower half returns through a switch that ENF opens in power-down. The stress testbench then gives 1.941 V at fast_cold on the extraction, and the rating is first passed at -17.3 dBm there.

31. Two simulator traps of the package
--------------------------------------

A second transient in one deck after an alter stalled on its first steps with "timestep too small" at SOURCE, with the package's coupled wires in the circuit, while the same level run alone passed. Every multi-level transient now starts each level from a reset, which gives the same figures as separate runs. The reference current source drove the IREF bond wire and nothing else, which stalled the transient at the board's IREF node. The board holds that node with 10 pF, as a board would, so the reference stays exactly 50 uA.

32. The model lost 4 dB once the cascode gates had decoupling of their own
--------------------------------------------------------------------------

The model placed in the package came out 4.3 dB below the transistors at tt on the first drawn core, and the gap stayed with every wire made ideal. The tank conductance it extracted was 1.07 mS against 0.07 mS before. With M4's source held at AC ground, as the admittance columns hold it, a drain step couples through M4's Cgd onto a gate that now has only 0.8 pF to ground, and M4 answers with gm Cgd / C, about 1.5 mS of apparent loss. In the circuit M4's source follows its gate, so that loss is not there. Every device of the model now has its gate as a node of its own, with the gate's decoupling and feed taken from the admittance matrix, and its body as a second gate. The model then agrees with the transistors within 0.01 dB on peak S21 at tt on that core, and its two-tone intercept within 0.52 dB. On the present core its peak S21 agrees within 0.15 dB at every corner.

The same runs showed that a DC sweep had lost its last outer point to rounding, 110 of 121 rows, so the centring took the wrong operating point and M3's transconductance came out at 14 mS against 27 mS. Each sweep's stop now sits half a step past the last point, and a sweep with the wrong number of rows is refused.

33. Long transients in the sign-off run
---------------------------------------

On the extraction of the stacked core the stress testbench took about 20 CPU minutes a corner with eleven levels of 200 ns at 4 ps, and the power testbench about 6 minutes, most of it the turn-on run at 10 ps. The sweep now has seven levels from -35 to -5 dBm, each 120 ns long at 5 ps, which gives the same largest voltage (1.941 V), P1dB (-14.99 dBm) and rating level (-17.26 dBm) at fast_cold in 7 minutes. The turn-on run takes 20 ps steps to 1.4 us, which gives 0.624 us at slow_cold against 0.627 us, in 3 minutes.
