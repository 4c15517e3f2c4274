# Design failures

Each failure met while the driver was built and then made stable over the swing, with its cause and fix. Figures are from single ngspice runs made while designing, on the schematic, at typical (tt, 3.3 V, 27 C) unless another corner is named. Those scratch decks were not kept; the figures of the finished design are in the README.

## 1. VBN at 0 V on the first operating point

The bias reference was drawn on an internal net named VBN and the IBIAS pin was left unconnected, so the operating point failed gmin stepping and every current source was off. The reference device now takes IBIAS on its drain and gate, and VBN follows it through an rppd that carries no DC.

## 2. Phase margin of 27 deg with the planned compensation

With 0.3 pF from X to each output gate through 10 kOhm, the X-node loop crossed at 8.9 MHz with 27 deg. The OTA's 200 um2 load mirror had its pole at 6 MHz, and the Miller capacitors, with an output stage that gains only about 3 into the ladder, added to X instead of splitting the poles. The mirror was cut to 40 um2 (36 deg), and the compensation was changed as in failures 3 to 5.

## 3. THD of 5.5% with a grounded capacitor at Y

A 5.4 pF capacitor from Y to AVDD, with no Miller capacitor, gave 63 deg but 5.5% THD at 1 MHz into 5 kOhm. The OTA had to supply the capacitor's current, which took its input pair to about half of its linear range. The dominant pole went back to a Miller capacitor from X to Y, whose current comes from the output stage.

## 4. DC output current of -0.4 uA with a 40 uA floating class-AB control

Raising the floating pair's current to 40 uA, to speed the pole from Y to the NMOS gate, moved the DC output current from -0.09 to -0.40 uA. The mismatch between the source into Y and the sink under the NMOS gate flows out of the OTA and is an input offset of dI/gm1. The control went back to 10 uA, and the pair was made wider and shorter instead.

## 5. Phase margin of 42 deg and 5.6% at 1 MHz with the real ladder

With the real tap tree (6/8 um two-finger switches) in place of a stub, the margin at code 31 fell to 42 deg. Raising the Miller capacitor to 2.4 pF restored 64 deg but gave 5.6% amplitude error at 1 MHz into the Cole load. The tree's capacitance (1.5 pF seen at TOP) and the Miller capacitor both draw current at X that the replicas copy in quadrature. The switches were cut to 2/3 um single fingers (0.76 pF at TOP), the Miller capacitor set to 1.73 pF, and the floating pair widened, which gave 56.8 deg at fast_hot, code 31, and 2.82% at 1 MHz.

## 6. IOUT out of compliance with electrodes that block DC

With two 20 nF electrodes and no DC path, IOUT stood 0.54 V below VREF after 60 ms at typical with no mismatch, outside the 0.5 V compliance. The DC output current had nowhere to go but the electrodes. 300 kOhm of rhigh from IOUT to VREF now holds it at 0.03 V (0.17 V at most over corners and mismatch).

## 7. The hold bench ran for 7.6 minutes

The 60 ms transient of the hold bench ran with a 50 ns step limit throughout. A PWL breakpoint at the start of the sine and a 20 us limit bring it to 8 s. The amplitude then reads within 0.3% of the 50 ns run, which is well inside the row's 15%.

## 8. Phase margin of 13.8 deg at the negative peak (first driver)

With VIN held 200 mV below VREF, the first driver's floating NMOS fell from 4.9 to 0.78 uA at typical, code 31, and the margin fell to 26.7 deg (13.8 deg at slow_cold). The floating pair carried the signal from Y to the NMOS gate, and it ran at 0.07 V of overdrive, so the 55 mV that the NMOS output device's V_GS gains at the peak turned its NMOS side off and raised the gain from Y to ng fourfold. The loop bench had held VIN at VREF, so no row saw it. The fix took the three attempts below; the loop bench now runs at vin_dc of -0.2, 0 and +0.2 V.

## 9. Loop attempt 1: gain shelf above the Miller corner

