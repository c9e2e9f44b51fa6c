=======================================
Design review findings and their status
=======================================

1 Scope
=======

The plan of domgm went through two reviews before design work began. The
first had fifteen findings in three classes: ordinary operation (O), limits,
errors and mode changes (L), and budgets (B). The second added three cases
(R1 to R3). A third review, of the first signed-off block, added six cases
(C1 to C6), and a fourth, of the sized op-amps and the slice, six more (E1
to E6). Each row below gives the failing case in short, its severity, the
fix taken, and the test or run that must cover it. The last column says
whether that test exists in the repository now. A finding whose part is not
built yet keeps its rule here and its item in signoff/pending.

2 First review
==============

The table below lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 30 8

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - O1
     - high
     - An NMOS pair at VCM 0.6 V leaves its tail 0.14 to 0.21 V at ss -40 C,
       short of the 0.265 V it needs.
     - PMOS input pair at VCM 0.4 V; every device kept at VDS of at least
       Vdsat + 50 mV at every corner; slew measured in the follower with the
       input stepped between 0.2 and 0.6 V, inside the pair's input range.
     - The sizing's headroom rule at every corner, with a test that a starved
       tail is refused (tests/test_sizing.py); signoff rows at ss_cold.
     - yes
   * - O2
     - high
     - The edge GBW rule treated an imaginary loop gain as real and asked 4.2
       times the GBW needed.
     - Complex loop gain of the slice's own network, solved numerically.
     - T = 8.2 and 1.97 at -90 degrees give 0.064 and 1.0 dB; an ngspice .ac
       of the TIA network with an ideal single-pole amplifier.
     - yes (tests/test_tia.py)
   * - O3
     - high
     - A0 benched into 5 kohm, while the TIA loads the op-amp with about
       1 kohm; 54.7 dB on the bench gives 43.8 dB in the TIA.
     - The derived A0 uses the real TIA load; the tia bench prints the
       transimpedance error at DC and at the channel edge at every corner.
     - The tia bench in signoff (rows tia_error_dc and tia_error_edge); a
       unit check of domgm.tia against it.
     - yes (the tia bench; tests/test_tia.py runs it on the derived amplifier)
   * - O4
     - medium
     - The slice's switches have almost no drive with their source at 0.6 V.
     - VCM 0.4 V; switches sized from a switch table at VGS = 1.2 V - VCM and
       VSB = VCM per corner.
     - One switch's r_on against .op within 5 %; the slice bench at tt.
     - yes (tests/test_switch.py: 4.97082 ohm by .op against 4.9708 ohm from
       the table; the slice bench at tt in CI)
   * - O5
     - low
     - A shield rule that asks VSS above and below every Cc segment cannot
       pass on a MIM capacitor.
     - Rule written per layer with a 2 um via zone, and a VSS Metal4 plate
       under the bottom plate.
     - check_layout.py on the GDS, one case passing, one with a shield piece
       removed failing.
     - yes (layout/check_layout.py in CI; tests/test_check_layout.py)
   * - L1
     - high
     - C_BB,max computed at 1 MHz for a 4 MHz channel makes the derived GBW
       480 to 660 MHz.
     - C_BB,max takes the bandwidth as an argument; the flow uses the
       channel's.
     - Cases for zif 1, 2, 4 MHz and lif 1, 2 MHz against hand calculations.
     - yes (tests/test_spec.py, tests/test_tia.py)
   * - L2
     - high
     - A failed sizing rule stopped the flow, so the planted table fault
       crashed instead of being caught.
     - The sizing always writes sizing.json with predictions and broken
       rules, renders, and only then exits non-zero.
     - The pmos_table_for_nmos fault, caught by the DC-gain prediction check
       (python3 -m domgm.sizing.gaincheck); a pytest that a broken rule still
       writes sizing.json and the views (tests/test_sizing.py).
     - yes
   * - L3
     - medium
     - Allowed spec values gave a negative R_series, a harmonic shunt below
       the match, and an M the slice does not draw.
     - The refused combinations of the spec loader; M from 3.
     - A case just past each edge stops with the keys named, one just inside
       passes.
     - yes (tests/test_spec.py)
   * - L4
     - medium
     - Tool failures read as passes: xschem exits 0 on a missing symbol,
       ngspice on an unknown op-var; PSP's cgd and cdd lack overlap and
       junction parts; a wrapped phase reads about 340 degrees.
     - The netlist step fails on "IS MISSING" and a device-count mismatch;
       ngspice runs fail on an "Error" line; capacitances include overlap
       and junction parts; pm_deg from the unwrapped phase.
     - A schematic with a misnamed symbol must fail (tests/test_netlist.py);
       three-pole models at -20 and +60 degrees (tests/test_benches.py); a
       sweep with a bad op-var must fail.
     - netlist and pm_deg yes, op-var no (tables not built)
   * - L5
     - low
     - The offset sigma was planned at tt only.
     - offset_sigma runs 40 samples at all five corners.
     - signoff's report lists offset_sigma at every corner.
     - yes
   * - B1
     - high
     - DC gain, UGB and phase margin could not all pass with an NMOS pair
       under the sizing rules.
     - Deterministic grid search over gm/ID, L, I6, Cc and Rz scored at all
       five corners; PMOS input pair with a long NMOS load.
     - Predictions of A0, UGB and PM against ngspice at every corner, then
       signoff's rows.
     - yes (domgm size; the DC-gain check at seven corners, the tt
       comparison of tests/test_sizing.py, the table of
       the note miller_ota sizing, section 3)
   * - B2
     - high
     - A 1.12 um bias diode mirrored 50:1 gave 820 uA of supply current at
       ss -40 C.
     - Every device built from 5 um unit fingers, ratios by finger count.
     - A table point at the bias diode's size against .op within 1 %;
       supply_current at ss_cold.
     - supply_current yes, table point no
   * - B3
     - high
     - A 1 Gohm DC loop is broken by the PSP gate current of a large pair at
       ff 85 C.
     - The open-loop benches (noise, op, cmrr) close their DC loop through
       1 GH and 1 F. The gate current of the pair is 73 pA at tt and 191 pA
       at ff_hot on the schematic of the tool's sizing, 0.19 V across
       1 Gohm. The ac bench is a follower and prints dc_error_mv.
     - dc_error_mv at every corner in signoff.
     - yes
   * - B4
     - medium
     - The noise formula used the NMOS thermal factor for the PMOS load.
     - Each device's own sid and sfl at its operating point.
     - The 1.5-times prediction check and the results table's error.
     - partly (the model's noise is held within 2 % of ngspice at tt in
       tests/test_sizing.py; the check over both topologies is not written)
   * - B5
     - medium
     - Tail headroom failed at ss -40 C; same cause as O1.
     - As O1.
     - As O1.
     - as O1

