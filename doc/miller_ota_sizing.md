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
ratios are exact finger counts. The sizes below are those that `domgm size
specs/halow_zif4.yaml` chose, as committed in design/miller_ota/sizing.json.
The currents are the model's at tt.

| Device | Role | Type | L (um) | Fingers | W (um) | Current (uA) |
|---|---|---|---|---|---|---|
| M8 | reference diode | sg13_lv_pmos | 1.5 | 2 | 10 | 10 |
| M5 | tail source | sg13_lv_pmos | 1.5 | 24 | 120 | 119.2 |
| M7 | output source | sg13_lv_pmos | 1.5 | 110 | 550 | 557.3 |
| M1, M2 | input pair | sg13_lv_pmos | 0.5 | 64 | 320 | 59.6 each |
| M3, M4 | mirror load | sg13_lv_nmos | 5 | 12 | 60 | 59.6 each |
| M6 | output stage | sg13_lv_nmos | 1.5 | 36 | 180 | 557.3 |
| RZ | zero resistor | rppd | 10 | | 2 | |
| CC | Miller capacitor | cap_cmim | 38 | | 38 | |

Rz is 1327 ohm at res_typ and 27 C (1198 ohm at res_bcs, 1456 ohm at
res_wcs), and Cc is 2.172 pF at cap_typ (1.955 and 2.389 pF at cap_bcs and
cap_wcs), as domgm measures them.

## 2 Sizing

### 2.1 Inputs

The sizing reads the op-amp specification that `domgm spec` derives from the
receiver spec (A0 of 48.38 dB into the TIA's 1148 ohm, GBW of 27.72 MHz and
the TIA error limits), and the rows and corners of
signoff/miller_ota.limits.toml. The devices come from the gm/ID tables (gm/ID
tables, section 2). The values of rppd and cap_cmim at each section and
temperature, the change of each capacitance with the finger count, and the
Pelgrom coefficients of both devices are measured by ngspice from the kit's
own models and cached beside the tables (domgm/passives.py,
domgm/gmid/fingers.py, domgm/mismatch.py).

### 2.2 Model

At each MOS corner the bias of the unity-gain follower at VCM is solved on
the table curves with scipy's root finder: the reference diode first, then
TAIL, N1, CC_A and OUT from the balance of the currents in M1 to M7. Every
device must keep VDS at least Vdsat + 50 mV there. Each device's table point
is then corrected to its own finger count and stamped into a nodal model with
gm, gds, gmb and PSP's charge model kept whole. The drain sees cdg, which in
saturation is hundreds of times cgd (0.76 pF against 3 fF intrinsic for a
30-finger sg13_lv_nmos at L = 2 um), and whose right-half-plane zero near
gm/cdg costs several degrees. Without it the model read the hand-sized
op-amp's margin 8 degrees high.

The model gives each figure as its bench measures it: DC gain, UGB and phase
margin from Tian's loop probe at INN, noise at 1 MHz from each device's sid
and sfl and from the resistors, supply current from the bias, VDD and VSS
rejection of the follower, the TIA error from the network of `domgm spec`
around the op-amp, and offset sigma from the Pelgrom coefficients of the pair
and the load. The slew rate is predicted as the 20 to 80 % slope of the
follower's 0.4 V step: OUT slews at the tail current over Cc until its error
falls to that rate times the closed-loop time constant 1/(2 pi UGB), and then
settles exponentially.

### 2.3 Search

The search walks a fixed grid in a fixed order. For each design it solves the
bias at the five MOS corners, drops a design that breaks the headroom rule or
misses the DC gain, supply current or offset row, and then picks Cc and Rz
against every pairing of the res and cap sections with each MOS corner and
temperature (45 pairings). Cc and Rz are searched on every other grid point
first, then on the full grid around the best of those. The axes are listed
below.

| Axis | Values |
|---|---|
| L of M5, M7, M8 | 1.5, 2 um |
| tail fingers (M5) | 24, 28, 32 (120 to 160 uA) |
| output source fingers (M7) | 100, 110 (500 to 550 uA) |
| pair fingers (M1, M2) | 48, 64, 80 |
| pair L | 0.5, 0.75 um |
| load fingers (M3, M4) | 12, 16 |
| load L | 3, 5 um |
| output fingers (M6) | 36, 44 |
| output L | 1.5, 2 um |
| Cc | square MIM of 30 to 70 um sides in 2 um steps |
| Rz | rppd 2 um wide, 2 to 16 um long in 1 um steps |

