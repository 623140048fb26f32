# ---------------------------------------------------------------------------
#  record.tcl    writes the record of a longer run
# ---------------------------------------------------------------------------

# Writes the lines to the record file and echoes them.
proc write_record {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
}