3 Second review
===============

The three cases below came from a second reading of the plan. Nothing was
simulated for them by the reviewers.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 30 8

   * - Id
     - Status
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - R1
     - fixed
     - The TIA error 20 log10 abs(T/(1 + T)) is negative whenever gain is
       lost, so the max-only rows tia_error_dc and tia_error_edge passed any
       loss (a DC loop gain of 10 prints -0.83 dB).
     - The tia bench prints the absolute value of the error in dB, taken
       against the same network around an ideal amplifier.
     - tests/test_benches.py: a behavioural amplifier with a known 3 dB loss
       at the edge and one with 0.83 dB at DC must read above their limits.
     - yes
   * - R2
     - fixed
     - In lif mode with a 2 MHz channel and if_mhz 1.5, C_BB defaults to
       C_BB,max(2 MHz) = 1.59 nF, whose pole at 1 MHz from the LO costs 8.6 dB
       at the far channel edge (2.5 MHz). This follows from the single-pole
       form of the baseband impedance with R = M R_eq = 100 ohm.
     - domgm.spec takes the default C_BB as C_BB,max at twice f_edge
       (5 MHz here, 637 pF), where f_edge is BW/2 for zif and if_mhz + BW/2
       for lif.
     - A lif case in the equation tests.
     - yes (tests/test_mixer.py)
   * - R3
     - not built yet
     - The slice's transimpedance row does not say which output it reads;
       one TIA output and the difference of opposite paths differ by 6 dB
       around the 50 dBohm limit.
     - Rule for tia_slice: the baseband output is the difference between the
       0 and 180 degree TIA outputs, in the bench, the prediction and the
       datasheet alike; the limit stays 50 dBohm.
     - The slice bench's zt_dbohm.
     - yes (the slice bench reads OUT0 - OUT180; tests/test_slicefft.py)

