#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model_records.tcl   Records of the real-number model, outside CI
# ----------------------------------------------------------------------------
#
# Usage: tclsh records/model_records.tcl codes|frequency|yield

package require csv

set root   [pwd]
set config records/records.toml
set out    build/records
set docs   doc/records
set jobs   3

set nominal_ua     20.0
set window_pct     3.0
set load_ohm       1e3
set test_freq_hz   1e5
set middle_code    16
set code_count     32
set part_count     1000
set samples        20
set draw_seed      1
set process_sigmas 3.0

set targets {codes model-codes frequency model-frequency yield trim-yield}
set record_corners {typical slow_cold fast_hot}
set frequencies {1e3 2e3 5e3 1e4 2e4 5e4 1e5 2e5 5e5 1e6 2e6 5e6}

# corners of each process, at 27 C and 3.3 V first and then at the extremes
set conditions {room cold_3v0 hot_3v0 cold_3v6 hot_3v6}
set extremes   {cold_3v0 hot_3v0 cold_3v6 hot_3v6}
set process_corners {
    ss {ss_room_3v3 slow_cold   ss_hot_3v0 ss_cold_3v6 ss_hot_3v6}
    tt {typical     tt_cold_3v0 tt_hot_3v0 tt_cold_3v6 tt_hot_3v6}
    ff {ff_room_3v3 ff_cold_3v0 ff_hot_3v0 ff_cold_3v6 fast_hot}
}
set condition_labels {
    room     {3.3 V, 27 C}
    cold_3v0 {3.0 V, -20 C}
    hot_3v0  {3.0 V, 85 C}
    cold_3v6 {3.6 V, -20 C}
    hot_3v6  {3.6 V, 85 C}
}
set corner_labels {
    typical   {tt, 3.3 V, 27 C}
    slow_cold {ss, wcs passives, 3.0 V, -20 C}
    fast_hot  {ff, bcs passives, 3.6 V, 85 C}
}
set parameter_names {SUPPLY_V GAIN I_DC_A F_LOOP_HZ Q_LOOP T_ZERO_S R_OUT_OHM C_OUT_F
    I_BOUND_SOURCE_A I_BOUND_SINK_A COMPLIANCE_V FALL_HIGH_V FALL_LOW_V}

# ----------------------------------------------------------------------------
# Checks and files
# ----------------------------------------------------------------------------

proc fail {message} {
    puts stderr "model_records: $message"
    exit 1
}

proc is_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs($text) < 1e300}]
}

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# the one value printed as "NAME = VALUE" in TEXT
proc single_value {text name where} {
    set found [regexp -all -line -inline "^$name = (\\S+)\\s*\$" $text]
    if {[llength $found] != 2} {
        error "[expr {[llength $found] / 2}] values of $name in $where, expected one"
    }
    set value [lindex $found 1]
    if {![is_number $value]} {
        error "$name '$value' in $where is not a number"
    }
    return $value
}

proc read_parameters {path} {
    set text [read_text $path]
    set parameters [dict create]
    foreach {line name value} [regexp -all -line -inline {^localparam real (\w+)\s*=\s*(\S+);\s*$} $text] {
        if {![is_number $value]} {
            error "$name '$value' in $path is not a number"
        }
        dict set parameters $name $value
    }
    foreach name $::parameter_names {
        if {![dict exists $parameters $name]} {
            error "$path has no $name"
        }
    }
    return $parameters
}

proc write_parameters {path parameters title} {
    set text "// cirque_excite_params.svh   $title\n"
    foreach name $::parameter_names {
        append text [format "localparam real %-16s = %.10g;\n" $name [dict get $parameters $name]]
    }
    write_text $path $text
}

# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------

