# ---------------------------------------------------------------------------
#  runs.tcl    shared steps of the recorded longer runs
# ---------------------------------------------------------------------------

namespace eval mudgm::runs {
    variable variants {mudgm mudgm_hv}
}

proc fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

# Runs the trim bench of the configuration at one corner and returns the code
# that it picked at 27 C, with what signoff sim printed.
proc picked_code {config corner} {
    if {[catch {mudgm::runs::jobs} jobs]} {
        fail $jobs
    }
    catch {exec signoff sim $config trim --corner $corner {*}$jobs 2>@1} output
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

# ---------------------------------------------------------------------------
#  Generator variant
# ---------------------------------------------------------------------------

# The generator that a run serves, named by its only argument, mudgm where
# none is given
proc mudgm::runs::variant {arguments} {
    variable variants
    if {[llength $arguments] == 0} {
        return mudgm
    }
    if {[llength $arguments] > 1} {
        error "one generator expected, got \"[join $arguments]\""
    }
    set variant [lindex $arguments 0]
    if {$variant ni $variants} {
        error "generator \"$variant\" is none of [join $variants {, }]"
    }
    return $variant
}

# The option that limits signoff sim to JOBS cores where the environment
# sets it, for a machine that other runs share; signoff takes every core
# otherwise.
proc mudgm::runs::jobs {} {
    global env
    if {![info exists env(JOBS)] || $env(JOBS) eq ""} {
        return {}
    }
    if {![regexp {^[1-9][0-9]*$} $env(JOBS)]} {
        error "JOBS \"$env(JOBS)\" is not a whole number of cores"
    }
    return [list -j $env(JOBS)]
}

# ---------------------------------------------------------------------------
#  Configuration entries
# ---------------------------------------------------------------------------

# Returns the names of every [[table]] entry (corner, bench) in a signoff
# configuration and the files that it includes, in the order read. Include
# paths are taken from the project's root, as signoff takes them.
proc mudgm::runs::entries {config table {seen {}}} {
    if {$config in $seen} {
        error "$config includes itself"
    }
    lappend seen $config
    if {![file isfile $config] || ![file readable $config]} {
        error "configuration $config is missing or unreadable"
    }
    set channel [open $config]
    set text [read $channel]
    close $channel

    set names {}
    set section ""
    set open 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[?\s*([\w.]+)\s*\]\]?$} $line -> header]} {
            if {$open} {
                error "$config: the \[\[$table\]\] entry above line $number has no name"
            }
            set section $header
            set open [expr {$section eq $table && [string match {\[\[*} $line]}]
            continue
        }
        if {$section eq "" && [regexp {^include\s*=\s*(.*)$} $line -> value]} {
            set paths [regexp -all -inline {"[^"]*"} $value]
            if {[llength $paths] == 0} {
                error "$config line $number: include names no file"
            }
            foreach path $paths {
                lappend names {*}[entries [string trim $path \"] $table $seen]
            }
            continue
        }
        if {$open && [regexp {^name\s*=\s*(.*)$} $line -> value]} {
            if {![regexp {^"([^"]+)"$} $value -> name]} {
                error "$config line $number: the name $value is not a quoted string"
            }
            if {$name in $names} {
                error "$config: $table $name appears twice"
            }
            lappend names $name
            set open 0
        }
    }
    if {$open} {
        error "$config: its last \[\[$table\]\] entry has no name"
    }
    return $names
}

# Fails unless every name is an entry of the configuration's table.
proc mudgm::runs::require {config table wanted} {
    set names [entries $config $table]
    foreach name $wanted {
        if {$name ni $names} {
            error "$table $name is not in $config, which holds [join $names {, }]"
        }
    }
}

# ---------------------------------------------------------------------------
#  What signoff sim printed
# ---------------------------------------------------------------------------

# Returns each line in which signoff sim gave a bench's figures at a corner,
# "BENCH CORNER[ AT...]: NAME=VALUE, ...". A bench with no such line, or one
# whose line holds an error in place of its figures, is a failed run.
proc mudgm::runs::bench_lines {output bench corner} {
    set result {}
    foreach line [split $output \n] {
        if {![regexp "^[list $bench] [list $corner](?: \[^:\]*)?: (.*)$" $line -> rest]} {
            continue
        }
        if {![regexp {^\w+=} $rest]} {
            error "$bench failed at $corner: $rest"
        }
        lappend result $line
    }
    if {[llength $result] == 0} {
        error "signoff sim printed no line for $bench at $corner"
    }
    return $result
}

# Returns the numbers of one figure in a bench line, both ends where signoff
# printed a range as LOW..HIGH.
proc mudgm::runs::figure {line name} {
    if {![regexp "(?:: |, )$name=(\[^\\s,\]+)" $line -> value]} {
        error "no figure $name in: $line"
    }
    set numbers [split [string map {.. " "} $value]]
    foreach number $numbers {
        if {![string is double -strict $number] || [regexp -nocase {nan|inf} $number]} {
            error "figure $name is \"$value\", not a number, in: $line"
        }
    }
    return $numbers
}

# signoff sim ends a long figure list with "and N more". Returns every
# "NAME = VALUE" line that the run in the folder printed, from its deck's
# log and then its post script's.
proc mudgm::runs::logged_figures {folder} {
    set result {}
    set found 0
    foreach name {run.log post.log} {
        set path [file join $folder $name]
        if {![file exists $path]} {
            continue
        }
        set found 1
        set channel [open $path]
        set text [read $channel]
        close $channel
        foreach line [split $text \n] {
            if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> figure value]} {
                lappend result "$figure = $value"
            }
        }
    }
    if {!$found} {
        error "$folder holds no run.log or post.log"
    }
    if {[llength $result] == 0} {
        error "$folder: its logs print no figure"
    }
    return $result
}

# signoff sim cuts a long figure list short, ending its line with "and N
# more". Returns every figure of such a line from the logs of its run under
# OUT (the --out folder), and an empty list for a line that was not cut. The
# run folder is named by the corner, with a suffix where a bench runs more
# than once there.
proc mudgm::runs::cut_figures {line out corner} {
    if {![regexp {^(\w+) \S+[^:]*: .* and [0-9]+ more$} $line -> bench]} {
        return {}
    }
    set base [file join $out spec $bench]
    set folders [glob -nocomplain -types d [file join $base $corner] [file join $base ${corner}_*]]
    if {[llength $folders] != 1} {
        error "no single run folder of $bench at $corner in $out"
    }
    return [logged_figures [lindex $folders 0]]
}
