TIA network around a single-pole amplifier
* ----------------------------------------------------------------------------
* tia_network.sp  TIA network with an ideal single-pole op-amp
* ----------------------------------------------------------------------------
*
* The test sets rsrc, cbb, rseries, rf, cf, a0, gbw and fedge with global
* .param lines. OUT is an ideal source, so the 5 kohm and 2 pF load does not
* change the gain, which is the gain in the TIA load.

.param twopi = 6.283185307179586
.csparam fedge = {fedge}

* ---- source and common mode ------------------------------------------------
Vcm    vcm    0      0.4

* ---- network around the single-pole amplifier ------------------------------
Iin    vcm    bb     dc 0 ac 1
Rsrc   bb     vcm    {rsrc}
Cbb    bb     vcm    {cbb}
Rser   bb     inn    {rseries}
Rf     out    inn    {rf}
Cf     out    inn    {cf}
Rload  out    vcm    5k
Cload  out    vcm    2p
G1     0      n1     vcm    inn    1m
R1     n1     0      {a0 * 1k}
C1     n1     0      {1m / (twopi * gbw)}
E1     out    vcm    n1     0      1

* ---- same network around an ideal amplifier --------------------------------
Iin_i  vcm    bb_i   dc 0 ac 1
Rsrc_i bb_i   vcm    {rsrc}
Cbb_i  bb_i   vcm    {cbb}
Rser_i bb_i   inn_i  {rseries}
Rf_i   out_i  inn_i  {rf}
Cf_i   out_i  inn_i  {cf}
Rlo_i  out_i  vcm    5k
Clo_i  out_i  vcm    2p
Eamp   out_i  vcm    vcm    inn_i  1e9

.control
ac lin 1 1 1
let tia_error_dc_db = abs(db(v(out) / v(out_i)))
print tia_error_dc_db

ac lin 1 $&fedge $&fedge
let tia_error_edge_db = abs(db(v(out) / v(out_i)))
print tia_error_edge_db
.endc

.end
