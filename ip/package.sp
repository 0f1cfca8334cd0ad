* ----------------------------------------------------------------------------
* package.sp    Pads, bond wires and board ground of the application circuit
* ----------------------------------------------------------------------------

* Die-side nets carry the core's pin names, board-side nets a B prefix.
* GND is the board ground and the reference of the 50 ohm ports.

.subckt package RFIN SOURCE INTERSTAGE TANK RFOUT IREF EN TRIM0 TRIM1 TRIM2 VDD VSS1 VSS2
+ BRFIN BSOURCE BINTERSTAGE BTANK BRFOUT BIREF BEN BTRIM0 BTRIM1 BTRIM2 BVDD GND

* ============================================================================
* Pads
* ============================================================================

* signal pads
* 150 fF is a SKY130 signal pad with its ESD diodes. RFOUT's diodes return
* to VSS2 and every other pad's to VSS1. A static pad on VSS2 would put
* its capacitance and its wire in parallel with the VSS2 wires, a ground
* resonance near 9 GHz that the CS stage turns into gain.
cprfin   RFIN       VSS1 150f
cprfout  RFOUT      VSS2 150f
cpiref   IREF       VSS1 150f
cpen     EN         VSS1 150f
cptrim0  TRIM0      VSS1 150f
cptrim1  TRIM1      VSS1 150f
cptrim2  TRIM2      VSS1 150f
cpvdd    VDD        VSS1 150f

* coil pads
* A small top-metal pad with light diodes. A tuned node cannot carry more:
* 150 fF on INTERSTAGE would hold its resistance to 384 ohm for Q = 2.
cpsource SOURCE     VSS1 50f
cpinter  INTERSTAGE VSS1 50f
cptank   TANK       VSS2 50f

* ============================================================================
* Bond wires
* ============================================================================

* Every wire is 1 mm: 1 nH and 0.1 ohm. They leave the die edge in the
* order below, and neighbours couple with k = 0.4.
*   VSS1a RFIN VSS1b SOURCE VSS1c IREF INTERSTAGE EN VDD TRIM0 TANK TRIM1
*   TRIM2 VSS2a RFOUT VSS2b VSS2c
* RFIN and RFOUT each run between two ground wires of their own stage.
* INTERSTAGE and TANK each sit between pins that carry no RF current on
* the board, so neither coil current puts its flux into a ground or
* supply wire. Three wires on each ground keep M1's gate and M3's
* degeneration within about 0.35 nH of the board.
lvss1a       GND         w1   1n
lrfin        BRFIN       w2   1n
lvss1b       GND         w3   1n
lsource      BSOURCE     w4   1n
lvss1c       GND         w5   1n
liref        BIREF       w6   1n
linterstage  BINTERSTAGE w7   1n
len          BEN         w8   1n
lvdd         BVDD        w9   1n
ltrim0       BTRIM0      w10  1n
ltank        BTANK       w11  1n
ltrim1       BTRIM1      w12  1n
ltrim2       BTRIM2      w13  1n
lvss2a       GND         w14  1n
lrfout       BRFOUT      w15  1n
lvss2b       GND         w16  1n
lvss2c       GND         w17  1n

rvss1a       w1   VSS1       0.1
rrfin        w2   RFIN       0.1
rvss1b       w3   VSS1       0.1
rsource      w4   SOURCE     0.1
rvss1c       w5   VSS1       0.1
riref        w6   IREF       0.1
rinterstage  w7   INTERSTAGE 0.1
ren          w8   EN         0.1
rvdd         w9   VDD        0.1
rtrim0       w10  TRIM0      0.1
rtank        w11  TANK       0.1
rtrim1       w12  TRIM1      0.1
rtrim2       w13  TRIM2      0.1
rvss2a       w14  VSS2       0.1
rrfout       w15  RFOUT      0.1
rvss2b       w16  VSS2       0.1
rvss2c       w17  VSS2       0.1

* neighbours
k1   lvss1a       lrfin        0.4
k2   lrfin        lvss1b       0.4
k3   lvss1b       lsource      0.4
k4   lsource      lvss1c       0.4
k5   lvss1c       liref        0.4
k6   liref        linterstage  0.4
k7   linterstage  len          0.4
k8   len          lvdd         0.4
k9   lvdd         ltrim0       0.4
k10  ltrim0       ltank        0.4
k11  ltank        ltrim1       0.4
k12  ltrim1       ltrim2       0.4
k13  ltrim2       lvss2a       0.4
k14  lvss2a       lrfout       0.4
k15  lrfout       lvss2b       0.4
k16  lvss2b       lvss2c       0.4
.ends package
