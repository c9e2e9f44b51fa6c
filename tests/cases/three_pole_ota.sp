* ----------------------------------------------------------------------------
* three_pole_ota.sp  behavioural three-pole op-amp with set poles
* ----------------------------------------------------------------------------
*
* The test sets ota_a0, ota_p1 and ota_p2 (Hz) with a global .param. The
* second and third poles are equal, as in three_pole_pm60.sp.

.subckt miller_ota INP INN OUT IBIAS VDD VSS
.param twopi = 6.283185307179586

* ---- bias path -------------------------------------------------------------
Rbias  VDD    IBIAS  10k

* ---- poles -----------------------------------------------------------------
G1     VSS    n1     INP INN 1m
R1     n1     VSS    {ota_a0 * 1k}
C1     n1     VSS    {1 / (twopi * ota_a0 * 1k * ota_p1)}

G2     VSS    n2     n1 VSS  1m
R2     n2     VSS    1k
C2     n2     VSS    {1 / (twopi * 1k * ota_p2)}

G3     VSS    n3     n2 VSS  1m
R3     n3     VSS    1k
C3     n3     VSS    {1 / (twopi * 1k * ota_p2)}

* ---- output ----------------------------------------------------------------
Eout   OUT    INP    n3 VSS  1
.ends miller_ota
