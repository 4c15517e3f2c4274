# ----------------------------------------------------------------------------
# model_fit.tcl   Model parameters from AC responses
# ----------------------------------------------------------------------------

namespace eval model_fit {
    variable pi 3.14159265358979323846
}

# true for a finite decimal number
proc model_fit::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs(double($value)) < 1e300}} small]} {
        return 0
    }
    return $small
}

# Reads rows of frequency, real part and imaginary part, as ngspice's wrdata
# writes them for two complex vectors (frequency repeated before each).
# Returns a list of {frequency real imaginary}, sorted by frequency.
proc model_fit::read_response {path} {
    if {![file isfile $path]} {
        error "response file $path is missing"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set rows {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 4} {
            error "response line '$line' has [llength $fields] fields, expected 4"
        }
        lassign $fields frequency real frequency_again imaginary
        foreach value $fields {
            if {![finite $value]} {
                error "response line '$line' holds '$value', not a number"
            }
        }
        if {$frequency != $frequency_again || $frequency <= 0} {
            error "response line '$line' has no single positive frequency"
        }
        lappend rows [list [expr {double($frequency)}] [expr {double($real)}] [expr {double($imaginary)}]]
    }
    if {[llength $rows] < 5} {
        error "response file $path holds [llength $rows] points, expected at least 5"
    }
    return [lsort -real -index 0 $rows]
}

# Closed-loop response of a transfer G(f). G is normalised by its magnitude
# at the lowest frequency and fitted up to fit_to_hz by
#   H (1 + a1 s + a2 s^2) = 1 + b1 s
# For each zero b1 on a grid, a1 and a2 follow by least squares. Of the
# stable fits (a1 and a2 above 0), the one with the smallest zero whose
# largest misfit is within 0.1% of the least wins, and a largest misfit above
# misfit_max_pct is an error.
# A free b1 in one least-squares fit was tried and gave a negative a2, an
# unstable pole. Returns a dict with gain (|G| at the lowest frequency),
# f_loop_hz, q_loop, t_zero_s and error_pct, the largest |H_fit - H| in the
# fitted band.
proc model_fit::closed_loop {rows fit_to_hz misfit_max_pct} {
    variable pi
    lassign [lindex $rows 0] f0 g0_re g0_im
    set gain [expr {hypot($g0_re, $g0_im)}]
    if {!($gain > 0)} {
        error "transfer is zero at the lowest frequency"
    }

    # normal equations in a1 and a2 (units of 10 ns), right side r0 + b1 rb
    set unit 1e-8
    set band {}
    lassign {0.0 0.0 0.0 0.0 0.0 0.0 0.0} m11 m12 m22 v1 v2 u1 u2
    foreach row $rows {
        lassign $row frequency g_re g_im
        if {$frequency > $fit_to_hz} {
            continue
        }
        set w [expr {2 * $pi * $frequency}]
        set h_re [expr {$g_re / $gain}]
        set h_im [expr {$g_im / $gain}]
        lappend band [list $w $h_re $h_im]

        # real and imaginary parts of H (a1 s + a2 s^2) = 1 - H + b1 s
        set wu [expr {$w * $unit}]
        foreach {c1 c2 right slope} [list \
                [expr {-$wu * $h_im}] [expr {-$wu * $wu * $h_re}] [expr {1 - $h_re}] 0.0 \
                [expr {$wu * $h_re}]  [expr {-$wu * $wu * $h_im}] [expr {-$h_im}] $wu] {
            set m11 [expr {$m11 + $c1 * $c1}]
            set m12 [expr {$m12 + $c1 * $c2}]
            set m22 [expr {$m22 + $c2 * $c2}]
            set v1  [expr {$v1 + $c1 * $right}]
            set v2  [expr {$v2 + $c2 * $right}]
            set u1  [expr {$u1 + $c1 * $slope}]
            set u2  [expr {$u2 + $c2 * $slope}]
        }
    }
    if {[llength $band] < 5} {
        error "only [llength $band] points below $fit_to_hz Hz to fit the closed loop"
    }
    set determinant [expr {$m11 * $m22 - $m12 * $m12}]
    if {!(abs($determinant) > 0)} {
        error "closed loop fit is singular"
    }

    # zero from -100 ns to 1 us in steps of 0.1 ns
    set fits {}
    for {set step -1000} {$step <= 10000} {incr step} {
        set b1 [expr {$step * 1e-10}]
        set b1u [expr {$b1 / $unit}]
        set r1 [expr {$v1 + $b1u * $u1}]
        set r2 [expr {$v2 + $b1u * $u2}]
        set a1 [expr {($r1 * $m22 - $r2 * $m12) / $determinant * $unit}]
        set a2 [expr {($r2 * $m11 - $r1 * $m12) / $determinant * $unit * $unit}]
        if {!($a1 > 0) || !($a2 > 0)} {
            continue
        }
        set worst 0.0
        foreach point $band {
            lassign $point w h_re h_im
            lassign [transfer $a1 $a2 $b1 $w] fit_re fit_im
            set worst [expr {max($worst, hypot($fit_re - $h_re, $fit_im - $h_im))}]
        }
        lappend fits [list $worst $a1 $a2 $b1]
    }
    if {[llength $fits] == 0} {
        error "no stable second order fits the closed loop"
    }

    # The misfit is nearly flat in a weak zero, so the least misfit alone
    # jumps between shapes from one corner to the next. The smallest zero
    # within 0.1% of the least misfit is taken instead.
    set least [lindex [lsort -real -index 0 $fits] 0 0]
    set chosen {}
    foreach fit $fits {
        if {[lindex $fit 0] <= $least + 1e-3 &&
                ($chosen eq {} || abs([lindex $fit 3]) < abs([lindex $chosen 3]))} {
            set chosen $fit
        }
    }
    lassign $chosen worst a1 a2 b1
    if {100 * $worst > $misfit_max_pct} {
        error [format "closed loop fit misses the response by %.2f%%, more than %g%%" [expr {100 * $worst}] $misfit_max_pct]
    }

    return [dict create gain $gain \
        f_loop_hz [expr {1 / (2 * $pi * sqrt($a2))}] \
        q_loop [expr {sqrt($a2) / $a1}] \
        t_zero_s $b1 \
        error_pct [expr {100 * $worst}]]
}

