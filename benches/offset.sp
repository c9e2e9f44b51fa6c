miller_ota offset bench
* ----------------------------------------------------------------------------
* offset.sp  input offset of the unity-gain follower at VCM
* ----------------------------------------------------------------------------

.param vcm = 0.4

* ---- supplies and bias -----------------------------------------------------
Vdd    vdd    0      {vdd}
Vcm    vcm    0      {vcm}
Ibias  ibias  0      10u

* ---- device under test -----------------------------------------------------
Xdut   vcm out out ibias vdd 0 miller_ota

* ---- load ------------------------------------------------------------------
Rload  out    vcm    5k
Cload  out    vcm    2p

.control
op
let vos_mv = (v(out) - v(vcm)) * 1e3
print vos_mv
.endc

.end