A design scores by its worst margin over the six binding rows at every
pairing, each margin taken as a fraction of its limit. Feasible designs come
first, then those that also meet the further rows (tia_error_dc and
slew_rate), then the larger worst margin, then the lower supply current, and
the first in grid order wins a tie. There is no random step, and two runs
give byte-equal sizing.json files. Of the 1152 designs 758 are feasible. The
whole command takes 58.4 s (median of three runs, 455 CPU seconds) on 8 cores.

The grid was narrowed from wider exploratory runs, whose best designs all lay
at the low tail current and the long load and source devices kept here.

### 2.4 Point chosen

The chosen design has the margins below at its worst pairing, as the search
read them on its grid of 15 frequencies a decade (within 0.2 degree and 0.2 %
of the finer prediction of section 3).

| Row | Worst predicted | Margin |
|---|---|---|
| dc_gain | 56.12 dB at ff_hot | 12.2 % |
| ugb | 44.72 MHz at ss 85 C, res_bcs, cap_wcs | 11.8 % |
| phase_margin | 62.29 degrees at ff -40 C, res_wcs, cap_bcs | 13.2 % |
| noise_1mhz | 7.82 nV/sqrt(Hz) at ss_hot | 21.8 % |
| supply_current | 689.7 uA at ff_cold | 13.8 % |
| offset_sigma | 0.289 mV at ff_cold | 88.4 % |

DC gain, UGB and phase margin limit the design together. A long load (5 um)
and a wide pair at low current (64 fingers, gm/ID 20 to 29) give the first
stage its gain, and the long sources keep M7's output conductance low. The
tail current is the lowest of the grid, because gm1/Cc sets the UGB while
every microampere saved in the first stage can go to M6, whose gm sets the
output pole.

The UGB spreads from 44.7 to 112.7 MHz over the 45 pairings (111.2 MHz at the
seven corners), and that spread is what squeezes the phase margin. gm1 moves by a factor of 1.43 (1.20 mS at
85 C, 1.72 mS at -40 C, because the pair is near weak inversion) and Cc by
1.22 between its sections. The search cannot narrow the spread, because the
bias is a fixed 10 uA. It weighs every design at all 45 pairings and places Cc
and Rz where the worst UGB margin (ss, 85 C, res_bcs, cap_wcs) and the worst
phase margin (ff, -40 C, res_wcs, cap_bcs) are as nearly equal as the grid of
Cc allows, 11.8 and 13.2 %. Among the designs, those with the lowest tail
current and the most current in M6 come out best there, because they hold the
output pole highest above the fastest unity-gain frequency.

### 2.5 Load style

A low-voltage cascode mirror needs CC_A to hold two Vdsat plus 100 mV. For the
chosen design it lacks 124 mV at ss_hot and 206 mV at ff_hot, and holds only at
ss_cold (46 mV spare). The search checks that headroom for every design, and
on the whole grid it never holds at every corner (at best 99 mV short), so the
simple mirror is used and only it is modelled and drawn. `domgm size` would
refuse to finish if a design of the grid held it.

## 3 Figures

The table of this section is kept as the design review read it, with the run it
names. The generated results table of miller_ota (`domgm report miller_ota`), which
CI holds to every sign-off run, carries the same columns for the latest run,
and the generated datasheet of miller_ota (`domgm datasheet miller_ota`) its plots.

The table below sets each predicted figure beside two simulations at the
seven corners of signoff/miller_ota.limits.toml. The predicted figures are
those of design/miller_ota/sizing.json. The schematic figures come from
`signoff sim signoff/miller_ota.toml ac noise op psrr cmrr slew tia
--schematic --samples 0`, and the extracted figures from `signoff run
signoff/miller_ota.toml` (RC extraction of the Magic layout, 40 mismatch
samples) in the CI run of commit b73ccf4, both on the sizing committed since
86acf76.