The output branch of the folded cascode was split so that its PMOS cascode drives Y and its NMOS cascode drives ng, with the floating pair between them (both gates take the OTA's current directly). The Miller capacitor moved off X onto comp, the drain of a copy of the output stage at a third of its size driving three times the ladder (35.6 kOhm), with 0.94 pF and 2 kOhm to each gate. The margin came out at 19.5 deg at typical, code 31, vin_dc -0.2 V, with the crossover at 18.8 MHz, and the floating NMOS still fell to 0.79 uA. Above the Miller corner comp is tied to the gates through the capacitors, so the copy loads the gates with its transconductance, about 100 uS, and the loop gain flattens at gm1 times the stage's gain over that, about 12 dB, instead of falling through unity.

## 10. Loop attempt 2: floating pair in strong inversion, shelf left

The floating pair was narrowed to 0.45 to 0.5 V of overdrive (NMOS 1/2.6 um, PMOS 2/1.6 um in an n-well on its source), with references of the same density and no cascode on the NMOS reference source, which leaves the diode stack 0.5 V at 3.0 V. The pair then stayed between 3.1 and 6.4 uA of its 4.8 uA over the swing at slow_cold, code 0, but the margin was 12.8 to 15.5 deg at slow_cold, code 31, with the crossover near 19 MHz, because the shelf of attempt 1 was still there.

## 11. Loop attempt 3: copy at twice the output stage

The copy was made twice the output stage, into 5.94 kOhm (half the ladder), so that its load on the gates above the Miller corner exceeds gm1 times the stage's gain and the shelf sits below unity. With 1.2 pF to each gate the margin is 66.6 deg and the gain margin 14.6 dB at the fastest crossing (ff, -20 C, 3.0 V, MIM bcs, rppd wcs, IBIAS 12 uA, code 31), and the amplitude error is 1.73% at 1 MHz at typical. Capacitors of 1.0 and 0.86 pF gave 61.4 and 55.8 deg there with 1.09% and 0.60% at 1 MHz, so 1.2 pF was kept for the extracted layout's margin. These figures are single ngspice runs of the loop and function benches made while designing, on the schematic; the figures of the finished design are in the README.

## 12. Loop bench judged code 0 when the operating point failed

At the fastest crossing, code 31, vin_dc 0, gmin and source stepping both failed, and ngspice fell back to a transient operating point, which takes each source's PWL value at t = 0. The trim pins' PWL started at 0 V, so the AC analysis ran at code 0 and printed 74.8 deg under the label of code 31, whose own margin is 66.6 deg. The trim pins' PWL now starts at the code's level wherever the supply does not ramp, and the loop bench checks the trim pins at its operating point and fails when they do not hold the code.

## 13. Closed-loop fit with a free zero gave an unstable pole

The model's closed-loop response was first fitted as (1 + b1 s) / (1 + a1 s + a2 s^2) by one linear least-squares fit up to 5 MHz. At typical on the extracted core the fit returned a2 = -5.2e-16 s^2 with a right-half-plane zero, a pole in the right half plane that the model cannot run. Without the zero, typical fitted with 1.0% of largest misfit, but slow_cold again gave a negative a2, because there the magnitude falls faster than a second order with the same phase allows. The fit then stepped the zero over a grid from -50 to 200 ns and kept the stable fit (a1 and a2 above 0) with the least largest misfit up to 4.5 MHz. That left the corner ss, 3.6 V, 85 C of the trim yield record at the grid's end (200 ns), and a grid widened to 1 us left tt, 3.6 V, -20 C at its new end, because the misfit is nearly flat in a weak zero and the least misfit jumps between shapes from one corner to the next. The fit now keeps the smallest zero whose largest misfit is within 0.1% of the least, over a grid from -100 ns to 1 us, and fails the bench above 2.5% of misfit.

## 14. Model output rang into 10 kOhm

The model reads the load's voltage once a step, so a resistive load closes a loop through the output capacitance with a loop gain of R_L C_OUT / STEP_S. With 100 fF and 10 kOhm at a 1 ns step that is 1.0, and the testbench stopped at 172 ns on a non-finite output. The loop settles below 0.5, so the testbench refuses a load above 0.4 STEP_S / C_OUT_F (about 4 kOhm with the extracted core's 92 to 97 fF), the model's header states the bound, and the 1 kOhm of the agreement row is far inside it.

## 15. Model testbench checked magnitudes only

The first testbench compared the amplitude and the output impedance's magnitude with closed forms and printed the phase unchecked. A zero of the wrong sign (-8.45 deg in place of -9.60 deg at 1 MHz) and a capacitor current of the wrong sign both passed it. The closed forms now describe the model as it runs (H(s) at the bilinear transform's warped frequency, the capacitor's current as a backward difference, the load read one step late), and the testbench checks amplitude and phase of the load current and magnitude and phase of the output impedance within 0.02% and 0.01 deg. Both sign errors now fail it.

## 16. Model testbench did not build in an older Icarus

