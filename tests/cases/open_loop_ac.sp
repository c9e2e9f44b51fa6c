miller_ota open-loop ac deck with a capacitor added to OUT
* ----------------------------------------------------------------------------
* open_loop_ac.sp  open-loop margin beside the follower's loop probe
* ----------------------------------------------------------------------------
*
* The open-loop bench of commit 8e0c79a, kept as a second simulation of the
* loop probe in benches/ac.sp. The test sets cextra (F), the capacitor added
* from OUT to VCM, and fprobe (Hz), where the admittance of INN is read. Vin
* drives INN through 1 F, so its current is the current into INN.

.param vcm = 0.4
.csparam fprobe = {fprobe}

* ---- supplies and bias -----------------------------------------------------
Vdd    vdd    0      {vdd}
Vcm    vcm    0      {vcm}
Vin    ain    0      dc {vcm} ac 1
Ibias  ibias  0      10u

* ---- device under test -----------------------------------------------------
Xdut   vcm inn out ibias vdd 0 miller_ota
Lfb    out    inn    1G
Cin    inn    ain    1

* ---- load ------------------------------------------------------------------
Rload  out    vcm    5k
Cload  out    vcm    2p
Cextra out    vcm    {cextra}

.control
ac dec 100 1 10G
let gain       = v(out) / (v(vcm) - v(inn))
let gain_db    = db(gain)
let phase_deg  = cph(gain) * 180 / pi
let cin_all    = imag(-i(Vin) / v(inn)) / (2 * pi * frequency)
meas ac phase_ugb_deg find phase_deg when gain_db=0 fall=1
meas ac phase_one_deg find phase_deg at=1
meas ac gain_one_db   find gain_db at=1
meas ac unity_hz      when gain_db=0 fall=1
meas ac cin_f         find cin_all at=$&fprobe

let open_dc_gain_db = gain_one_db
let open_ugb_mhz = unity_hz / 1e6
let open_pm_deg  = 180 + phase_ugb_deg - phase_one_deg
let inn_cin_pf   = cin_f * 1e12
print open_dc_gain_db
print open_ugb_mhz
print open_pm_deg
print inn_cin_pf
.endc

.end
