* ----------------------------------------------------------------------------
* loaded_ota.sp  behavioural two-pole op-amp with output resistance
* ----------------------------------------------------------------------------
*
* The test sets ota_a0, ota_p1, ota_p2 (Hz), ota_rout (ohm) and ota_cin (F)
* with a global .param. The gain stages drive OUT through ota_rout, and INN
* carries ota_cin to VSS, so the follower's loop gain is
* A(s) Zt / (ota_rout + Zt), with Zt the bench load in parallel with ota_cin.

.subckt miller_ota INP INN OUT IBIAS VDD VSS
.param twopi = 6.283185307179586

* ---- bias path -------------------------------------------------------------
Rbias  VDD    IBIAS  10k

* ---- input -----------------------------------------------------------------
Cgate  INN    VSS    {ota_cin}

* ---- poles -----------------------------------------------------------------
G1     VSS    n1     INP INN 1m
R1     n1     VSS    {ota_a0 * 1k}
C1     n1     VSS    {1 / (twopi * ota_a0 * 1k * ota_p1)}

G2     VSS    n2     n1 VSS  1m
R2     n2     VSS    1k
C2     n2     VSS    {1 / (twopi * 1k * ota_p2)}

* ---- output ----------------------------------------------------------------
Eout   drive  INP    n2 VSS  1
Rout   drive  OUT    {ota_rout}
.ends miller_ota
