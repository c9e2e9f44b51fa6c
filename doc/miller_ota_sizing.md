# miller_ota sizing

## 1 Circuit

miller_ota is a two-stage Miller op-amp for the baseband TIA of the receiver.
A PMOS input pair (M1, M2) at VCM = 0.4 V drives an NMOS mirror load (M3, M4).
An NMOS common-source stage (M6) with a PMOS current source (M7) drives the
output. Compensation is Cc (cap_cmim) in series with Rz (rppd) from the first
stage's output (CC_A) to OUT. A PMOS reference diode (M8) takes the 10 uA
drawn from IBIAS and sets the tail source (M5) and M7 by finger count. The
input pair sits in its own n-well tied to TAIL.

The ports are listed below.

| Port | Direction | Bench condition |
|---|---|---|
| VDD | supply | 1.2 V |
| VSS | supply | 0 V |
| INP, INN | input | VCM = 0.4 V |
| OUT | output | 2 pF parallel 5 kohm to VCM |
| IBIAS | input | 10 uA drawn out of the cell to VSS |

Every transistor is built from fingers of 5 um width, so that the mirror
ratios are exact finger counts. The sizes below are those of
design/miller_ota/sizing.json.

| Device | Role | Type | L (um) | Fingers | W (um) | Current (uA) |
|---|---|---|---|---|---|---|
| M8 | reference diode | sg13_lv_pmos | 0.75 | 2 | 10 | 10 |
| M5 | tail source | sg13_lv_pmos | 0.75 | 40 | 200 | 200 |
| M7 | output source | sg13_lv_pmos | 0.75 | 100 | 500 | 500 |
| M1, M2 | input pair | sg13_lv_pmos | 0.5 | 40 | 200 | 100 each |
| M3, M4 | mirror load | sg13_lv_nmos | 3 | 8 | 40 | 100 each |
| M6 | output stage | sg13_lv_nmos | 2 | 30 | 150 | 500 |
| RZ | zero resistor | rppd | 6 | | 2 | |
| CC | Miller capacitor | cap_cmim | 48 | | 48 | |

## 2 Hand calculation

The calculation works from single-device points of the kit's PSP models.
Each device is swept alone in ngspice (VGS from 0 to 1.2 V in 1 mV steps, at
the VDS and VSB it sees in the circuit) at each of the five corners, and its
operating point is read at its own drain current. The node voltages follow
one device at a time: VSG of M8 at 10 uA gives the bias, VGS of M3 at half the
tail current gives N1 and CC_A, VSG of M1 at VSB = 0 gives TAIL = VCM + VSG1,
and the VDS of M5, M6 and M7 follow from TAIL and VCM.

The figures are then taken from these points:

| Figure | Expression |
|---|---|
| DC gain | gm2/(gds2 + gds4) x gm6/(gds6 + gds7 + 1/5 kohm) |
| GBW | gm1/(2 pi Cc) |
| output pole | gm6 Cc / (2 pi (C1 C2 + Cc (C1 + C2))) |
| mirror pole | gm3 / (2 pi C_N1), with its zero at twice the pole |
| zero | 1 / (2 pi Cc (Rz - 1/gm6)) |
| noise at 1 MHz | en^2 = 2 (Sid2 + Sid4 + (Sfl2 + Sfl4)/f) / gm1^2 |
| supply current | IBIAS (1 + 40/2 + 100/2) |

C1 is the capacitance of CC_A (drains of M2 and M4 with overlap and junction
parts, gate of M6), and C2 is the 2 pF load with the drains of M6 and M7.
The unity-gain frequency and phase margin come from the pole-zero model with
the dominant pole at GBW/A0.

The operating points at tt are listed below. PMOS voltages are magnitudes.
Each device is taken at the mirror's nominal current, so the VDS spread of
the mirror is not in these points.

