* ----------------------------------------------------------------------------
* package.sp    Pads, bond wires and board ground of the application circuit
* ----------------------------------------------------------------------------

* Die-side nets carry the core's pin names, board-side nets a B prefix. The
* pads load the die side to the ground of the stage that owns the pin, and
* the board side is the reference of the 50 ohm ports.

.subckt package RFIN SOURCE INTERSTAGE TANK RFOUT IREF EN TRIM0 TRIM1 TRIM2 VDD VSS1 VSS2
+ BRFIN BSOURCE BINTERSTAGE BTANK BRFOUT BIREF BEN BTRIM0 BTRIM1 BTRIM2 BVDD GND

* ============================================================================
* Pads
* ============================================================================

* signal pads
* 150 fF is a SKY130 signal pad with its ESD diodes.
cprfin   RFIN       VSS1 150f
cprfout  RFOUT      VSS2 150f
cpiref   IREF       VSS1 150f
cpen     EN         VSS1 150f
cptrim0  TRIM0      VSS2 150f
cptrim1  TRIM1      VSS2 150f
cptrim2  TRIM2      VSS2 150f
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
*   VSS1a RFIN VSS1b SOURCE IREF EN INTERSTAGE VDD TANK TRIM0 TRIM1 TRIM2
*   VSS2a RFOUT VSS2b
* RFIN and RFOUT each run between two ground wires of their own stage.
* INTERSTAGE and TANK sit between pins that are quiet at RF on the board,
* so neither coil current puts its flux into a stage's ground return.
lvss1a  GND         w1   1n
lrfin   BRFIN       w2   1n
lvss1b  GND         w3   1n
lsource BSOURCE     w4   1n
liref   BIREF       w5   1n
len     BEN         w6   1n
linter  BINTERSTAGE w7   1n
lvdd    BVDD        w8   1n
ltank   BTANK       w9   1n
ltrim0  BTRIM0      w10  1n
ltrim1  BTRIM1      w11  1n
ltrim2  BTRIM2      w12  1n
lvss2a  GND         w13  1n
lrfout  BRFOUT      w14  1n
lvss2b  GND         w15  1n

rvss1a  w1   VSS1       0.1
rrfin   w2   RFIN       0.1
rvss1b  w3   VSS1       0.1
rsource w4   SOURCE     0.1
riref   w5   IREF       0.1
ren     w6   EN         0.1
rinter  w7   INTERSTAGE 0.1
rvdd    w8   VDD        0.1
rtank   w9   TANK       0.1
rtrim0  w10  TRIM0      0.1
rtrim1  w11  TRIM1      0.1
rtrim2  w12  TRIM2      0.1
rvss2a  w13  VSS2       0.1
rrfout  w14  RFOUT      0.1
rvss2b  w15  VSS2       0.1

* neighbours
k1   lvss1a   lrfin    0.4
k2   lrfin    lvss1b   0.4
k3   lvss1b   lsource  0.4
k4   lsource  liref    0.4
k5   liref    len      0.4
k6   len      linter   0.4
k7   linter   lvdd     0.4
k8   lvdd     ltank    0.4
k9   ltank    ltrim0   0.4
k10  ltrim0   ltrim1   0.4
k11  ltrim1   ltrim2   0.4
k12  ltrim2   lvss2a   0.4
k13  lvss2a   lrfout   0.4
k14  lrfout   lvss2b   0.4
.ends package