The testbench left its time loop with `break`, which Icarus 12 (Debian's, the fallback that .ci/run installs) refuses. The loop now ends on its own condition, and the testbench builds and gives the same figures in Icarus 12 and 13.

## 17. First model step fed NaN back as the load's voltage

The model puts out NaN until its first step, and the testbench set the load's voltage from that output half a step earlier, so every later step read a NaN at IOUT and the testbench stopped at 1.5 ns. The load's voltage stays at VREF until the model has stepped once.

## 18. Bound attempt 1: each clamp on the far gate

The first current bound put each window clamp's current into the gate of the device that is off in its fault (the push clamp into ng, the pull clamp out of Y), with 50 kOhm and 2 pF in its proportional-plus-integral network. The pull clamp's own loop had 16 deg of margin at fast_hot and 31 deg at typical, and a step of VIN to a rail rang for about six cycles, because the clamp's current had to cross the floating pair before it reached the conducting gate. Each clamp now drives the gate of the device that conducts in its fault (the push clamp into Y, the pull clamp out of ng), which gave 47 and 60 deg.

## 19. Bound attempt 2: clamp crossover at 10 MHz in the cold

With 100 kOhm and 2 pF and wide comparator pairs the clamp loops held at typical and fast_hot, but kept 41 deg at slow_cold and 32 deg at the fastest crossing (ff, -20 C, 3.0 V, MIM bcs, rppd wcs, IBIAS 12 uA), where the clamp's crossover rose to 10 MHz. The pairs were narrowed to 2 and 4 um and the network set to 125 kOhm and 3 pF, which leaves at least 63 deg at every case tried (loop broken at the injector's gate, scratch AC runs on the schematic).

## 20. Bound attempt 3: threshold at 3/11 of the half supply

Thresholds at VREF +- 3/11 of the half supply bounded IOUT at 46.5 uA at fast_hot, over the 45 uA target. At 0.262 of the half supply the bound is 43.8 uA there on the schematic, and the lower threshold still sits 22 mV above the compensation node's 0.371 V excursion for a 250 mV peak at code 0 and 3.0 V. The reference follows the supply (3.0 to 3.6 V), which leaves those two margins small.

## 21. Noise bench measured IOUT against ground

The noise bench chose its output node with `if $node eq iout`, which compares vectors and not strings, so the IOUT run fell through to `noise v(iout)` against ground and counted the return resistor's noise (8.59 pA/rtHz in place of 7.72 at typical). The comparison is now `strcmp`. Vectors made with `let` in one analysis's plot also vanished after the next analysis; the bench now keeps its flags with `set` and returns to the operating point's plot before reading them.

## 22. Load bench's settling check tripped on its own step

At a step of a twentieth of a period the load bench's amplitude moved 0.047% from one window to the next and tripped its own 0.05% settling check. At a fiftieth of a period the amplitude change is within 0.0001% of a run at a two-hundredth. A run shorter than two windows had also let `meas integ` take a negative start time and return a figure; the bench now refuses such a run.

## 23. Hold attempt 1: a lossy gyrator with matched transconductors

The hold was first a gyrator with Gm1 sensing IOUT against VREF into the integrating capacitor, a loss transconductor matched to Gm1 across it, and Gm2 drawing the correction from IOUT, so that R = (Gc / Gm1) / Gm2 would not follow Gm1's spread. Nanoampere pairs in weak inversion are linear to about 40 mV only, while R = 300 kOhm needs about 0.3 V at their inputs for 1 uA. Both pairs saturated, and IOUT stood 1.01 V above VREF after 100 ms into 1 nF electrodes at typical. The hold is now an rhigh resistor from IOUT to an inner node in series with a lossless gyrator inductor, so Gm1 works near zero input and the DC hold is the resistor's.

## 24. Hold attempt 2: nanoampere tails as series stacks and an rppd resistor

Tails of about 1.6 nA made of ten devices in series stopped the operating point, because the nodes between them had nanoampere conductance; one 1 um by 600 um device now serves. A 250 kOhm rppd series resistor added 67 fF at IOUT, against the 30 fF line; rhigh of 220 kOhm adds about 25 fF, at the cost of rhigh's spread (151 to 318 kOhm over the corners).

## 25. Hold attempt 3: negative series resistance from Gm1's mirror pole

The pole of Gm1's current mirror gave the inductor a negative series resistance, -13 MOhm at 100 kHz in the first cut and -236 kOhm at 11 kHz at fast_hot later. A resistor in series with the integrating capacitor puts a zero below the mirror pole (83 kOhm of rppd with 30 pF), and the hold's least real part is now positive at every corner (hold_z bench).

## 26. Hold attempt 4: the fast mode

Raising Gm1 tenfold for the power-up fast mode peaked at 0.63 V into 1 nF, because the integrator slewed too slowly; thirtyfold from a 29 um by 600 um source put 17,400 um2 of gate on VBP and stopped the transient. Dumping the fast current to AVSS once the timer had run drained the tail during the overlap, vc fell 0.6 V and IOUT ran to 2.85 V. Switching the fast current with an inverter or a Schmitt trigger stopped the transient with "timestep too small" at the switch-over, and ran at 95 to 110 s a run with a 5 us step. The fast current (about 50 nA from a 1 um by 20 um source) is now faded out continuously by a PMOS gated by the timer node, so vc is never disturbed. A timer of 1.6 nA into 2 pF left the operating point failing at fast_hot, so the AC benches ran from a transient start with the hold still fast (1.06 MOhm at 10 kHz); it is now 6.4 nA into 6 pF.

## 27. Hold attempt 5: Gm1's well on its tail, and larger input devices

