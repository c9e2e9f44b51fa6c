# tia_slice

## 1 Circuit

tia_slice is the receiver's 4-path passive mixer with one transimpedance
amplifier on each path, drawn at schematic level. Four sg13_lv_nmos switches
join the RF port to the four baseband nodes, each during its own quarter of
the LO period, path 0 first. On each path the baseband node carries C_BB to
VCM and R_series into the inverting input of one miller_ota, whose feedback
is R_F beside C_F. The op-amp is the signed-off cell itself, netlisted from
its schematic inside the slice's netlist, so the slice carries no model. R_F
and R_series are rppd devices, C_BB and C_F cap_cmim devices. The schematic,
its symbol and the bench are rendered by domgm.render from
design/tia_slice/sizing.json, which `python3 -m domgm.slice size` writes from
the spec, the switch table and the committed op-amp sizing.

The ports are listed below.

| Port | Direction | Bench condition |
|---|---|---|
| RF | input | 50 ohm source with the RF tone, through a DC block |
| LO0, LO90, LO180, LO270 | input | ideal 25 % pulses between 0 and 1.2 V at 900 MHz |
| VCM | input | 0.4 V, the op-amps' non-inverting inputs and the bottom of C_BB |
| IB0, IB90, IB180, IB270 | input | 10 uA drawn out of each op-amp's bias pin |
| OUT0, OUT90, OUT180, OUT270 | output | 5 kohm to VCM each |
| VDD, VSS | supply | 1.2 V, 0 V |

The baseband output is the difference between OUT0 and OUT180, in the bench
and in the prediction alike.

## 2 Sizing

### 2.1 Switch table

`python3 -m domgm.switch specs/halow_zif4.yaml` reads r_on W of an
sg13_lv_nmos of 0.13 um length from the gm/ID tables at VGS = 1.2 V - VCM =
0.8 V, VSB = VCM = 0.4 V and VDS = 10 mV, at the five corners of the slice's
limits, and sizes the switch to the spec's r_on of 5 ohm at typical in whole
fingers of 5 um. r_on is read as VDS/ID at 10 mV, which lies 1.7 to 3.3 %
above the slope at 0 V, so the width errs wide by as much. One ngspice .op of
the chosen switch at tt gives 4.9708 ohm, equal to the table's 4.9708 ohm
within 4 ppm (tests/test_switch.py).

The table below is the one that sizing wrote for the committed slice.

| Corner | r_on W (ohm um) | r_on at 350 um (ohm) | drain capacitance, on and off (fF/um) |
|---|---|---|---|
| tt | 1739.8 | 4.971 | 0.950, 0.696 |
| ss_cold | 2308.5 | 6.596 | 0.944, 0.699 |
| ss_hot | 2131.9 | 6.091 | 0.936, 0.698 |
| ff_cold | 1465.3 | 4.187 | 0.973, 0.698 |
| ff_hot | 1480.3 | 4.229 | 0.963, 0.695 |

The switch has 70 fingers, 350 um in all. The slowest corner is ss_cold,
because at 0.8 V of gate drive the higher threshold in the cold outweighs the
higher mobility.

### 2.2 Network

R_series, R_F, C_BB and C_F take the values that `domgm spec` derives for
specs/halow_zif4.yaml, drawn at typical, 27 C, as listed below.

| Part | Device | Size | Value at typical |
|---|---|---|---|
| R_series | rppd | 2 x 1.425 um | 219.1 ohm (spec 218.9) |
| R_F | rppd | 2 x 7.47 um | 1000.3 ohm (spec 1000) |
| C_BB | 95 cap_cmim in parallel | 74.675 x 74.675 um each | 795.8 pF (spec 795.8) |
| C_F | 10 cap_cmim in parallel | 72.785 x 72.785 um each | 79.58 pF (spec 79.58) |

## 3 Bench

