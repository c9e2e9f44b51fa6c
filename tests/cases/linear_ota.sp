* ----------------------------------------------------------------------------
* linear_ota.sp  behavioural single-pole op-amp with set imperfections
* ----------------------------------------------------------------------------
*
* The test sets every ota_* parameter with a global .param:
*
*   ota_a0       DC gain (V/V)
*   ota_gbw      gain-bandwidth product (Hz)
*   ota_vos      input offset (V), added to INP
*   ota_acm      common-mode gain (V/V)
*   ota_kvdd     gain from VDD to OUT (V/V)
*   ota_kvss     gain from VSS to OUT (V/V)
*   ota_icore    current from VDD to VSS besides the bias path (A)
*   ota_rnoise   resistor in series with INN, the dominant input noise (ohm)
*
* A(s) = ota_a0 / (1 + s ota_a0 / (2 pi ota_gbw)). OUT is an ideal source, so
* the bench's load sets no pole and adds no noise.

.subckt miller_ota INP INN OUT IBIAS VDD VSS
.param twopi = 6.283185307179586

* ---- supply and bias -------------------------------------------------------
Rbias  VDD    IBIAS  10k
Icore  VDD    VSS    {ota_icore}

* ---- input -----------------------------------------------------------------
Rnoise INN    inn_n  {ota_rnoise}
Vos    inp_o  INP    {ota_vos}

* ---- gain stage ------------------------------------------------------------
G1     VSS    n1     inp_o inn_n  10m
R1     n1     VSS    {ota_a0 * 100}
C1     n1     VSS    {10m / (twopi * ota_gbw)}

* ---- output ----------------------------------------------------------------
Bout   OUT    0      V = 0.4 + v(n1, VSS) + {ota_acm} * ((v(INP) + v(INN)) / 2 - 0.4)
+                     + {ota_kvdd} * (v(VDD) - 1.2) + {ota_kvss} * v(VSS)
.ends miller_ota
