Taigate core bias testbench
* ----------------------------------------------------------------------------
* core_bias.sp    Idle supply and bias of the core with its coils
* ----------------------------------------------------------------------------

.include ip/coil_q10.sp
.option num_threads=1

* supply, reference and trim code 3
vdd    vdd   0 {vdd}
iref   vdd   iref 50u
rref   vdd   iref 1meg
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 0

* core, coils and 50 ohm terminations
rsrc   rfin  0 50
rload  rfout 0 50
xcore  rfin source inter tank rfout iref trim0 trim1 trim2 vdd 0 taigate_core
xls    source 0     coil_q10 ind=10n
xl1    inter  vdd   coil_q10 ind=27n
xl2    tank   vdd   coil_q10 ind=6n

.control
op
let idd_ma = -i(vdd)*1e3
let power_mw = idd_ma*v(vdd)
* M1's current returns through Ls, whose series resistance is 15.3 ohm
let m1_ma = v(source)/(2*pi*2.44e9*10e-9/10)*1e3
let iref_v = v(iref)
print idd_ma power_mw m1_ma iref_v
.endc
.end
