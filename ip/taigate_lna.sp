* ----------------------------------------------------------------------------
* taigate_lna.sp    Taigate core in its package with the board coils
* ----------------------------------------------------------------------------

* rdc < 0 gives coils whose Q = 10 loss is also their DC resistance;
* rdc = 0.3 gives coils of the same impedance at 2.44 GHz with 0.3 ohm.
.subckt taigate_lna RFIN RFOUT IREF EN TRIM0 TRIM1 TRIM2 VDD GND rdc=-1
xcore DRFIN SOURCE INTERSTAGE TANK DRFOUT DIREF DEN DTRIM0 DTRIM1 DTRIM2 DVDD VSS1 VSS2
+     taigate_core
xpkg  DRFIN SOURCE INTERSTAGE TANK DRFOUT DIREF DEN DTRIM0 DTRIM1 DTRIM2 DVDD VSS1 VSS2
+     RFIN BSOURCE BINTERSTAGE BTANK RFOUT IREF EN TRIM0 TRIM1 TRIM2 VDD GND
+     package

* coils on the board
xls   BSOURCE     GND coil_q10 ind=10n rdc={rdc}
xl1   BINTERSTAGE VDD coil_q10 ind=27n rdc={rdc}
xl2   BTANK       VDD coil_q10 ind=6n  rdc={rdc}
.ends taigate_lna
