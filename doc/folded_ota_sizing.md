# folded_ota sizing

## 1 Circuit

folded_ota is a PMOS-input folded cascode, the rival of miller_ota on the same
ports and bench conditions. The pair (M1, M2) at VCM = 0.4 V folds into NMOS
sinks (M3, M4) under NMOS cascodes (M9, M10). A wide-swing PMOS cascode mirror
(M11 to M14) turns the two branches into the single-ended output. The 10 uA
drawn from IBIAS sets the tail source (M5) through the reference diode (M8),
and three bias branches set the sinks' gate (VBN, M15 and M16), the NMOS
cascode gate (VCN, M17 and M18) and the PMOS cascode gate (VCP, M19 and M20).
M1, on the INP side, drives the mirror's diode branch, so that INP is the
non-inverting input. The sizes below are those that `domgm size
specs/halow_zif4.yaml --cell folded_ota` chose, as committed in
design/folded_ota/sizing.json. The currents are the model's at tt.

| Device | Role | Type | L (um) | Fingers | Current (uA) |
|---|---|---|---|---|---|
| M8 | reference diode | sg13_lv_pmos | 1 | 2 | 10 |
| M5 | tail source | sg13_lv_pmos | 1 | 48 | 237.3 |
| M1, M2 | input pair | sg13_lv_pmos | 0.5 | 48 | 119.1 each |
| M3, M4 | folding sinks | sg13_lv_nmos | 1 | 34 | 156.3 each |
| M9, M10 | NMOS cascodes | sg13_lv_nmos | 0.5 | 32 | 37.3 each |
| M11, M12 | PMOS mirror | sg13_lv_pmos | 2 | 4 | 37.3 each |
| M13, M14 | PMOS cascodes | sg13_lv_pmos | 0.5 | 32 | 37.3 each |
| M15, M16 | VBN branch | pmos, nmos | 1 | 2 | 10 |
| M17, M18 | VCN branch | pmos 1 um, nmos 2 um | | 3, 1 | 15.3 |
| M19, M20 | VCP branch | nmos 1 um, pmos 5 um | | 2, 1 | 10 |

Each sink carries half the tail current and the branch current, so its finger
count is half the tail's plus the branch's (24 + 10).

## 2 Sizing

The rival is sized by the machinery of the Miller op-amp (miller_ota sizing,
section 2), with its own topology description (domgm/sizing/folded.py). Its
bias is solved by KCL at all eleven internal nodes on table curves that keep
the body effect, because the cascodes' sources sit above their bulk. The same
nodal model gives the loop gain by Tian's probe, the noise, the rail rejection,
the TIA error and the offset sigma, the last from the pair, the sinks and the
mirror.

Its headroom rule is the folded cascode's own. The output branch must hold
two Vdsat below OUT (M4 and M10) and two above it (M12 and M14), each stack
with 50 mV to spare, at every corner, and every device of the signal path must
stay in saturation. The bias branches are diodes, and are left out. The
per-device rule of the Miller op-amp (Vdsat + 50 mV on each device) cannot be
held here: the search found no design that meets it at both ff_cold (M4) and
ff_hot (M10), the best missing by 0.05 mV, because VCN does not follow the
sinks' Vdsat over temperature closely enough.

The single stage drives 2 pF in parallel with 5 kohm directly, so its DC gain
is about gm1 times 5 kohm. The rows it can meet (UGB, phase margin, noise,
supply current, offset) are the search's targets, and the design with the
largest worst-case margin over them at every corner is kept. The grid is
listed below.

| Axis | Values |
|---|---|
| pair fingers | 32, 48, 64 (L 0.5 um) |
| tail fingers | 32, 40, 48 (160 to 240 uA) |
| branch fingers | 6, 10, 14 (30 to 70 uA) |
| sink L | 1, 2 um |
| NMOS cascode fingers | 32, 64 (L 0.5 um) |
| PMOS mirror fingers | 2, 4 (L 2 um) |
| PMOS cascode fingers | 16, 32 (L 0.5 um) |
| VCN branch fingers | 2, 3 (diode 1 finger, L 2 um) |

Of the 864 designs 172 meet the rule and every target. The mirror is narrow
and long, so that it runs in strong inversion and its gate-source voltage
leaves room for the PMOS cascode's Vdsat at ff_hot. The whole command takes
about 15 s on 8 cores.

## 3 Figures

The table of this section is kept as the design review read it, with the run it
names. The generated results table of folded_ota (`domgm report folded_ota`), which
CI holds to every sign-off run, carries the same columns for the latest run,
and the generated datasheet of folded_ota (`domgm datasheet folded_ota`) its plots.

The table below sets the predicted figures beside the schematic's at the
seven corners of signoff/folded_ota.limits.toml. The schematic figures come
from `signoff run signoff/folded_ota.toml`, which measures the rival on its
schematic because it has no layout yet, in the CI run of commit 7b0df9c.

