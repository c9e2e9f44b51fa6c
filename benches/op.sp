miller_ota operating point bench
* ----------------------------------------------------------------------------
* op.sp  supply current, bias current included
* ----------------------------------------------------------------------------

.param vcm = 0.4

* ---- supplies and bias -----------------------------------------------------
Vdd    vdd    0      {vdd}
Vcm    vcm    0      {vcm}
Vin    ain    0      dc {vcm} ac 1
Ibias  ibias  0      10u

* ---- device under test -----------------------------------------------------
Xdut   vcm inn out ibias vdd 0 miller_ota

* DC loop as in ac.sp
Lfb    out    inn    1G
Cin    inn    ain    1

* ---- load ------------------------------------------------------------------
Rload  out    vcm    5k
Cload  out    vcm    2p

.control
op
let idd_ua = -i(Vdd) * 1e6
print idd_ua
.endc

.end