# Runs the model bench at CORNERS (and SAMPLES mismatch samples of each) into
# FOLDER, and returns each run's parameters and figures keyed by run folder
# name (CORNER or CORNER_sample_N).
proc run_transistors {corners samples folder} {
    file mkdir [file dirname $folder]
    set log $folder.log
    set command [list signoff sim $::config model --corner [join $corners ,] \
        --samples $samples -j $::jobs --out $folder]
    puts [join $command " "]
    set started [clock seconds]

    # Exit 1 also stands for model_amplitude missed at a corner other than
    # typical, so the runs themselves are checked below.
    set status 0
    if {[catch {exec {*}$command >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            fail "signoff sim did not run: $message"
        }
        set status [lindex $code 2]
    }
    if {$status ni {0 1}} {
        fail "signoff sim exited $status, see $log"
    }

    # group lines, one a corner and one for its samples
    set text [read_text $log]
    set groups [regexp -all -line -inline {^model \S+(?: mismatch)?: .*$} $text]
    if {[llength $groups] != [llength $corners] * ($samples > 0 ? 2 : 1)} {
        fail "signoff sim reported [llength $groups] groups of model runs, see $log"
    }
    foreach line $groups {
        if {[regexp {failed|=none|no line} $line]} {
            fail "signoff sim: $line"
        }
    }

    # every run's own folder
    set runs [dict create]
    foreach corner $corners {
        set names [list $corner]
        for {set sample 1} {$sample <= $samples} {incr sample} {
            lappend names ${corner}_sample_$sample
        }
        foreach name $names {
            set run [file join $folder spec model $name]
            if {[catch {
                set parameters [read_parameters [file join $run cirque_excite_params.svh]]
                set bench_text [read_text [file join $run command.log]]
                set figures [dict create]
                foreach figure {error_pct amplitude_ua transistor_amplitude_ua} {
                    dict set figures $figure [single_value $bench_text $figure $run/command.log]
                }
            } message]} {
                fail $message
            }
            dict set runs $name [dict create parameters $parameters figures $figures folder $run]
        }
    }
    puts "  exit $status after [expr {[clock seconds] - $started}] s"
    return $runs
}

# ----------------------------------------------------------------------------
# Model runs, at most $jobs at once
# ----------------------------------------------------------------------------

set queue   {}
set running 0
set failure ""
set wake    0

# A follow-up step goes to the front, so one part finishes before the next
# starts and its compiled model can be deleted early.
proc submit {command callback {first 0}} {
    set job [list $command $callback]
    if {$first} {
        set ::queue [linsert $::queue 0 $job]
    } else {
        lappend ::queue $job
    }
}

proc pump {} {
    while {$::running < $::jobs && [llength $::queue] > 0 && $::failure eq ""} {
        lassign [lindex $::queue 0] command callback
        set ::queue [lrange $::queue 1 end]
        if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
            set ::failure "[lindex $command 0] did not start: $channel"
            break
        }
        fconfigure $channel -blocking 0
        set ::output($channel) ""
        incr ::running
        fileevent $channel readable [list collect $channel $callback]
    }
}

proc collect {channel callback} {
    append ::output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set text $::output($channel)
    unset ::output($channel)
    incr ::running -1

    if {$::failure eq "" && [catch {{*}$callback $status $text} message]} {
        set ::failure $message
    }
    pump
    incr ::wake
}

# On a failure, the runs already started are let finish before the exit.
proc wait_jobs {} {
    pump
    while {$::running > 0 || ([llength $::queue] > 0 && $::failure eq "")} {
        vwait ::wake
    }
    if {$::failure ne ""} {
        fail $::failure
    }
}

proc compile_command {folder} {
    return [list iverilog -g2012 -I $folder -o [file join $folder tb_cirque_excite.vvp] \
        [file join $::root model cirque_excite.sv] [file join $::root model tb_cirque_excite.sv]]
}

proc compile_now {folder} {
    if {[catch {exec {*}[compile_command $folder] 2>@1} message]} {
        fail "iverilog failed in $folder: [lindex [split $message \n] 0]"
    }
}

proc model_command {folder code freq_hz} {
    return [list vvp -n [file join $folder tb_cirque_excite.vvp] \
        +code=$code +freq_hz=$freq_hz +rload_ohm=$::load_ohm]
}