| Figure | Target | Source | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_cold_rc | ss_hot_rc |
|---|---|---|---|---|---|---|---|---|---|
| DC gain (dB) | >= 50 | predicted | 19.30 | 20.27 | 17.93 | 20.83 | 18.38 | 20.83 | 17.93 |
| | | schematic | 19.31 | 20.47 | 18.03 | 21.00 | 18.45 | 21.00 | 18.03 |
| UGB (MHz) | >= 40 | predicted | 73.2 | 75.7 | 65.0 | 83.2 | 68.9 | 83.2 | 65.0 |
| | | schematic | 72.7 | 76.0 | 65.1 | 83.4 | 68.9 | 83.4 | 65.1 |
| phase margin (deg) | >= 60 | predicted | 65.5 | 63.6 | 67.6 | 63.5 | 67.2 | 63.5 | 67.6 |
| | | schematic | 63.8 | 61.5 | 65.8 | 61.5 | 65.5 | 61.5 | 65.8 |
| noise (nV/sqrt(Hz)) | <= 10 | predicted | 7.18 | 5.84 | 8.42 | 5.78 | 8.31 | 5.78 | 8.42 |
| | | schematic | 7.18 | 5.84 | 8.41 | 5.79 | 8.31 | 5.79 | 8.41 |
| supply current (uA) | <= 800 | predicted | 358.0 | 322.1 | 361.3 | 351.7 | 389.9 | 351.7 | 361.3 |
| | | schematic | 357.9 | 322.4 | 361.5 | 352.0 | 390.0 | 352.0 | 361.5 |
| TIA error at DC (dB) | <= 0.1 | predicted | 14.04 | 12.58 | 16.57 | 11.78 | 15.63 | 11.78 | 16.57 |
| | | schematic | 14.03 | 12.32 | 16.41 | 11.59 | 15.54 | 11.59 | 16.41 |

The prediction errors are within 1 % on DC gain, UGB, noise and supply
current, and the phase margin reads 1.7 to 2.1 degrees high. The rows met on
the schematic besides are VDD rejection (48.8 to 55.0 dB), VSS rejection (59.5
to 62.3 dB), CMRR (70.7 to 74.3 dB), slew rate (37.9 to 44.6 V/us, the 20 to
80 % slope), DC error (0.35 to 0.55 mV) and offset sigma (0.51 to 0.53 mV over
40 samples, 0.60 to 0.64 mV predicted). The slew rate is predicted as the 20
to 80 % slope of the follower, slewing at the smaller of the tail and sink
currents into the 2 pF load and then settling at the UGB. It reads 1.6 to 1.7
times the bench (67.5 against 41.2 V/us at tt), because the model leaves out
the load resistor and the capacitance of the folding nodes, so that figure is
held only to its bench (domgm:miss:slew_prediction in signoff/pending). The
slew figures are those of the schematic sign-off run of commit 117d150.

## 4 Beside the Miller op-amp

The two cells are compared below at their worst corner, on the same spec.
The Miller op-amp's figures are extracted (CI run of commit b73ccf4), the
rival's from the schematic.

| Figure | miller_ota | folded_ota |
|---|---|---|
| DC gain (dB) | 55.85 | 18.03 |
| UGB (MHz) | 42.1 | 65.1 |
| phase margin (deg) | 59.9 | 61.5 |
| noise (nV/sqrt(Hz)) | 7.83 | 8.41 |
| supply current (uA) | 708.1 | 390.0 |
| VSS rejection at 1 MHz (dB) | 36.8 | 59.5 |
| TIA error at DC (dB) | 0.149 | 16.41 |
| devices | 8, Rz and Cc | 18 |

The Miller op-amp carries the binding rows because only a second stage gives
the gain. For 50 dB into 5 kohm the folded cascode would need gm1 near 63 mS,
about 3.4 mA a side at the pair's gm/ID of 18.5, which puts the tail alone at about
eight times the 800 uA budget. It is the better cell where gain is not needed: it
has more UGB, about half the current, and 20 dB more rejection of VSS ripple,
because no Miller capacitor ties its output stage to VSS.

## 5 Crossings

The same crossings were run on the schematic of folded_ota (`make crossings`,
on the design of commit 9ca569a), as the rival has no layout yet. The worst
figure of each row over the 60 crossings inside the specification's ranges
is listed below. Every figure is in doc/crossings_folded_ota.csv.

| Row | Kind | Limit | Worst | Crossing | Margin |
|---|---|---|---|---|---|
| dc_gain | stretch | >= 50 dB | 18.03 | x_ss_85_rwcw | -63.9 % |
| ugb | stretch | >= 40 MHz | 65.06 | x_ss_85_rwcw | +62.6 % |
| phase_margin | stretch | >= 55 deg | 61.34 | x_sf_m40_rwcw | +11.5 % |
| noise_1mhz | stretch | <= 10 nV/rtHz | 8.446 | x_fs_85_rwcw | +15.5 % |
| supply_current | stretch | <= 800 uA | 390 | x_ff_85_rwcw | +51.2 % |
| slew_rate | stretch | >= 30 V/us | 52.52 | x_ss_85_rwcw | +75.1 % |
| dc_error | stretch | <= 5 mV | 0.5935 | x_sf_85_rwcw | +88.1 % |

The DC gain misses at all 60 crossings, as at the locked corners, for the
reason given in section 4. No other row misses. Outside the ranges the worst
figures are as follows.

| Row | Kind | Limit | Worst | Crossing | Margin |
|---|---|---|---|---|---|
| dc_gain | stretch | >= 50 dB | 17.54 | x_tt_125 | -64.9 % |
| ugb | stretch | >= 40 MHz | 63.38 | x_tt_125 | +58.4 % |
| phase_margin | stretch | >= 55 deg | 60.99 | x_ss_m40_rwcw_1v32 | +10.9 % |
| noise_1mhz | stretch | <= 10 nV/rtHz | 9.2 | x_tt_125 | +8.0 % |
| supply_current | stretch | <= 800 uA | 393.2 | x_ff_85_rbcb_1v32 | +50.9 % |
| slew_rate | stretch | >= 30 V/us | 53.29 | x_ss_m40_rwcw_1v08 | +77.6 % |
| dc_error | stretch | <= 5 mV | 0.895 | x_ff_85_rbcb_1v32 | +82.1 % |
