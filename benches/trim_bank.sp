Taigate trim bank testbench
* ----------------------------------------------------------------------------
* trim_bank.sp    Trim bank capacitance, Q and pin current
* ----------------------------------------------------------------------------

.option num_threads=1

* ============================================================================
* Circuit
* ============================================================================

vvdd   VDD   0 dc {vdd}
venf   ENF   0 dc {0.95*vdd}
vmid   MID   0 dc {vdd/2}
vtank  TANK  0 dc {vdd} ac 1
vtrim0 TRIM0 0 dc 0
vtrim1 TRIM1 0 dc 0
vtrim2 TRIM2 0 dc 0

xbank TANK TRIM0 TRIM1 TRIM2 MID ENF 0 trim_bank

* ============================================================================
* Code sweep
* ============================================================================

.control
set num_threads=1

* result vectors
* They live in the constants plot and start at 1e99, which the finite check
* rejects. Every analysis plot is destroyed once read, and ngspice leaves a
* vector unchanged when its expression fails, so a failed analysis or a
* division by zero leaves the marker rather than an older value.
let omega = 2*pi*2.44e9
let unset = 1e99
let supply = vector(1)*0 + unset
let cap_ff = vector(8)*0 + unset
let q_bank = vector(8)*0 + unset
let steps = vector(7)*0 + unset
let r_shunt = vector(8)*0 + unset
let idd_ua = vector(8)*0 + unset
let step_min = unset
let step_max = unset
let q_min = unset
let r_shunt_min = unset
let idd_max = unset

* supply value
op
let supply[0] = v(vdd)
destroy $curplot

let code = 0
while code < 8
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4)
  alter vtrim0 dc = $&supply * $&bit0
  alter vtrim1 dc = $&supply * $&bit1
  alter vtrim2 dc = $&supply * $&bit2

  op
  let idd_ua[code] = -(i(vtrim0) + i(vtrim1) + i(vtrim2) + i(vmid))*1e6
  destroy $curplot

  ac lin 1 2.44e9 2.44e9
  let admittance = -i(vtank)
  let cap_ff[code] = imag(admittance)/omega*1e15
  let q_bank[code] = imag(admittance)/real(admittance)
  let r_shunt[code] = 1/real(admittance)
  destroy $curplot

  let code = code + 1
end

* summary
let steps = cap_ff[1,7] - cap_ff[0,6]
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let q_min = vecmin(q_bank)
let r_shunt_min = vecmin(r_shunt)
let idd_max = vecmax(idd_ua)

* switched units
* Code 7 has every unit on and code 0 every unit off, so their Q is that
* of one unit in each state.
let q_unit_on = q_bank[7]
let q_unit_off = q_bank[0]

* finite check
* A NaN fails every comparison, so it is caught here with the marker.
let finite = 1
foreach name supply cap_ff q_bank r_shunt idd_ua steps step_min step_max q_min r_shunt_min idd_max q_unit_on q_unit_off
  let index = 0
  while index < length($name)
    let value = $name[index]
    if (value < 1e90) & (value > -1e90)
    else
      let finite = 0
    end
    let index = index + 1
  end
end
if finite = 0
  echo error: trim bank figure not finite
  quit 1
end

* figures
foreach index 0 1 2 3 4 5 6 7
  let value = cap_ff[$index]
  echo c_code{$index}_ff = $&value
end
echo step_min_ff = $&step_min
echo step_max_ff = $&step_max
echo q_min = $&q_min
echo q_unit_on = $&q_unit_on
echo q_unit_off = $&q_unit_off
echo r_shunt_min_ohm = $&r_shunt_min
echo idd_max_ua = $&idd_max
.endc

.end
