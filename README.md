# cirque-excite

cirque-excite is a trimmed excitation current driver hard macro in IHP SG13G2 for the bioimpedance channel of a wearable body-composition chip. A 200 mV peak sine on VIN about the mid-rail reference VREF leaves IOUT as a 20 µA peak current, with a high output impedance up to the top of the beta-dispersion band. The amplitude is set by a 5-bit rppd trim ladder, trimmed once on the tester. All devices are sg13_hv MOS, rppd, rhigh and cap_cmim from the kit, on one 3.0 to 3.6 V supply from -20 to 85 C.

The driver is a second-generation current conveyor (CCII) whose conveyed Z output is IOUT. A folded-cascode OTA forces the voltage at the selected ladder tap to VIN, so the current in the ladder below the tap is (VIN - VREF) / R_SEL. The CCII's class-AB output devices supply that current at X, and cascoded replicas on the same gates copy it to Z. Both output gates take the OTA's output current directly, with a floating class-AB pair between them that stays in strong inversion over the whole swing. The loop is compensated by Miller capacitors on a copy of the output stage that drives its own rppd load to VREF, so no compensation current flows into X or is copied to IOUT. The tap is sensed through a transmission-gate tree that carries no current (Kelvin sensing), so the switches' resistance does not enter the amplitude.

## 1. Block diagram

The OTA and the CCII, with the current bound, are drawn as one cell, excite_core. The bias block, the ladder, the hold circuit excite_hold, the power-good detector excite_pgood and the output steering excite_steer are schematics. excite_hold, a 220 kOhm rhigh in series with a gyrator inductor of about 450 H to VREF, gives IOUT its DC path when the electrodes block DC, and the bound holds |IOUT| under about 44 µA when VIN sits past its range (section 8). Until the bias and the supply let the core work, excite_pgood keeps PG low, excite_steer sends the core's Z current to VREF instead of IOUT, and the hold's fast-mode timer is held at its start. VREF returns both the ladder's current and the compensation copy's, about three times the signal current (83 µA peak at code 0 with rppd at bcs, design review record, section 3.1), so it needs a source of 10 Ohm or less. The fixed error that such a source adds is taken out by the trim.

```
             +------------------------------------------+  Z   +-------------+
  VIN ------>| INP            excite_core               |----->| excite_steer|---+--> IOUT
             |  folded-cascode OTA -> Y, ng              |      |  PG: IOUT   |   |
      +----->| INN  class-AB control, output devices     |      |  else: VREF |  excite_hold
      |      |      compensation copy -> REF             |      +------+------+   |
      |      +-------------------+-----------------------+             |          |
      |                          | X                                   PG, PGB    |
      |      +-------------------+-----------------------+             |          |
      +------| SENSE    excite_ladder          TOP        |      +------+------+   |
             |  tap tree <- TRIM4..TRIM0                  |      | excite_pgood|   |
             |                                 REF -------+------+-------------+---+--- VREF
             +--------------------------------------------+
  IBIAS ---> excite_bias ---> VBP VCP VCN VBN (core, hold, power-good)
```

## 2. Pins

The macro has eleven pins. TRIM4..TRIM0 are static while the driver runs. IOUT's compliance is the range of V(IOUT) over which the output keeps at least 100 kOhm of incremental output impedance (row compliance_zout).

| Pin | Direction | Range | Nominal | Function |
|---|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | 3.3 V | positive supply, supply current in section 3 |
| AVSS | ground | 0 V | 0 V | ground and substrate |
| VIN | input | VREF ± 200 mV peak, 10 kHz to 1 MHz | VREF ± 200 mV | excitation voltage, from 1 kOhm or less |
| VREF | input | AVDD / 2 | 1.65 V | mid-rail reference and ladder return, from 10 Ohm or less, carries up to 83 µA peak (design review record, section 3.1). It must be at AVDD / 2 whenever AVDD and IBIAS are up, because power-good does not watch VREF. |
| IBIAS | input | 8 to 12 µA | 10 µA | bias current sunk by the macro |
| TRIM4..TRIM0 | input | 0 or AVDD | code 16 | trim code, AVDD-level CMOS, TRIM4 is the most significant bit |
| IOUT | output | VREF ± 0.5 V (compliance) | 20 µA peak | excitation current, (VIN - VREF) / R_SEL |

