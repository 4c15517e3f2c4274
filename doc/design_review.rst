=====================================
cirque-excite design review record
=====================================

1. Findings on the plan
=======================

The plan was reviewed before design work, and the findings below were fixed in
it. The first fourteen come from that review, the last two from a second
reading of the plan. Each row names the test or run that covers the case now.
Figures are from the CI run of 2026-12-23 (section 6 of the README), on the
extracted core with the bias block and the ladder as schematics, unless
another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - Phase margin at code 31 in the fastest case. The sensed fraction moves
       the crossover 1.48 times with code, and the right-half-plane zero, the
       tap's own resistance and the switch capacitance were left out of the
       pole budget.
     - serious
     - Miller capacitors on a copy of the output stage, so the loop has no
       Miller zero, with the poles taken from simulation with the real tap
       tree (section 2).
     - Locked row phase_margin at codes 0, 16 and 31 and vin_dc -0.2, 0 and
       +0.2 V at every corner: worst 72.2 deg. Fastest-case crossing: 65.3
       deg (section 4).
   * - 2
     - A plain voltage break between SENSE (up to 10 kOhm) and the OTA input
       reads the margin 6 to 15 deg high.
     - serious
     - Double injection (Tian's method) in benches/tian.ctl. The loop bench
       wires the blocks from benches/loop_top.sp, which benches/loop_top.tcl
       generates from circuit/cirque_excite.sp by one substitution.
     - tests/test_loop_margin.py: two loops with hand-computed margins of 64.44
       and 45.90 deg, read within 0.5 deg (a plain break read 73.6 and 59.9
       deg), and a loop with no crossing that must fail.
       tests/test_loop_top.py keeps the generated netlist current.
   * - 3
     - zout_1meg names the extracted core, but only a configuration of kind
       models exists, so the row would be judged on the schematic.
     - serious
     - excite_core is drawn and has its own configuration of kind analog,
       and the models configuration simulates its extracted layout.
     - zout_1meg_core in signoff/excite_core.toml (DRC, LVS, extraction):
       195 kOhm at fast_hot. zout_1meg in the models configuration: 195
       kOhm.
   * - 4
     - DC output current: sinks referred through a low gm1 give 45% odds that
       one of 30 draws fails.
     - serious
     - Input pair and sinks at W*L of 200 um2, sinks degenerated to gm/I of
       4.6, gm1 near 130 uS, replicas at W*L of 100 um2 or more.
     - Locked row dc_output_current, 10 samples at each corner: worst 0.51 uA
       at fast_hot. Mismatch run of 100 samples (section 5).
   * - 5
     - The worst loop case (high gm1, high rppd, low MIM, IBIAS +20%, code 31)
       is at no locked corner.
     - serious
     - Crossing runs outside CI before the corners close.
     - Crossing runs of section 4 (``make crossing``).
   * - 6
     - The trim procedure accepts a reading taken at the wrong code and trims
       the part 20% off.
     - serious
     - The reading carries its code, and any code but 16 is refused.
     - tests/test_excite_trim.py, wrong-code case (code 0, 22.727 uA refused,
       the same amplitude at code 16 gives 27).
   * - 7
     - A source-follower CCII cannot reach X = 1.77 V at 3.0 V, ss, -20 C.
     - serious
     - Common-source class-AB output devices with a floating class-AB
       control, cascoded replicas at Z.
     - Project rows x_range and tail_headroom at slow_cold, 3.0 V, code 0:
       with VIN 250 mV either side of VREF, X reaches 0.370 V either side of
       VREF and the OTA tail keeps 0.41 V of V_SD. Function and trim rows at
       slow_cold are met.
   * - 8
     - Switches in the current path move R_SEL by 1.3% over supply.
     - serious
     - Kelvin sensing at the selected tap through a tree that carries no
       current.
     - Locked row amplitude_trimmed at 3.0 and 3.6 V: worst 0.69%.
   * - 9
     - A Miller capacitor's current at X is not copied to Z, so 3 to 4 pF
       would cost about 17% at 1 MHz.
     - serious
     - The Miller capacitors hang on a copy of the output stage, so their
       current never reaches X (section 2).
     - Locked rows function_typical (1.71% at 1 MHz, typical) and
       function_corners (9.2%); stretch row flatness (0.13 dB).
   * - 10
     - OTA input pair with its well on AVDD loses 0.1 V of tail headroom at
       3.0 V, ss, -20 C.
     - minor
     - The pair has its own n-well tied to the tail.
     - Project row tail_headroom at slow_cold: 0.41 V with VIN at VREF +
       250 mV.
   * - 11
     - rppd contact heads make a 2 um unit about -144 ppm/K, and rhigh would
       make it worse.
     - minor
     - Unit width 3.6 um, length 1.465 um, for 125 Ohm and a flat
       coefficient. No rsil or rhigh was needed.
     - Project row ladder_tc: -0.6, +13.0 and -16.8 ppm/K at the three
       corners. Locked row amplitude_trimmed at -20 and 85 C.
   * - 12
     - Cascode biases set for I_Q leave the output cascodes in triode at 2.8
       I_Q.
     - minor
     - Wide output cascodes and cascode gates about 0.5 V from the rails, so
       the output devices keep about 0.5 V of V_DS at rest.
     - Project row x_range at slow_cold, code 0. Device saturation over the
       swing and the compliance range was checked in the review of section
       3.1.
   * - 13
     - Loop gain at 2 and 3 MHz is only 3 to 5, so THD rests on the stage's
       own linearity.
     - minor
     - I_Q raised to 30 uA, chosen from the thd and dc benches together.
     - Locked row thd_1meg at every corner: worst -52.9 dBc at fast_hot.
       Crossing runs: -48.4 dBc at IBIAS 8 uA (section 4).
   * - 14
     - CI time of the trim bench, 240 transients.
     - minor
     - One ngspice process a trim point, a 25 us transient at 100 kHz.
     - README, section 6: time of the whole CI run.
   * - 15
     - Electrodes that block DC: 0.2 uA of DC output current into 10 nF walks
       IOUT out of compliance in about 25 ms, and every locked row misses it
       because the bench loads conduct DC.
     - serious
     - 300 kOhm of rhigh from IOUT to VREF in the top level. Without it IOUT
       stood 0.54 V below VREF after 60 ms at typical with no mismatch; with
       it, 0.03 V.
     - Project rows hold_offset (0.20 V at most, 10 samples a corner) and
       hold_amplitude (9.1% at most), bench hold.
   * - 16
     - THD judged at code 16, where a slow part delivers less than 20 uA, is
       1.5 to 2 dB kinder than at the trimmed code.
     - minor
     - The thd bench runs the production trim first and measures at the code
       it returns.
     - Locked row thd_1meg, benches/trimmed.tcl in its thd mode.

2. Changes to the plan made during design
=========================================

The driver departs from the plan in its class-AB control and its
compensation. The first build's departures were reviewed in section 3 (B1 to
B6). The second build, which fixes them, was reviewed again by one reviewer
who had only the specification, the plan, the earlier review and the project;
that review is in section 3.1.

