#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# trimmed.tcl   Production trim, then a run at the condition
# ----------------------------------------------------------------------------
#
# Command bench: tclsh benches/trimmed.tcl trim|thd
#
# One ngspice process holds one mismatch sample. The reference run is taken at
# 27 C, 3.3 V and code 16, 100 kHz into 1 kOhm, as on the tester, and
# trim/excite_trim.py turns its reading into a code. The run at the condition
# then takes the corner's supply and temperature from the sign-off header:
#   trim  amplitude error at 100 kHz into 1 kOhm, after trim and before it
#   thd   THD at 1 MHz into 5 kOhm, by ngspice's fourier, at the trimmed code
# Only figures go to stdout. The ngspice log is ngspice.log in SIGNOFF_DIR.

set root [pwd]
set started [clock milliseconds]
set bench_name trimmed
source [file join $root benches command_bench.tcl]
source [file join $root benches fourier_thd.tcl]
set mode [lindex $argv 0]
if {$mode ni {trim thd}} {
    puts stderr "trimmed: usage: tclsh benches/trimmed.tcl trim|thd"
    exit 2
}

require_environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER}
set workdir $::env(SIGNOFF_DIR)
set condition_vdd $::env(SIGNOFF_VDD)
set condition_temp $::env(SIGNOFF_TEMP)
foreach value [list $condition_vdd $condition_temp] {
    if {![string is double -strict $value]} {
        fail "condition '$value' is not a number"
    }
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

set deck [file join $workdir trimmed.sp]
set fh [open $deck w]
deck_head $fh "trimmed: reference at 27 C and 3.3 V, then the condition" \
    "code=16 ramp0=1 tramp=10u ttrim=10n freq=1e5 rload=1k"
puts $fh {xdut   avdd 0 vin vref ibias trim4 trim3 trim2 trim1 trim0 iout cirque_excite
vsig   vin_s 0 dc {vdd/2} sin({vdd/2} 0.2 {freq})
rsig   vin_s vin 1k
vlo    iout ld 0
rload  ld ret {rload}
.option method=gear reltol=1e-4
.end}
close $fh

# ----------------------------------------------------------------------------
# ngspice in pipe mode
# ----------------------------------------------------------------------------

set log [open [file join $workdir ngspice.log] w]
if {[catch {open |[list ngspice -p $deck 2>@1] r+} spice]} {
    fail "ngspice does not start: $spice"
}
fconfigure $spice -buffering line
set marker 0

# sends commands and returns the output up to a marker
proc converse {commands} {
    global spice log marker
    incr marker
    set tag "@@trimmed_done_$marker"
    foreach command $commands {
        puts $spice $command
    }
    puts $spice "echo $tag"
    flush $spice
    set text {}
    while {1} {
        if {[gets $spice line] < 0} {
            fail "ngspice ended before $tag"
        }
        puts $log $line
        if {[string trim $line] eq $tag} {
            break
        }
        if {[regexp -nocase {error|aborted|too small} $line]} {
            fail "ngspice: [string trim $line]"
        }
        append text $line \n
    }
    return $text
}

proc value_of {text name} {
    if {![regexp -line "^$name = (\\S+)" $text -> value] || ![string is double -strict $value]} {
        fail "no value for $name"
    }
    return $value
}

# one transient; returns the amplitude of the load current in A
# The amplitude runs take 100 steps a period, which moved the amplitude by
# 0.005 % against 400 steps at half the time. THD keeps 400 for its harmonics.
proc run_point {vdd temp code freq rload {steps 400} {extra {}}} {
    set period [expr {1.0 / $freq}]
    set settle [expr {$freq < 5e5 ? 5e-6 : 4e-6}]
    set tstop [expr {$settle + 2 * $period}]
    set tstart [expr {$tstop - 2 * $period}]
    # sin(w t) from t = 0 is the source's own phase
    set tmax [expr {$period / $steps}]
    set commands [list \
        "alterparam vdd=$vdd" "alterparam code=$code" \
        "alterparam freq=$freq" "alterparam rload=$rload" \
        "reset" "option temp=$temp" \
        "destroy all" "save i(vlo)" \
        "tran $tmax $tstop 0 $tmax" \
        "let amp_freq = $freq" "let amp_from = $tstart" "let amp_to = $tstop" \
        "source benches/amplitude.ctl" \
        "print amp_value"]
    set text [converse [concat $commands $extra]]
    return [list [value_of $text amp_value] $text]
}

# ----------------------------------------------------------------------------
# Reference and trim
# ----------------------------------------------------------------------------

converse {"set width=200"}
lassign [run_point 3.3 27 16 1e5 1k 100] reference
set reading [format "code=16 amplitude_ua=%.4f" [expr {$reference * 1e6}]]
set reading_file [file join $workdir reading.txt]
set fh [open $reading_file w]
puts $fh $reading
close $fh
puts $log "reading: $reading"
if {[catch {exec python3 [file join $root trim excite_trim.py] $reading_file 2>@1} code]} {
    fail "trim procedure refused '$reading': $code"
}
set code [string trim $code]
if {![string is integer -strict $code]} {
    fail "trim procedure printed '$code'"
}
puts $log "trimmed code: $code"

# the same sample read again must give the same amplitude
# The first sample at typical shows it for each condition, so the other
# samples do not spend a third run on it.
set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
if {$::env(SIGNOFF_CORNER) eq "typical" && $seed in {"" 0 1}} {
    lassign [run_point 3.3 27 16 1e5 1k 100] repeat
    set repeat_ppm [expr {abs($repeat / $reference - 1) * 1e6}]
    puts $log "repeated reference: $repeat A, $repeat_ppm ppm from the first"
    if {$repeat_ppm > 10} {
        fail "repeated reference differs by $repeat_ppm ppm"
    }
}

# ----------------------------------------------------------------------------
# Condition
# ----------------------------------------------------------------------------

switch $mode {
    trim {
        lassign [run_point $condition_vdd $condition_temp $code 1e5 1k 100] amplitude
        set error_pct [expr {abs($amplitude / 20e-6 - 1) * 100}]
        set untrimmed_pct [expr {($reference / 20e-6 - 1) * 100}]
        puts $log "condition $condition_vdd V $condition_temp C code $code: $amplitude A"
        puts "code = $code"
        puts "error_pct = [format %.4f $error_pct]"
        puts "untrimmed_pct = [format %.4f $untrimmed_pct]"
    }
    thd {
        lassign [run_point $condition_vdd $condition_temp $code 1e6 5k 400 [list "fourier 1e6 i(vlo)"]] amplitude text
        if {[catch {fourier_thd_dbc $text} thd_dbc]} {
            fail $thd_dbc
        }
        puts $log "condition $condition_vdd V $condition_temp C code $code: $amplitude A, THD $thd_dbc dBc"
        puts "code = $code"
        puts "thd_dbc = [format %.2f $thd_dbc]"
    }
}

puts $spice "quit"
flush $spice
catch {close $spice}
puts $log "elapsed: [expr {([clock milliseconds] - $started) / 1000.0}] s"
close $log
exit 0
