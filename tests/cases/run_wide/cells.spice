* The cells of bench rf
* taigate_core, extracted by Magic
.subckt taigate_core RFIN RFOUT
.ends
