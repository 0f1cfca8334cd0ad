Taigate interstage impedance testbench
* ----------------------------------------------------------------------------
* interstage.sp    Interstage impedance with the tank live and shorted
* ----------------------------------------------------------------------------

.include ip/coil_q10.sp
.option num_threads=1

* supply and bias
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
xl1    inter  vdd   coil_q10 ind=21n
xl2    tank   vdd   coil_q10 ind=6n

* probe current into the interstage
iprobe 0 inter dc 0 ac 1

* The second pass grounds the tank through 1 uF, which removes the
* feedback of the tank through the CS gate-drain capacitance.
cshort tank  short 1u
rshort short 0 1e12

.control
* Each pass ends by grounding the tank, so the second pass sees it shorted.
foreach pass live shorted
  ac lin 2001 1g 6g
  let zmag = mag(v(inter))
  meas ac zpeak max zmag
  let znear = 0.99*zpeak
  meas ac fbelow when zmag=znear rise=1
  meas ac fabove when zmag=znear fall=1
  let fpeak = (fbelow + fabove)/2
  let zhalf = zpeak/sqrt(2)
  meas ac flow when zmag=zhalf rise=1
  meas ac fhigh when zmag=zhalf fall=1
  meas ac zband find zmag at=2.44e9
  let {$pass}_f0_ghz = fpeak/1e9
  let {$pass}_q = fpeak/(fhigh - flow)
  let {$pass}_rpeak_ohm = zpeak
  let {$pass}_z_2g44_ohm = zband
  let {$pass}_c_ff = 1e15/((2*pi*fpeak)^2*21e-9)
  print {$pass}_f0_ghz {$pass}_q {$pass}_rpeak_ohm {$pass}_z_2g44_ohm {$pass}_c_ff
  alter rshort 1e-3
end
.endc
.end
