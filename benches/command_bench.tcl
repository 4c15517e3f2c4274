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