# figures of one model testbench run
proc model_figures {status text where} {
    if {$status != 0} {
        error "vvp exited $status in $where: [lindex [split [string trim $text] \n] 0]"
    }
    if {![regexp -line {^tb_cirque_excite: PASS$} $text]} {
        error "model testbench did not pass in $where"
    }
    set figures [dict create]
    foreach name {amplitude_ua phase_deg} {
        dict set figures $name [single_value $text $name $where]
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Documents
# ----------------------------------------------------------------------------

# columns padded to their widest cell
proc markdown_table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set lines {}
    foreach row [concat [list $header] [list {}] $rows] {
        set cells {}
        set index 0
        foreach width $widths {
            if {$row eq ""} {
                lappend cells [string repeat - $width]
            } else {
                lappend cells [format "%-*s" $width [lindex $row $index]]
            }
            incr index
        }
        lappend lines "| [join $cells { | }] |"
    }
    return "[join $lines \n]\n"
}

proc generated_line {mode corners_text} {
    set target [dict get $::targets $mode]
    set seconds [expr {[clock seconds] - $::started}]
    return "Generated by records/model_records.tcl on [clock format $::started -format %Y-%m-%d] with\
        `make $target` (`tclsh records/model_records.tcl $mode`, $seconds s), from the real-number model\
        model/cirque_excite.sv with its parameters taken by benches/model.tcl from transistor runs\
        (extracted excite_core, schematic bias and ladder) at $corners_text.\n"
}

proc listing {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# parameters of the three record corners, with the bench's own check
proc parameter_table {runs} {
    set rows {}
    foreach {label name scale format} {
        "Supply (V)"                        SUPPLY_V  1    %.2f
        "GAIN"                              GAIN      1    %.5f
        "I_DC_A (nA)"                       I_DC_A    1e9  %.2f
        "F_LOOP_HZ (MHz)"                   F_LOOP_HZ 1e-6 %.1f
        "Q_LOOP"                            Q_LOOP    1    %.4f
        "T_ZERO_S (ns)"                     T_ZERO_S  1e9  %.2f
        "R_OUT_OHM (kOhm)"                  R_OUT_OHM 1e-3 %.1f
        "C_OUT_F (fF)"                      C_OUT_F   1e15 %.1f
    } {
        set row [list $label]
        foreach corner $::record_corners {
            lappend row [format $format [expr {[dict get $runs $corner parameters $name] * $scale}]]
        }
        lappend rows $row
    }
    foreach {label name format} {
        "Transistors at code 16 (uA)"    transistor_amplitude_ua %.3f
        "Model against transistors (%)"  error_pct               %.4f
    } {
        set row [list $label]
        foreach corner $::record_corners {
            lappend row [format $format [dict get $runs $corner figures $name]]
        }
        lappend rows $row
    }
    set header [list Parameter]
    foreach corner $::record_corners {
        lappend header "$corner ([dict get $::corner_labels $corner])"
    }
    return [markdown_table $header $rows]
}

# ----------------------------------------------------------------------------
# Record: amplitude and phase against code
# ----------------------------------------------------------------------------

# transistor runs at the record's corners, then one compiled model a corner
proc corner_models {folder} {
    set runs [run_transistors $::record_corners 0 [file join $folder transistors]]
    foreach corner $::record_corners {
        set model [file join $folder $corner]
        file mkdir $model
        file copy -force [file join [dict get $runs $corner folder] cirque_excite_params.svh] $model
        compile_now $model
    }
    return $runs
}

proc record_codes {} {
    set folder [file join $::out codes]
    set runs [corner_models $folder]
    foreach corner $::record_corners {
        for {set code 0} {$code < $::code_count} {incr code} {
            submit [model_command [file join $folder $corner] $code $::test_freq_hz] [list store_code $corner $code]
        }
    }
    wait_jobs

    # tables
    set rows {}
    set summary {}
    foreach corner $::record_corners {
        set amplitudes {}
        set phases {}
        for {set code 0} {$code < $::code_count} {incr code} {
            lappend amplitudes [dict get $::results $corner $code amplitude_ua]
            lappend phases [dict get $::results $corner $code phase_deg]
        }
        set amplitudes [lsort -real $amplitudes]
        set phases [lsort -real $phases]
        dict set summary $corner [list [lindex $amplitudes 0] [lindex $amplitudes end] \
            [lindex $phases 0] [lindex $phases end] [dict get $::results $corner $::middle_code amplitude_ua]]
    }
    for {set code 0} {$code < $::code_count} {incr code} {
        set row [list $code [format %.3f [expr {10.0 * (1.0 + ($code - $::middle_code) / 80.0)}]]]
        foreach corner $::record_corners {
            lappend row [format %.3f [dict get $::results $corner $code amplitude_ua]]
            lappend row [format %.3f [dict get $::results $corner $code phase_deg]]
        }
        lappend rows $row
    }
    set header [list Code "R_SEL (kOhm)"]
    foreach corner $::record_corners {
        lappend header "$corner (uA)" "$corner (deg)"
    }

    set spans {}
    set middles {}
    set phase_moves 0
    foreach corner $::record_corners {
        lassign [dict get $summary $corner] low high phase_low phase_high middle
        lappend spans [format "%.3f to %.3f uA at %s" $low $high $corner]
        lappend middles [format %.3f $middle]
        if {$phase_high - $phase_low > 0.001} {
            set phase_moves 1
        }
    }
    if {$phase_moves} {
        set phase_text "The phase moves with the code as listed."
    } else {
        set phase_text "The phase is the same at every code, because the model's loop response is fitted at\
            code 16 alone and does not depend on R_SEL."
    }

    set text [generated_line codes "typical, slow_cold and fast_hot"]
    append text "\n# Amplitude and phase against the trim code\n\n"
    append text "The trim ladder sets R_SEL = 10 kOhm x (1 + (code - 16) / 80), so the 200 mV peak input gives\
        the largest amplitude at code 0 and the smallest at code 31. Every figure here is taken by the\
        model's own testbench (model/tb_cirque_excite.sv) at 100 kHz into 1 kOhm. The phase is that of the\
        load current against the VIN sine, positive when the current leads.\n\n"
    append text "## 1. Model parameters\n\n"
    append text "The parameters written by the model bench at each corner are listed below, together with the\
        transistors' amplitude at code 16 and the bench's comparison of the model against it.\n\n"
    append text [parameter_table $runs]
    append text "\n## 2. Amplitude and phase\n\n"
    append text "Over codes 0 to 31 the amplitude spans [listing $spans]. At code 16 it is\
        [listing $middles] uA at typical, slow_cold and fast_hot. $phase_text The table below lists\
        every code.\n\n"
    append text [markdown_table $header $rows]
    write_text [file join $::docs codes.md] $text

    foreach corner $::record_corners {
        lassign [dict get $summary $corner] low high phase_low phase_high middle
        puts [format "%-10s amplitude %.3f to %.3f uA, code 16 %.3f uA, phase %.3f to %.3f deg" \
            $corner $low $high $middle $phase_low $phase_high]
    }
}

proc store_code {corner code status text} {
    dict set ::results $corner $code [model_figures $status $text "$corner code $code"]
}

# ----------------------------------------------------------------------------
# Record: amplitude and phase against frequency
# ----------------------------------------------------------------------------

proc record_frequency {} {
    set folder [file join $::out frequency]
    set runs [corner_models $folder]

    # lowest frequencies first, as they take longest
    foreach freq_hz $::frequencies {
        foreach corner $::record_corners {
            submit [model_command [file join $folder $corner] $::middle_code $freq_hz] \
                [list store_frequency $corner $freq_hz]
        }
    }
    wait_jobs

    # tables
    set rows {}
    foreach freq_hz $::frequencies {
        set row [list [frequency_label $freq_hz]]
        foreach corner $::record_corners {
            lappend row [format %.3f [dict get $::results $corner $freq_hz amplitude_ua]]
            lappend row [format %.3f [dict get $::results $corner $freq_hz phase_deg]]
        }
        lappend rows $row
    }
    set header [list Frequency]
    foreach corner $::record_corners {
        lappend header "$corner (uA)" "$corner (deg)"
    }

    set phase_1meg {}
    set phase_5meg {}
    set changes {}
    foreach corner $::record_corners {
        lappend phase_1meg [format %.2f [dict get $::results $corner 1e6 phase_deg]]
        lappend phase_5meg [format %.2f [dict get $::results $corner 5e6 phase_deg]]
        set low [dict get $::results $corner 1e3 amplitude_ua]
        set high [dict get $::results $corner 5e6 amplitude_ua]
        lappend changes [format "%.2f dB" [expr {20.0 * log10($high / $low)}]]
    }

    set text [generated_line frequency "typical, slow_cold and fast_hot"]
    append text "\n# Amplitude and phase against frequency\n\n"
    append text "The response below is that of the model at code 16 into 1 kOhm, from 1 kHz to 5 MHz at 1, 2\
        and 5 of each decade, taken by the model's own testbench (model/tb_cirque_excite.sv). The phase\
        is that of the load current against the VIN sine, positive when the current leads. The model\
        bench fits the loop up to 4.5 MHz and the output impedance up to 1 MHz, so the point at 5 MHz lies\
        just past the fitted band.\n\n"
    append text "## 1. Model parameters\n\n"
    append text "The parameters written by the model bench at each corner are listed below, together with the\
        transistors' amplitude at code 16 and 100 kHz and the bench's comparison of the model against it.\n\n"
    append text [parameter_table $runs]
    append text "\n## 2. Response\n\n"
    append text "At 1 MHz the phase is [listing $phase_1meg] deg at typical, slow_cold and fast_hot, and at\
        5 MHz it is [listing $phase_5meg] deg. From 1 kHz to 5 MHz the amplitude changes by\
        [listing $changes] at the same corners. Every point is listed in the table below.\n\n"
    append text [markdown_table $header $rows]
    write_text [file join $::docs frequency.md] $text

    foreach corner $::record_corners {
        puts [format "%-10s 1 MHz %.3f uA %.2f deg, 5 MHz %.3f uA %.2f deg" $corner \
            [dict get $::results $corner 1e6 amplitude_ua] [dict get $::results $corner 1e6 phase_deg] \
            [dict get $::results $corner 5e6 amplitude_ua] [dict get $::results $corner 5e6 phase_deg]]
    }
}

proc store_frequency {corner freq_hz status text} {
    dict set ::results $corner $freq_hz [model_figures $status $text "$corner at $freq_hz Hz"]
}

proc frequency_label {freq_hz} {
    if {$freq_hz >= 1e6} {
        return "[format %g [expr {$freq_hz / 1e6}]] MHz"
    }
    return "[format %g [expr {$freq_hz / 1e3}]] kHz"
}

# ----------------------------------------------------------------------------
# Record: trim yield
# ----------------------------------------------------------------------------

# standard normal, Box-Muller on Tcl's seeded rand()
proc normal {} {
    return [expr {sqrt(-2.0 * log(rand())) * cos(2.0 * acos(-1.0) * rand())}]
}

# Parameters of one condition at process coordinate POSITION (-1 ss, 0 tt,
# +1 ff), linear between the runs on either side. The loop's three terms are
# taken whole from the nearest run instead, because the fits of neighbouring
# runs can land on different forms of H(s) and a blend of two is no fit at all.
proc process_parameters {condition position} {
    set other [expr {$position < 0 ? "ss" : "ff"}]
    set weight [expr {abs($position)}]
    set middle [dict get $::measured tt $condition]
    set edge [dict get $::measured $other $condition]
    set nearest $edge
    if {$weight < 0.5} {
        set nearest $middle
    }
    set parameters [dict create]
    foreach name $::parameter_names {
        set value [dict get $middle $name]
        dict set parameters $name [expr {$value + $weight * ([dict get $edge $name] - $value)}]
    }
    foreach name {F_LOOP_HZ Q_LOOP T_ZERO_S} {
        dict set parameters $name [dict get $nearest $name]
    }
    return $parameters
}

proc record_yield {} {
    set folder [file join $::out yield]

    # corner runs, then the mismatch run
    set corners {}
    foreach {process names} $::process_corners {
        lappend corners {*}$names
    }
    set corner_runs [run_transistors $corners 0 [file join $folder transistors]]
    set mismatch_runs [run_transistors typical $::samples [file join $folder mismatch]]

    foreach {process names} $::process_corners {
        foreach condition $::conditions name $names {
            dict set ::measured $process $condition [dict get $corner_runs $name parameters]
            dict set ::measured_amplitude $process $condition [dict get $corner_runs $name figures amplitude_ua]
        }
    }

    # mismatch: GAIN relative and I_DC_A absolute about the samples' mean
    set gains {}
    set offsets {}
    for {set sample 1} {$sample <= $::samples} {incr sample} {
        set parameters [dict get $mismatch_runs typical_sample_$sample parameters]
        lappend gains [dict get $parameters GAIN]
        lappend offsets [dict get $parameters I_DC_A]
    }
    set gain_mean [expr {[tcl::mathop::+ {*}$gains] / $::samples}]
    set offset_mean [expr {[tcl::mathop::+ {*}$offsets] / $::samples}]
    set gain_squares 0.0
    set offset_squares 0.0
    set products 0.0
    foreach gain $gains offset $offsets {
        set gain_deviation [expr {$gain / $gain_mean - 1.0}]
        set offset_deviation [expr {$offset - $offset_mean}]
        set gain_squares [expr {$gain_squares + $gain_deviation ** 2}]
        set offset_squares [expr {$offset_squares + $offset_deviation ** 2}]
        set products [expr {$products + $gain_deviation * $offset_deviation}]
    }
    set gain_sigma [expr {sqrt($gain_squares / ($::samples - 1))}]
    set offset_sigma [expr {sqrt($offset_squares / ($::samples - 1))}]
    set correlation [expr {$products / sqrt($gain_squares * $offset_squares)}]
    set nominal_gain [dict get $mismatch_runs typical parameters GAIN]
    set nominal_offset [dict get $mismatch_runs typical parameters I_DC_A]

    # parts, every draw made before the first run
    file delete -force [file join $folder parts]
    expr {srand($::draw_seed)}
    set parts [dict create]
    for {set part 1} {$part <= $::part_count} {incr part} {
        set process [normal]
        while {abs($process) > $::process_sigmas} {
            set process [normal]
        }
        set first [normal]
        set second [normal]
        set position [expr {$process / $::process_sigmas}]
        set gain_deviation [expr {$gain_sigma * $first}]
        set offset_deviation [expr {$offset_sigma * ($correlation * $first + sqrt(1.0 - $correlation ** 2) * $second)}]
        dict set parts $part [dict create position $position gain_deviation $gain_deviation \
            offset_deviation $offset_deviation status open message "" errors {}]

        foreach condition $::conditions {
            set parameters [process_parameters $condition $position]
            dict set parameters GAIN [expr {[dict get $parameters GAIN] * (1.0 + $gain_deviation)}]
            dict set parameters I_DC_A [expr {[dict get $parameters I_DC_A] + $offset_deviation}]
            write_parameters [part_folder $part $condition] $parameters \
                [format "Part %d at %s, process %+.4f" $part [dict get $::condition_labels $condition] $position]
        }
    }
    set ::parts $parts

    # tester reading, trim, then the four extremes
    for {set part 1} {$part <= $::part_count} {incr part} {
        submit [compile_command [file dirname [part_folder $part room]]] [list part_compiled $part room]
    }
    wait_jobs

    # results
    set passed 0
    set refused 0
    set worst {0.0 - -}
    set histogram [dict create]
    set failing {}
    set records {}
    dict for {part record} $::parts {
        set errors [dict get $record errors]
        set status [dict get $record status]
        if {$status eq "refused"} {
            incr refused
            lappend failing $part
        } else {
            if {[dict size $errors] != [llength $::extremes]} {
                fail "part $part has [dict size $errors] of [llength $::extremes] extremes"
            }
            dict incr histogram [dict get $record code]
            set part_worst 0.0
            set part_worst_at -
            dict for {condition error} $errors {
                if {abs($error) > abs($part_worst)} {
                    set part_worst $error
                    set part_worst_at $condition
                }
                if {abs($error) > abs([lindex $worst 0])} {
                    set worst [list $error $part $condition]
                }
            }
            dict set ::parts $part worst $part_worst
            if {abs($part_worst) <= $::window_pct} {
                dict set ::parts $part status pass
                incr passed
            } else {
                dict set ::parts $part status fail
                dict set ::parts $part message [format "%+.3f%% at %s" $part_worst \
                    [dict get $::condition_labels $part_worst_at]]
                lappend failing $part
            }
        }
        lappend records [part_record $part]
    }
    set yield_pct [expr {100.0 * $passed / $::part_count}]

    # raw table of the parts
    set header {part process_sigma gain_mismatch_pct offset_mismatch_na reading_ua code}
    foreach condition $::extremes {
        lappend header error_${condition}_pct
    }
    lappend header worst_error_pct status message
    set csv_path [file join $::docs trim_yield.csv]
    file mkdir $::docs
    set fh [open $csv_path w]
    puts $fh [csv::join $header]
    foreach record $records {
        puts $fh [csv::join $record]
    }
    close $fh
    if {[file size $csv_path] >= 200000} {
        file rename -force $csv_path [file join $folder trim_yield.csv]
        set csv_text "The raw table of the parts is build/records/yield/trim_yield.csv, too large to keep here."
    } else {
        set csv_text "Every part is listed in trim_yield.csv beside this file, with its draw, its reading, its\
            code and its error at each extreme."
    }

    # ------------------------------------------------------------------------
    # Document
    # ------------------------------------------------------------------------

    set corner_words {}
    set loop_frequencies {}
    foreach {process names} $::process_corners {
        lappend corner_words {*}$names
        foreach condition $::conditions {
            lappend loop_frequencies [dict get $::measured $process $condition F_LOOP_HZ]
        }
    }
    set loop_frequencies [lsort -real $loop_frequencies]
    set text [generated_line yield "[join $corner_words {, }] (records/records.toml) and $::samples mismatch\
        samples at typical"]
    append text "\n# Trim yield of the model\n\n"
    append text "The yield run trims $::part_count synthetic parts with the production procedure and checks\
        each at the four supply and temperature extremes. Each part is a set of model parameters. Its\
        amplitude at code 16, 3.3 V and 27 C, 100 kHz into 1 kOhm is the tester reading, which\
        trim/excite_trim.py turns into a code. The model is then run at that code at 3.0 and 3.6 V, -20 and\
        85 C, and the part passes when the amplitude is within $::window_pct% of $::nominal_ua uA at all four.\
        A reading that the procedure refuses makes a failing part.\n\n"

    append text "## 1. Results\n\n"
    append text [format "Of %d parts, %d pass, so the yield is %.1f%%. " $::part_count $passed $yield_pct]
    if {[lindex $worst 1] eq "-"} {
        append text "No part was trimmed, so there is no worst error. "
    } else {
        append text [format "The worst error after trim is %+.3f%%, on part %d at %s. " [lindex $worst 0] \
            [lindex $worst 1] [dict get $::condition_labels [lindex $worst 2]]]
        append text "One code moves R_SEL by 1.25% of its nominal value, so rounding to the nearest code\
            alone can leave about 0.63% at 3.3 V and 27 C, and the rest is the drift to the extreme. "
    }
    append text "$csv_text The figures are summarized below.\n\n"
    set worst_text -
    if {[lindex $worst 1] ne "-"} {
        set worst_text [format %+.3f [lindex $worst 0]]
    }
    set summary_rows [list \
        [list "Parts" $::part_count] \
        [list "Passed" $passed] \
        [list "Failed at an extreme" [expr {$::part_count - $passed - $refused}]] \
        [list "Refused by the trim" $refused] \
        [list "Yield (%)" [format %.1f $yield_pct]] \
        [list "Worst error after trim (%)" $worst_text] \
        [list "Limit (%)" [format "within %g" $::window_pct]]]
    foreach condition $::extremes {
        set values {}
        dict for {part record} $::parts {
            if {[dict exists $record errors $condition]} {
                lappend values [dict get $record errors $condition]
            }
        }
        if {[llength $values] > 0} {
            set values [lsort -real $values]
            lappend summary_rows [list "Error at [dict get $::condition_labels $condition] (%)" \
                [format "%+.3f to %+.3f" [lindex $values 0] [lindex $values end]]]
        }
    }
    append text [markdown_table {Figure Value} $summary_rows]

    append text "\n## 2. Trim codes\n\n"
    append text "The codes that the procedure returned are counted below.\n\n"
    set codes [lsort -integer [dict keys $histogram]]
    set histogram_rows {}
    if {[llength $codes] > 0} {
        for {set code [lindex $codes 0]} {$code <= [lindex $codes end]} {incr code} {
            set count [expr {[dict exists $histogram $code] ? [dict get $histogram $code] : 0}]
            lappend histogram_rows [list $code $count]
        }
    }
    if {$refused > 0} {
        lappend histogram_rows [list refused $refused]
    }
    append text [markdown_table {Code Parts} $histogram_rows]

    append text "\n## 3. Failing parts\n\n"
    if {[llength $failing] == 0} {
        append text "No part failed and no reading was refused.\n"
    } else {
        append text "Every part that failed or whose reading was refused is listed below.\n\n"
        set failing_rows {}
        foreach part $failing {
            set record [dict get $::parts $part]
            set row [list $part [format %+.3f [expr {[dict get $record position] * $::process_sigmas}]] \
                [dict get $record reading] [field $record code %d -]]
            foreach condition $::extremes {
                lappend row [field $record [list errors $condition] %+.3f -]
            }
            lappend row [dict get $record status] [string map {| \\|} [dict get $record message]]
            lappend failing_rows $row
        }
        set failing_header {Part "Process (sigma)" "Reading (uA)" Code}
        foreach condition $::extremes {
            lappend failing_header "[dict get $::condition_labels $condition] (%)"
        }
        lappend failing_header Status Message
        append text [markdown_table $failing_header $failing_rows]
    }

    append text "\n## 4. Synthetic parts\n\n"
    append text "Each part is drawn from the spread of the transistors as measured by the model bench, with\
        Tcl's rand() seeded with $::draw_seed and every draw made before the first run. The draw is made as\
        follows.\n\n"
    append text "- One process coordinate is drawn from a normal distribution whose sigma is a third of the\
        distance from tt to ss or ff, and redrawn beyond 3 sigma, so ss and ff stand at -3 and +3 sigma.\
        MOS, rppd and MIM move together along it, ss with wcs passives and ff with bcs as in slow_cold and\
        fast_hot.\n"
    append text "- GAIN, I_DC_A, R_OUT_OHM and C_OUT_F at each of the five conditions are interpolated linearly\
        in that coordinate between the tt run and the ss or ff run at the same condition. The drift to each\
        extreme is therefore that of the runs on either side, and moves with the process.\n"
    append text [format "- F_LOOP_HZ, Q_LOOP and T_ZERO_S are taken whole from the nearest run (tt within 1.5\
        sigma). The bench's fits of neighbouring runs can land on different forms of H(s) (F_LOOP_HZ from\
        %.1f to %.1f MHz in the table below), which agree closely at 100 kHz, but a blend of two is no\
        fitted response.\n" [expr {1e-6 * [lindex $loop_frequencies 0]}] [expr {1e-6 * [lindex $loop_frequencies end]}]]
    append text [format "- GAIN is then scaled by (1 + dg) and dI is added to I_DC_A, the same at all five\
        conditions. dg and dI are drawn from a normal distribution of two variables with zero mean, whose\
        sigmas (%.4f%% and %.1f nA) and correlation (%+.3f) are those of the %d mismatch samples at typical\
        (seeds 1 to %d) about their own mean.\n" \
        [expr {100.0 * $gain_sigma}] [expr {1e9 * $offset_sigma}] $correlation $::samples $::samples]
    append text "- The reading is the model's amplitude as the testbench prints it (5 decimals of a uA), with no\
        tester error.\n\n"

    append text "The model bench gave the parameters below at the three processes and five conditions, with\
        the model's amplitude at code 16 and 100 kHz into 1 kOhm.\n\n"
    set measured_rows {}
    foreach {process names} $::process_corners {
        foreach condition $::conditions name $names {
            set parameters [dict get $::measured $process $condition]
            lappend measured_rows [list $process [dict get $::condition_labels $condition] $name \
                [format %.5f [dict get $parameters GAIN]] \
                [format %.2f [expr {1e9 * [dict get $parameters I_DC_A]}]] \
                [format %.1f [expr {1e-6 * [dict get $parameters F_LOOP_HZ]}]] \
                [format %.1f [expr {1e-3 * [dict get $parameters R_OUT_OHM]}]] \
                [format %.3f [dict get $::measured_amplitude $process $condition]]]
        }
    }
    append text [markdown_table {Process Condition Corner GAIN "I_DC_A (nA)" "F_LOOP_HZ (MHz)" \
        "R_OUT_OHM (kOhm)" "Code 16 (uA)"} $measured_rows]

    append text [format "\nThe mismatch run at typical gave the figures below. The samples' mean differs from\
        the run without mismatch by %+.3f%% in GAIN and %+.1f nA in I_DC_A, and only the spread about that\
        mean is drawn.\n\n" [expr {100.0 * ($gain_mean / $nominal_gain - 1.0)}] \
        [expr {1e9 * ($offset_mean - $nominal_offset)}]]
    append text [markdown_table {Figure Value} [list \
        [list Samples $::samples] \
        [list "GAIN without mismatch" [format %.5f $nominal_gain]] \
        [list "GAIN, mean of samples" [format %.5f $gain_mean]] \
        [list "GAIN, sigma (%)" [format %.4f [expr {100.0 * $gain_sigma}]]] \
        [list "I_DC_A without mismatch (nA)" [format %.2f [expr {1e9 * $nominal_offset}]]] \
        [list "I_DC_A, mean of samples (nA)" [format %.2f [expr {1e9 * $offset_mean}]]] \
        [list "I_DC_A, sigma (nA)" [format %.2f [expr {1e9 * $offset_sigma}]]] \
        [list "Correlation of GAIN and I_DC_A" [format %+.3f $correlation]]]]

    append text "\n## 5. What the draw leaves out\n\n"
    append text "The yield holds for the model and the draw above only. The following are not in it.\n\n"
    append text "- Cross corners of MOS against the passives (ff MOS with wcs rppd, for example), and any process\
        spread beyond ss and ff.\n"
    append text "- Mismatch of the loop and output-impedance parameters, and any change of the mismatch with\
        supply or temperature. The mismatch of a part is drawn at 3.3 V and 27 C and kept at the extremes.\n"
    append text "- The shift of the mismatch samples' mean from the run without mismatch, given above.\n"
    append text "- Mismatch between ladder segments and any error of the trim law, because the model's R_SEL is\
        exactly 10 kOhm x (1 + (code - 16) / 80) at every code.\n"
    append text "- Tester error and noise in the reading, and any condition of the reading other than 3.3 V, 27 C,\
        100 kHz and 1 kOhm.\n"
    append text "- Supplies and temperatures between the extremes, IBIAS other than 10 uA, other loads and\
        frequencies, and ageing.\n"
    write_text [file join $::docs trim_yield.md] $text

    puts [format "yield %.1f%% (%d of %d), refused %d, worst error %s%% (part %s, %s)" \
        $yield_pct $passed $::part_count $refused $worst_text {*}[lrange $worst 1 2]]
}

proc part_folder {part condition} {
    return [file join $::out yield parts [format %04d $part] $condition cirque_excite_params.svh]
}

proc part_compiled {part condition status text} {
    set model [file dirname [part_folder $part $condition]]
    if {$status != 0} {
        error "iverilog failed for part $part at $condition: [lindex [split [string trim $text] \n] 0]"
    }
    set code [expr {$condition eq "room" ? $::middle_code : [dict get $::parts $part code]}]
    submit [model_command $model $code $::test_freq_hz] [list part_measured $part $condition] 1
}

proc part_measured {part condition status text} {
    set model [file dirname [part_folder $part $condition]]
    set figures [model_figures $status $text "part $part at $condition"]
    file delete [file join $model tb_cirque_excite.vvp]
    set amplitude [dict get $figures amplitude_ua]

    # extremes
    if {$condition ne "room"} {
        dict set ::parts $part errors $condition [expr {($amplitude / $::nominal_ua - 1.0) * 100.0}]
        if {[dict size [dict get $::parts $part errors]] == [llength $::extremes] && $part % 100 == 0} {
            puts "  part $part of $::part_count checked"
        }
        return
    }

    # tester reading and trim
    dict set ::parts $part reading $amplitude
    set reading "code=$::middle_code amplitude_ua=$amplitude"
    set trim [file join $::root trim excite_trim.py]
    if {[catch {exec python3 $trim - << $reading 2>@1} result options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 2} {
            dict set ::parts $part status refused
            dict set ::parts $part message [lindex [split [string trim $result] \n] 0]
            return
        }
        error "excite_trim.py failed on part $part: $result"
    }
    set result [string trim $result]
    if {![string is integer -strict $result] || $result < 0 || $result >= $::code_count} {
        error "excite_trim.py gave '$result' for part $part"
    }
    dict set ::parts $part code $result

    foreach extreme $::extremes {
        submit [compile_command [file dirname [part_folder $part $extreme]]] [list part_compiled $part $extreme] 1
    }
}

# a value of RECORD at KEYS in FORMAT, or ABSENT where it has none
proc field {record keys format {absent ""}} {
    if {![dict exists $record {*}$keys]} {
        return $absent
    }
    return [format $format [dict get $record {*}$keys]]
}

proc part_record {part} {
    set record [dict get $::parts $part]
    set row [list $part \
        [format %+.4f [expr {[dict get $record position] * $::process_sigmas}]] \
        [format %+.4f [expr {100.0 * [dict get $record gain_deviation]}]] \
        [format %+.3f [expr {1e9 * [dict get $record offset_deviation]}]] \
        [dict get $record reading] \
        [field $record code %d]]
    foreach condition $::extremes {
        lappend row [field $record [list errors $condition] %+.4f]
    }
    lappend row [field $record worst %+.4f]
    lappend row [dict get $record status] [dict get $record message]
    return $row
}

# ----------------------------------------------------------------------------
# Mode
# ----------------------------------------------------------------------------

set mode [lindex $argv 0]
if {$argc != 1 || ![dict exists $targets $mode]} {
    puts stderr "usage: tclsh records/model_records.tcl codes|frequency|yield"
    exit 2
}
if {![file isfile build/layout/excite_core.gds]} {
    fail "build/layout/excite_core.gds is missing, run make layout first"
}
set started [clock seconds]
set results [dict create]
record_$mode
puts "model_records $mode: [expr {[clock seconds] - $started} ] s, written to $docs"