The folded cascode's output branch runs from the PMOS mirror into Y (the PMOS
output gate), through the floating class-AB pair, into ng (the NMOS output
gate) and down the NMOS cascode, so each output gate takes the OTA's current
directly. The first build drove Y alone and reached ng only through the
floating pair, whose gain rose fourfold when it starved. The floating pair
runs at 0.45 to 0.5 V of overdrive, with its PMOS in an n-well on its source,
so neither side leaves strong inversion over the swing.

The compensation is a copy of the output stage at twice its size, whose
drain node comp drives 5.94 kOhm of rppd to VREF, half the ladder's 11.875
kOhm, so comp follows X. Two MIM capacitors of 1.2 pF run from comp to Y and
to ng. Their current never reaches X, so Z does not copy it, and the
capacitors are sized for margin alone. The copy must load the gates with more
than gm1 times the output stage's gain above the Miller corner, or the loop
gain stays above one there. At a third of the output stage it did not
(doc/failures.md, attempts 1 to 3). There is no nulling resistor, because the
Miller zero lives on comp and not in the loop from Y to X. VREF then carries
the copy's current as well as the ladder's, three times the signal current
in all (83 uA peak at code 0 with rppd at bcs), so its 10 Ohm source adds a
fixed 0.42% to the untrimmed amplitude, which the trim takes out.

The switch tree's capacitance draws current at X that the replicas copy, so
the tree switches are small (2/3 um) and the tree's resistance is about 8
kOhm at typical, above the plan's budget of 5 kOhm. The OTA's load mirror has
W*L of 40 um2, not 200 um2, because the larger mirror put a pole at 6 MHz.
I_Q is 30 uA, not 10 to 20 uA, for THD at the trimmed code.

3. Findings on the first transistor-level driver
================================================

The first driver was reviewed once it was built, with single runs on its
schematic at the locked corners and at the crossings. The findings are those
of "cirque-excite design review of the plan", section "Review of the first
transistor-level driver", and each is covered now by the test or run named
beside it. Figures are from the CI run of 2026-12-23, on the extracted core
with the bias block and the ladder as schematics, unless another run is
named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - B1
     - With VIN held at VREF - 0.2 V the floating NMOS starved (0.78 of
       4.9 uA) and the margin fell to 13.8 deg at slow_cold, code 31.
     - serious
     - Both output gates now take the OTA's current directly (the output
       branch runs from the PMOS mirror into Y, through the floating pair,
       into ng and down the NMOS cascode). The floating pair runs at 0.45 to
       0.5 V of overdrive, with its PMOS in an n-well on its source, so over
       the swing at slow_cold, code 0, it stays between 3.1 and 6.4 uA of
       its 4.8 uA (loop bench operating points while designing).
     - Locked row phase_margin at codes 0, 16, 31 and vin_dc -0.2, 0,
       +0.2 V: worst 72.2 deg at fast_hot, code 31, vin_dc +0.2 V. Project
       row gain_margin on the same points: worst 15.1 dB at slow_cold, code
       31, vin_dc +0.2 V. Mismatch run at code 31, vin_dc -0.2 V: 73.8 deg
       at worst (section 5).
   * - B2
     - At rest the margin missed 55 deg at the crossings (40.7 deg at the
       fastest case), and the nulling zero sat inside the crossover band.
     - serious
     - The crossover is set by the Miller capacitors on the compensation
       copy and gm1, which no longer moves with the output stage's gm, and
       it sits near 8 MHz at the fastest case. There is no nulling resistor,
       because the capacitors' current never reaches X, so the Miller zero
       is not in the loop.
     - Crossing runs of section 4 at rest and at both peaks.
   * - B3
     - The Miller capacitor's current at X was copied to Z, so the capacitor
       could not grow for margin without failing function_typical.
     - serious
     - The capacitors (1.2 pF to Y and to ng) hang on comp, the drain of a
       copy of the output stage at twice its size into half the ladder's
       resistance, so comp follows X and the capacitors' current stays off
       X. At twice the size the copy keeps the loop gain under one above
       the Miller corner (doc/failures.md, attempts 1 to 3).
     - Locked rows function_typical (1.71% at 1 MHz) and phase_margin,
       both on the extracted core.
   * - B4
     - THD of -40.8 dBc at slow_cold with IBIAS at 8 uA.
     - minor
     - Removed with B1.
     - Locked row thd_1meg: worst -52.9 dBc at fast_hot. Crossing runs at
       IBIAS 8 and 12 uA: -48.4 dBc at worst (section 4).
   * - B5
     - No row judged the X range, the tail's V_SD or the ladder's drift.
     - minor
     - Project rows x_range (at least 0.3 V), tail_headroom (at least
       0.2 V) at slow_cold, and ladder_tc (within 170 ppm/K) at every
       corner.
     - CI: x_range 0.370 V, tail_headroom 0.41 V, ladder_tc -16.8 to
       +13.0 ppm/K.
   * - B6
     - IOUT carried a glitch of about 15 uA during the supply ramp.
     - minor
     - Not mended. The dc bench now ramps IBIAS with AVDD, which is the
       worse case (with IBIAS present from the start the glitch is 5.7 uA at
       most). The glitch comes from the start-up order: the tap tree does not
       conduct until AVDD nears 1.6 V, so the loop cannot act, and the NMOS
       output device turns on first. It is kept as the project row
       powerup_glitch at 20 uA, under the signal peak, and a start-up hold of
       the output stage stands in signoff/pending.
     - Project row powerup_glitch: 13.3 uA at slow_cold. Crossing runs:
       16.4 uA at ss_passives_bcs (section 4).

