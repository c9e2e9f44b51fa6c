* ----------------------------------------------------------------------------
* slew_pole_ota.sp  behavioural op-amp that slews, then settles on one pole
* ----------------------------------------------------------------------------
*
* The test sets ota_slew_vus (V/us) and ota_gbw (Hz) with a global .param.
* A transconductance of 2 pi ota_gbw x 1 pF, clipped at ota_slew_vus x 1 pF,
* charges 1 pF. In the bench's follower OUT slews until its error falls to
* slew x tau and then settles with tau = 1/(2 pi ota_gbw).

.subckt miller_ota INP INN OUT IBIAS VDD VSS
.param gm    = {6.283185307179586 * ota_gbw * 1p}
.param ilimit = {ota_slew_vus * 1e6 * 1p}

* ---- bias path -------------------------------------------------------------
Rbias  VDD    IBIAS  10k

* ---- clipped stage ---------------------------------------------------------
Bgm    VSS    n1     I = min(max({gm} * (v(INP) - v(INN)), -{ilimit}), {ilimit})
R1     n1     VSS    100Meg
C1     n1     VSS    1p

* ---- output ----------------------------------------------------------------
Eout   OUT    VSS    n1 VSS  1
.ends miller_ota