| Figure | Limit | Source | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_cold_rc | ss_hot_rc |
|---|---|---|---|---|---|---|---|---|---|
| DC gain (dB) | >= 50 | predicted | 57.87 | 59.59 | 56.53 | 59.31 | 56.12 | 59.31 | 56.53 |
| | | schematic | 57.87 | 59.59 | 56.54 | 59.29 | 56.16 | 59.29 | 56.54 |
| | | extracted | 57.53 | 59.19 | 56.21 | 58.89 | 55.85 | 58.89 | 56.21 |
| UGB (MHz) | >= 40 | predicted | 63.6 | 111.2 | 49.3 | 89.0 | 49.3 | 110.5 | 44.7 |
| | | schematic | 63.5 | 111.1 | 49.3 | 88.9 | 49.2 | 110.2 | 44.7 |
| | | extracted | 59.0 | 95.8 | 46.0 | 81.6 | 46.3 | 96.7 | 42.1 |
| phase margin (deg) | >= 55 | predicted | 71.8 | 67.4 | 74.2 | 67.7 | 63.5 | 62.5 | 69.4 |
| | | schematic | 71.8 | 67.4 | 74.2 | 67.7 | 63.4 | 62.5 | 69.4 |
| | | extracted | 67.8 | 65.2 | 70.4 | 63.5 | 60.4 | 59.9 | 66.3 |
| noise (nV/sqrt(Hz)) | <= 10 | predicted | 6.63 | 5.37 | 7.82 | 5.28 | 7.70 | 5.28 | 7.82 |
| | | schematic | 6.64 | 5.37 | 7.81 | 5.29 | 7.70 | 5.29 | 7.81 |
| | | extracted | 6.65 | 5.38 | 7.83 | 5.30 | 7.72 | 5.30 | 7.83 |
| supply current (uA) | <= 800 | predicted | 686.5 | 683.8 | 684.6 | 689.7 | 689.7 | 689.7 | 684.6 |
| | | schematic | 686.4 | 683.7 | 684.6 | 689.5 | 689.4 | 689.5 | 684.6 |
| | | extracted | 702.2 | 701.7 | 698.6 | 708.1 | 703.9 | 708.1 | 698.6 |
| offset sigma (mV) | <= 2.5 | predicted | 0.288 | 0.287 | 0.286 | 0.289 | 0.288 | 0.289 | 0.286 |
| | | extracted, 40 samples | 0.321 | 0.320 | 0.318 | 0.322 | 0.320 | | |

The prediction error of each kind of figure, against the schematic at all
seven corners, is listed below with what extraction costs.

| Figure | Predicted minus schematic | Extracted minus schematic |
|---|---|---|
| DC gain | -0.034 to +0.021 dB | -0.4 to -0.3 dB |
| UGB | +0.01 to +0.23 % | -13.7 to -5.8 % |
| phase margin | +0.02 to +0.06 degrees | -4.2 to -2.1 degrees |
| noise at 1 MHz | -0.14 to +0.03 % | +0.2 to +0.3 % |
| supply current | +0.01 to +0.04 % | +14 to +19 uA |
| VSS rejection | 0.00 to +0.02 dB | -0.2 dB |
| VDD rejection | -0.21 to -0.03 dB | 0.0 to +4.0 dB |
| TIA error at DC | -0.35 to +0.28 % | +4 to +6 % |
| slew rate | -39 to +14 % | -14 to -10 % |
| offset sigma | | predicted 10 % under the 40-sample figure |

The slew rate is predicted as the tail current over Cc, while the bench reads
the peak slope of a 0.4 V step, whose start also moves the charge on the tail
node, so that kind of figure is held only to its own bench test. The
40-sample sigma has a sampling error of about 11 %, so the offset prediction
lies inside it.

