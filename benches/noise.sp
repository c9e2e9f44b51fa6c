miller_ota input noise bench
* ----------------------------------------------------------------------------
* noise.sp  input-referred voltage noise density at 1 MHz
* ----------------------------------------------------------------------------

.param vcm = 0.4

* ---- supplies and bias -----------------------------------------------------
Vdd    vdd    0      {vdd}
Vcm    vcm    0      {vcm}
Vin    ain    0      dc {vcm} ac 1
Ibias  ibias  0      10u

* ---- device under test -----------------------------------------------------
Xdut   vcm inn out ibias vdd 0 miller_ota

* DC loop as in op.sp
Lfb    out    inn    1G
Cin    inn    ain    1

* ---- load ------------------------------------------------------------------
Rload  out    vcm    5k
Cload  out    vcm    2p

.control
noise v(out) Vin lin 1 1meg 1meg
setplot noise1
let en_1mhz_nv = inoise_spectrum * 1e9
print en_1mhz_nv
.endc

.end