With Gm1's n-well on its tail, the drain junction at vc was forward-biased when IOUT fell far below VREF (IOUT open, VIN driven), discharged the capacitor by 130 mV and held IOUT high for 2.5 ms. The well is now on AVDD. Larger Gm1 devices, tried to cut the hold's offset, took the capacitance at IOUT to 64 fF and the series resistance to -1 MOhm, and were reverted, so the hold's offset term stays above its budget line at fast_hot (signoff/pending).

## 28. Operating point lost with the hold in place

With the hold and its estimated wire loads, the operating point of the zout bench failed gmin and source stepping at typical. ngspice fell back to a transient operating point, which starts the hold's timer discharged, and the AC analysis then measured the hold in its fast mode: 1.06 MOhm at 10 kHz in place of 28 MOhm. gmin is now 1e-11 S in the configuration's simulator options, one decade above ngspice's default, and the operating point converges by dynamic gmin stepping at all three corners; on the hold before its wire loads, whose operating point converged at the default gmin, a gmin of 1e-11 S leaves the 10 kHz figure unchanged at 28.18 MOhm (single runs of the zout deck at typical). The open-load bench also stopped with "timestep too small" at the start of its burst at a 2 us step (0.5 us at fast_hot) and now runs at 0.2 us.

## 29. Core configuration's zout bench lost the hold's subcircuit

Once the top level placed excite_hold, the core configuration's zout bench, which lists only excite_core and includes the other blocks itself, stopped with "unknown subckt ... excite_hold" at every corner, and the first CI run with the hold failed on zout_1meg_core. The bench now includes circuit/excite_hold.sp beside the bias block and the ladder, and that configuration takes the same gmin as the models configuration. The datasheet's impedance curve deck, which ran its AC sweep with no operating point before it, fell back to a transient operating point at fast_hot and drew the hold in its fast mode (1.06 MOhm at 10 kHz); it now takes an operating point first, as the zout bench does, and reads 30,771 kOhm there.

## 30. Transient fallback at ngspice's default gmin

Failures 30 to 42 come from the work on a power-good start-up and an integrator that cannot wind up. Failures 30 to 34 were recorded before that work went into the driver, which it did with the mends of failures 35 to 37, 40 and 41.

With gmin back at ngspice's default of 1e-12 S, the zout deck's `ac`, which takes its own operating point, failed gmin and source stepping at typical and fast_hot and ran about a transient start with the hold's timer discharged: 1062 kOhm at 10 kHz at typical, the fast mode's figure. The hold with its timer removed still fell back at typical, while a 5 MOhm loss across the integrator converged by dynamic gmin stepping at both corners, so the lossless nanoampere loop was the cause. A hold deck that started from its operating point also fell back because the tissue node between the two electrodes had no DC path. Clamps on the integrator node (failure 31) and an initial condition on that tissue node in the hold and hold_step decks let the zout, hold, hold_step, hold_open and recovery decks converge by gmin or source stepping, but not the compliance sweep (failure 34).

## 31. Anti-windup clamps on the hold's integrator

The clamps hold vc at REF plus or minus a copy of Gm2's tail through rppd (0.46 V at fast_hot, 0.50 V at typical and 0.55 V at slow_cold), the knee of Gm2's curve, where the correction is 1.6 uA of its 1.8 uA. Their current, mirrored ten times, drains the fast-mode timer, which is the level trigger. Four other sizings and structures were tried on the way:

| Attempt | Change | Result |
|---|---|---|
| 2 | wider clamps (2u/9u) with 40u/2u replicas, to bound vc at 0.66 V in the fast mode | recovery 2.36 ms into 10 nF, but 4 of 9 decks fell back to the transient operating point |
| 3 | 10u replicas, 1u/18u clamps | the recovery deck pulled to AVDD fell back at typical |
| 4 | trigger read through NMOS pairs at the clamp levels, draining the timer | 12 recovery cases met (2.84 ms worst), but the AVSS-pull decks fell back at typical; with the timer drain cut they converged, so the stiff timer node was the cause |
| 5 | pairs steering the fast current straight into Gm1's tail | fell back at typical and slow_cold in every deck |

The kept sizing (1u/45u clamps, 4u/2u replicas) bounds vc at about 0.51 V with Gm1's slow current, and at 0.81 V once the fast current drives the clamps into strong inversion, about 0.1 V past Gm2's full correction. Its convergence is narrow: the pull switch's off-resistance in the recovery deck (1 TOhm against 10 GOhm) moved one deck into the fallback while the clamps were sized.

## 32. Hold step on a 10 ms supply ramp with the fast mode timed from power-good

