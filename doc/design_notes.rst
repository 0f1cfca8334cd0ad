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

The first tt rf run gave mu = 1.0001 at 0.1 GHz. The capacitor divider is lossless there, so |S22| approached 1 and mu approached 1 / |S22|. A 2 kohm poly resistor from RFOUT to VSS (Rout) now gives the output a real loss at low frequency for about 0.2 dB of gain.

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

The switched-unit Q is about 52 at tt but about 31 at slow_hot, against a budget of 40, in single-unit AC runs outside the committed testbench. A wider switch would push the off capacitance past 0.3 of the unit. The slow corners use low codes with few switches on, which limits the effect, and the rows pass there. The miss stays in ``signoff/pending`` as ``trim_unit_q``.

The same runs estimate that an off switch drain reaches about VDD + 0.77 V under a 1 V tank swing, above the device rating. That is listed as ``trim_off_drain_swing`` and still needs a transient.

8. The tank sharpens the interstage
-----------------------------------

The interstage testbench injects a current into INTERSTAGE. With the tank grounded the interstage resonates at 3.04 GHz with Q = 1.69 (130 fF with L1 = 21 nH), as the plan intends. With the tank live, M3's gate-drain capacitance couples the tuned tank back into the interstage, which then peaks at 2.38 GHz with Q = 5.5 and 736 ohm at 2.44 GHz. The combined response meets every row at the four corners, but the interstage is sharper than the plan's loaded Q of 2. A narrower M3 or a cascode in the CS stage would reduce the coupling and is left for the corner work.

9. The idle current was read before the bias had settled
---------------------------------------------------------

The first tran testbench read the idle current from 600 to 700 ns after a 100 ns supply ramp. At slow_cold the current still moved by 2.5% between the 100 ns windows before and in that span, because BIAS_CG charges its 3.6 pF bypass through 20 kohm and settles with a time constant near 110 ns. The testbench now starts the tone at 1.2 us, reads the idle current from 1.1 to 1.2 us and prints the change from the window before (``idle_drift_pct``), which is 0.024% at slow_cold and 0.004% at tt.
