Taigate interstage impedance testbench
* ----------------------------------------------------------------------------
* interstage.sp    Interstage impedance at both ends of the trim range
* ----------------------------------------------------------------------------

.include ip/coil_q10.sp
.include ip/package.sp
.include ip/taigate_lna.sp
.option num_threads=1
* L1 and its bond wire
.csparam lloop={l1_coil + 1n}

* supply and bias
vdd    vdd   0 {vdd}
ven    en    0 {vdd}
iref   vdd   iref 50u
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0

* core, package, coils and 50 ohm terminations
rsrc   rfin  0 50
rload  rfout 0 50
xcore  drfin source inter tank drfout diref den dtrim0 dtrim1 dtrim2 dvdd vss1 vss2
+      taigate_core
xpkg   drfin source inter tank drfout diref den dtrim0 dtrim1 dtrim2 dvdd vss1 vss2
+      rfin bsource binter btank rfout iref en trim0 trim1 trim2 vdd 0 package
xls    bsource 0    coil_q10 ind={ls_coil}
xl1    binter  vdd  coil_q10 ind={l1_coil}
xl2    btank   vdd  coil_q10 ind={l2_coil}

* probe current into the interstage
iprobe 0 inter dc 0 ac 1

.control
* Code 0 and code 7 put the tank at the two ends of its range, so any
* pull of the tank on the interstage shows as a change between them.
* The result vectors are made before the first analysis, in the constants
* plot, so they outlive each destroyed analysis plot.
let supply = vector(1)*0
let f0_ghz = vector(2)*0
let q = vector(2)*0
let rpeak_ohm = vector(2)*0
let z_2g44_ohm = vector(2)*0
let c_ff = vector(2)*0
op
let supply[0] = v(vdd)
destroy $curplot

let index = 0
foreach code 0 7
  let level = supply*$code/7
  alter vtrim0 dc = $&level
  alter vtrim1 dc = $&level
  alter vtrim2 dc = $&level
  ac lin 2001 1g 6g
  let zmag = mag(v(inter))
  * each measure carries its code, so that every printed name is new
  meas ac zpeak{$code} max zmag
  let zpeak = zpeak{$code}
  let znear = 0.99*zpeak
  meas ac fbelow{$code} when zmag=znear rise=1
  meas ac fabove{$code} when zmag=znear fall=1
  let fpeak = (fbelow{$code} + fabove{$code})/2
  let zhalf = zpeak/sqrt(2)
  meas ac flow{$code} when zmag=zhalf rise=1
  meas ac fhigh{$code} when zmag=zhalf fall=1
  meas ac zband{$code} find zmag at=2.44e9
  let flow = flow{$code}
  let fhigh = fhigh{$code}
  let zband = zband{$code}
  let f0_ghz[index] = fpeak/1e9
  let q[index] = fpeak/(fhigh - flow)
  let rpeak_ohm[index] = zpeak
  let z_2g44_ohm[index] = zband
  let c_ff[index] = 1e15/((2*pi*fpeak)^2*lloop)
  destroy $curplot
  let index = index + 1
end

* figures
let index = 0
foreach code 0 7
  let value = f0_ghz[index]
  echo code{$code}_f0_ghz = $&value
  let value = q[index]
  echo code{$code}_q = $&value
  let value = rpeak_ohm[index]
  echo code{$code}_rpeak_ohm = $&value
  let value = z_2g44_ohm[index]
  echo code{$code}_z_2g44_ohm = $&value
  let value = c_ff[index]
  echo code{$code}_c_ff = $&value
  let index = index + 1
end
let q_max = vecmax(q)
let f0_shift_mhz = (f0_ghz[0] - f0_ghz[1])*1e3
echo q_max = $&q_max
echo f0_shift_mhz = $&f0_shift_mhz
.endc
.end
