#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model.tcl   Model parameters from transistors, model against them
# ----------------------------------------------------------------------------
#
# Command bench: tclsh benches/model.tcl
#
# The AC runs and the DC transient give the model's parameters, the 100 kHz
# transient the transistors' amplitude that the model is held to. Logs go to
# ngspice.log and model.log in SIGNOFF_DIR, so that stdout carries figures only.

set root [pwd]
set bench_name model
source [file join $root benches command_bench.tcl]
source [file join $root benches model_fit.tcl]

require_environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER}
set workdir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
if {![model_fit::finite $vdd]} {
    fail "supply '$vdd' is not a number"
}
set log [open [file join $workdir model.log] w]

# fits stop below the band where the extracted core's higher poles show
# The AC points fall at 10^(k/20) Hz, so the loop fit's last point is 4.47 MHz.
set loop_fit_to_hz     4.5e6
set zout_fit_to_hz     1e6
set loop_misfit_max_pct 2.5

# ----------------------------------------------------------------------------
# Transistor deck
# ----------------------------------------------------------------------------

set gain_file [file join $workdir gain.dat]
set admittance_file [file join $workdir admittance.dat]
file delete -force $gain_file $admittance_file

set deck [file join $workdir model.sp]
set fh [open $deck w]
deck_head $fh "model: Norton transfer, output admittance, DC current and amplitude" \
    "code=16 ramp0=1 tramp=10u ttrim=10n freq=1e5 vamp=0 voff=0 rload=1m"
set half [format %.6g [expr {$vdd / 2.0}]]
puts $fh [string map [list @GAIN@ $gain_file @ADMITTANCE@ $admittance_file @HALF@ $half] {
xdut   avdd 0 vin vref ibias trim4 trim3 trim2 trim1 trim0 iout cirque_excite
vsig   vin_s 0 dc {vdd/2+voff} ac 1 sin({vdd/2+voff} {vamp} {freq})
rsig   vin_s vin 1k
vlo    iout ld dc 0 ac 0
rload  ld ret {rload}
.csparam trim_set4={vdd*bit4} trim_set3={vdd*bit3} trim_set2={vdd*bit2} trim_set1={vdd*bit1} trim_set0={vdd*bit0}
.option method=gear reltol=1e-4

.control
set width=200
op
source benches/trim_check.ctl

* Norton transfer
* The harness's 100 Ohm return stays in series with the short, 0.03% of
* the output impedance, and is left in.
ac dec 20 1k 10meg
let gain_re = real(i(vlo)/v(vin))
let gain_im = imag(i(vlo)/v(vin))
wrdata @GAIN@ gain_re gain_im

* output admittance, current into IOUT
alter vsig acmag = 0
alter vlo acmag = 1
ac dec 20 1k 10meg
let admittance_re = real(-i(vlo))
let admittance_im = imag(-i(vlo))
wrdata @ADMITTANCE@ admittance_re admittance_im

* DC output current
tran 20n 20u 0 50n
let dc_end = time[length(time) - 1]
meas tran dc_current avg i(vlo) from=15u to=20u
echo "run_dc_end_s = $&dc_end"
echo "run_dc_current_a = $&dc_current"

* amplitude at 100 kHz into 1 kOhm
alterparam vamp=0.2
alterparam rload=1k
reset
destroy all
save i(vlo)
tran 25n 25u 0 25n
let amp_end = time[length(time) - 1]
let amp_freq = 1e5
let amp_from = 5u
let amp_to = 25u
source benches/amplitude.ctl
echo "run_amp_end_s = $&amp_end"
echo "run_amplitude_a = $&amp_value"

* current bound, VIN at either rail into 1 kOhm
alterparam vamp=0
alterparam voff=@HALF@
reset
destroy all
save i(vlo)
tran 50n 20u 0 50n
let source_end = time[length(time) - 1]
meas tran bound_source avg i(vlo) from=15u to=20u
echo "run_source_end_s = $&source_end"
echo "run_bound_source_a = $&bound_source"
alterparam voff=-@HALF@
reset
destroy all
save i(vlo)
tran 50n 20u 0 50n
let sink_end = time[length(time) - 1]
meas tran bound_sink avg i(vlo) from=15u to=20u
echo "run_sink_end_s = $&sink_end"
echo "run_bound_sink_a = $&bound_sink"

* IOUT open, VIN at either peak
alterparam voff=0.2
alterparam rload=1e12
reset
destroy all
save v(iout) v(vref)
tran 50n 20u 0 50n
let open_end = time[length(time) - 1]
let open_swing = v(iout) - v(vref)
meas tran open_high avg open_swing from=15u to=20u
echo "run_open_high_end_s = $&open_end"
echo "run_open_high_v = $&open_high"
alterparam voff=-0.2
reset
destroy all
save v(iout) v(vref)
tran 50n 20u 0 50n
let open_end = time[length(time) - 1]
let open_swing = v(iout) - v(vref)
meas tran open_low avg open_swing from=15u to=20u
echo "run_open_low_end_s = $&open_end"
echo "run_open_low_v = $&open_low"
.endc
.end}]
close $fh