3.1 Review of the second driver
-------------------------------

The driver with the class-AB control and compensation of section 2 was
reviewed by one reviewer who had only the specification, the plan, the
earlier review and the project, and who ran single points with ``signoff sim``
on a private copy, mostly on the extracted core. The findings are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - Where the operating point fails to converge, ngspice falls back to a
       transient operating point, which took the trim pins' PWL at t = 0
       (0 V), so the loop bench judged code 0 under the label of code 31. At
       fastest_loop, code 31, VIN at VREF it read 74.8 deg against a true
       66.6 deg. The stored CI run was not affected.
     - serious
     - The trim pins' PWL starts at the code wherever the supply does not
       ramp, and the loop bench checks the trim pins at its operating point
       and fails when they do not hold the code (doc/failures.md, failure
       12). The crossing runs of section 4 were made again.
     - Loop bench, every run; crossing runs of section 4.
   * - R2
     - VREF carries three times the signal current, not the plan's 20 uA:
       83 uA peak at code 0 with rppd at bcs, so a 10 Ohm source moves the
       amplitude by 0.42% against 0.14% with the ladder alone.
     - minor
     - None in the circuit. The error is fixed for a part, so the trim takes
       it out, and amplitude_trimmed holds. The pin's current and source
       impedance are stated in the README and belong in the datasheet.
     - Locked row amplitude_trimmed (VREF through 10 Ohm in every bench).
   * - R3
     - The README and this record still quoted the first build and left
       placeholders.
     - minor
     - Both were brought up to the second build and its CI run.
     - This record and the README.

The reviewer found these cases sound, on the extracted core unless noted:
every device stays saturated over VIN +-0.2 V, codes 0 and 31 and IOUT at
VREF +-0.5 V at seven corners (least margin over V_DSAT 1 to 2 mV for the
output device, its replica and its copy at ss, 3.0 V, -20 C, IBIAS 8 uA,
code 0, where they sit at the same point, so the copy error stays under
12 nA); the floating pair carries 2.2 to 7.7 uA of its 5 uA at every corner
and code tried; the loop with IOUT at either compliance limit keeps 65.3 deg
and 13.5 dB; a 10 mV step at the fastest crossing overshoots 5.6% with no late
ringing, and comp sits within 0.2 to 6.8 mV of X; a 400 mV step on VIN shows
no slewing; start-up with a 1 us or 10 us supply ramp and with IBIAS 40 us
late always comes up; THD at codes 0 and 31 is -46.8 to -54.1 dBc at the
corners tried. A slow supply ramp of 1 ms, a VREF source above 10 Ohm and
the 1 MHz full-swing THD on the extracted core at every crossing were not
run by the reviewer.

4. Crossing runs
================

The crossing runs take the driver past the three locked corners to the cases
named in finding 5 of section 1 and in findings B2 and B4 of "cirque-excite
design review of the plan", section "Review of the first transistor-level
driver". They are run once outside CI by ``make crossing``, which runs the
benches through ``signoff sim`` at the corners of crossing/crossing.toml and
writes build/crossing/crossing.csv and build/crossing/summary.txt. Every figure is on the extracted core (the layout
key of the models configuration, capacitance only), with excite_bias and
excite_ladder as schematics, and without mismatch.

4.1 Corners
-----------

IBIAS is the harness parameter ibias_a (10 uA by default), which a corner sets
through its params. At its default the dc, function (1 MHz), loop (code 31,
VIN at either peak), thd, trim and xrange benches print the same figures at
typical, slow_cold and fast_hot as with the former fixed source, to the last
printed digit. IBIAS was then made to ramp with AVDD in the dc bench, which
changes its power-up glitch and nothing else it prints. The design has no HBT, so hbt is left at the kit's typical
except where a locked corner is copied. The crossing corners are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 6 7 7 7 7 7 35

   * - Corner
     - MOS
     - AVDD (V)
     - Temp (C)
     - rppd
     - MIM
     - IBIAS (uA)
     - Case
   * - slow_cold
     - ss
     - 3.0
     - -20
     - wcs
     - wcs
     - 10
     - slow and cold, the locked corner
   * - ff_hot_3v0
     - ff
     - 3.0
     - 85
     - bcs
     - bcs
     - 10
     - fast and hot at the low supply
   * - ff_cold_3v0
     - ff
     - 3.0
     - -20
     - bcs
     - bcs
     - 10
     - fast and cold, low supply
   * - ff_cold_3v6
     - ff
     - 3.6
     - -20
     - bcs
     - bcs
     - 10
     - fast and cold, high supply
   * - ff_mim_bcs_rppd_wcs
     - ff
     - 3.0
     - -20
     - wcs
     - bcs
     - 10
     - MIM against rppd, fast MOS
   * - tt_mim_bcs_rppd_wcs
     - tt
     - 3.0
     - -20
     - wcs
     - bcs
     - 10
     - MIM against rppd, typical MOS
   * - ss_passives_bcs
     - ss
     - 3.0
     - -20
     - bcs
     - bcs
     - 10
     - fast passives against slow MOS
   * - ff_passives_wcs
     - ff
     - 3.0
     - -20
     - wcs
     - wcs
     - 10
     - slow passives against fast MOS
   * - slow_cold_ibias_8u
     - ss
     - 3.0
     - -20
     - wcs
     - wcs
     - 8
     - IBIAS -20% at slow_cold
   * - slow_cold_ibias_12u
     - ss
     - 3.0
     - -20
     - wcs
     - wcs
     - 12
     - IBIAS +20% at slow_cold
   * - fast_hot_ibias_8u
     - ff
     - 3.6
     - 85
     - bcs
     - bcs
     - 8
     - IBIAS -20% at fast_hot
   * - fast_hot_ibias_12u
     - ff
     - 3.6
     - 85
     - bcs
     - bcs
     - 12
     - IBIAS +20% at fast_hot
   * - fastest_loop
     - ff
     - 3.0
     - -20
     - wcs
     - bcs
     - 12
     - fastest loop: high gm1, high rppd, low MIM, IBIAS +20%

