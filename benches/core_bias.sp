Taigate core bias testbench
* ----------------------------------------------------------------------------
* core_bias.sp    Idle supply and bias of the core in its package
* ----------------------------------------------------------------------------

.include ip/coil_q10.sp
.include ip/package.sp
.include ip/taigate_lna.sp
.option num_threads=1

* supply, enable, reference and trim code 3
vdd    vdd   0 {vdd}
ven    en    0 {vdd}
iref   vdd   iref 50u
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 0

* core, package, coils and 50 ohm terminations
rsrc   rfin  0 50
rload  rfout 0 50
xcore  drfin source inter tank drfout diref den dtrim0 dtrim1 dtrim2 dvdd vss1 vss2
+      taigate_core
xpkg   drfin source inter tank drfout diref den dtrim0 dtrim1 dtrim2 dvdd vss1 vss2
+      rfin bsource binter btank rfout iref en trim0 trim1 trim2 vdd 0 package
vls    bsource lsin 0
xls    lsin  0     coil_q10 ind={ls_coil}
xl1    binter vdd  coil_q10 ind={l1_coil}
xl2    btank  vdd  coil_q10 ind={l2_coil}

.control
op
let idd_ma = -i(vdd)*1e3
let power_mw = idd_ma*v(vdd)
* Ls carries M1 and its replica
let m1_ma = i(vls)*1e3 - 0.05
let iref_v = v(diref)
print idd_ma power_mw m1_ma iref_v
.endc
.end
