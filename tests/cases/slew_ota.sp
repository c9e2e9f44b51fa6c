* ----------------------------------------------------------------------------
* slew_ota.sp  behavioural op-amp with unequal rising and falling slew
* ----------------------------------------------------------------------------
*
* The test sets ota_rise_vus and ota_fall_vus (V/us) with a global .param.
* A 10 mS input stage, clipped at SR x 1 pF, charges 1 pF, so OUT slews at
* exactly those rates. GBW is 1.6 GHz, so in the bench's follower the linear
* tail of each edge lasts about a nanosecond and the peak slope is the slew.

.subckt miller_ota INP INN OUT IBIAS VDD VSS
.param irise = {ota_rise_vus * 1e6 * 1p}
.param ifall = {ota_fall_vus * 1e6 * 1p}

* ---- bias path -------------------------------------------------------------
Rbias  VDD    IBIAS  10k

* ---- slew-limited stage ----------------------------------------------------
Bgm    VSS    n1     I = min(max(10m * (v(INP) - v(INN)), -{ifall}), {irise})
R1     n1     VSS    100Meg
C1     n1     VSS    1p

* ---- output ----------------------------------------------------------------
Eout   OUT    VSS    n1 VSS  1
.ends miller_ota
