#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# mismatch.tcl   Long mismatch run at typical and slow_cold
# ----------------------------------------------------------------------------
#
# Usage: tclsh crossing/mismatch.tcl ?JOBS|tables?
# "tables" reads the runs already in build/mismatch again and runs nothing.

set root [pwd]
source [file join $root crossing runs.tcl]

set jobs    [expr {$argc > 0 ? [lindex $argv 0] : 5}]
set running [expr {$jobs ne "tables"}]
set config  crossing/mismatch.toml
set corners typical,slow_cold
set samples 100
set out     build/mismatch

# rows, their bench, figure and worst side, and where each is run
set sampled {
    dc_output_current     dc    iout_ua          max {typical slow_cold}
    amplitude_trimmed     trim  error_pct        max {typical slow_cold}
    untrimmed_spread      trim  untrimmed_pct    abs {typical slow_cold}
    phase_margin_mismatch loop  phase_margin_deg min {typical slow_cold}
}
set conditions {
    dc_output_current     {{}}
    amplitude_trimmed     {{temp=-20 vdd=3.0} {temp=-20 vdd=3.6} {temp=85 vdd=3.0} {temp=85 vdd=3.6}}
    untrimmed_spread      {{temp=-20 vdd=3.0} {temp=-20 vdd=3.6} {temp=85 vdd=3.0} {temp=85 vdd=3.6}}
    phase_margin_mismatch {{code=31 vin_dc=-0.2}}
}

# design target beyond the row's own limit; the rows are judged by signoff
set targets {phase_margin_mismatch {min 60}}

if {![file isfile build/layout/excite_core.gds]} {
    puts stderr "mismatch: build/layout/excite_core.gds is missing, run make layout first"
    exit 1
}
file mkdir $out

# ----------------------------------------------------------------------------
# Runs, short benches first
# ----------------------------------------------------------------------------

set broken {}
set timing {}
if {$running} {
    foreach bench {dc loop trim} {
        set log [file join $out $bench.log]
        lassign [run_sim [list $config $bench --corner $corners --samples $samples -j $jobs --out [file join $out $bench]] $log] status seconds
        lappend timing $bench $seconds $status
        puts "  exit $status after $seconds s"
    }
}

# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------

# Figures are read from each run's own log, because signoff writes no value of
# a row to values.csv once any of its runs has failed.
proc sample_value {folder name} {
    foreach log {command.log run.log} {
        set path [file join $folder $log]
        if {![file isfile $path]} {
            continue
        }
        set fh [open $path r]
        set text [read $fh]
        close $fh
        set found [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
        if {[llength $found] > 0 && [string is double -strict [lindex $found end]]} {
            return [list ok [lindex $found end]]
        }
        set reason [lindex [regexp -all -inline -line {^(?:trimmed: .*|ERROR.*|Error.*)$} $text] 0]
        return [list failed [expr {$reason eq "" ? "no $name in $log" : $reason}]]
    }
    return [list failed "no log"]
}

# every sample value, keyed by row, point and sample
set values [dict create]
set failed_runs {}
foreach {name bench figure side corners_of_row} $sampled {
    foreach corner $corners_of_row {
        foreach condition [dict get $conditions $name] {
            set point [string trim "$corner $condition"]
            for {set sample 1} {$sample <= $samples} {incr sample} {
                set folder [file join $out $bench spec $bench [string map {" " _ = _} "$point sample $sample"]]
                lassign [sample_value $folder $figure] state value
                if {$state eq "ok"} {
                    dict set values $name $point $sample $value
                } elseif {$name ne "untrimmed_spread"} {
                    lappend failed_runs [list $name $point $sample $value]
                }
            }
        }
    }
}

set summary {}
set failures {}
foreach {name bench figure side corners_of_row} $sampled {
    foreach corner $corners_of_row {
        foreach condition [dict get $conditions $name] {
            set point [string trim "$corner $condition"]
            set numbers {}
            set missing {}
            for {set sample 1} {$sample <= $samples} {incr sample} {
                if {[dict exists $values $name $point $sample]} {
                    lappend numbers [list $sample [dict get $values $name $point $sample]]
                } else {
                    lappend missing $sample
                }
            }
            if {[llength $missing] > 0} {
                lappend broken "$name at $point: no figure for [llength $missing] samples ([lrange $missing 0 9])"
            }
            if {[llength $numbers] == 0} {
                lappend summary [list $name $point 0 {} {} {} {} {}]
                continue
            }

            # mean, sigma and worst
            set count [llength $numbers]
            set total 0.0
            foreach pair $numbers {
                set total [expr {$total + [lindex $pair 1]}]
            }
            set mean [expr {$total / $count}]
            set squares 0.0
            foreach pair $numbers {
                set squares [expr {$squares + ([lindex $pair 1] - $mean) ** 2}]
            }
            set sigma [expr {$count > 1 ? sqrt($squares / ($count - 1)) : 0.0}]
            set sorted [lsort -real -index 1 $numbers]
            switch $side {
                min {set worst [lindex $sorted 0]}
                max {set worst [lindex $sorted end]}
                abs {
                    set worst [lindex [lsort -real -index 1 [lmap pair $numbers {list [lindex $pair 0] [expr {abs([lindex $pair 1])}]}]] end]
                    set worst [list [lindex $worst 0] [dict get $values $name $point [lindex $worst 0]]]
                }
            }

            # samples short of the design target
            set short 0
            if {[dict exists $targets $name]} {
                lassign [dict get $targets $name] sense bound
                foreach pair $numbers {
                    lassign $pair sample value
                    if {($sense eq "min" && $value < $bound) || ($sense eq "max" && $value > $bound)} {
                        incr short
                        lappend failures [list $name $point $sample $value "target $sense $bound"]
                    }
                }
            }
            lappend summary [list $name $point $count \
                [format %.4g $mean] [format %.3g $sigma] [format %.4g [lindex $worst 1]] [lindex $worst 0] $short]
        }
    }
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

write_csv [file join $out mismatch.csv] \
    {row point samples mean sigma worst worst_sample below_target} $summary
write_csv [file join $out failures.csv] {row point sample value target} $failures
write_csv [file join $out failed_runs.csv] {row point sample message} $failed_runs

set fh [open [file join $out summary.txt] w]
puts $fh "Mismatch run, $samples samples, [clock format [clock seconds] -format %Y-%m-%d]"
puts $fh ""
puts $fh [format "%-22s %-28s %7s %10s %10s %10s %6s %5s" row point samples mean sigma worst sample short]
foreach record $summary {
    lassign $record name point count mean sigma worst sample short
    puts $fh [format "%-22s %-28s %7s %10s %10s %10s %6s %5s" $name $point $count $mean $sigma $worst $sample $short]
}
puts $fh ""
puts $fh "Verdicts of signoff sim over the samples:"
foreach bench {dc loop trim} {
    set log [file join $out $bench.log]
    if {[file isfile $log]} {
        foreach line [verdicts $log] {
            puts $fh "  $line"
        }
    } else {
        lappend broken "$bench: no log"
    }
}
puts $fh ""
puts $fh "Runs that failed: [llength $failed_runs]"
foreach record $failed_runs {
    puts $fh "  [join $record {, }]"
}
puts $fh ""
puts $fh "Samples short of the design target: [llength $failures]"
foreach record $failures {
    puts $fh "  [join $record {, }]"
}
finish_summary $fh [file join $out summary.txt] $timing $broken mismatch groups
