# ---------------------------------------------------------------------------
#  wireload.tcl    top routing capacitance of the nets between blocks
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] paths.tcl]

namespace eval mudgm::wireload {
    variable rails {vdd vss}
}

# ---------------------------------------------------------------------------
#  Capacitors of a flat netlist
# ---------------------------------------------------------------------------

# Returns a dict from each sorted pair of nets to its capacitance in F.
# Pieces of a net from a resistance extraction (vp__3) count as the net.
proc mudgm::wireload::capacitances {path} {
    set pairs [dict create]
    foreach statement [mudgm::paths::Statements $path] {
        lassign $statement line text
        set words [regexp -all -inline {\S+} $text]
        set name  [lindex $words 0]
        if {[string tolower [string index $name 0]] ne "c"} {
            continue
        }
        if {[llength $words] != 4} {
            error "$path:$line: capacitor $name needs two nodes and a value"
        }
        lassign $words - first second value
        if {[catch {mudgm::paths::number $value} farad]} {
            error "$path:$line: capacitor $name: $farad"
        }
        if {$farad < 0} {
            error "$path:$line: capacitor $name has value $value, below zero"
        }
        set first  [mudgm::paths::net_of $first]
        set second [mudgm::paths::net_of $second]
        if {$first eq $second} {
            continue
        }
        set pair [lsort [list $first $second]]
        if {![dict exists $pairs $pair]} {
            dict set pairs $pair 0.0
        }
        dict set pairs $pair [expr {[dict get $pairs $pair] + $farad}]
    }
    if {[dict size $pairs] == 0} {
        error "$path holds no capacitor between two nets"
    }
    return $pairs
}

# Capacitance of net to each rail and to everything else, as a dict with
# the rails' names and "other". seen is 0 where the net has no capacitor.
proc mudgm::wireload::shares {pairs net} {
    variable rails

    set result [dict create seen 0 other 0.0]
    foreach rail $rails {
        dict set result $rail 0.0
    }
    dict for {pair farad} $pairs {
        set index [lsearch -exact $pair $net]
        if {$index < 0} {
            continue
        }
        dict set result seen 1
        set far [lindex $pair [expr {1 - $index}]]
        set key [expr {$far in $rails ? $far : "other"}]
        dict set result $key [expr {[dict get $result $key] + $farad}]
    }
    return $result
}

# ---------------------------------------------------------------------------
#  Routing of the top
# ---------------------------------------------------------------------------

# The flat top holds each leaf's own capacitance of a port net, under the
# same name, as well as the routing's. The routing's share is what the top
# holds beyond the sum of the leaves. Returns a list of {net vdd vss other}
# in F, in the order of nets.
proc mudgm::wireload::routing {top leaves nets} {
    variable rails

    set whole [capacitances $top]
    set parts {}
    foreach leaf $leaves {
        lappend parts [capacitances $leaf]
    }

    set result {}
    foreach net $nets {
        set total [shares $whole $net]
        if {![dict get $total seen]} {
            error "net $net has no capacitor in $top"
        }
        set found 0
        foreach part $parts {
            set share [shares $part $net]
            if {![dict get $share seen]} {
                continue
            }
            incr found
            foreach key [list {*}$rails other] {
                dict set total $key [expr {[dict get $total $key] - [dict get $share $key]}]
            }
        }
        if {$found == 0} {
            error "net $net is in no leaf netlist"
        }
        set row [list $net]
        foreach key [list {*}$rails other] {
            lappend row [dict get $total $key]
        }
        lappend result $row
    }
    return $result
}

# ---------------------------------------------------------------------------
#  Command line
# ---------------------------------------------------------------------------
# tclsh tcl/wireload.tcl TOP.spice NETS LEAF.spice ...

proc mudgm::wireload::main {arguments} {
    if {[llength $arguments] < 3} {
        error "usage: wireload.tcl TOP.spice \"NET ...\" LEAF.spice ..."
    }
    set leaves [lassign $arguments top nets]
    puts "# routing capacitance in fF beyond the leaves, netlist $top"
    puts [format "%-8s %10s %10s %10s" net to_vdd to_vss to_other]
    foreach row [routing $top $leaves $nets] {
        lassign $row net vdd vss other
        puts [format "%-8s %10.2f %10.2f %10.2f" $net \
            [expr {$vdd * 1e15}] [expr {$vss * 1e15}] [expr {$other * 1e15}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mudgm::wireload::main $argv} message]} {
        puts stderr "wireload: $message"
        exit 1
    }
}
