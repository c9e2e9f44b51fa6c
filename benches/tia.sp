miller_ota TIA error bench
* ----------------------------------------------------------------------------
* tia.sp  transimpedance error of the default TIA network
* ----------------------------------------------------------------------------

.param vcm     = 0.4
.param rsrc    = 271
.param cbb     = 796p
.param rseries = 219
.param rf      = 1k
.param cf      = 80p

* ---- supplies and bias -----------------------------------------------------
Vdd    vdd    0      {vdd}
Vcm    vcm    0      {vcm}
Ibias  ibias  0      10u

* ---- TIA around miller_ota -------------------------------------------------
Iin    vcm    bb     dc 0 ac 1
Rsrc   bb     vcm    {rsrc}
Cbb    bb     vcm    {cbb}
Rser   bb     inn    {rseries}
Rf     out    inn    {rf}
Cf     out    inn    {cf}
Rload  out    vcm    5k
Cload  out    vcm    2p
Xdut   vcm inn out ibias vdd 0 miller_ota

* ---- same network around an ideal op-amp -----------------------------------
Iin_i  vcm    bb_i   dc 0 ac 1
Rsrc_i bb_i   vcm    {rsrc}
Cbb_i  bb_i   vcm    {cbb}
Rser_i bb_i   inn_i  {rseries}
Rf_i   out_i  inn_i  {rf}
Cf_i   out_i  inn_i  {cf}
Rlo_i  out_i  vcm    5k
Clo_i  out_i  vcm    2p
Eamp   out_i  vcm    vcm inn_i 1e9

.control
* The error is printed as a magnitude, because a gain loss gives a negative
* dB value that would pass a max-only limit.
ac lin 1 1k 1k
let tia_error_dc_db = abs(db(v(out) / v(out_i)))
print tia_error_dc_db

ac lin 1 2meg 2meg
let tia_error_edge_db = abs(db(v(out) / v(out_i)))
print tia_error_edge_db
.endc

.end