With the hold's timer held at its start until power-good, the hold_step deck with the supply, VIN, IBIAS and the trim pins ramped over 10 ms still peaks past 0.45 V into 1 nF electrodes: 0.58 V at typical and 0.72 V at fast_hot (0.27 and 0.24 V at the 10 us ramp). The deck's 1 uA error stands for the driver's own, so it now follows PG, because it cannot reach IOUT while the core is steered to VREF; held on from the start of the ramp it had charged the 0.5 nF pair to 1.11 V at typical before the hold had its supply. Power-good rises where the bias and one V_SG plus V_GS have headroom, at 1.4 V of supply at fast_hot, 1.8 V at typical and 2.2 V at slow_cold, and at typical the peak comes 0.8 ms later at 2.06 V of supply, while the hold is still in its fast mode but cannot yet sink the error. A trip point nearer 3.0 V cannot come from threshold voltages alone, because with 12 uA of IBIAS at ss and -20 C the detector already trips at up to 2.7 V. One attempt is recorded.

## 33. Operating point with the power-good detector and the new hold together

Each of excite_pgood, excite_steer and the clamped hold converges by gmin stepping when the other blocks are placeholders, but the three together sent some operating points back to the transient fallback. A trim run's condition point (sample 1 at typical, code 15, 3.0 V and 85 C) reproduced it in a deck with `op` alone, while the same point at code 16, or at 3.6 V, converged. With the steering replaced by a resistor, with the detector replaced by resistors, or with the gate of the hold's timer switch tied to AVSS, that point converged; it also converged with the timer switch at l = 10 um, at w = 0.5 um and l = 4 um, or with 100 kOhm of rppd in its source. Those variants were tried on that one point only, and the pull-up and hysteresis variants of the detector had each moved other decks into the fallback, so none is taken yet.

## 34. Compliance sweep with the clamped hold

With the clamped hold of failure 31, the compliance deck's DC sweep of V(IOUT) over VREF +- 0.5 V at slow_cold, code 31 and VIN at VREF + 0.2 V fell back to the transient operating point at four points and stopped at one with "timestep too small" in the CI run of that design; with the power-good detector and the steering replaced by resistors, the same deck fell back at four points and read -46 kOhm. Forcing IOUT 0.5 V from VREF drives 2.3 uA through the 220 kOhm resistor, more than Gm2's 1.8 uA, so vc sits on a clamp and the clamp's current holds the timer low; Newton does not find that state from a neighbouring point. The CI run of that design also failed hold_step_excursion at 0.72 V (failure 32) and took 2730 s. The driver kept the hold of failure 26 and gmin at 1e-11 S until failures 35 to 37 were mended.

## 35. Trigger mirrors with no current

A deck with the bias block and the clamped hold alone, IOUT forced by a source and swept from VREF outwards in 5 mV steps at slow_cold, fell back to the transient operating point at eight points. At one point, 0.2 V above VREF, ngspice accepted a solution with the timer at 8 mV and vc 23 mV from REF, while the device currents showed 6.5 nA into the timer from its source and 50 nA into vc from Gm1, with nothing to take either. With both clamps off, the two diodes of the level trigger's mirrors carried about 1e-20 A, so their nodes had no conductance. Ideal resistors of 300 MOhm and 1 GOhm from vc to REF, or the timer drain removed, left the sweep failing. Ideal sources of 20 pA into the two diode nodes let it converge with no fallback. The hold now has keepers, copied from a 1.6 nA weak-inversion diode (32 pA at first, 6 pA since failure 41), and the same sweep converges at all three corners with either.

## 36. Hold timer reset part way through gmin stepping

With the keepers in place, the compliance deck at slow_cold, code 31, VIN at VREF + 0.2 V still failed its first operating point (dynamic gmin, true gmin and source stepping) with the detector and the steering both in place. It converged by dynamic gmin stepping with either block replaced by resistors, with the detector's hysteresis switch removed, with the hold's timer switch removed, or with an ideal 1 GOhm or 100 MOhm resistor from the timer to AVDD. These variants point at the timer: the detector's node good had a 50 nA pull-up, which wakes late in gmin stepping, so PGB can stand high part of the way and reset the timer, and the timer's 6.4 nA charge gives Newton no conductance to bring it back to AVDD. The node voltages along the stepping were not printed. That current flows only before power-good, so it can be raised. At about 1 uA that operating point converged in 16 s, and so did the compliance decks at fast_hot, but three of the four 10 ms power-up runs and the typical 1 ms run then stopped at the trip (timestep too small, at node vref), also with 0.3 pF on good. At 200, 400 and 500 nA the power-up runs went through, but the compliance decks at fast_hot fell back, and at 200 nA the zout deck's plain `ac` fell back at typical and fast_hot and measured the fast mode (1056 kOhm at 10 kHz). The pull-up stays at 50 nA, and the timer was mended instead (failure 40).

## 37. Compliance sweep from one end of the range