The stretch rows of the same runs are listed below, extracted figures first
and schematic figures in parentheses.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_cold_rc | ss_hot_rc |
|---|---|---|---|---|---|---|---|---|
| PSRR from VDD at 1 MHz (dB) | >= 40 | 80.4 (79.1) | 78.5 (77.6) | 76.5 (76.4) | 86.1 (82.2) | 83.7 (80.6) | 86.2 (82.2) | 76.4 (76.4) |
| PSRR from VSS at 1 MHz (dB) | >= 40 | 38.9 (39.1) | 39.9 (40.1) | 36.8 (37.0) | 41.6 (41.8) | 38.5 (38.7) | 41.6 (41.8) | 36.8 (37.0) |
| CMRR at 1 MHz (dB) | >= 60 | 67.8 (72.1) | 65.3 (68.3) | 64.7 (68.3) | 69.4 (74.6) | 69.7 (76.4) | 69.4 (74.6) | 64.7 (68.3) |
| slew rate, peak slope (V/us) | >= 30 | 55.6 (64.3) | 68.6 (80.1) | 47.0 (54.6) | 66.6 (76.9) | 48.0 (53.9) | 71.9 (83.6) | 46.2 (51.5) |
| DC error (mV) | <= 5 | 0.55 (0.39) | 0.69 (0.55) | 0.67 (0.50) | 0.46 (0.30) | 0.40 (0.21) | 0.46 (0.30) | 0.67 (0.50) |
| TIA error at DC (dB) | <= 0.1 | 0.119 (0.113) | 0.094 (0.089) | 0.143 (0.137) | 0.097 (0.091) | 0.149 (0.143) | 0.097 (0.091) | 0.143 (0.137) |
| TIA error at 2 MHz (dB) | <= 1.0 | 0.270 (0.271) | 0.254 (0.253) | 0.325 (0.329) | 0.219 (0.217) | 0.276 (0.280) | 0.222 (0.220) | 0.317 (0.322) |
| area (um2) | <= 15000 | 10387 | | | | | | |

### 3.1 Bias range and the 20 to 80 % slew rate

IBIAS is specified as 10 uA within 10 %, and every binding row except the
offset holds at 9, 10 and 11 uA. The table below gives the worst extracted
figure of each binding row at each bias point over the seven corners, from
the sign-off run of commit 117d150. The generated results table of
miller_ota lists every corner and bias point. The sizing searched at 10 uA
only, so the UGB misses at 9 uA and the phase margin at 11 uA, each at one
corner (both listed in signoff/pending).

| Row | Limit | 9 uA | 10 uA | 11 uA |
|---|---|---|---|---|
| DC gain (dB) | >= 50 | 55.91 (ff_hot) | 56.12 (ff_hot) | 56.27 (ff_hot) |
| UGB (MHz) | >= 40 | 38.10 (ss_hot_rc) | 42.10 (ss_hot_rc) | 46.21 (ss_hot_rc) |
| phase margin (deg) | >= 55 | 58.94 (ff_hot) | 59.00 (ff_cold_rc) | 54.97 (ff_cold_rc) |
| noise (nV/sqrt(Hz)) | <= 10 | 8.15 (ss_hot) | 7.87 (ss_hot) | 7.63 (ss_hot) |
| supply current (uA) | <= 800 | 621.1 (ff_cold) | 689.4 (ff_cold) | 757.6 (ff_cold) |

The slew row is the smaller of the rising and falling 20 to 80 % slopes of
OUT (0.24 V over the time between the 0.28 V and 0.52 V crossings), which
replaced the peak slope of the table above. Its figures from the same run
are listed below beside the schematic and the sizing's prediction.

| Source | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_cold_rc | ss_hot_rc |
|---|---|---|---|---|---|---|---|
| predicted | 51.25 | 49.20 | 44.04 | 59.92 | 48.90 | 61.02 | 42.10 |
| schematic | 33.55 | 36.27 | 29.62 | 38.50 | 32.17 | 40.53 | 28.40 |
| extracted | 33.35 | 36.37 | 29.26 | 38.63 | 31.75 | 40.63 | 28.06 |

The prediction reads 1.4 to 1.6 times the bench. On the rising edge TAIL
follows OUT, and its own capacitance takes part of the tail current, so Cc
carries 85 to 98 uA of the 119 uA at tt. The row misses 30 V/us at ss_hot
and ss_hot_rc.

## 4 Second estimates of the bench figures

Each bench figure that the tightened specification introduced is held once
to a second estimate at tt on the schematic, by tests/test_bench_circuit.py.
The figures below are those of that test on the committed sizing.

