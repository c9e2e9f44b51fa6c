* ----------------------------------------------------------------------------
* three_pole_pm_minus20.sp  behavioural three-pole op-amp, -20 degrees margin
* ----------------------------------------------------------------------------
*
* Hand calculation, with fu = 10 MHz, p1 = 10 kHz and p2 = p3 = fu / tan(55 deg):
*
*   p2 = p3        = 10 MHz / 1.4281480           = 7.002075 MHz
*   A0             = sqrt(1 + (fu/p1)^2) (1 + tan(55 deg)^2)
*                  = 1000.0005 x 3.0396067          = 3039.608, so |A(fu)| = 1
*   phase at fu    = -(atan(1000) + 2 x 55 deg)     = -199.9427 deg
*   phase at 1 Hz  = -(atan(1e-4) + 2 atan(1/p2))   = -0.0057 deg
*   pm_deg         = 180 - 199.9427 + 0.0057        = -19.937 deg
*
* The phase passes -180 deg below fu, so a wrapped phase would read about
* +340 deg of margin here.

.subckt miller_ota INP INN OUT IBIAS VDD VSS
.param twopi = 6.283185307179586
.param a0 = 3039.6082
.param p1 = 10k
.param p2 = 7.0020754Meg
.param p3 = 7.0020754Meg

* ---- bias path -------------------------------------------------------------
Rbias  VDD    IBIAS  10k

* ---- poles -----------------------------------------------------------------
G1     VSS    n1     INP INN 1m
R1     n1     VSS    {a0 * 1k}
C1     n1     VSS    {1 / (twopi * a0 * 1k * p1)}

G2     VSS    n2     n1 VSS  1m
R2     n2     VSS    1k
C2     n2     VSS    {1 / (twopi * 1k * p2)}

G3     VSS    n3     n2 VSS  1m
R3     n3     VSS    1k
C3     n3     VSS    {1 / (twopi * 1k * p3)}

* ---- output ----------------------------------------------------------------
Eout   OUT    INP    n3 VSS  1
.ends miller_ota