The compliance deck swept IOUT from VREF - 0.56 V upwards, so its first point was a new operating point with vc on a clamp and the timer drained. With the mends of failures 35 and 36 it still fell back there at slow_cold and read -14.8 kOhm. The sweep now runs in two halves, each from the operating point at VREF outwards, and reads 231.5 to 247.6 kOhm at slow_cold with no fallback, in 68 s for the four runs (245 to 480 s each before). The known-answer test of the measurement passes at both ends of the window.

## 38. Bounded leak on the integrator

A pair of PMOS devices in series from vc to REF, gated from a diode whose source is at REF, would leak at most about 32 pA either way. It let four decks that fell back converge (the overrange deck at typical, code 31, 100 Ohm, and three trim points at 3.0 V), and an ideal 100 GOhm resistor in its place was enough for the overrange deck. Over 167 operating points taken from the CI run's decks, however, it moved ten trim points that had converged without it into the fallback, among them references at 27 C and 3.3 V, so it is not used.

## 39. Hold step on the 10 ms ramp, attempts 2 and 3

Attempt 1 is failure 32. At fast_hot the hold's supply headroom limits it more than IBIAS does: 0.4 ms after power-good, at 1.53 V of supply, the sinking tail of Gm2 has 47 mV across it and sinks 0.55 uA, under 1 uA until about 1.65 V. At typical the IBIAS-proportional bound, about 1 uA just after power-good, and the integrator's ramp limit it. The figures below are peaks into 1 nF electrodes on the 10 ms ramp.

| Attempt | Change | fast_hot | typical | slow_cold | Result |
|---|---|---|---|---|---|
| 2 | fast source of the hold 1u/6.5u in place of 1u/20u, about 90 times the slow tail | 0.716 V | 0.464 V | not run | missed |
| 3 | attempt 2, and a detector whose pull-up copies the hold's sinking path (both Gm2 tails, the degeneration and the input device gated from REF), with sinks ratioed to a copy of that tail | 0.318 V | 0.243 V | 0.319 V | met, but two 10 ms power-up runs (typical and slow_cold) stopped at the trip with "timestep too small" |

Attempt 3 trips at 1.78 to 1.81 V of supply at fast_hot, 2.14 V at typical and 2.52 V at slow_cold, and at 2.84 V at slow_cold with 12 uA of IBIAS held, 0.16 V under the lowest supply. powerup_current was 0.14 to 0.16 uA on the 10 us ramp and about 0.004 uA on the 1 ms ramp. Larger drop resistors in the detector of attempt 1 were tried on the way (1.5 times: trips at 1.69, 2.23 and 2.95 V; twice: no trip at slow_cold), as were other sink ratios of attempt 3 (0.725 of the tail trips at 1.53 V at fast_hot, 0.925 never at typical). Doubling the sense device's degeneration let the typical 10 ms power-up run through (PG at 2.17 V), but it was not run at the other corners nor on the other benches, so attempt 3 is not in the driver and the row stands in signoff/pending with these three attempts.

## 40. Timer source with no conductance

The timer's 6.4 nA source was a 1u/150u device from VBP, in saturation whenever the timer is below AVDD, so the timer node had almost no conductance once PGB had reset it during gmin stepping. With the trigger at a hundred times and keepers of 6 pA (failure 41) the zout deck's plain `ac` fell back at typical and fast_hot, left the timer at 12 to 28 mV and measured the fast mode: 1061 and 1056 kOhm at 10 kHz. An ideal 1 GOhm from the timer to AVDD made the operating point converge. A 10u/0.5u device copied from the keepers' PMOS diode, as the only source, let every corner converge, but its drain current rose to about 18 nA at slow_cold while the timer was low, the fast mode ended 0.7 ms after release in the recovery deck (1 nF, pulled to AVDD) and the slow mode then rang at 0.86 V, so the deck never came back; a 3u/0.5u copy still fell back at fast_hot. The 1u/150u source stays, and a 1u/0.5u copy beside it adds about 1 nA and the drain conductance: the zout deck's `ac` with no `op` before it converges at all three corners, and that recovery deck is back in 0.77 ms.

## 41. Level trigger inside the compliance window

At fast_hot the series rhigh is 151 kOhm and Gm2 reaches its knee at about 1.5 uA, so the level trigger sets in with IOUT only 0.23 V from VREF, inside the compliance window. With the trigger mirror at ten times, Gm1 had to carry about 0.6 nA of clamp current before the timer fell, port stood 20 mV from REF at that point and stepped back to 5 mV once the fast mode raised Gm1, and the compliance sweep read 93 kOhm across that step (151 kOhm elsewhere). The mirror now takes a hundred times the clamp current, so the fast mode sets in at about 50 pA, and the keepers were cut to about 6 pA so that their share stays a fifth of the timer's charge; the least impedance at fast_hot rose to 136 kOhm. At a hundred times, however, the fast-mode clamp current pulled the timer down at about 1 V/us and the recovery deck at slow_cold, 10 nF, pulled to AVDD, stopped with "timestep too small" at 10.5 ms; a device gated from the hold's NMOS bias now holds the drain to about 90 nA, and that deck recovers in 2.06 ms. At 0.45 uA the same limit still let the deck at fast_hot, 1 nF, pulled to AVSS, stop at the trigger 6.6 ms into the pull.

