# ---------------------------------------------------------------------------
#  runs.tcl    shared steps of the recorded longer runs
# ---------------------------------------------------------------------------

proc fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

# Runs the trim bench of the configuration at one corner and returns the code
# that it picked at 27 C, with what signoff sim printed.
proc picked_code {config corner} {
    catch {exec signoff sim $config trim --corner $corner 2>@1} output
    set name [file rootname [file tail $config]]
    set log [glob -nocomplain build/signoff/$name.sim.trim/spec/trim/${corner}_*/command.log]
    if {[llength $log] != 1} {
        fail "no single trim log for $corner:\n$output"
    }
    set channel [open [lindex $log 0]]
    set text [read $channel]
    close $channel
    if {![regexp -line {^code = ([0-9]+)$} $text -> code]} {
        fail "[lindex $log 0] holds no picked code"
    }
    return [list $code $output]
}

# Writes the lines to the record file and echoes them.
proc write_record {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
}
