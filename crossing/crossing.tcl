#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# crossing.tcl   Benches at every crossing corner, one table
# ----------------------------------------------------------------------------
#
# Usage: tclsh crossing/crossing.tcl ?JOBS?

set root [pwd]
source [file join $root crossing runs.tcl]

set jobs   [expr {$argc > 0 ? [lindex $argv 0] : 5}]
set config crossing/crossing.toml
set out    build/crossing

set corners {
    slow_cold
    ff_hot_3v0 ff_cold_3v0 ff_cold_3v6
    ff_mim_bcs_rppd_wcs tt_mim_bcs_rppd_wcs ss_passives_bcs ff_passives_wcs
    slow_cold_ibias_8u slow_cold_ibias_12u fast_hot_ibias_8u fast_hot_ibias_12u
    fastest_loop
}

# bench, its corners, its conditions, the points expected at each corner and
# the figures each point must print
set runs [list \
    loop     $corners    {--at code=0,31 --at vin_dc=-0.2,0,0.2} 6 {phase_margin_deg gain_margin_db} \
    function $corners    {--at freq=1e5,1e6}                      2 {error_pct idd_ua} \
    thd      $corners    {}                                       1 {thd_dbc code} \
    dc       $corners    {}                                       1 {iout_ua glitch_ua} \
    xrange   {slow_cold} {}                                       1 {x_reach_v tail_sd_min_v}]

# design targets beyond the rows' limits
set targets {
    loop.phase_margin_deg {min 60}
    thd.thd_dbc           {max -45}
}

if {![file isfile build/layout/excite_core.gds]} {
    puts stderr "crossing: build/layout/excite_core.gds is missing, run make layout first"
    exit 1
}
file mkdir $out

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# figures keyed by bench, corner and point
set figures [dict create]
set broken {}
set timing {}
foreach {bench bench_corners conditions expected names} $runs {
    set log [file join $out $bench.log]
    set arguments [concat [list $config $bench --corner [join $bench_corners ,]] $conditions \
        [list --samples 0 -j $jobs --out [file join $out $bench]]]
    lassign [run_sim $arguments $log] status seconds
    lappend timing $bench $seconds $status
    puts "  exit $status after $seconds s"

    # one line a run: "BENCH CORNER [NAME=VALUE ...]: figure=value, ..."
    set fh [open $log r]
    set seen [dict create]
    while {[gets $fh line] >= 0} {
        if {![regexp "^$bench (\\S+)((?: \[^ :\]+=\[^ :\]+)*): (.*)$" $line -> corner point text]} {
            continue
        }
        if {$corner ni $bench_corners} {
            continue
        }
        set point [string trim $point]
        dict set seen $corner $point 1
        set values {}
        foreach part [split $text ,] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $part -> name value] && [string is double -strict $value]} {
                dict set values $name $value
            } else {
                set values {}
                lappend broken "$bench $corner $point: [string trim $text]"
                break
            }
        }
        foreach name $names {
            if {[dict exists $values $name]} {
                dict set figures $bench $corner $point $name [dict get $values $name]
            } elseif {[dict size $values] > 0} {
                lappend broken "$bench $corner $point: no $name"
            }
        }
    }
    close $fh

    foreach corner $bench_corners {
        set count [expr {[dict exists $seen $corner] ? [dict size [dict get $seen $corner]] : 0}]
        if {$count != $expected} {
            lappend broken "$bench $corner: $count of $expected runs reported"
        }
    }
}

# ----------------------------------------------------------------------------
# Design targets
# ----------------------------------------------------------------------------

# The rows themselves are judged by signoff sim, whose verdicts go into the
# summary as printed. Only the design targets beyond them are compared here.
set records {}
set misses {}
dict for {bench by_corner} $figures {
    dict for {corner by_point} $by_corner {
        dict for {point values} $by_point {
            dict for {name value} $values {
                set status reported
                if {[dict exists $targets $bench.$name]} {
                    lassign [dict get $targets $bench.$name] sense bound
                    set status "target $sense $bound"
                    if {($sense eq "min" && $value < $bound) || ($sense eq "max" && $value > $bound)} {
                        lappend misses [list $corner $bench $point $name $value $status]
                        set status "past $status"
                    }
                }
                lappend records [list $corner $bench $point $name $value $status]
            }
        }
    }
}
write_csv [file join $out crossing.csv] {corner bench point figure value status} $records

# ----------------------------------------------------------------------------
# Summary, one line a corner
# ----------------------------------------------------------------------------

# least value of a figure over a bench's points, with the point
proc least {figures bench corner name} {
    set best {}
    if {![dict exists $figures $bench $corner]} {
        return {- -}
    }
    dict for {point values} [dict get $figures $bench $corner] {
        if {[dict exists $values $name] && ($best eq "" || [dict get $values $name] < [lindex $best 0])} {
            set best [list [dict get $values $name] $point]
        }
    }
    return [expr {$best eq "" ? {- -} : $best}]
}

proc one {figures bench corner point name {format %.3g}} {
    if {![dict exists $figures $bench $corner $point $name]} {
        return -
    }
    return [format $format [dict get $figures $bench $corner $point $name]]
}

set fh [open [file join $out summary.txt] w]
puts $fh "Crossing runs, [clock format [clock seconds] -format %Y-%m-%d]"
puts $fh ""
set layout "%-22s %7s %-22s %7s %-22s %7s %7s %7s %7s %5s %7s %7s"
puts $fh [format $layout corner pm_deg "pm at" gm_db "gm at" f100k_% f1m_% idd_ua thd_dbc code iout_ua glitch]
foreach corner $corners {
    lassign [least $figures loop $corner phase_margin_deg] margin margin_at
    lassign [least $figures loop $corner gain_margin_db] gain gain_at
    puts $fh [format $layout $corner \
        [expr {$margin eq "-" ? "-" : [format %.1f $margin]}] $margin_at \
        [expr {$gain eq "-" ? "-" : [format %.1f $gain]}] $gain_at \
        [one $figures function $corner freq=100000.0 error_pct] \
        [one $figures function $corner freq=1000000.0 error_pct] \
        [one $figures function $corner freq=100000.0 idd_ua %.0f] \
        [one $figures thd $corner {} thd_dbc %.1f] \
        [one $figures thd $corner {} code %.0f] \
        [one $figures dc $corner {} iout_ua] \
        [one $figures dc $corner {} glitch_ua]]
}
puts $fh ""
puts $fh "X range at slow_cold: x_reach_v [one $figures xrange slow_cold {} x_reach_v], tail_sd_min_v [one $figures xrange slow_cold {} tail_sd_min_v]"
puts $fh ""
puts $fh "Verdicts of signoff sim at these corners (function_typical is a row of the typical corner alone):"
foreach {bench bench_corners conditions expected names} $runs {
    foreach line [verdicts [file join $out $bench.log]] {
        puts $fh "  $line"
    }
}
puts $fh ""
puts $fh "Figures past a design target: [llength $misses]"
foreach record $misses {
    puts $fh "  [join $record {, }]"
}
finish_summary $fh [file join $out summary.txt] $timing $broken crossing runs