## 42. Hold step at a 100 us step limit

The hold_step deck's step limit was raised from 20 us to 100 us to shorten CI. At typical, 1 nF and the 10 us ramp the peak moved by 0.5 % and the run took two thirds of the time, but in the CI run at 6d22395 the deck at slow_cold, 100 nF and the 10 us ramp stopped at 1.83 ms with "timestep too small", where the fast mode fades. At 20 us and at 50 us the same deck ran through (0.318 V). The deck is back at 20 us.


## 43. Shorter transients in hold_step, hold_open and recovery

The hold_step deck spent most of its time in the tick source, which put about 4,400 steps into the first 10 us of the 10 us ramps, and in its 20 us limit over the whole 100 ms. It now has breakpoints every tramp/250 up to 30 % of the ramp and every tramp/1000 from there to its end (100 ns at least), every 50 us for 5 ms after the ramp, and a 100 us limit after that. The 24 runs took 704 s in place of 2146 s, the two known misses read 0.576615 and 0.719369 V as before, and the 1 nF peaks on the 10 us ramp came within 0.05 % of a run at a 1 us limit (the 20 us deck read 0.16 to 0.35 % high). These were tried and not kept:

| Change | Result |
|---|---|
| breakpoints every tramp/500 through the ramp | typical, 10 nF, 10 ms ramp stopped at the power-good trip (5.42 ms, timestep too small at node vref) |
| every tramp/250 throughout, nothing after the ramp, 200 us limit | fast_hot, 1 nF, 10 ms ramp stopped at the trip, and the 1 nF peaks read 0.2 to 0.95 % high |
| `itl4=40` | neither stopped run went through |
| 200 us or 500 us limit late in the run | the fast_hot 10 nF ring ratio moved by 3.8 % and 19 % |
| fine breakpoints ending 0.5 ms after power-good | 19 to 26 s a run, but the fast_hot 1 nF peak read 0.19 % high and the typical late figure 0.73 % high against a 2 us reference |

The hold_open deck keeps its 0.2 us step from the start of the burst to 20 us after it, with a 0.3 us limit elsewhere, about 22 steps a period at 150 kHz, so that method=gear does not damp an oscillation of the hold's inductance away (406 s to 322 s for the three runs). A 0.5 us limit gave the same figures but only 13 steps a period, and is not used. In the recovery deck a 100 us limit with 50 us breakpoints around the pull and the release stopped nine of its 12 runs at the hold's trigger 6.5 to 10.6 ms into the pull (timestep too small), so that deck keeps its 20 us limit.

## 44. Cost of the operating point

Half of CI's CPU time goes to operating points found by dynamic gmin stepping, 2,000 to 6,500 Newton iterations each. To measure it, 85 operating-point decks were cut from the run folders of the CI run at dd18714 (every bench and corner, references and conditions of the trim among them), each run alone with `set ngdebug`, which prints every gmin step. Main took 217,506 iterations and 10 of the decks fell back to the transient operating point. The steps pile up in three decades of gmin: 1e-11 (the hold's timer, held low by a hundred times the gmin current that the trigger's PMOS diode draws, until gmin falls under about 2.6e-11), 1e-8 (the power-good detector's 50 nA node good, then PG and PGB) and 1e-7 to 1e-6 (the bias, the core's bound comparators and the detector's input). Operating points taken with `.option rshunt` either side of a failing gmin showed which nodes moved there. The table gives the whole suite with blocks replaced by ideal parts, to show what each costs, and the detector variants that were tried.

| Variant | Iterations | Fallbacks |
|---|---|---|
| driver as on main | 217,506 | 10 |
| PG and PGB from ideal sources | 189,624 | 4 |
| the hold's timer held at its rest by an ideal source | 157,807 | 5 |
| the hold as a 220 kOhm resistor | 134,732 | 4 |
| the hold as a 220 kOhm resistor, PG and PGB ideal | 119,018 | 0 |
| detector with good pulled up by a PMOS gated from n1 | 229,740 | 17 |
| the same, hold as a resistor | 147,452 | 14 |
| good's pull-up at 5 nA, hold as a resistor | 155,259 | 11 |
| no hysteresis switch, hold as a resistor | 119,516 | 5 |

A stronger node good moves the detector's trip into the gmin range where the core's bias and comparators settle, and the fallbacks rise; a weaker one moves it later with no gain. Which decks fall back changes from variant to variant, so a variant is judged on the whole suite and never on a few decks. The detector stays as it is.

## 45. Hold timer that rests at AVSS