| Figure | Bench | Second estimate |
|---|---|---|
| phase margin | 71.78 degrees, follower loop probe | 71.76 degrees from the open-loop bench with the measured 0.549 pF of INN added to OUT (75.88 degrees without it) |
| VSS rejection | 39.14 dB | 40.21 dB from 20 log10 of 1 + gm1/(j omega Cc) + (1/R_L + j omega C_L - gm1)/gm6 at the same operating point |
| slew rate | 33.55 V/us, 20 to 80 % slope | 51.2 V/us from the slew-then-settle model of section 2.2, with the tail current over Cc and the bench's UGB; the bench is held within a factor of 2, and on a linear single-pole follower within 2 % of 0.24 V over 1.386 tau |

Above the dominant pole Cc ties the gate of M6 to OUT, so M6 acts as a diode
to VSS, and the follower passes VSS ripple divided only by about
gm1/(2 pi f Cc).

## 5 Targets and shortfalls

At the nominal 10 uA every binding row holds after extraction at all seven
corners and in the Monte Carlo. Over the specified bias range the UGB at
ss_hot_rc with 9 uA and the phase margin at ff_cold_rc with 11 uA miss
(section 3.1), and the sizing over that range is the next step. The sizing aimed for 10 % margin after extraction on each. DC
gain (55.85 dB against 55), noise (7.83 against 9 nV/sqrt(Hz)), supply current
(708.1 against 720 uA) and offset sigma (0.322 against 2.25 mV) reach it. The
UGB reaches 42.1 MHz at ss_hot_rc against 44 MHz, 4.3 % short, and the phase
margin 59.9 degrees at ff_cold_rc against 60.5, 0.6 degree short (59.0
degrees, 1.5 short, after the guard ring and shields of section 6). The model
predicts the schematic and not the layout, and extraction takes 6 to 14 % of
UGB and 2 to 4 degrees of margin. At the schematic the balanced optimum of
the grid has about 12 % on both rows, which after extraction leaves 5 % on
UGB and 9 % on the margin. A UGB target of 44 MHz after extraction would ask
for 47.8 MHz at the schematic, which costs the fast pairing more margin than
it has. The folded-cascode rival is set beside this op-amp in folded_ota
sizing, section 4.

The VSS rejection misses 40 dB at five corners (36.8 dB at worst). It is
about 20 log10 of the UGB over 1 MHz at the slowest corners, so it cannot
rise without the same cost to the phase margin at the fastest.

The TIA error at DC misses 0.1 dB at four corners (0.149 dB at ff_hot). The
op-amp gives 47.6 dB into the TIA's 1148 ohm at its worst corner. The best
designs of the grid reach 48.65 dB there, above the 48.4 dB that domgm.tia
derives, yet their error is still 0.127 dB. domgm.tia treats the op-amp as a
voltage source with a single pole, while the signal current through R_F also
flows into the op-amp's 4.7 kohm output resistance, and a Thevenin op-amp of
that resistance gives exactly the model's 0.127 dB. A low-voltage cascode
load, which would add about 7 dB, lacks the headroom (section 2.5).

## 6 Layout

The layout is drawn in Magic by layout/miller_ota.tcl from the committed
sizing, on the placement and routing procedures of layout/lib/place.tcl, which
the folded cascode will share. Its floorplan is shown below. The picture is
generated from the GDS by KLayout (`make layoutplot`), with the kit's layer
colours.

![miller_ota floorplan](layout_miller_ota.png)

### 6.1 Floorplan

The first stage stands on the left inside one p+ guard ring, and the second
stage on the right, past a corridor that carries the shielded CC_A route. The
rows are listed below from the bottom of the cell up, with the GDS instance
name of each device. The load mirror is a two-row common centroid in units of
two fingers (M3 M4 M4 M3 M3 M4 under M4 M3 M3 M4 M4 M3), and the input pair a
two-row common centroid of four segments (M1 M2 M2 M1 under M2 M1 M1 M2). M8
stands in the middle of the tail source M5, between its halves of 12
fingers, with a dummy finger at each end of the row. M6 is split in two parts
and M7 in three.