if {[catch {exec ngspice -b $deck > [file join $workdir ngspice.log] 2>@1} message]} {
    fail "ngspice failed, see ngspice.log: [lindex [split $message \n] 0]"
}

# ----------------------------------------------------------------------------
# Transistor figures
# ----------------------------------------------------------------------------

set fh [open [file join $workdir ngspice.log] r]
set spice_text [read $fh]
close $fh
foreach line [split $spice_text \n] {
    if {[regexp -nocase {error|aborted|too small} $line]} {
        fail "ngspice: [string trim $line]"
    }
}

if {[value_in $spice_text run_dc_end_s ngspice] < 19.9e-6 || [value_in $spice_text run_amp_end_s ngspice] < 24.9e-6} {
    fail "a transient stopped short"
}
foreach name {run_source_end_s run_sink_end_s run_open_high_end_s run_open_low_end_s} {
    if {[value_in $spice_text $name ngspice] < 19.9e-6} {
        fail "a transient stopped short ($name)"
    }
}
set dc_current [value_in $spice_text run_dc_current_a ngspice]
set transistor_amplitude [value_in $spice_text run_amplitude_a ngspice]
set bound_source [value_in $spice_text run_bound_source_a ngspice]
set bound_sink [expr {-[value_in $spice_text run_bound_sink_a ngspice]}]
set open_high [value_in $spice_text run_open_high_v ngspice]
set open_low [expr {-[value_in $spice_text run_open_low_v ngspice]}]

