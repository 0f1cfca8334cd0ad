* ----------------------------------------------------------------------------
* taigate_lna.sp    Taigate core in its package with the board coils
* ----------------------------------------------------------------------------

* board coils
* Each sits behind its 1 nH bond wire, which adds to its inductance. L1
* and L2 resonate the interstage and the tank at code 3 at 2.44 GHz with
* the pads counted. Ls sits below the source node's resonance, so its
* inductive part cancels the input block.
.param ls_coil = 10n
.param l1_coil = 18.8n
.param l2_coil = 4.25n

* rdc < 0 gives coils whose Q = 10 loss is also their DC resistance;
* rdc = 0.3 gives coils of the same impedance at 2.44 GHz with 0.3 ohm.
.subckt taigate_lna RFIN RFOUT IREF EN TRIM0 TRIM1 TRIM2 VDD GND rdc=-1
xcore DRFIN SOURCE INTERSTAGE TANK DRFOUT DIREF DEN DTRIM0 DTRIM1 DTRIM2 DVDD VSS1 VSS2
+     taigate_core
xpkg  DRFIN SOURCE INTERSTAGE TANK DRFOUT DIREF DEN DTRIM0 DTRIM1 DTRIM2 DVDD VSS1 VSS2
+     RFIN BSOURCE BINTERSTAGE BTANK RFOUT IREF EN TRIM0 TRIM1 TRIM2 VDD GND
+     package
* reference decoupling
* A current source drives the bond wire's inductance and nothing else, so
* the board holds the reference pin with 10 pF
cref  IREF        GND 10p

* coils
xls   BSOURCE     GND coil_q10 ind={ls_coil} rdc={rdc}
xl1   BINTERSTAGE VDD coil_q10 ind={l1_coil} rdc={rdc}
xl2   BTANK       VDD coil_q10 ind={l2_coil} rdc={rdc}
.ends taigate_lna