| Row | Inside the ring | Outside the ring | Bulk |
|---|---|---|---|
| 1 | M3M4_1 (M3, M4) | M6a, RZ | VSS |
| 2 | M3M4_2 (M4, M3) | M6b | VSS |
| 3 | M1M2_1 (M1, M2) | M7a | TAIL, VDD |
| 4 | M1M2_2 (M2, M1) | M7b | TAIL, VDD |
| 5 | M5M8 (M5, M8, M5) | M7c | VDD |

CC stands right of the rows, on a VSS plate of Metal4 bands under its bottom
plate. The cell measures 199.1 x 60.5 um (12043 um2).

### 6.2 Guard ring and shields

The p+ ring carries contacts along all four sides and is tied to VSS in
three ways: Metal1 stubs to the bars of row 1 every 5 um, a via stack from
Metal1 to a TopMetal1 strap along its left side (the VSS pin), and the
corridor's Metal2 plate over its right side. The input pair sits in its own
n-well with an n+ ring tied to TAIL.

CC_A leaves each strap (the drains of M2 and M4, the gates of M6) on a Metal3
lead into the corridor and runs on a Metal4 spine down to a channel under
row 1, which ends at RZ's lower end. Every lead has VSS Metal2 under it and
VSS Metal4 over it. The spine and the channel have VSS Metal3 under them,
Metal5 over them and Metal4 walls beside them. The Metal3 under the spine is
cut only where a lead lands. CC_B is a via stack inside RZ's outline, on its
upper end, and a TopMetal1 lead of 1.4 um onto CC's top plate, over VSS
Metal5. The lead is shorter than the via zone, so it has no TopMetal2 over
it.

`make layoutcheck` runs layout/check_layout.py on the built GDS with the
rules of layout/miller_ota.rules.toml, listed below, and CI runs it in every
build. A device's own source, drain and gate straps lie within the reach of
its outline and are its terminals.

| Rule | Value |
|---|---|
| ring net | VSS |
| devices inside the ring | M3M4_1, M3M4_2, M1M2_1, M1M2_2, M5M8 |
| longest ring stretch without a contact | 1.5 um |
| CC_A on Metal4 | VSS Metal3 under, VSS Metal5 over |
| CC_A on Metal3 | VSS Metal2 under, VSS Metal4 over |
| CC_B on TopMetal1 | VSS Metal5 under, VSS TopMetal2 over |
| via zone, the longest unshielded stretch | 2.0 um |
| reach of a terminal's straps | 1.4 um (CC_A), 0 (CC_B) |

### 6.3 Supply and output wiring

Each row's source straps carry a TopMetal1 strap of 2.7 um, fed by via
stacks (Via3 to TopVia1) every 2 um wherever Metal4 and Metal5 leave room.
The VSS straps of rows 1 and 2 cross the corridor, where they also tie the
shield's Metal5, and meet the ring's left strap. The VDD straps of rows 3 to
5 are joined at both ends of the second-stage column. OUT runs on four Metal4
verticals of 1.2 um, each with a Via3 array on every drain strap, and a
Metal5 run onto CC's bottom plate. Every pin is a TopMetal1 pad or strap, so
the LEF leaves each pin open from TopMetal2.

In the earlier layout the top row (M8, M5, M7a) was fed through one 0.6 um
Metal4 strap. The extraction put 424 uA through 14 ohm there, so M8's source
sat lower than M7b's, and M7 carried more current than the schematic's. The
extracted supply current then lay 14 to 19 uA (2.0 to 2.7 %) above the
schematic's. With the straps it lies within 0.2 uA of it at every corner, and
a goal of signoff/miller_ota.toml holds the worst extracted supply current
under 696.4 uA, 1 % above the schematic's worst.

### 6.4 What the ring and shields cost

The extracted figures of the earlier layout (CI run of e2e7795) and of this
one (CI run of 5f6d2fe) are listed below.

