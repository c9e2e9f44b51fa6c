miller_ota open-loop ac bench
* ----------------------------------------------------------------------------
* ac.sp  open-loop gain, unity-gain frequency and phase margin
* ----------------------------------------------------------------------------

.param vcm = 0.4

* ---- supplies and bias -----------------------------------------------------
Vdd    vdd    0      {vdd}
Vcm    vcm    0      {vcm}
Vin    ain    0      dc {vcm} ac 1
Ibias  ibias  0      10u

* ---- device under test -----------------------------------------------------
Xdut   vcm inn out ibias vdd 0 miller_ota

* The DC loop closes through an inductor, not a large resistor, because the
* PSP gate current of the input pair would drop a volt across 1 Gohm.
Lfb    out    inn    1G
Cin    inn    ain    1

* ---- load ------------------------------------------------------------------
Rload  out    vcm    5k
Cload  out    vcm    2p

.control
* ---- output level ----------------------------------------------------------
op
let dc_error_mv = abs(v(out) - v(vcm)) * 1e3
print dc_error_mv

* ---- open-loop response ----------------------------------------------------
* The margin is read from the unwrapped phase relative to its value at 1 Hz,
* so a loop whose phase passes -180 degrees before unity gain reads negative.
ac dec 100 1 10G
let gain       = v(out) / (v(vcm) - v(inn))
let gain_db    = db(gain)
let phase_deg  = cph(gain) * 180 / pi
meas ac gain_low_db   find gain_db   at=1
meas ac phase_low_deg find phase_deg at=1
meas ac unity_hz      when gain_db=0 fall=1
meas ac phase_ugb_deg find phase_deg when gain_db=0 fall=1

let dc_gain_db = gain_low_db
let ugb_mhz    = unity_hz / 1e6
let pm_deg     = 180 + phase_ugb_deg - phase_low_deg
print dc_gain_db
print ugb_mhz
print pm_deg
.endc

.end
