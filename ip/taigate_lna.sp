* ----------------------------------------------------------------------------
* taigate_lna.sp    Taigate core with its three external coils
* ----------------------------------------------------------------------------

.subckt taigate_lna RFIN RFOUT IREF TRIM0 TRIM1 TRIM2 VDD VSS
xcore RFIN SOURCE INTERSTAGE TANK RFOUT IREF TRIM0 TRIM1 TRIM2 VDD VSS taigate_core

* coils
xls   SOURCE     VSS coil_q10 ind=10n
xl1   INTERSTAGE VDD coil_q10 ind=27n
xl2   TANK       VDD coil_q10 ind=6n
.ends taigate_lna