| Figure | Layout | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_cold_rc | ss_hot_rc |
|---|---|---|---|---|---|---|---|---|
| UGB (MHz) | earlier | 58.99 | 95.83 | 46.00 | 81.63 | 46.26 | 96.66 | 42.09 |
| | ring and shields | 58.99 | 96.07 | 45.99 | 81.65 | 46.24 | 96.68 | 42.10 |
| phase margin (deg) | earlier | 67.77 | 65.23 | 70.38 | 63.45 | 60.38 | 59.87 | 66.25 |
| | ring and shields | 67.16 | 64.28 | 69.82 | 62.74 | 59.77 | 58.97 | 65.72 |
| DC gain (dB) | earlier | 57.53 | 59.19 | 56.21 | 58.89 | 55.85 | 58.89 | 56.21 |
| | ring and shields | 57.84 | 59.55 | 56.51 | 59.25 | 56.12 | 59.25 | 56.51 |
| supply current (uA) | earlier | 702.2 | 701.7 | 698.6 | 708.1 | 703.9 | 708.1 | 698.6 |
| | ring and shields | 686.2 | 683.5 | 684.4 | 689.4 | 689.3 | 689.4 | 684.4 |

The UGB moves by less than 0.3 % at every corner, and the phase margin falls
by 0.5 to 1.0 degrees. A local sign-off run of an intermediate layout, not
committed, which had the ring and the CC_A shield but left the plate under CC
unconnected and CC_B's stack beside RZ, lost less than 0.15 degrees at every
corner. Most of the loss therefore comes from the CC_B end and the plate, and
little from the CC_A shield. The DC gain rises by 0.3 dB, because M7 no
longer carries the surplus current that raised the output conductance. Every
binding row still holds at every corner.

### 6.5 n-well of the input pair

The input pair's n-well is tied to TAIL and measures 61.82 x 23.40 um
(1446.6 um2, 170.44 um of edge), as `layout/measure_well.py` reads it from
the drawn GDS. Magic's extraction with the kit's technology gives the n-well
no capacitance, because the kit leaves those values to be defined. The
extracted netlist therefore lacks the well's junction to the substrate on
TAIL.

The kit models that junction as ddnwpsub, the outer diode of its isolbox
device, which gives 187.4 fF at 0 V and 132.5 fF at the 0.766 V of TAIL at
tt (27 C). Over the seven corners TAIL sits at 0.673 to 0.851 V, and the
well at 117.4 to 136.0 fF.

`make nwellcheck` stands in for the missing capacitance. It measures the
well, places the kit's diode from TAIL to VSS in a copy of the schematic
netlist, and runs the ac, cmrr and slew benches of the sign-off on the
schematic at the seven corners, with and without the well. It prints every
figure and fails when one misses the limit of its row, stretch rows
included, or when a run gives no figure. It takes about 35 s with two
ngspice jobs (about 65 s of CPU).

The worst figure of each row in the run of `make nwellcheck` at commit
117d150, with the 20 to 80 % slew bench, is listed below.

| Row | Limit | Without the well | With the well | Change over all points |
|---|---|---|---|---|
| UGB (MHz) | >= 40 | 40.37 (ss_hot_rc, 9 uA) | 40.70 (ss_hot_rc, 9 uA) | +0.8 to +1.9 % |
| phase margin (deg) | >= 55 | 57.16 (ff_cold_rc, 11 uA) | 54.56 (ff_cold_rc, 11 uA) | -2.79 to -0.56 |
| CMRR at 1 MHz (dB) | >= 60 | 68.28 (ss_cold) | 67.83 (ss_hot) | -1.22 to -0.22 |
| slew rate (V/us) | >= 30 | 28.40 (ss_hot_rc) | 29.09 (ss_hot_rc) | +0.69 to +2.00 |

The DC gain and the DC error do not change. The well costs up to 2.8
degrees of phase margin, most at the cold corners, and takes the
margin at ff_cold_rc with 11 uA of bias under its limit. The slew rate
misses at ss_hot and ss_hot_rc with and without the well. Both misses are
listed in signoff/pending, which the check reads, so it passes with them
printed. On the extracted netlist the same point already reads 54.97 degrees
without the well and 52.85 degrees with the diode added on TAIL, and the
UGB at ss_hot_rc with 9 uA reads 38.10 MHz without the well and 38.39 MHz
with it. These extracted figures come from single runs of the ac bench at
those corners outside the check.

## 7 Crossings