The temperature and supply of the four cases of passives against MOS were
chosen from a sweep of the loop bench at code 31 with VIN at either peak, over
-20 and 85 C and 3.0 and 3.6 V. In each case -20 C and 3.0 V gave the least
phase margin (66.5 to 73.4 deg), so every one is run there. The least gain
margin of that sweep was 13.9 dB, at tt, -20 C and 3.6 V with MIM bcs and rppd
wcs, about 0.8 dB under the same point at 3.0 V and still above the 10 dB row.
VIN at VREF, where the crossing runs find the least gain margin of this case,
was not in that sweep.

4.2 Results
-----------

At every crossing corner the loop bench runs at codes 0 and 31 with vin_dc at
-0.2, 0 and +0.2 V, the function bench at 100 kHz and 1 MHz, the thd bench
(production trim, then THD at 1 MHz at the trimmed code) and the dc bench.
The X-range sweep runs at slow_cold. The table below gives, for each corner,
the least phase and gain margin over the six loop points with the point where
each occurs (code, vin_dc), the function error at both frequencies, the supply
current at 100 kHz, the THD with its trimmed code, the DC output current and
the power-up glitch. It was made by ``make crossing JOBS=7`` on 2026-12-23,
seven runs at a time, in 247 s, with IBIAS ramped with AVDD in the dc bench
and the trim pins starting at their code wherever the supply does not ramp.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 8 8 7 9 6 8 7

   * - Corner
     - PM (deg)
     - GM (dB)
     - Error 100 kHz (%)
     - Error 1 MHz (%)
     - IDD (uA)
     - THD (dBc)
     - Code
     - IOUT DC (uA)
     - Glitch (uA)
   * - slow_cold
     - 72.3 (31, +0.2)
     - 15.1 (31, +0.2)
     - 8.16
     - 9.23
     - 215
     - -54.1
     - 9
     - 0.0022
     - 13.30
   * - ff_hot_3v0
     - 70.8 (31, +0.2)
     - 16.9 (31, +0.2)
     - 8.56
     - 7.03
     - 217
     - -52.6
     - 23
     - 0.0045
     - 1.82
   * - ff_cold_3v0
     - 67.6 (31, +0.2)
     - 15.4 (31, +0.2)
     - 8.46
     - 7.96
     - 220
     - -56.5
     - 23
     - 0.0036
     - 4.73
   * - ff_cold_3v6
     - 69.1 (31, +0.2)
     - 15.8 (31, +0.2)
     - 8.46
     - 7.91
     - 224
     - -56.4
     - 23
     - 0.0061
     - 6.12
   * - ff_mim_bcs_rppd_wcs
     - 67.2 (31, +0.2)
     - 14.8 (31, +0.2)
     - 8.15
     - 8.5
     - 218
     - -55.7
     - 9
     - 0.0028
     - 4.22
   * - tt_mim_bcs_rppd_wcs
     - 66.8 (31, +0.2)
     - 14.7 (31, +0.2)
     - 8.15
     - 8.53
     - 217
     - -55.9
     - 9
     - 0.0025
     - 9.31
   * - ss_passives_bcs
     - 66.5 (31, +0.2)
     - 15.3 (31, +0.2)
     - 8.46
     - 7.9
     - 217
     - -56.5
     - 23
     - 0.0028
     - 16.40
   * - ff_passives_wcs
     - 73.4 (31, +0.2)
     - 15.2 (31, +0.2)
     - 8.15
     - 9.13
     - 218
     - -54.0
     - 9
     - 0.0028
     - 3.70
   * - slow_cold_ibias_8u
     - 74.2 (31, +0.2)
     - 16.0 (31, +0.2)
     - 8.16
     - 9.95
     - 174
     - -48.9
     - 9
     - 0.0025
     - 13.80
   * - slow_cold_ibias_12u
     - 70.5 (31, +0.2)
     - 14.5 (31, +0.2)
     - 8.15
     - 8.85
     - 255
     - -57.1
     - 9
     - 0.0021
     - 11.90
   * - fast_hot_ibias_8u
     - 74.2 (31, +0.2)
     - 18.4 (31, +0.2)
     - 8.54
     - 5.64
     - 180
     - -48.4
     - 23
     - 0.0082
     - 4.60
   * - fast_hot_ibias_12u
     - 70.4 (31, +0.2)
     - 16.5 (31, +0.2)
     - 8.56
     - 7.59
     - 262
     - -56.5
     - 23
     - 0.0063
     - 2.23
   * - fastest_loop
     - 65.3 (31, +0.2)
     - 14.1 (31, +0.2)
     - 8.15
     - 8.3
     - 259
     - -59.8
     - 9
     - 0.0026
     - 2.53

Every run printed its figures. ``signoff sim`` found met, at every crossing
corner, each row that holds at every corner: phase margin at least 55 deg,
gain margin at least 10 dB, function_corners at most 15%, thd_1meg at most
-40 dBc, dc_output_current at most 1 uA and powerup_glitch at most 20 uA.
function_typical and supply_current hold at the typical corner alone, but
``signoff sim`` with ``--corner`` applies every row of a bench at the corners
given, so the function run exits 1 on function_typical's 3% there. The
untrimmed error of 5.6 to 10% at these corners is the rppd spread that the
trim takes out. No figure is past the design targets of 60 deg and -45 dBc.

The least phase margin is 65.3 deg at fastest_loop, code 31, VIN at VREF + 0.2
V, and the least gain margin 14.1 dB at the same point. The loop bench alone
was run again at fastest_loop with the power-good detector, the steering and
the clamped hold in place (codes 0 and 31, VIN at VREF and either peak): 65.7
deg and 14.0 dB at the same point, and at least 73.4 deg and 14.7 dB at code 0.
One of those six operating points came from the transient fallback (code 0,
VIN at VREF + 0.2 V), where the trim pins held their code. At rest the least
phase margin is 66.6 deg, at the same corner. At code 0 every corner keeps at
least 72.9 deg and 14.8 dB. The least THD margin is at IBIAS 8 uA: -48.4 dBc
at fast_hot and -48.9 dBc at slow_cold. The power-up glitch is largest at
ss_passives_bcs (16.4 uA) and at slow_cold with IBIAS at 8 uA (13.8 uA). The
X-range sweep at slow_cold, code 0, gives x_reach_v 0.370 V (row at least 0.3
V) and tail_sd_min_v 0.414 V (row at least 0.2 V).

