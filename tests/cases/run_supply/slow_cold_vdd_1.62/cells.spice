* The cells of bench core_bias
* taigate_core, extracted by Magic
.subckt taigate_core RFIN RFOUT
.ends
