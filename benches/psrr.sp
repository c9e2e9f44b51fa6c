miller_ota supply rejection bench
* ----------------------------------------------------------------------------
* psrr.sp  rejection of VDD and VSS ripple by the follower at 1 MHz
* ----------------------------------------------------------------------------

.param vcm = 0.4

* ---- supplies and bias -----------------------------------------------------
Vdd    vdd    0      dc {vdd} ac 1
Vss    vss    0      dc 0     ac 0
Vcm    vcm    0      {vcm}
Ibias  ibias  0      10u

* ---- device under test -----------------------------------------------------
Xdut   vcm out out ibias vdd vss miller_ota

* ---- load ------------------------------------------------------------------
Rload  out    vcm    5k
Cload  out    vcm    2p

.control
* ---- ripple on VDD ---------------------------------------------------------
ac lin 1 1meg 1meg
let psrr_1mhz_db = -db(v(out))
print psrr_1mhz_db

* ---- ripple on VSS ---------------------------------------------------------
alter @Vdd[acmag] = 0
alter @Vss[acmag] = 1
ac lin 1 1meg 1meg
let psrr_vss_1mhz_db = -db(v(out))
print psrr_vss_1mhz_db
.endc

.end