An earlier pass of the same runs, with the trim pins' PWL starting at 0 V, read
74.8 deg at fastest_loop, code 31, VIN at VREF, where the true figure is 66.6
deg. That operating point had failed to converge and fell back to a transient
one, which ran the AC analysis at code 0 (doc/failures.md, failure 12). The
loop bench now fails when the trim pins do not hold the code.

5. Mismatch run
===============

The mismatch run draws 100 fixed-seed samples (seeds 1 to 100) at typical and
at slow_cold, against the 10 that CI runs. It covers dc_output_current (dc
bench, code 16), amplitude_trimmed (trim bench, at each of the four supply and
temperature conditions of the locked row) and the phase margin at code 31
with VIN at VREF - 0.2 V. The loop row has no samples, so the last is the row
phase_margin_mismatch of crossing/mismatch.toml. Figures are on the extracted
core, with excite_bias and excite_ladder as schematics. The runs were made by
``make mismatch JOBS=7`` on 2026-12-23 and took 2187 s, of which the trim bench
took 1787 s with seven runs at once (dc 182 s, loop 218 s).

The table below gives the mean, sigma and worst sample of each figure, with
the seed of the worst sample in parentheses. DC output current is printed as
a magnitude, so its mean and sigma are those of abs(IOUT).

.. list-table::
   :header-rows: 1
   :widths: 24 10 20 8 8 8 14

   * - Row
     - Corner
     - Condition
     - Samples
     - Mean
     - Sigma
     - Worst (seed)
   * - dc_output_current (uA)
     - typical
     - 3.3 V, 27 C
     - 100
     - 0.1614
     - 0.123
     - 0.6283 (49)
   * - dc_output_current (uA)
     - slow_cold
     - 3.0 V, -20 C
     - 100
     - 0.1622
     - 0.126
     - 0.6249 (49)
   * - amplitude_trimmed (%)
     - typical
     - 3.0 V, -20 C
     - 100
     - 0.1707
     - 0.125
     - 0.496 (52)
   * - amplitude_trimmed (%)
     - typical
     - 3.6 V, -20 C
     - 100
     - 0.1684
     - 0.124
     - 0.4873 (52)
   * - amplitude_trimmed (%)
     - typical
     - 3.0 V, 85 C
     - 100
     - 0.1981
     - 0.124
     - 0.5053 (69)
   * - amplitude_trimmed (%)
     - typical
     - 3.6 V, 85 C
     - 100
     - 0.1982
     - 0.123
     - 0.5006 (69)
   * - amplitude_trimmed (%)
     - slow_cold
     - 3.0 V, -20 C
     - 100
     - 0.2069
     - 0.136
     - 0.626 (69)
   * - amplitude_trimmed (%)
     - slow_cold
     - 3.6 V, -20 C
     - 100
     - 0.206
     - 0.134
     - 0.6181 (69)
   * - amplitude_trimmed (%)
     - slow_cold
     - 3.0 V, 85 C
     - 100
     - 0.3789
     - 0.17
     - 0.7707 (69)
   * - amplitude_trimmed (%)
     - slow_cold
     - 3.6 V, 85 C
     - 100
     - 0.3822
     - 0.168
     - 0.7659 (69)
   * - untrimmed_spread (%)
     - typical
     - reading at 3.3 V, 27 C
     - 100
     - -1.246
     - 0.189
     - -1.655 (69)
   * - untrimmed_spread (%)
     - slow_cold
     - reading at 3.3 V, 27 C
     - 100
     - -8.862
     - 0.172
     - -9.232 (69)
   * - phase_margin_mismatch (deg)
     - typical
     - code 31, VREF - 0.2 V
     - 100
     - 74.4
     - 0.193
     - 73.79 (54)
   * - phase_margin_mismatch (deg)
     - slow_cold
     - code 31, VREF - 0.2 V
     - 100
     - 76.15
     - 0.207
     - 75.49 (54)

``signoff sim`` found every sample within its row: dc_output_current 0.628 uA
at worst of 1 uA, amplitude_trimmed 0.771% of 3%, and the phase margin 73.8
deg of 55 deg, above the 60 deg design target as well. The untrimmed reading
is taken at 27 C and 3.3 V, so it is the same in all four runs of a sample,
and the table gives it once a corner. Over the 200 samples the DC output
current has a sigma of about 0.2 uA as a signed value with a mean near zero,
so 1 uA lies beyond 4 sigma.

