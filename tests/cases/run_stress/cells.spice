* The cells of bench stress
* taigate_core, extracted by Magic
.subckt taigate_core RFIN RFOUT
.ends
