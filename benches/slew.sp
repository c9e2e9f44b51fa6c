miller_ota slew-rate bench
* ----------------------------------------------------------------------------
* slew.sp  rising and falling slew of the inverting unity-gain stage
* ----------------------------------------------------------------------------

.param vcm = 0.4

* ---- supplies and bias -----------------------------------------------------
Vdd    vdd    0      {vdd}
Vcm    vcm    0      {vcm}
Ibias  ibias  0      10u

* The input steps 0.6 V to 0.2 V and back, so OUT steps 0.2 V to 0.6 V and back.
Vstep  vin    0      pulse(0.6 0.2 100n 1n 1n 400n 1u)

* ---- device under test -----------------------------------------------------
Xdut   vcm inn out ibias vdd 0 miller_ota
Rin    vin    inn    10k
Rfb    out    inn    10k

* ---- load ------------------------------------------------------------------
Rload  out    vcm    5k
Cload  out    vcm    2p

.control
tran 0.05n 1u

* Each edge's slew rate is 0.24 V divided by the time OUT takes from 20 % to
* 80 % of the nominal 0.4 V step (0.28 V and 0.52 V), in V/us.
meas tran rise_low_s  when v(out)=0.28 rise=1
meas tran rise_high_s when v(out)=0.52 rise=1
meas tran fall_high_s when v(out)=0.52 fall=1 td=500n
meas tran fall_low_s  when v(out)=0.28 fall=1 td=500n

let rise_vus = 0.24 / (rise_high_s - rise_low_s) / 1e6
let fall_vus = 0.24 / (fall_low_s - fall_high_s) / 1e6
let sr_vus   = rise_vus
if fall_vus < rise_vus
  let sr_vus = fall_vus
end
print sr_vus
.endc

.end