The timer and the trigger were redrawn so that the timer rests at AVSS, where gmin agrees with it, is preset to AVDD until power-good, and gates the fast current through an NMOS device, with the trigger taking the clamp current from a rest reference rather than from a PMOS diode whose gmin current it multiplies. Each variant was judged on the 85-deck suite of failure 44 (main: 217,506 iterations, 10 fallbacks). The best, 165,671 iterations and 6 fallbacks, is close to the 157,807 of the timer held at its rest, but fallbacks moved to other decks and an earlier variant (173,214 and 11) let the zout deck's plain `ac` fall back at typical. The trigger still fires on vc at a clamp, and the slow Gm1 can push only its 1.6 nA tail against the gmin pull on vc (about 1.6 nA at gmin 1e-9), so the fast mode still switches somewhere between gmin 1e-9 and 1e-11. The rows were run on the best variant after CI, at all three corners: hold_step into 1 nF on the 10 ms ramp rose to 0.591 V at typical, the fast_hot 10 ms power-up run stopped at the trip (timestep too small), and hold_open_settled at fast_hot rose from about 5e-6 to 1.78 mV. A resized sink mended those two but compliance_zout then read -109.6 kOhm at fast_hot (a step where the new trigger engages in the DC sweep) and the suite gave 205,608 iterations and 14 fallbacks. None is in the driver.

| Variant | Iterations | Fallbacks |
|---|---|---|
| first inverted timer | 248,532 | 13 |
| with a rest reference for the trigger | 214,067 | 17 |
| fast current gated by an NMOS from the timer | 173,214 | 11 |
| the same, resized | 165,671 | 6 |
| the same, another trigger level | 177,556 | 7 |

## 46. Lead-off of 30 ms with the sine running

The lead-off record (`make leadoff`, typical, 100 kHz sine, 10 pF of lead, then two 10 nF electrodes with 1 kOhm, on the circuit of d95e299, which this work leaves unchanged, 86 minutes) shows vc walking 26 mV/ms away from REF and standing at -0.410 V after 30 ms, inside the clamps (the least was -0.434 V), so the level trigger never fired and the fast mode did not start. After the reconnection IOUT - VREF peaked at 1.37 V and was still 0.68 V at the end of the run, 10 ms later, so the hold came back in its slow mode, as in the review's finding E2. No row holds this case yet, and it stands in signoff/pending.

## 47. Substrate taps only at the row ends

Every row of the drawn core had its taps at its two ends only, so the middle of a wide NMOS row lay far from any substrate tie: 24.9 um in the folding sinks' row and 22.3 um in the bound's NMOS pair row, over the 20 um of the kit's latch-up rule LU.b (the farthest point of any N+ active area outside NWell from a pSD tie), and 19.8 um in the compensation's NMOS row, with no margin. The layout run passed because the kit's KLayout deck flags only an N+ active area that touches no tie's 20 um reach at all. A substrate row whose NMOS would lie farther than 18 um from its end taps now has a tap between every two pieces, which keeps the matched rows mirror-symmetric, and the layout script stops when a single piece would still lie farther. The farthest point is now 17.45 um, in the compensation's NMOS row, and the core grew from 78.76 um to 79.88 um wide. The distances were measured on the GDS by a KLayout script that sampled every N+ active area on a 0.25 um grid, run once and not kept.

## 48. What the taps of failure 47 moved in the simulations

The CI run at 03528e9, the first with the taps, ended `SIGNOFF FAIL` in three benches, though the taps changed the extracted wiring by at most 1.3 fF between any two nets. Magic lists the core's devices in another order once the layout changes, and the kit's mismatch draws follow that order, so every fixed-seed sample became another draw (hold's offset at fast_hot, sample 2, read 35 mV before and 7.7 mV after). At fast_hot, sample 8, the hold bench's operating point failed gmin and source stepping, and the transient fallback left the timer at AVSS, so IOUT moved 2.05 mV before the sine and the bench refused the run; that is the operating point of failures 35 to 41, and hold_offset and hold_amplitude stand in signoff/pending with it. The 10 ms power-up run at slow_cold stopped at power-good's edge (timestep too small) with its 10 us step limit; the step is now held to 1 us, a fifth of that edge, and the nine power-up runs then ended (`signoff sim signoff/cirque_excite.toml powerup`), the 10 ms ones at 0.0021 uA at typical and slow_cold and 0.0183 uA at fast_hot, where the CI run read 0.0021 and 0.0186 uA at typical and fast_hot. hold_open fell back at fast_hot and read 0.204 mV peak-to-peak late, which signoff took for a figure in the wrong unit; the configuration now says that it is printed in mV. The same deck rerun with the timer saved shows the timer starting at AVSS and still rising through the late window (1.9 V at 1.5 ms, 3.1 V at 2.5 ms), so at fast_hot that figure is the fast mode fading and not the settled hold; it stands in signoff/pending as hold_open_fast_hot_state.
