miller_ota follower loop-gain bench
* ----------------------------------------------------------------------------
* ac.sp  loop gain of the unity-gain follower by a loop probe
* ----------------------------------------------------------------------------

.param vcm = 0.4

* ---- supplies and bias -----------------------------------------------------
Vdd    vdd    0      {vdd}
Vcm    vcm    0      {vcm}
Ibias  ibias  0      10u

* ---- device under test -----------------------------------------------------
Xdut   vcm inn out ibias vdd 0 miller_ota

* Tian's probe breaks the loop between OUT and INN. Vprobe is the series
* voltage injection, Iprobe the shunt current injection into OUT, so INN still
* loads OUT with the input pair's gate capacitance.
Vprobe inn    out    dc 0 ac 1
Iprobe 0      out    dc 0 ac 0

* ---- load ------------------------------------------------------------------
Rload  out    vcm    5k
Cload  out    vcm    2p

.control
* ---- output level ----------------------------------------------------------
op
let dc_error_mv = abs(v(out) - v(vcm)) * 1e3
print dc_error_mv

* ---- voltage injection -----------------------------------------------------
ac dec 100 1 10G
set voltage_plot = "$curplot"
let v_out = v(out)
let v_inn = v(inn)

* ---- current injection -----------------------------------------------------
alter @Vprobe[acmag] = 0
alter @Iprobe[acmag] = 1
ac dec 100 1 10G

* With the current into INN written out, T = (Tv Ti - 1)/(Tv + Ti + 2)
* stays finite when INN draws no current, as in a behavioural model.
let v_out      = {$voltage_plot}.v_out
let v_inn      = {$voltage_plot}.v_inn
let i_inn      = -i(Vprobe)
let loop       = -(v_out * (1 - i_inn) + i_inn * v_inn) / (v_inn + i_inn * (v_inn - v_out))
let loop_db    = db(loop)
let loop_deg   = cph(loop) * 180 / pi

* The margin is read from the unwrapped phase relative to its value at 1 Hz,
* so a loop whose phase passes -180 degrees before unity gain reads negative.
meas ac gain_low_db   find loop_db   at=1
meas ac phase_low_deg find loop_deg  at=1
meas ac unity_hz      when loop_db=0 fall=1
meas ac phase_ugb_deg find loop_deg  when loop_db=0 fall=1

let dc_gain_db = gain_low_db
let ugb_mhz    = unity_hz / 1e6
let pm_deg     = 180 + phase_ugb_deg - phase_low_deg
print dc_gain_db
print ugb_mhz
print pm_deg
.endc

.end
