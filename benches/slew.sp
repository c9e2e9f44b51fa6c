miller_ota slew-rate bench
* ----------------------------------------------------------------------------
* slew.sp  peak slopes of OUT in the unity-gain follower
* ----------------------------------------------------------------------------

.param vcm = 0.4

* ---- supplies and bias -----------------------------------------------------
Vdd    vdd    0      {vdd}
Vcm    vcm    0      {vcm}
Ibias  ibias  0      10u

* The 0.4 V input step is far larger than the pair's linear range, so the
* whole tail current charges Cc on both edges.
Vstep  inp    0      pulse(0.2 0.6 100n 1n 1n 400n 1u)

* ---- device under test -----------------------------------------------------
Xdut   inp out out ibias vdd 0 miller_ota

* ---- load ------------------------------------------------------------------
Rload  out    vcm    5k
Cload  out    vcm    2p

.control
tran 0.05n 1u

* The slope is taken on a uniform 50 ps grid, the rising edge before 500 ns
* and the falling edge after. A peak search over a window that the run never
* reached reads zero without an error, so both mid-level crossings are
* measured and must lie in their own windows before sr_vus is printed.
linearize v(out)
let slope = deriv(v(out))
meas tran rise_cross when v(out)=0.4 rise=1
meas tran fall_cross when v(out)=0.4 fall=1
meas tran rise_peak  max slope from=100n to=500n
meas tran fall_peak  min slope from=500n to=1u

let rise_vus = rise_peak / 1e6
let fall_vus = -fall_peak / 1e6
let sr_vus   = rise_vus
if fall_vus < rise_vus
  let sr_vus = fall_vus
end
if rise_cross < 500n
  if fall_cross > 500n
    print sr_vus
  end
end
.endc

.end