# (1 + b1 s) / (1 + a1 s + a2 s^2) at s = jw, as {real imaginary}
proc model_fit::transfer {a1 a2 b1 w} {
    set num_im [expr {$b1 * $w}]
    set den_re [expr {1 - $a2 * $w * $w}]
    set den_im [expr {$a1 * $w}]
    set den [expr {$den_re * $den_re + $den_im * $den_im}]
    return [list [expr {($den_re + $num_im * $den_im) / $den}] \
                 [expr {($num_im * $den_re - $den_im) / $den}]]
}

# Output admittance Y(f) as R || C: R from the real part at the lowest
# frequency, C by least squares on the imaginary part up to fit_to_hz.
# Returns a dict with r_out_ohm and c_out_f.
proc model_fit::output_impedance {rows fit_to_hz} {
    variable pi
    lassign [lindex $rows 0] f0 y0_re y0_im
    if {!($y0_re > 0)} {
        error "output conductance $y0_re S at $f0 Hz is not positive"
    }
    set numerator 0.0
    set denominator 0.0
    set used 0
    foreach row $rows {
        lassign $row frequency y_re y_im
        if {$frequency > $fit_to_hz} {
            continue
        }
        set w [expr {2 * $pi * $frequency}]
        set numerator [expr {$numerator + $w * $y_im}]
        set denominator [expr {$denominator + $w * $w}]
        incr used
    }
    if {$used < 5} {
        error "only $used points below $fit_to_hz Hz to fit the output impedance"
    }
    set capacitance [expr {$numerator / $denominator}]
    if {$capacitance < 0} {
        error "output capacitance $capacitance F is negative"
    }
    return [dict create r_out_ohm [expr {1 / $y0_re}] c_out_f $capacitance]
}