| Device | ID (uA) | VGS (V) | VDS (V) | VT (V) | Vdsat (V) | gm (mS) | gm/ID (1/V) | gds (uS) |
|---|---|---|---|---|---|---|---|---|
| M1 | 100.0 | 0.413 | 0.399 | 0.364 | 0.129 | 1.819 | 18.2 | 18.45 |
| M2 | 100.0 | 0.413 | 0.399 | 0.364 | 0.129 | 1.819 | 18.2 | 18.45 |
| M3 | 100.0 | 0.414 | 0.413 | 0.205 | 0.208 | 0.887 | 8.9 | 24.93 |
| M4 | 100.0 | 0.414 | 0.413 | 0.205 | 0.208 | 0.887 | 8.9 | 24.93 |
| M5 | 200.0 | 0.477 | 0.388 | 0.357 | 0.159 | 2.508 | 12.5 | 30.36 |
| M6 | 500.0 | 0.411 | 0.400 | 0.215 | 0.200 | 4.631 | 9.3 | 147.64 |
| M7 | 500.0 | 0.474 | 0.800 | 0.357 | 0.157 | 6.361 | 12.7 | 34.10 |
| M8 | 10.0 | 0.476 | 0.475 | 0.357 | 0.158 | 0.126 | 12.6 | 1.20 |

The operating points at ss_cold, where the tail headroom is least, are listed
below.

| Device | ID (uA) | VGS (V) | VDS (V) | VT (V) | Vdsat (V) | gm (mS) | gm/ID (1/V) | gds (uS) |
|---|---|---|---|---|---|---|---|---|
| M1 | 100.0 | 0.490 | 0.432 | 0.439 | 0.105 | 2.161 | 21.6 | 21.90 |
| M2 | 100.0 | 0.490 | 0.432 | 0.439 | 0.105 | 2.161 | 21.6 | 21.90 |
| M3 | 100.0 | 0.458 | 0.458 | 0.284 | 0.169 | 1.085 | 10.8 | 26.87 |
| M4 | 100.0 | 0.458 | 0.458 | 0.284 | 0.169 | 1.085 | 10.8 | 26.87 |
| M5 | 200.0 | 0.545 | 0.310 | 0.432 | 0.134 | 2.876 | 14.4 | 47.24 |
| M6 | 500.0 | 0.462 | 0.400 | 0.297 | 0.164 | 5.638 | 11.3 | 167.91 |
| M7 | 500.0 | 0.541 | 0.800 | 0.432 | 0.131 | 7.342 | 14.7 | 41.27 |
| M8 | 10.0 | 0.543 | 0.542 | 0.432 | 0.132 | 0.146 | 14.6 | 1.24 |

The choices were made in this order:

1. Noise sets gm1. With a thermal factor near 1.5 for sg13_lv_pmos, 10
   nV/sqrt(Hz) needs gm1 of about 1 mS with the load's share, so the pair
   takes 100 uA a side at gm/ID 16 to 22, which gives 1.6 to 2.2 mS and
   6.5 nV/sqrt(Hz) at tt.
2. The tail must keep VDS of M5 above Vdsat + 50 mV at ss -40 C, where VSG1
   is largest. L of the current sources is 0.75 um, so Vdsat5 is 0.13 to
   0.18 V against 0.31 to 0.47 V across M5.
3. The DC gain row needs both stages. The first stage reaches 31.6 to 32.8
   dB with the NMOS load at L = 3 um. Into 5 kohm the second stage gives 20.5
   to 23.0 dB with 500 uA in M6.
4. Cc sets the GBW, 66 MHz at ss 85 C with Cc = 3.81 pF (48 um x 48 um of MIM
   at the slow capacitor corner).
5. Rz puts the zero onto the output pole (101 to 155 MHz). With Rz = 3 squares
   of rppd (815 ohm at tt) the zero lies at 58 to 106 MHz.

## 3 Figures

The hand calculation is repeated by the command below, which prints the
predicted figures and the operating points at each corner.

    python3 -m domgm.handcalc design/miller_ota/sizing.json

