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
    "code=16 ramp0=1 tramp=10u ttrim=10n freq=1e5 vamp=0 rload=1m"
puts $fh [string map [list @GAIN@ $gain_file @ADMITTANCE@ $admittance_file] {
xdut   avdd 0 vin vref ibias trim4 trim3 trim2 trim1 trim0 iout cirque_excite
vsig   vin_s 0 dc {vdd/2} ac 1 sin({vdd/2} {vamp} {freq})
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
set dc_current [value_in $spice_text run_dc_current_a ngspice]
set transistor_amplitude [value_in $spice_text run_amplitude_a ngspice]

if {[catch {
    set loop [model_fit::closed_loop [model_fit::read_response $gain_file] $loop_fit_to_hz $loop_misfit_max_pct]
    set output [model_fit::output_impedance [model_fit::read_response $admittance_file] $zout_fit_to_hz]
} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------

# GAIN is the transfer at code 16 times R_SEL's nominal 10 kOhm
set parameters [list \
    SUPPLY_V  $vdd \
    GAIN      [expr {[dict get $loop gain] * 10e3}] \
    I_DC_A    $dc_current \
    F_LOOP_HZ [dict get $loop f_loop_hz] \
    Q_LOOP    [dict get $loop q_loop] \
    T_ZERO_S  [dict get $loop t_zero_s] \
    R_OUT_OHM [dict get $output r_out_ohm] \
    C_OUT_F   [dict get $output c_out_f]]

set fh [open [file join $workdir cirque_excite_params.svh] w]
puts $fh "// cirque_excite_params.svh   Model parameters at $::env(SIGNOFF_CORNER)"
puts $fh "// Written by benches/model.tcl from the transistor runs of this corner."
foreach {name value} $parameters {
    puts $fh [format "localparam real %-9s = %.8g;" $name $value]
    puts $log [format "%-9s = %.8g" $name $value]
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

foreach name {amplitude_ua zout_1meg_kohm offset_ua} {
    set model($name) [value_in $model_text $name "model testbench"]
}
set error_pct [expr {abs($model(amplitude_ua) * 1e-6 / $transistor_amplitude - 1) * 100}]

puts [format "error_pct = %.4f" $error_pct]
puts [format "amplitude_ua = %.4f" $model(amplitude_ua)]
puts [format "zout_1meg_kohm = %.2f" $model(zout_1meg_kohm)]
puts [format "offset_ua = %.5f" $model(offset_ua)]
puts [format "transistor_amplitude_ua = %.4f" [expr {$transistor_amplitude * 1e6}]]
close $log
exit 0