An earlier pass of the same run, with the trim pins' PWL starting at 0 V, lost
two of the 800 trim runs to ngspice ("Transient op failed, timestep too
small" at typical, 3.6 V, -20 C, seed 81, and "Timestep too small ... trouble
with node vref" at slow_cold, 3.6 V, 85 C, seed 45), both in the transient at
the condition after the reference reading and the trim had passed. With the
trim pins starting at their code both runs give figures (0.34% and 0.24%),
and the run above has no failed run.

6. Review of the model and the datasheet
========================================

The real-number model, its testbench and bench, the compliance bench, their
tests, the datasheet and the README's figures were reviewed by one reviewer
who had no part in them. The reviewer read the sources, ran the model's
tests and testbench on mutated copies of the model, one ``signoff sim`` run of
the model bench at typical, and compared every figure of the datasheet with
the outputs of the CI run of commit bdf72cf. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - M-S1
     - The testbench checked magnitudes only. A zero of the wrong sign
       (phase -8.45 deg for -9.60 deg at 1 MHz), a capacitor current of the
       wrong sign and a half-step shift of the phase reference all passed.
     - serious
     - The testbench checks the load current's amplitude and phase and the
       output impedance's magnitude and phase against closed forms of the
       model as it runs (bilinear H(s), backward-difference capacitor, load
       one step late), within 0.02% and 0.01 deg. Both sign mutations now
       fail it.
     - tests/test_model.py (zero_lead and zero_lag cases, output impedance
       phase); the testbench in every model bench run.
   * - M-S2
     - The datasheet said that every figure was checked in closed form.
     - serious
     - True after M-S1, and the datasheet now names what is checked.
     - Datasheet, section 8.
   * - M-M1
     - The loop fit's misfit was not bounded, a best zero at the grid's end
       passed, and the datasheet claimed 1% up to 5 MHz where the last fitted
       point is 4.47 MHz (1.5% to 1.7% at 5 MHz).
     - minor
     - The fit is stated as up to 4.5 MHz, fails above 2.5% of misfit, and
       keeps the smallest zero within 0.1% of the least misfit over a grid
       from -100 ns to 1 us (doc/failures.md, failure 13).
     - tests/test_model_fit.py; the model bench at every corner.
   * - M-M2
     - The testbench accepted up to 20 MHz but failed its own check above
       8.5 MHz, and its window held too few samples at 20 MHz.
     - minor
     - Closed forms as in M-S1, a window of whole periods and at least
       10 us above 200 kHz, and a range of 100 Hz to 10 MHz.
     - tests/test_model.py (20 MHz refused); testbench runs to 10 MHz.
   * - M-M3
     - The output impedance's closed form left out the capacitor's
       half-step, 0.05% to 0.07% against a 0.1% tolerance.
     - minor
     - In the closed form (M-S1), and the case comment gives 294.64 kOhm.
     - tests/test_model.py.
   * - M-M4
     - The compliance window was taken on the sweep (IOUT against its
       return) and not on IOUT against VREF, and the README said the output
       keeps its current over the compliance.
     - minor
     - The window is taken on IOUT - VREF, and the README gives the
       incremental output impedance as the definition.
     - tests/test_compliance.py; row compliance_zout.
   * - M-M5
     - The fault patch's changed line kept a comment claiming 125 Ohm.
     - minor
     - The comment on the changed line gives the width's reason only.
     - Fault ladder_unit_length in every signoff run.
   * - M-M6 to M-M9
     - The datasheet gave 259 uA where the crossing run's worst supply
       current is 262 uA, counted thirteen crossing corners where twelve are
       new, named the CI run by date only, and gave VREF's 83 uA without its
       source.
     - minor
     - Corrected, with the commit of the CI run and the source of the 83 uA
       (section 3.1, R2).
     - Datasheet, sections 2, 4 and 5.
   * - M-M10
     - The model's test parameter files had no banner, and the testbench
       began with its usage.
     - minor
     - Banners added, usage removed.
     - None needed.

7. Review of the drawn driver and of the plan beyond the specification
=======================================================================

The findings below are those of "cirque-excite design review of the plan",
sections "Review of the drawn driver" (C1 to C5) and "Review of the plan
beyond the specification" (D1 to D8). The current bound and the hold circuit
were built against them. The enable and the drawing of the whole macro are
not built yet, and the rows that belong to them say so with their plan.
Figures are from the CI run of 2026-12-23 at commit 35da040 (README, section
7), on the extracted core with excite_bias, excite_ladder and excite_hold as
schematics, unless another run is named.

7.1 Current bound
-----------------

The compensation copy is a replica of the class-AB stage at I_Q, twice its
size, driving 5.94 kOhm of rppd (half the ladder) to VREF, so comp - VREF is
the stage's net drive (push less pull) times the ladder's resistance at every
code. Two window comparators watch comp against VREF +- 0.262 of the half
supply, taken from interleaved rhigh dividers. Inside the window each
injector's gate sits at its rail, so nothing reaches the output gates in
normal operation (at most 15 pA at fast_hot). Outside it, a
proportional-plus-integral stage (125 kOhm and 3 pF) drives an injector into
the gate of the device that conducts in that fault, and beats the OTA's full
output current. The bound is V_th / (2 R_d). It follows rppd as R_SEL does
and hardly moves with IBIAS (43.72 to 43.86 uA at fast_hot for IBIAS 8 to 12
uA, schematic), but it follows the supply, which leaves small margins to the
45 uA target and to the 250 mV peak at 3.0 V. At the start of a fault the
current overshoots while the integrator slews: the CI run's overrange deck at
fast_hot, code 0, into 1 kOhm, rerun with its trace written, peaks at 101 uA
and stays above 50 uA for 0.5 us, then holds at 43.1 to 43.35 uA with no
ringing. The row is a DC limit, and no row bounds the overshoot.

7.2 Hold circuit
----------------

excite_hold replaces the 300 kOhm rhigh. It is a 220 kOhm rhigh from IOUT to
an inner node in series with a lossless gyrator inductor to VREF: Gm1, a
nanoampere PMOS pair, integrates the inner node against VREF onto 30 pF, and
Gm2, a degenerated pair with split tails of 0.9 uA, draws the correction
(at most about 1.8 uA either way) from the inner node. L is about 450 H at
typical. For about 2 ms after supply-up a timer (6.4 nA into 6 pF) adds about
thirty times the slow tail to Gm1 and fades it out without a switch, so the
capacitor is never disturbed. The capacitor returns to VREF, so the hold
starts at its zero-current level without a preset switch. The plan's lossy
gyrator with matched transconductors could not hold 0.3 V at its nanoampere
pairs' inputs (doc/failures.md, failure 23).

With the hold in place the operating point is hard to reach. gmin is 1e-11 S
in both configurations (doc/failures.md, failure 28), and still, in the CI
run, some runs of the zout, loop, flat, hold, compliance, load, noise,
overrange, linearity and hold_step benches (mostly at fast_hot) reached an
operating point only through ngspice's transient fallback, which starts the
hold's timer discharged. In the AC benches a later operating point then
converged: zout at fast_hot gives the same 30,771 kOhm at 10 kHz as a run
whose operating point converged, and noise at fast_hot 9.462 against 9.459
pA/rtHz. A deck whose only operating point falls back measures the hold in
its fast mode (1.06 MOhm at 10 kHz); the datasheet's impedance curve deck
therefore takes an operating point before its AC sweep, as the zout bench
does. The rows catch such a run, since the fast mode misses zout_10k by a
factor of five, but the convergence margin is thin.

7.3 DC output current with the hold
-----------------------------------

The budget of the plan, section 5.3, gains the hold's line. The hold's offset
(figure hold_vos_mv of the dc bench, ten samples a corner) drives V_os / (R_ser
+ R_L) into the 1 kOhm load. In the CI run at 35da040 the offset's sigma over ten samples is 3.05, 3.09 and 3.00 mV at typical, slow_cold and fast_hot, and the hold's DC resistance, read as the least compliance_zout of the same run, is 229.5, 318.2 and 150.7 kOhm, so the line is 52.9, 38.7 and 79.2 nA at 4 sigma. It misses its 50 nA at typical and at fast_hot, where rhigh is at its low corner, and stands in signoff/pending. The dc bench reads the settled current
from 5 to 6 ms after supply-up, and keeps its 60 us supply-ramp run for the
glitch alone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - C1
     - VIN past its range drove IOUT to -340 uA and +164 uA at typical.
     - serious
     - Current bound on the net drive (section 7.1).
     - Project row overrange_current (DC sweep of VIN from AVSS to AVDD,
       codes 0 and 31, 100 Ohm and 1 kOhm): worst 43.26 uA at fast_hot, 30.3 uA at best. Recovery after a rail
       is printed by the same bench (0.12 to 0.17 us at fast_hot).
   * - C2
     - The 300 kOhm hold resistor set the output impedance from DC to 2 MHz
       and the amplitude's load dependence.
     - serious
     - Hold circuit (section 7.2).
     - Project rows zout_10k, zout_100k, zout_1meg_hold, load_10k,
       load_100k, hold_step_excursion, hold_step_ringing: zout at least 26.5 MOhm at 10 kHz, 14.7 MOhm at 100 kHz and 1414 kOhm at 1 MHz; the amplitude into 20 kOhm within 0.028% of that into 1 kOhm; the hold step at most 0.339 V with a ringing figure of at most 0.035.
   * - C3
     - VREF carries three times the signal current; its return rule is not
       stated.
     - minor
     - Not built yet. The plan states the rule with a bench of the amplitude
       with VREF through 100 Ohm, both ways, with the drawing of the whole
       macro.
     - None yet.
   * - C4
     - Saturation margins of 3 to 13 mV at fast_hot, code 0.
     - minor
     - Not built yet. A record of every signal-path device's margin at both
       peaks, codes 0 and 31, every corner, made on the schematic, is planned
       with the drawing of the whole macro. The bound's injectors are off in
       normal operation and do not load those devices.
     - None yet.
   * - C5
     - The model's loop response was the same at every code, and it had no
       compliance or current limit.
     - minor
     - The model clips at the bound (I_BOUND_SOURCE_A, I_BOUND_SINK_A, taken
       per corner from transistor runs with VIN at each rail) and its
       current falls to zero outside VREF +- 0.5 V, fitted to the
       transistors' open-load voltage. Loop terms per code are not built yet
       and come with the drawing of the whole macro.
     - model bench (model_clip_*, model_open_* against the transistors'
       figures); tests/test_model.py (bound case).
   * - D1
     - A per-device bound clips the normal sine; a bound set by IBIAS has no
       window.
     - serious
     - The bound acts on the net drive and is set in rppd (section 7.1).
     - Project row linearity_250mv (code 0, 250 mV peak): at most 0.0064%.
       overrange_current as in C1.
   * - D2
     - The dc bench would read the hold's start state, and the DC budget had
       no line for the hold.
     - serious
     - The hold starts at its zero-current level, the dc bench reads the
       settled current, and the budget has the hold's line (section 7.3).
     - Locked row dc_output_current: at most 0.54 uA over ten samples at each corner. The hold's line misses its 50 nA
       at fast_hot and stands in signoff/pending (hold_offset_term).
   * - D3
     - One L cannot serve both the 1 nF step and the 10 kHz impedance.
     - serious
     - Power-up fast mode (section 7.2). The plan's second trigger, on
       |IOUT - VREF| above about 0.35 V, is not built, because into 20 kOhm
       the normal sine peaks at 0.4 V; it stands in signoff/pending
       (hold_level_trigger).
     - Project rows hold_step_excursion and hold_step_ringing at 1 nF,
       10 nF, 100 nF and 1 uF from power-up. Re-enable belongs to the
       enable, not built yet.
   * - D4
     - EN cycling walks an electrode away; power-down leakage moves it.
     - serious
     - Not built yet: belongs to the enable (isolated capacitor, 1 nA of
       IOUT leakage, re-enable rows into 10 nF).
     - None yet; startup_hold stands in signoff/pending.
   * - D5
     - EN edges at a peak of the sine step the loop and glitch IOUT.
     - serious
     - Not built yet: belongs to the enable (soft start and stop through the
       bound of section 7.1).
     - None yet.
   * - D6
     - 20 MOhm from 10 kHz up conflicts with 30 fF.
     - minor
     - The hold's own impedance is held from 10 kHz to 200 kHz.
     - Project rows hold_impedance and hold_capacitance: at least 24.6 MOhm and at most 28.98 fF.
   * - D7
     - Power-down says nothing of IBIAS.
     - minor
     - Not built yet: belongs to the enable.
     - None yet.
   * - D8
     - A pole in Gm1 can make the series resistance negative; IOUT open forms
       a tank.
     - minor
     - Zero resistor in series with the integrating capacitor (doc/failures.md,
       failure 25); open-load run with the hold.
     - Project row hold_open_settled: at most 5.9e-6 mV. The hold_z bench prints the
       hold's least real part.

8. Review of the bound and the hold
===================================

The review of the current bound and the hold circuit found the hold right in
the steady state but wrong at its edges. The fixes add a power-good detector
(excite_pgood), an output steering block (excite_steer), clamps and a level
trigger on the hold's integrator, and ngspice's default gmin in both
configurations. Figures below are from the CI run named in the README,
section 7, unless a row names another run.

8.1 Power-good and output steering
----------------------------------

excite_pgood feeds a copy of the bias block's PMOS unit current through one
PMOS V_SG and a 290 kOhm rppd drop into a node that a sink from VBN pulls
down at half the source's current. The node rises only once IBIAS flows and
AVDD covers V_SG, the drop and the sense device's V_GS, and a second sink,
switched by PGB, gives 0.16 to 0.31 V of hysteresis. PG rose once in every
power-up run, at 1.4 V of supply at fast_hot, 1.8 V at typical and 2.2 V at
slow_cold with IBIAS ramped with the supply, and at 2.67 V at ss, -20 C with
12 uA of IBIAS held constant. excite_steer sends the core's Z current to VREF
until PG rises and to IOUT after it, through transmission gates that make
before they break, so the Z replicas stay saturated and the change-over does
not glitch. PGB also holds the hold's fast-mode timer at its start.

8.2 Clamps and level trigger
----------------------------

Two subthreshold clamps bound the integrator node vc at REF plus or minus a
copy of Gm2's tail through rppd (0.46 V at fast_hot, 0.50 V at typical, 0.55 V
at slow_cold), the knee of Gm2's curve, where the correction is 1.6 uA of its
1.8 uA. Their gates come from diode-connected replicas at the clamp levels.
The clamps' current, mirrored a hundred times with the drain held to about
90 nA, drains the timer, so the fast mode runs once about 50 pA flows in a
clamp and fades out about 2 ms after vc leaves it, with the capacitor
untouched. Keepers of about 6 pA hold the mirrors' diodes in conduction, and
a short device beside the timer's source gives the timer node a drain
conductance, so that Newton finds the operating point with the timer at AVDD
(doc/failures.md, failures 35 to 41). The trigger is taken on vc, which carries only
the DC state, so the 0.4 V sine into 20 kOhm cannot trip it. In the fast mode
the clamps run in strong inversion and vc stands at about 0.81 V from REF,
about 0.1 V past Gm2's full correction.

