# ----------------------------------------------------------------------------
# command_bench.tcl   Shared set-up of the Tcl command benches
# ----------------------------------------------------------------------------

# The bench sets bench_name before sourcing this file.
proc fail {message} {
    puts stderr "$::bench_name: $message"
    exit 1
}

proc require_environment {names} {
    foreach name $names {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
    }
}

# header and cells may come as files or as text
proc include_lines {value tag} {
    set path [file join $::env(SIGNOFF_DIR) $tag.sp]
    if {[file isfile $value]} {
        return ".include [file normalize $value]"
    }
    set fh [open $path w]
    puts $fh $value
    close $fh
    return ".include $path"
}

# Title, sign-off header and cells, the top level, the deck's params and the
# harness. The header's params come before the harness, whose default IBIAS
# would then win, so a corner's bias current is repeated after it.
proc deck_head {fh title params} {
    set root [pwd]
    puts $fh $title
    puts $fh [include_lines $::env(SIGNOFF_HEADER) header]
    puts $fh [include_lines $::env(SIGNOFF_NETLIST) cells]
    puts $fh ".include [file join $root circuit cirque_excite.sp]"
    puts $fh ".param $params"
    puts $fh ".include [file join $root benches harness.sp]"
    if {[info exists ::env(SIGNOFF_IBIAS_A)] && $::env(SIGNOFF_IBIAS_A) ne ""} {
        puts $fh ".param ibias_a=$::env(SIGNOFF_IBIAS_A)"
    }
}

# the one value that a line 'name = value' gives in text, which must be finite
proc value_in {text name source} {
    set found [regexp -all -line -inline "^$name = (\\S+)\$" $text]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]] ||
            [catch {expr {abs([lindex $found 1]) < 1e300}} finite] || !$finite} {
        fail "$source printed no single finite value for $name"
    }
    return [lindex $found 1]
}
