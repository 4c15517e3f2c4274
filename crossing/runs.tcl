# ----------------------------------------------------------------------------
# runs.tcl   Runs and tables shared by the crossing scripts
# ----------------------------------------------------------------------------

package require csv

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Runs one signoff sim, keeps its output in LOG and returns its exit status
# and the seconds it took.
proc run_sim {arguments log} {
    set started [clock seconds]
    set command [concat [list signoff sim] $arguments]
    set fh [open $log w]
    puts $fh "# [join $command { }]"
    close $fh
    puts "[join $command { }]"
    set status 0
    if {[catch {exec {*}$command >>& $log} message options]} {
        set status 1
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        }
    }
    return [list $status [expr {[clock seconds] - $started}]]
}

proc write_csv {path header records} {
    set fh [open $path w]
    puts $fh [csv::join $header]
    foreach record $records {
        puts $fh [csv::join $record]
    }
    close $fh
}

# signoff's own verdict lines ("row NAME, met ...") from a run's log
proc verdicts {log} {
    set fh [open $log r]
    set lines [regexp -all -inline -line {^row .*$} [read $fh]]
    close $fh
    return $lines
}

# Closes the summary with the run times and the runs that gave no figures,
# prints it, and exits non-zero when any run gave none.
proc finish_summary {fh path timing broken tool what} {
    puts $fh ""
    foreach {bench seconds status} $timing {
        puts $fh "signoff sim $bench: $seconds s, exit $status"
    }
    if {[llength $broken] > 0} {
        puts $fh ""
        puts $fh "Runs without figures:"
        foreach line $broken {
            puts $fh "  $line"
        }
    }
    close $fh

    set fh [open $path r]
    puts [read $fh]
    close $fh

    if {[llength $broken] > 0} {
        puts stderr "$tool: [llength $broken] $what lack figures"
        exit 1
    }
    exit 0
}