## 3. Results

The table below lists every row of the specification and the project's own rows. Typical is the figure at typical (tt, 3.3 V, 27 C), or the median where typical gives several codes, conditions, frequencies or samples. Worst is taken over the three corners (typical, slow_cold: ss, 3.0 V, -20 C, fast_hot: ff, 3.6 V, 85 C) and over ten fixed-seed mismatch samples where the row has them. Every figure was made by `signoff run signoff/cirque_excite.toml` in the CI run of 2026-12-24 at commit bc83ed9, on the extracted layout of excite_core (capacitance only) with excite_bias, excite_ladder, excite_hold, excite_pgood, excite_steer and the top level as schematics. zout_1meg_core comes from `signoff run signoff/excite_core.toml` and the model rows from the real-number model, both in the same run. ladder_middle comes from the later CI run at eb8a70c of section 7, which has the same circuits.

| Row | Limit | Typical | Worst | Where | Netlist |
|---|---|---|---|---|---|
| amplitude_trimmed | at most 3 % | 0.28 % | 0.69 % | typical, 85 C, 3.6 V | extracted core |
| untrimmed_spread (reported) | none | -0.87 % | -8.9 to +8.6 % | over corners | extracted core |
| zout_1meg | at least 100 kOhm | 1419 kOhm | 1350 kOhm | slow_cold | extracted core |
| zout_1meg_core (core configuration) | at least 100 kOhm | | 1350 kOhm | slow_cold | extracted core |
| zout_5meg (stretch) | at least 50 kOhm | 292 kOhm | 278 kOhm | slow_cold | extracted core |
| thd_1meg | at most -40 dBc | -54.2 dBc | -53.5 dBc | fast_hot, trimmed code | extracted core |
| phase_margin | at least 55 deg | 77.0 deg | 72.7 deg | fast_hot, code 31, vin_dc +0.2 V | extracted core |
| dc_output_current | at most 1 µA | 0.13 µA | 0.27 µA | fast_hot | extracted core |
| supply_current | at most 730 µA | 247 µA | 247 µA | typical, 100 kHz | extracted core |
| function_typical | at most 3 % | 0.23 % | 1.59 % | typical, 1 MHz | extracted core |
| function_corners | at most 15 % | 0.90 % | 9.2 % | slow_cold, 1 MHz | extracted core |
| model_agreement | at most 2 % | 0.0058 % | 0.0091 % | slow_cold | model against extracted core |
| flatness (stretch) | at most 0.5 dB | 0.12 dB | 0.14 dB | fast_hot | extracted core |
| hold_offset (project) | at most 0.45 V | 0.008 V | 0.076 V | slow_cold | extracted core |
| hold_amplitude (project) | at most 15 % | 0.87 % | 8.9 % | slow_cold | extracted core |
| gain_margin (project) | at least 10 dB | 17.1 dB | 15.1 dB | slow_cold, code 31, vin_dc +0.2 V | extracted core |
| x_range (project) | at least 0.3 V | | 0.370 V | slow_cold, code 0 | extracted core |
| tail_headroom (project) | at least 0.2 V | | 0.41 V | slow_cold | extracted core |
| ladder_tc (project) | within 170 ppm/K | -0.6 ppm/K | -16.8 ppm/K | fast_hot | ladder schematic |
| ladder_middle (project) | 9.7 to 10.3 kOhm | 9.99 kOhm | | typical only | ladder schematic |
| powerup_glitch (project) | at most 20 µA | 0.14 µA | 0.16 µA | slow_cold, IBIAS ramped with AVDD | extracted core |
| powerup_current (project) | at most 1 µA | 0.006 µA | 0.157 µA | slow_cold, 10 µs ramp | extracted core |
| compliance_zout (project) | at least 100 kOhm | 195 kOhm | 127 kOhm | fast_hot, code 0, VIN at VREF + 0.2 V | extracted core |
| model_amplitude (project) | 19.4 to 20.6 µA | 19.95 µA | 19.95 µA | typical only | model |
| overrange_current (project) | at most 50 µA | 36.2 µA | 43.3 µA | fast_hot, code 0, 100 Ohm | extracted core |
| linearity_250mv (project) | at most 0.5 % | 0.0028 % | 0.0031 % | fast_hot, 100 kHz | extracted core |
| zout_10k (project) | at least 5000 kOhm | 28,615 kOhm | 26,727 kOhm | slow_cold | extracted core, hold schematic |
| zout_100k (project) | at least 10000 kOhm | 14,667 kOhm | 14,036 kOhm | slow_cold | extracted core, hold schematic |
| zout_1meg_hold (project) | at least 1000 kOhm | 1419 kOhm | 1350 kOhm | slow_cold | extracted core, hold schematic |
| load_100k (project) | within 0.3 % | -0.029 % | -0.031 % | fast_hot | extracted core |
| load_10k (project) | within 0.5 % | -0.014 % | -0.024 % | fast_hot | extracted core |
| noise_10k (project, .noise, with the load's noise) | at most 10 pA/rtHz | 8.77 | 9.46 | fast_hot | extracted core |
| hold_impedance (project) | at least 20 MOhm | 26.0 MOhm | 24.6 MOhm | slow_cold | hold schematic |
| hold_capacitance (project) | at most 30 fF | 28.8 fF | 29.0 fF | slow_cold | hold schematic |
| hold_step_excursion (project) | at most 0.45 V | 0.23 V | 0.72 V | fast_hot, 1 nF, 10 ms ramp (missed, pending) | extracted core |
| hold_step_ringing (project) | at most 0.5 | 0 | 0.033 | fast_hot, 10 nF, 10 µs ramp | extracted core |
| hold_open_settled (project) | at most 10 mV | 7.1e-6 mV | 7.1e-6 mV | typical | extracted core |
| hold_recovery (project) | at most 5 ms | 1.57 ms | 2.69 ms | fast_hot, 10 nF, pulled to AVSS | extracted core |

### 3.1 Mismatch samples on the bound

The two rows below hold the bound's tightest cases over ten fixed-seed mismatch samples, in the same run.

| Row | Limit | Worst | Where |
|---|---|---|---|
| overrange_mismatch (project) | at most 50 µA | 43.78 µA | fast_hot, code 0, 100 Ohm |
| linearity_mismatch (project) | at most 0.5 % | 0.0109 % | fast_hot, 100 kHz |

Every row is met except hold_step_excursion into 1 nF on the 10 ms supply ramp, which stands in signoff/pending with three recorded attempts (doc/failures.md, failures 32 and 39). The CI run at 03528e9, the first on the layout with the taps of section 4, drew other mismatch samples, because the kit's draws follow the order of the devices in the core's extraction. In that run hold_offset and hold_amplitude gave no value at fast_hot, sample 8, where Newton did not find the operating point and the bench refused the transient fallback's unsettled start, and both stand in signoff/pending with operating_point_fallback (doc/failures.md, failure 48). What is not built or not met yet is listed in signoff/pending, which CI prints. The crossing and mismatch runs of the design review record, sections 4 and 5, were made before the current bound and the hold. Only the loop at the fastest crossing was run again with the power-good detector, the steering and the clamped hold in place (65.7 deg and 14.0 dB at code 31, VIN at VREF + 0.2 V, `signoff sim crossing/crossing.toml loop --corner fastest_loop`). The datasheet, doc/datasheet.md, gives these figures with the typical curves, the trim procedure and the real-number model. Its curves and the model's records still come from runs on the design before the bound and the hold.

## 4. Layout

excite_core is drawn by layout/excite_core.py from the kit's PCells and measures 79.88 µm by 565.11 µm (45,141 µm², as `make layout` printed it at commit 02413e2). The input pair, the folding sinks and the load mirror are common-centroid, and each output device is interleaved with its Z replica with dummies at the row ends. Guard rings surround the input pair and both halves of the output stage. The bound's threshold resistors are interleaved legs in a mirror-symmetric order, its comparator and mirror pairs are common-centroid, and its two 3 pF MIMs stand over the threshold and pair rows. Every row that has taps of its own has one at each end (the input pair and the output stage have their guard rings instead), and a substrate row whose NMOS would lie farther than 18 µm from those taps has a tap between every two pieces as well, against the 20 µm of the kit's latch-up rule LU.b; the farthest point of an NMOS active area from a substrate tie is 17.45 µm, in the compensation's NMOS row, as measured once on the GDS of 02413e2 (doc/failures.md, failure 47). `signoff run signoff/excite_core.toml` at 02413e2 found no DRC error, an LVS match of 60 devices and 11 ports and 1791 fF of wiring, and extracts the capacitance that the models configuration then simulates. The figures of section 3 were simulated with the layout before those middle taps, whose extraction by `signoff run signoff/excite_core.toml --only pex,spec` at 4cc3e4b had 1787 fF of wiring and differed by at most 1.3 fF between any two nets; zout_1meg_core read 1350.2 kOhm at slow_cold with either. The picture below is made by `make picture`.

![excite_core layout](doc/excite_core_layout.png)

## 5. Set-up

Two commands serve day to day.

| Command | What it does |
|---|---|
| `make` | runs the main bench (function) at typical and prints its figures |
| `make test` | prints signoff/pending, builds the layout, then runs the tests in tests/ with pytest and `signoff run` on each configuration in signoff/, three at a time, so that the short ones run beside the long models configuration |

The project needs `signoff`, the sign-off tool installed on this machine, together with ngspice, KLayout, Icarus Verilog and the IHP SG13G2 kit under PDK_ROOT. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. While rows or parts stand in signoff/pending, the run ends `SIGNOFF OPEN`.

Further targets are `make layout` (the GDS and its picture under build/layout), `make picture` (copies the picture to doc/) and `make generated` (rewrites the generated bench files from their generators). The runs outside CI are `make crossing` and `make mismatch` (design review record, sections 4 and 5), `make plots` (the datasheet's curves in doc/plots, which installs matplotlib from PyPI first), and the model's records `make model-codes`, `make model-frequency` and `make trim-yield` (doc/records). `make plots PLOTS=impedance` draws one curve alone (any of transfer, impedance, loop_gain, distortion, trim_spread and ladder_law) and prints its figures, leaving doc/plots/curves.txt as it was.

## 6. Files

The sources are arranged as follows.

| Folder | Contents |
|---|---|
| circuit/ | one hand-written SPICE subcircuit a block, and the top level cirque_excite |
| layout/ | the KLayout script that draws excite_core |
| benches/ | ngspice decks, the Tcl trim, THD and model benches, the Cole load and its generator |
| model/ | the real-number SystemVerilog model and its self-checking testbench |
| crossing/ | the configurations and Tcl scripts of the crossing and mismatch runs |
| plots/ | the script, configuration and decks that make the datasheet's curves |
| records/ | the configuration and Tcl script of the model's records |
| trim/ | the production trim procedure, excite_trim.py |
| signoff/ | the sign-off configurations, the copies of the locked limits, the pending list |
| tests/ | pytest tests, their inputs in tests/cases/, the planted faults in tests/faults/ |
| doc/ | the datasheet with its curves (doc/plots), the model's records (doc/records), the design review record, the design failures met on the way, the layout picture |

## 7. CI

.ci/run installs make, patch, Tcl and tcllib from Debian and pytest from PyPI, installs Debian's Icarus Verilog if the machine has none, checks that ngspice, KLayout, signoff, iverilog and vvp are on the machine, then calls `make test`. The final CI run of 2026-12-24, at commit eb8a70c, was made by .ci/run in a fresh clone with an empty HOME on the 8-core machine, with shared/ beside it. It exited 0 after 1859 s, of which `make test` took 1854 s, still above the 20 minutes aimed at. pytest gave 155 passed. `signoff run signoff/cirque_excite.toml` ended `SIGNOFF OPEN`: 35 of 36 spec items met in 1813 s with hold_step_excursion on the pending list (0.577 V at typical and 0.719 V at fast_hot, as before), both planted faults caught in 37 s, and ten benches noted with operating points from the transient fallback. `signoff run signoff/excite_core.toml` ended `SIGNOFF PASS`. After that run the documents, signoff/pending, the core's substrate taps (section 4), the power-up bench's step limit and the unit given for hold_open's figure changed (doc/failures.md, failures 47 and 48).

The hold_step, hold_open and loop benches were shortened and the ladder fault now runs the ladder bench (doc/failures.md, failure 43), which took about 1,800 s of CPU out of those benches, but the other benches ran slower beside the short configuration and pytest, and the spec stage used 14,100 s of CPU against 13,900 s before. Half of it is operating points found by gmin stepping (failure 44). The table below gives the benches that took the most CPU time in the run at eb8a70c, from the times of their run folders.

| Bench | Runs | CPU time | Longest run |
|---|---|---|---|
| trim | 120 | 4705 s | 127 s (typical, -20 C, 3.6 V, sample 8) |
| overrange | 22 | 1590 s | 165 s (typical, code 31, 100 Ohm) |
| dc | 33 | 1181 s | 60 s (typical, sample 7) |
| hold | 30 | 988 s | 87 s (typical, sample 3) |
| hold_step | 24 | 863 s | 75 s (slow_cold, 1 uF, 10 ms ramp) |

## 8. Current bound, hold circuit and power-good

The bound watches the compensation copy's output, which stands at the stage's net drive times the ladder's resistance, with two window comparators at VREF +- 0.262 of the half supply. Outside the window a proportional-plus-integral injector drives the gate of the conducting output device and beats the OTA, so the bound follows rppd as R_SEL does and not IBIAS. It follows the supply too. At the start of a fault the current overshoots to about 100 µA for 0.5 µs before the integrator takes hold (the overrange deck at fast_hot, code 0, 1 kOhm, in the run at 35da040); no row bounds that overshoot.

The hold is a 220 kOhm rhigh in series with a lossless gyrator inductor of about 450 H. Two subthreshold clamps bound its integrator node within about 0.5 V of VREF, the knee of the correction transconductor, and their current drains the fast-mode timer, so the fast mode (inductance about thirty times lower) runs while the integrator sits on a clamp and for about 2 ms after power-good, and fades out without a switch. The power-good detector excite_pgood rises once the bias current flows and the supply covers one V_SG, an rppd drop and one V_GS, with hysteresis. Until then excite_steer sends the core's Z current to VREF and the hold's timer is held at its start. Their design is in the design review record, section 8.

In the CI run at bc83ed9 (section 3), power-good held IOUT within 0.157 µA of zero on supply ramps of 10 µs, 1 ms and 10 ms (powerup_current), the hold came back within 0.45 V of VREF 0.20 to 2.69 ms after IOUT was pulled to a rail for 20 ms (hold_recovery, 36 to 40 ms before the clamps), and the zout deck's `ac`, with no `op` before it and ngspice's default gmin, measured the slow mode at every corner (at least 26.7 MOhm at 10 kHz). dc_output_current is at most 0.27 µA, phase_margin at least 72.7 deg, thd_1meg at most -53.5 dBc and supply_current 247.4 µA. The drawn core is unchanged and measures 78.76 µm by 565.11 µm. Still open, and listed in signoff/pending: the hold step into 1 nF on a 10 ms supply ramp, which peaks at 0.72 V because power-good rises at 1.4 to 2.2 V of supply, where the hold cannot yet sink the 1 µA error; the hold's offset term at fast_hot; the model's output admittance; the operating points that still come only from ngspice's transient fallback, in 38 of the 120 trim runs and in some runs of the other benches that signoff/pending names; and the recovery after a lead-off, where the lead-off record (`make leadoff`, typical) leaves IOUT - VREF at 0.68 V 10 ms after the reconnection.
