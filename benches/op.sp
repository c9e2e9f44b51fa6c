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

* The DC loop closes through an inductor rather than a large resistor. The
* input pair's gate current, 73 pA at tt and 191 pA at ff_hot on the
* schematic, would drop up to 0.19 V across 1 Gohm and move OUT off VCM.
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
