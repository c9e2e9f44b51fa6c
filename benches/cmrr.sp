miller_ota common-mode rejection bench
* ----------------------------------------------------------------------------
* cmrr.sp  differential over common-mode gain at 1 MHz
* ----------------------------------------------------------------------------

.param vcm = 0.4

* ---- supplies and bias -----------------------------------------------------
Vdd    vdd    0      {vdd}
Vcm    vcm    0      {vcm}
Vin    ain    0      dc {vcm} ac 1
Ibias1 ibias1 0      10u
Ibias2 ibias2 0      10u

* Two copies of the open-loop bench, each closed at DC as in op.sp, share
* the source. The first sees it on INN alone, the second on both inputs, so
* one .ac gives both gains.

* ---- differential copy -----------------------------------------------------
Xdm    vcm inn1 out1 ibias1 vdd 0 miller_ota
Lfb1   out1   inn1   1G
Cin1   inn1   ain    1
Rload1 out1   vcm    5k
Cload1 out1   vcm    2p

* ---- common-mode copy ------------------------------------------------------
Xcm    ain inn2 out2 ibias2 vdd 0 miller_ota
Lfb2   out2   inn2   1G
Cin2   inn2   ain    1
Rload2 out2   vcm    5k
Cload2 out2   vcm    2p

.control
ac lin 1 1meg 1meg
let gain_dm = v(out1) / (v(vcm) - v(inn1))
let gain_cm = v(out2) / ((v(ain) + v(inn2)) / 2)
let cmrr_1mhz_db = db(gain_dm) - db(gain_cm)
print cmrr_1mhz_db
.endc

.end
