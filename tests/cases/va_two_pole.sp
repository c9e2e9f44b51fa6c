* ----------------------------------------------------------------------------
* va_two_pole.sp  linear two-pole op-amp with a 1 kohm input noise resistor
* ----------------------------------------------------------------------------
*
* A(s) = 500 / ((1 + s / 2 pi 100 kHz) (1 + s / 2 pi 100 MHz)) from INP and
* INN to OUT, with OUT an ideal source 0.4 V above VSS at zero input. The
* gain resistors are noiseless, so the input noise is that of Rnoise alone.

.subckt miller_ota INP INN OUT IBIAS VDD VSS

* ---- supply and bias -------------------------------------------------------
Rbias  VDD    IBIAS  50k
Icore  VDD    VSS    690u

* ---- first pole ------------------------------------------------------------
Rnoise INN    inn_n  1k
G1     VSS    n1     INP inn_n  1m
R1     n1     VSS    500k       noisy=0
C1     n1     VSS    3.18309886p

* ---- second pole -----------------------------------------------------------
G2     VSS    n2     n1  VSS    1m
R2     n2     VSS    1k         noisy=0
C2     n2     VSS    1.59154943p

* ---- output ----------------------------------------------------------------
Vrest  rest   VSS    0.4
Eout   OUT    rest   n2  VSS    1
.ends miller_ota