Before the corners count as closed, the ac, op, noise and slew benches were
run once, outside CI, at 65 crossings (`make crossings`, on the design of
commit 9ca569a, about 50 minutes on 8 cores, most of it the slew bench on the
extracted netlist). The 60 crossings inside the specification's ranges are
every MOS section of cornerMOSlv (tt, ss, ff, sf, fs) at -40, 27 and 85 C,
each with all four pairings of res_wcs or res_bcs and cap_wcs or cap_bcs, at
1.2 V. The other five, for information, are ss at -40 C and ff at 85 C at
1.08 and 1.32 V, and tt at 125 C. A crossing is named x_MOS_TEMP_rRcC, with m
for a minus sign and w or b for the worst or best case of the resistors and
capacitors. Every figure is in doc/crossings_miller_ota.csv and the tables of
doc/crossings_miller_ota.md, both generated by `python3 -m domgm.crossings
report`.

The worst extracted figure of each row over the crossings inside the ranges
is listed below with its crossing and the margin left.

| Row | Kind | Limit | Worst | Crossing | Margin |
|---|---|---|---|---|---|
| dc_gain | binding | >= 50 dB | 55.97 | x_sf_85_rwcw | +11.9 % |
| ugb | binding | >= 40 MHz | 42.1 | x_ss_85_rbcw | +5.2 % |
| phase_margin | binding | >= 55 deg | 58.97 | x_ff_m40_rwcb | +7.2 % |
| noise_1mhz | binding | <= 10 nV/rtHz | 7.87 | x_ss_85_rwcw | +21.3 % |
| supply_current | binding | <= 800 uA | 689.4 | x_ff_m40_rwcw | +13.8 % |
| slew_rate | stretch | >= 30 V/us | 43.1 | x_ss_85_rbcw | +43.7 % |
| dc_error | stretch | <= 5 mV | 0.5507 | x_ss_m40_rwcw | +89.0 % |

No binding row misses at any crossing inside the ranges. The worst UGB and
phase margin fall at the crossings that the locked corners ss_hot_rc and
ff_cold_rc already hold, and the worst DC gain (sf at 85 C) keeps 11.9 % of
margin, so no crossing was added as a corner of signoff/miller_ota.toml.

Outside the ranges, the UGB falls to 39.45 MHz at tt, 125 C, 1.4 % under its
limit. The supply cases stay within every limit, as listed below.

| Row | Kind | Limit | Worst | Crossing | Margin |
|---|---|---|---|---|---|
| dc_gain | binding | >= 50 dB | 55.13 | x_tt_125 | +10.3 % |
| ugb | binding | >= 40 MHz | 39.45 | x_tt_125 | -1.4 % |
| phase_margin | binding | >= 55 deg | 59.68 | x_ff_85_rbcb_1v08 | +8.5 % |
| noise_1mhz | binding | <= 10 nV/rtHz | 8.603 | x_tt_125 | +14.0 % |
| supply_current | binding | <= 800 uA | 692.2 | x_ff_85_rbcb_1v32 | +13.5 % |
| slew_rate | stretch | >= 30 V/us | 43.66 | x_tt_125 | +45.5 % |
| dc_error | stretch | <= 5 mV | 0.5685 | x_ss_m40_rwcw_1v08 | +88.6 % |

Extraction costs the figures listed below (extracted minus schematic), least
and greatest over all 65 crossings.

| Row | Least | Crossing | Greatest | Crossing |
|---|---|---|---|---|
| dc_gain | -0.0388 | x_sf_m40_rwcw | -0.03152 | x_fs_85_rwcw |
| ugb | -15.83 | x_ss_m40_rwcw_1v32 | -2.422 | x_ff_85_rbcw |
| phase_margin | -5.127 | x_ss_m40_rbcw | -2.771 | x_ss_m40_rwcw_1v32 |
| noise_1mhz | +0.05259 | x_ss_m40_rbcb | +0.05679 | x_tt_125 |
| supply_current | -0.22 | x_ss_m40_rwcw_1v08 | -0.1235 | x_tt_125 |
| slew_rate | -12.55 | x_sf_m40_rwcb | -6.387 | x_ss_85_rbcb |
| dc_error | +0.004167 | x_fs_m40_rwcw | +0.005056 | x_sf_85_rwcw |