The table below sets each predicted figure beside two simulations at the
seven corners of signoff/miller_ota.limits.toml. The schematic figures come
from `signoff sim signoff/miller_ota.toml ac noise op psrr cmrr slew tia
--schematic --samples 0`, and the extracted figures from `signoff run
signoff/miller_ota.toml` (RC extraction of the Magic layout), both on commit
aba127c. DC gain, UGB and phase margin are those of the unity-gain follower's
loop gain, read by a loop probe at INN. The hand calculation knows only the
five corners of its own sweeps and predicts the open-loop UGB and margin, so
its rows leave the crossed corners blank.

| Figure | Limit | Source | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_cold_rc | ss_hot_rc |
|---|---|---|---|---|---|---|---|---|---|
| DC gain (dB) | >= 50 | predicted | 54.13 | 55.71 | 52.84 | 55.41 | 52.47 | | |
| | | schematic | 54.10 | 55.68 | 52.78 | 55.39 | 52.44 | 55.39 | 52.78 |
| | | extracted | 53.81 | 55.36 | 52.51 | 55.07 | 52.18 | 55.07 | 52.51 |
| UGB (MHz) | >= 40 | predicted | 80.1 | 121.3 | 63.5 | 106.8 | 64.6 | | |
| | | schematic | 72.9 | 117.2 | 56.1 | 101.1 | 57.8 | 121.9 | 50.2 |
| | | extracted | 69.6 | 107.9 | 53.7 | 96.1 | 55.3 | 112.6 | 48.3 |
| phase margin (deg) | >= 55 | predicted | 85.0 | 97.0 | 85.1 | 85.1 | 70.8 | | |
| | | schematic | 67.3 | 61.0 | 71.3 | 60.9 | 59.0 | 53.2 | 68.0 |
| | | extracted | 63.8 | 57.7 | 68.1 | 57.2 | 56.7 | 50.2 | 65.6 |
| noise (nV/sqrt(Hz)) | <= 10 | predicted | 6.52 | 5.45 | 7.58 | 5.32 | 7.39 | | |
| | | schematic | 6.55 | 5.50 | 7.63 | 5.33 | 7.39 | 5.33 | 7.63 |
| | | extracted | 6.57 | 5.52 | 7.65 | 5.35 | 7.41 | 5.35 | 7.65 |
| supply current (uA) | <= 800 | predicted | 710 | 710 | 710 | 710 | 710 | | |
| | | schematic | 722.2 | 715.4 | 718.8 | 728.2 | 729.0 | 728.2 | 718.8 |
| | | extracted | 743.3 | 739.3 | 737.2 | 753.3 | 748.5 | 753.3 | 737.2 |
| offset sigma, 40 samples (mV) | <= 2.5 | extracted | 0.308 | 0.313 | 0.301 | 0.316 | 0.302 | | |

The phase margin misses at ff_cold_rc, on the schematic (53.2 degrees) and
after extraction (50.2 degrees). There the smaller Cc of cap_bcs lifts the
unity-gain frequency to 112.6 MHz, nearer the non-dominant poles, while the
margin at ff_cold is only 57.2 degrees to begin with. The open-loop bench of
commit 8e0c79a, run on the same extraction, read 2.6 to 3.7 degrees more at
every corner, because it leaves the input pair's gate capacitance (0.45 pF at
tt) off OUT.

The DC gain and noise agree within 0.1 dB and 1 % with the schematic. The
pole-zero model overstates the margin by up to 36 degrees, because it treats
the mirror pole as a clean doublet, neglects part of the capacitance at N1 and
leaves the gate capacitance of INN off OUT, so Cc and Rz were set from the
simulation. Extraction costs 1.9 to 9.3 MHz of UGB and 2.3 to 3.7 degrees
of margin.

The extracted supply current is 18 to 25 uA above the schematic's. The
extracted M7 carries 545 uA at ff_cold against about 520 uA in the schematic,
where it is one device of 100 fingers. The extraction writes every finger as a
device of its own with its own junction areas. The row keeps 47 uA of margin.

