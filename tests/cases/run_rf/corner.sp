Taigate corner sweep
.include header.spice
.include cells.spice
.include ../../ip/coil_q10.sp
.include ../../ip/taigate_lna.sp
.end