design/tia_slice/benches/slice.sp drives the RF port from 50 ohm with a tone
at f_LO + 0.5 MHz = 900.5 MHz. The source amplitude is 4 mV, so the port sees
about 2 mV, and each TIA output swings about 7 mV, far inside the op-amp's
linear range (the output stage keeps 0.25 V below VCM). The operating point
is solved with the LO low, which leaves every node at its DC level, and the
transient then runs for 3 us with a step of at most 10 ps (111 points per RF
period). The longest time constant of the baseband network is 97 ns (C_BB
across R_src beside the TIA branch, against 80 ns for R_F C_F), so the first
1 us, ten time constants, is left for settling.

The post script, `python3 -m domgm.slicefft`, takes the last 2 us of the
record, which hold exactly 1801 periods of the RF tone and one of the
baseband tone. It resamples them uniformly at 16 points per RF period,
applies a rectangular window and takes the FFT, so both tones fall on exact
bins. Z = V/I of the port at the RF tone gives S11 against 50 ohm, and the
OUT0 - OUT180 difference at 0.5 MHz over the port current gives the
transimpedance. The pipeline reads a resistor of 100 ohm and one of 20 ohm
in place of the mixer within 0.1 dB of their reflection, and fails on a
record of too few periods, a window of broken periods, a missing column and a
garbled file (tests/test_slicefft.py). The slice's sign-off run at tt takes
about 4 minutes on one core.

## 4 Prediction

The prediction extends the M-path model of the mixer equations. The baseband
node is C_BB beside R_series and the TIA's input Z_F/(1 + A), with A the op-amp's
predicted single-pole gain. Z_RF follows the thesis model with that Z_BB and
the corner's r_on from the switch table, and the switches' drain capacitance
(one switch conducting, three off) shunts the port. One path's baseband node
receives sqrt(gamma)/M of the current in the gamma Z_BB/M branch of Z_RF, the
rest going to the harmonic shunt, and the TIA converts its share through
Z_F. With no drain capacitance and an ideal TIA without C_F the prediction
equals the thesis model exactly (tests/test_slice.py).

`make slicecheck` holds the predicted S11 to the simulated one at tt within 2 dB.

## 5 Figures

The table below sets the prediction beside the simulation at every corner.
The simulated figures come from `signoff sim signoff/tia_slice.toml slice
--corner CORNER`, run once outside CI at each corner on the committed slice
(about 4 minutes each, five runs side by side). CI reruns tt in every
sign-off run.

| Corner | S11 predicted (dB) | S11 simulated (dB) | Transimpedance predicted (dBohm) | Transimpedance simulated (dBohm) |
|---|---|---|---|---|
| tt | -9.48 | -9.84 | 49.63 | 49.61 |
| ss_cold | -9.02 | -9.45 | 49.71 | 49.70 |
| ss_hot | -9.08 | -9.40 | 49.88 | 49.80 |
| ff_cold | -9.77 | -10.16 | 49.22 | 49.14 |
| ff_hot | -9.97 | -10.37 | 49.40 | 49.25 |

The prediction holds S11 within 0.43 dB and the transimpedance within 0.16
dB at every corner. Both rows miss at tt (S11 <= -10 dB, transimpedance >= 50
dBohm). The switches that give the spec's 5 ohm have 1.06 pF of drain
capacitance, which at 900.5 MHz takes the port impedance from 36.7 - j13.9
ohm to 30.0 - j19.0 ohm (predicted at tt), so S11 rises from -13.2 to -9.5
dB, and the current it takes past the switches lowers the transimpedance from
50.5 to 49.6 dBohm. Both misses are listed in signoff/pending.

The TIA outputs sit 16 mV below VCM in the window and drift by about 1.5 mV
per microsecond, because the switches' charge injection holds the RF node
about 28 mV below VCM. A first bench without the bias resistor on the RF node
left the DC block to charge through the switches, and the outputs sat 0.27 to
0.45 V above VCM, which at the cold corners cost the op-amps their gain
(S11 -2.9 dB and 38.7 dBohm at ss_cold).