4 Review of the first signed-off block
======================================

The six cases below came from a review of the built miller_ota at commit
8e0c79a (schematic, benches, layout, extraction and documents). The figures
are those of the tool's sizing (CI run of commit b73ccf4 on the extracted
netlist), unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 30 8

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - C1
     - high
     - At ff, -40 C with rppd at res_wcs and MIM at cap_bcs the phase margin
       is 53.5 degrees open loop (50.2 in the follower loop) against 55. No
       value of Rz alone mends it at both ff corners.
     - Corners ff_cold_rc and ss_hot_rc in the locked limits; the sizing
       searches every pairing of the res and cap sections with each MOS
       corner.
     - signoff's phase_margin row at ff_cold_rc; the crossings study.
     - yes for the row and the sizing (59.9 degrees at ff_cold_rc after
       extraction); crossings not yet
   * - C2
     - medium
     - The open-loop bench leaves the input pair's gate capacitance off OUT
       and reads the margin 3 to 4 degrees high.
     - phase_margin, ugb and dc_gain come from the loop gain of the
       unity-gain follower, broken by Tian's probe at INN (the ac bench).
     - tests/test_bench_circuit.py: at tt on the schematic of the tool's
       sizing the probe reads 71.78 degrees, the open-loop deck 75.88 degrees
       bare and 71.76 degrees with the measured 0.549 pF of INN added to OUT
       (67.26, 70.73 and 67.24 degrees for the hand sizing of aba127c).
       tests/test_benches.py: a behavioural amplifier with output resistance
       and gate capacitance against its closed-form loop gain within 0.05
       degree, and three-pole cases at 54.5 and 55.5 degrees.
     - yes
   * - C3
     - medium
     - Above the dominant pole Cc makes M6 a diode to VSS, so VSS ripple
       reaches OUT far more than VDD ripple.
     - Stretch row psrr_vss_1mhz; the psrr bench applies the ripple to VDD
       and then to VSS.
     - tests/test_bench_circuit.py: 39.14 dB at tt on the schematic against
       40.21 dB from gm1, gm6 and Cc of the same operating point; VDD gives
       79.06 dB. The row misses at five corners, 36.80 dB at worst
       (domgm:stretch:miller_ota.psrr_vss_1mhz in signoff/pending).
     - yes
   * - C4
     - low
     - The 20 to 80 % time of the inverting stage's step was set by the
       loop bandwidth, not by the slew.
     - slew_rate is the smaller peak slope of OUT in the follower, the input
       stepped between 0.2 and 0.6 V.
     - tests/test_bench_circuit.py: 64.32 V/us at tt on the schematic
       against I_tail/Cc of 54.86 V/us. tests/test_benches.py: a slew-limited
       model with unequal edges in both orders, and at 29 and 31 V/us.
     - superseded by E3, which found the peak slope reading the input edge
   * - C5
     - medium
     - One narrow Metal4 strap feeds the top row, so the wiring resistance
       sets the output mirror ratio; the extracted supply current exceeds
       the schematic's by 25 uA at ff_cold. The LEF obstructs four pins.
     - Wide supply straps and via arrays, M8 inside the source array with
       dummies, pin access in the LEF.
     - Extracted supply current within 1 % of the schematic's at every
       corner.
     - yes (the goal on the extracted supply current in the sign-off
       configuration, within 0.2 uA of the schematic at every corner;
       tests/test_layout.py holds every pin open in the LEF)
   * - C6
     - medium
     - The tables' capacitances are those of a two-finger device, while PSP's
       overlap capacitance per width falls with the finger count.
     - The sizing corrects the overlap and junction parts to each device's
       finger count.
     - One device of many fingers against a direct .op within 2 %.
     - yes (tests/test_fingers.py)

5 Review of the sized op-amps and the slice
===========================================