if {[catch {
    set loop [model_fit::closed_loop [model_fit::read_response $gain_file] $loop_fit_to_hz $loop_misfit_max_pct]
    set output [model_fit::output_impedance [model_fit::read_response $admittance_file] $zout_fit_to_hz]
} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------

# The bounds are the core's currents with VIN at a rail, so the 1 kOhm
# load's share in R_OUT_OHM is put back. The compliance window is the one over
# which compliance_zout holds the output impedance. Each fall is the span past
# the window that puts the model's open-load voltage where the transistors'
# is, with the core current of a 200 mV peak at code 16.
set gain [expr {[dict get $loop gain] * 10e3}]
set r_out [dict get $output r_out_ohm]
set compliance 0.5
if {!($bound_source > 0.0 && $bound_sink > 0.0)} {
    fail "the current bound is not positive both ways ($bound_source A, $bound_sink A)"
}
set bound_source_core [expr {$bound_source * (1.0 + 1e3 / $r_out)}]
set bound_sink_core [expr {$bound_sink * (1.0 + 1e3 / $r_out)}]
set core_high [expr {min($gain / 10e3 * 0.2 + $dc_current, $bound_source_core)}]
set core_low [expr {min($gain / 10e3 * 0.2 - $dc_current, $bound_sink_core)}]
foreach {side swing core} [list high $open_high $core_high low $open_low $core_low] {
    if {!($swing > $compliance && $swing < $r_out * $core)} {
        fail "open IOUT $side at $swing V from VREF, outside $compliance V to [expr {$r_out * $core}] V"
    }
    set fall($side) [expr {($swing - $compliance) / (1.0 - $swing / ($r_out * $core))}]
}

# GAIN is the transfer at code 16 times R_SEL's nominal 10 kOhm
set parameters [list \
    SUPPLY_V  $vdd \
    GAIN      $gain \
    I_DC_A    $dc_current \
    F_LOOP_HZ [dict get $loop f_loop_hz] \
    Q_LOOP    [dict get $loop q_loop] \
    T_ZERO_S  [dict get $loop t_zero_s] \
    R_OUT_OHM [dict get $output r_out_ohm] \
    C_OUT_F   [dict get $output c_out_f] \
    I_BOUND_SOURCE_A $bound_source_core \
    I_BOUND_SINK_A   $bound_sink_core \
    COMPLIANCE_V     $compliance \
    FALL_HIGH_V      $fall(high) \
    FALL_LOW_V       $fall(low)]

set fh [open [file join $workdir cirque_excite_params.svh] w]
puts $fh "// cirque_excite_params.svh   Model parameters at $::env(SIGNOFF_CORNER)"
puts $fh "// Written by benches/model.tcl from the transistor runs of this corner."
foreach {name value} $parameters {
    puts $fh [format "localparam real %-16s = %.8g;" $name $value]
    puts $log [format "%-16s = %.8g" $name $value]
}
close $fh
puts $log [format "closed loop fit: largest misfit %.3f%% up to %g Hz" [dict get $loop error_pct] $loop_fit_to_hz]
puts $log [format "transistors: amplitude %.6g A, DC current %.4g A" $transistor_amplitude $dc_current]

# ----------------------------------------------------------------------------
# Model testbench
# ----------------------------------------------------------------------------

set simulation [file join $workdir tb_cirque_excite.vvp]
if {[catch {exec iverilog -g2012 -I $workdir -o $simulation \
        [file join $root model cirque_excite.sv] [file join $root model tb_cirque_excite.sv] 2>@1} message]} {
    puts $log $message
    fail "iverilog failed: [lindex [split $message \n] 0]"
}
if {[catch {exec vvp -n $simulation +code=16 +freq_hz=1e5 +rload_ohm=1e3 2>@1} model_text]} {
    puts $log $model_text
    fail "model testbench failed: [lindex [split $model_text \n] 0]"
}
puts $log $model_text
if {![regexp -line {^tb_cirque_excite: PASS$} $model_text]} {
    fail "model testbench did not pass"
}

foreach name {amplitude_ua zout_1meg_kohm offset_ua clip_source_ua clip_sink_ua open_high_v open_low_v} {
    set model($name) [value_in $model_text $name "model testbench"]
}
set error_pct [expr {abs($model(amplitude_ua) * 1e-6 / $transistor_amplitude - 1) * 100}]

puts [format "error_pct = %.4f" $error_pct]
puts [format "amplitude_ua = %.4f" $model(amplitude_ua)]
puts [format "zout_1meg_kohm = %.2f" $model(zout_1meg_kohm)]
puts [format "offset_ua = %.5f" $model(offset_ua)]
puts [format "transistor_amplitude_ua = %.4f" [expr {$transistor_amplitude * 1e6}]]
puts [format "bound_source_ua = %.3f" [expr {$bound_source * 1e6}]]
puts [format "bound_sink_ua = %.3f" [expr {$bound_sink * 1e6}]]
puts [format "model_clip_source_ua = %.3f" $model(clip_source_ua)]
puts [format "model_clip_sink_ua = %.3f" [expr {-$model(clip_sink_ua)}]]
puts [format "open_high_v = %.4f" $open_high]
puts [format "open_low_v = %.4f" $open_low]
puts [format "model_open_high_v = %.4f" $model(open_high_v)]
puts [format "model_open_low_v = %.4f" [expr {-$model(open_low_v)}]]
close $log
exit 0
