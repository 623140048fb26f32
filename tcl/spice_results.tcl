# ---------------------------------------------------------------------------
#  spice_results.tcl    result rows from ngspice batch logs
# ---------------------------------------------------------------------------

namespace eval mudgm::spice {
    # ngspice often exits with status 0 after these, so the log is searched.
    variable failures {
        {^\s*error}
        {error:}
        {timestep too small}
        {simulation\(s\) aborted}
        {no such vector}
        {not available or has zero length}
    }
}

# ---------------------------------------------------------------------------
#  Command bench environment
# ---------------------------------------------------------------------------

# Fails unless each variable NAMES is set and not empty, and each of
# READABLE names a readable file. NOTE follows the message of a missing one.
proc mudgm::spice::require_env {names readable {note ""}} {
    global env
    foreach name $names {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set$note"
        }
    }
    foreach name $readable {
        if {![file readable $env($name)]} {
            error "$name $env($name) cannot be read"
        }
    }
}

# ---------------------------------------------------------------------------
#  Rows from log text
# ---------------------------------------------------------------------------

# A row is a line "TAG FIELD ..." echoed by a deck. Returns one list of
# numbers per row, in the order of the log.
proc mudgm::spice::rows {text tag width {source "ngspice output"}} {
    variable failures

    if {[string trim $text] eq ""} {
        error "$source is empty"
    }
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        foreach pattern $failures {
            if {[regexp -nocase -- $pattern $line]} {
                error "$source line $number reports a failure: [string trim $line]"
            }
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne $tag} {
            continue
        }
        set fields [lrange $fields 1 end]
        if {[llength $fields] != $width} {
            error "$source line $number has [llength $fields] fields after\
                    \"$tag\", $width expected: [string trim $line]"
        }
        foreach field $fields {
            if {![string is double -strict $field]
                    || [regexp -nocase {nan|inf} $field]} {
                error "$source line $number has \"$field\" where a number\
                        is expected: [string trim $line]"
            }
        }
        lappend result $fields
    }
    if {[llength $result] == 0} {
        error "$source holds no \"$tag\" rows"
    }
    return $result
}

# ---------------------------------------------------------------------------
#  Rows from a log file
# ---------------------------------------------------------------------------

proc mudgm::spice::read_rows {path tag width} {
    if {![file isfile $path] || ![file readable $path]} {
        error "ngspice log $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [rows $text $tag $width $path]
}