The six cases below came from a review of the sized miller_ota, folded_ota
and the slice: a second receiver spec run through `domgm size`, an analog
review of the benches, a study of the slice's input match, and a fault draw
over the tool's code (seed 7321). The corrected specification (IBIAS within
10 %, the 20 to 80 % slew row, binding rows for folded_ota) is in the locked
limits.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 30 8

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - E1
     - high
     - A 2 MHz zero-IF spec with R_F of 1.5 kohm needs A0 of 50.92 dB into
       1423 ohm, yet `domgm size` returns the default design, which gives
       49.10 dB there at ff_hot, and exits 0.
     - The rows derived from the spec (A0 in the TIA load, GBW, the TIA
       errors of the spec's network) become sizing rules at every corner,
       with the op-amp's output resistance in the TIA model.
     - A second spec sized in the test suite, whose design must differ and
       meet its own rows.
     - no (the re-sizing of miller_ota over the bias range)
   * - E2
     - high
     - The tia bench fixed R_src, C_BB, R_series, R_F, C_F and the 2 MHz
       edge, so a bench rendered for another spec measured the default
       network.
     - `domgm size` writes the spec's network into sizing.json, and the tia
       bench is rendered from it.
     - tests/test_tia_bench.py: two specs whose benches differ in every
       network value, a garbled or missing network refused, and sizing.json
       equal however the spec path is typed.
     - yes
   * - E3
     - medium
     - The peak slope of OUT fell 50 ps into the 1 ns input edge, so the
       figure followed the edge (43.1 V/us printed where the 20 to 80 %
       slope is 28.0 V/us at ss_hot_rc).
     - The slew row is the smaller 20 to 80 % slope of the two edges, and
       the sizing predicts the same figure.
     - tests/test_benches.py: the bench on a linear single-pole follower
       within 2 % of 0.24 V over 1.386 tau, on unequal edges in both orders
       and just past 30 V/us, and refused when a crossing or the falling run
       is missing. tests/test_sizing.py: the predicted slope against a hand
       calculation and both limits. tests/test_bench_circuit.py: 33.55 V/us
       at tt on the schematic within a factor of 2 of the prediction; the
       prediction reads 1.53 times the bench there
       (domgm:miss:slew_prediction). The row misses at ss_hot and ss_hot_rc
       (28.06 V/us extracted, sign-off run of commit 117d150).
     - yes
   * - E4
     - high
     - With IBIAS at 9 uA the extracted UGB at ss_hot_rc is 38.10 MHz, and
       with 11 uA the phase margin at ff_cold_rc is 54.95 degrees.
     - Every binding row except the offset holds at 9, 10 and 11 uA. Each
       bench sets the bias with .param ibias, which the rows' bias points
       override.
     - The rows themselves. tests/test_bench_bias.py renders every bench
       and refuses a literal bias current. The results tables, datasheets,
       DC-gain check and behavioural model read every bias point
       (tests/test_report.py, tests/test_datasheet.py, tests/test_va.py).
     - yes for the benches and rows; the misses at 9 and 11 uA stay in
       signoff/pending until the re-sizing
   * - E5
     - medium
     - Four switches of 350 um put 1.06 pF on the RF port, and no R_series
       meets S11 and the transimpedance at every corner with switches of
       305 um or more.
     - The spec's r_on stays an input, R_series is chosen for the match from
       a model with the port capacitance at every harmonic and finite LO
       edges, and a study prints the r_on range that meets both rows.
     - S11 and transimpedance at every slice corner, predicted within 2 dB.
     - no (the slice's match)
   * - E6
     - medium
     - In the fault draw of seed 7321, nine changes to picks of a worst,
       least or greatest, to the folded loop gain and bias solve, to the
       slice prediction and to the slice FFT passed every test.
     - Tests with unequal values in both orders at each of these picks, and
       predictions recomputed in the tests.
     - `make mutants` applies each of the nine planted bugs of tests/mutants
       to a copy of the project and runs the tests that its patch names;
       all nine fail there (tests/test_sizing_picks.py,
       tests/test_folded_loop.py, tests/test_slice_hand.py,
       tests/test_slicefft_start.py). It runs in `make test`.
     - yes