The stretch rows of the same two runs are listed below, extracted figures
first and schematic figures in parentheses where they differ in the first
decimal.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_cold_rc | ss_hot_rc |
|---|---|---|---|---|---|---|---|---|
| PSRR from VDD at 1 MHz (dB) | >= 40 | 64.9 (66.4) | 65.1 (66.2) | 62.2 (63.9) | 67.9 (69.1) | 64.6 (66.4) | 67.9 (69.1) | 62.2 (63.9) |
| PSRR from VSS at 1 MHz (dB) | >= 40 | 37.3 (37.5) | 37.9 (38.1) | 35.3 (35.4) | 39.8 (39.9) | 37.2 (37.3) | 39.8 (39.9) | 35.3 (35.4) |
| CMRR at 1 MHz (dB) | >= 60 | 75.5 (67.5) | 80.2 (70.6) | 75.4 (66.6) | 78.2 (68.6) | 70.9 (64.0) | 78.2 (68.6) | 75.4 (66.6) |
| slew rate, peak slope (V/us) | >= 30 | 50.6 (55.2) | 60.5 (66.7) | 42.9 (47.1) | 59.7 (64.9) | 43.0 (46.1) | 64.8 (71.1) | 38.9 (42.0) |
| DC error (mV) | <= 5 | 0.26 (0.05) | 0.41 (0.22) | 0.30 (0.07) | 0.25 (0.04) | 0.10 (0.14) | 0.25 (0.04) | 0.30 (0.07) |
| TIA error at DC (dB) | <= 0.1 | 0.192 | 0.153 | 0.231 | 0.157 | 0.239 | 0.157 | 0.231 |
| TIA error at 2 MHz (dB) | <= 1.0 | 0.42 | 0.39 | 0.51 | 0.34 | 0.45 | 0.34 | 0.50 |
| area (um2) | <= 15000 | 8393 | | | | | | |

## 4 Second estimates of the bench figures

Each bench figure that the tightened specification introduced is held once
to a second estimate at tt on the schematic, by tests/test_bench_circuit.py.
The figures below are those of that test on commit aba127c.

| Figure | Bench | Second estimate |
|---|---|---|
| phase margin | 67.26 degrees, follower loop probe | 67.24 degrees from the open-loop bench with the measured 0.453 pF of INN added to OUT (70.73 degrees without it) |
| VSS rejection | 37.46 dB | 38.37 dB from 20 log10 of 1 + gm1/(j omega Cc) + (1/R_L + j omega C_L - gm1)/gm6 at the same operating point |
| slew rate | 55.20 V/us, peak slope | 57.06 V/us from the tail current (197.6 uA) over Cc (3.464 pF) |

Above the dominant pole Cc ties the gate of M6 to OUT, so M6 acts as a diode
to VSS, and the follower passes VSS ripple divided only by about
gm1/(2 pi f Cc). The peak slope lies 3 % under the tail current over Cc,
because the tail node and the first stage's output take part of the tail
current while the edge starts.

## 5 Known shortfalls

The phase margin misses at ff_cold_rc, as given in section 3. The sizing tool
is to choose Cc and Rz with the crossed passive corners in its search.

The VSS rejection misses its 40 dB at every corner (35.3 to 39.8 dB). Raising
gm1/Cc would help only as far as the margin allows, so the fix belongs to the
sizing, which can weigh a larger first-stage gm against the phase margin.

The TIA error at DC misses its 0.1 dB at every corner. In the TIA the op-amp
drives about 1.15 kohm (5 kohm parallel R_F plus the input network), where the
second stage gives about 13 dB instead of 21 dB, so the op-amp's gain in the
TIA is near 45 dB against the 48.4 dB that the loop-gain requirement asks. A
low-voltage cascode mirror load would add about 10 dB to the first stage.