8.3 Findings
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - E1
     - A 10 ms supply ramp ended the fast mode before the supply was up:
       1.17 V into 1 nF electrodes.
     - serious
     - Power-good holds the core's output steered to VREF and the timer at
       its start (section 8.1). The deck's error current, which stands for
       the driver's own, follows PG.
     - Project row powerup_current (ramps of 10 us, 1 ms and 10 ms):
       at most 0.157 uA (slow_cold, 10 us ramp). Rows hold_step_excursion and hold_step_ringing at ramps of
       10 us and 10 ms: 0.11 to 0.36 V in every case but 1 nF on the 10 ms
       ramp (0.58 V at typical, 0.72 V at fast_hot), and ringing at most 0.033. Into 1 nF on the 10 ms ramp the excursion
       is still above 0.45 V, because PG rises where the hold cannot yet sink
       the error. Three attempts are recorded (doc/failures.md, failures 32
       and 39), and the row stands in signoff/pending.
   * - E2
     - The integrator wound up: 36 to 40 ms back within 0.45 V after IOUT
       was pulled to a rail for 20 ms.
     - serious
     - Clamps on vc and the level trigger into the fast mode (section 8.2).
     - Project row hold_recovery (pulled to AVSS and to AVDD through
       100 kOhm for 20 ms, then 1 nF and 10 nF electrodes): 0.20 to 2.69 ms, the longest at fast_hot into 10 nF after the pull to
       AVSS. The
       lead-off record (`make leadoff`, typical, 86 minutes): vc walks
       26 mV/ms and stands at -0.410 V after 30 ms, inside the clamps, so the
       fast mode never starts; after the reconnection IOUT - VREF peaks at
       1.37 V and is still 0.68 V 10 ms later. That case is open in
       signoff/pending (doc/failures.md, failure 46).
   * - E3
     - The operating point was found only by the transient fallback, which
       left the hold in its fast mode for a plain AC deck.
     - serious
     - Default gmin in both configurations, the zout decks run `ac` with no
       `op` before it, clamps bound vc, keepers hold the trigger mirrors in
       conduction, a short device gives the timer node a drain conductance,
       the compliance sweep starts from the operating point, and the tissue
       node between two electrodes gets an initial condition in the hold and
       hold_step decks (doc/failures.md, failures 35 to 41).
     - Rows zout_10k, zout_100k and zout_1meg_hold from that plain `ac`:
       at least 26.7 MOhm at 10 kHz, 14.0 MOhm at 100 kHz and 1350 kOhm at
       1 MHz (slow_cold), with no transient fallback in any zout run.. Some operating points of other benches still come only from the
       transient fallback; signoff/pending lists them with their runs.
   * - E4
     - The bound had 12 % to its limit and no mismatch samples.
     - minor
     - Ten fixed-seed samples at the tightest case of each row.
     - Project rows overrange_mismatch (fast_hot, code 0, 100 Ohm) and
       linearity_mismatch (fast_hot, 100 kHz): 42.8 to 43.8 uA and 0.0010 to 0.0109 %.
   * - E5
     - CI took 1795 s of `make test`.
     - minor
     - Load, dc and hold benches start from the settled operating point,
       the trim's amplitude runs take 100 steps a period and repeat the
       reference on the first sample only, the linearity runs 200 steps a
       period, and the bound's mismatch samples run the DC sweep alone.
     - CI time printed by .ci/run at eb8a70c: 1854 s of `make test` on a
       clean clone, above the 20 minutes aimed at, after shorter hold_step,
       hold_open and loop benches (doc/failures.md, failures 43 and 44).
       Earlier, at bc83ed9: 1940 s. The 120 trim
       runs take 4261 s of CPU and the 24 hold_step runs 1852 s. The
       compliance sweep from the operating point takes about 30 s a run,
       where the fallbacks had taken it to 245 to 480 s at slow_cold.
   * - E6
     - The bound costs 25 uA of supply for a circuit that acts only under a
       fault.
     - minor
     - Not changed: the bound's tails are inside the drawn core, and smaller
       ones come with the drawing of the whole macro.
     - supply_current: 247.4 uA at typical.
   * - E8
     - The datasheet kept figures of the design before the bound and the hold.
     - minor
     - Sections 4, 5, 8 and 9 take the CI run's figures or withdraw them. Pin
       tables state VREF's sequence.
     - Read against the README, sections 3 and 4.
