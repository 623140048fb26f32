# ---------------------------------------------------------------------------
#  wireload.test    top routing capacitance beyond the leaves
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set wireload_root   [file dirname [file dirname [file normalize [info script]]]]
set wireload_script [file join $wireload_root tcl wireload.tcl]
source $wireload_script

proc wireloadCase {name} {
    file join $::wireload_root tests cases $name.spice
}

# Routing rows in fF, rounded to 1 aF
proc routed {top leaves nets} {
    set rows {}
    foreach row [mudgm::wireload::routing [wireloadCase $top] \
            [lmap leaf $leaves {wireloadCase $leaf}] $nets] {
        lassign $row net vdd vss other
        lappend rows [list $net {*}[lmap farad [list $vdd $vss $other] {
            format %.3f [expr {$farad * 1e15}]
        }]]
    }
    return $rows
}

# ---------------------------------------------------------------------------
#  Known answers
# ---------------------------------------------------------------------------
# vp: 12 - 3 - 4 = 5 fF to vdd, 4 - 1 = 3 fF to vss, 1.5 - 1 = 0.5 fF to
# the core's inner net s. vn: two pieces of one net, 9 - 2 = 7 fF to vss
# and 0.5 fF to vdd; the capacitor between its own pieces is no load.

test known-routing {each rail takes the top's capacitance beyond the leaves} -body {
    routed wireload_top {wireload_core wireload_filter} {vp vn}
} -result {{vp 5.000 3.000 0.500} {vn 0.500 7.000 0.000}}

test known-order {leaves given in the other order give the same rows} -body {
    routed wireload_top {wireload_filter wireload_core} {vn vp}
} -result {{vn 0.500 7.000 0.000} {vp 5.000 3.000 0.500}}

test known-split {a leaf's share splits by rail and by far net} -body {
    set pairs [mudgm::wireload::capacitances [wireloadCase wireload_core]]
    set share [mudgm::wireload::shares $pairs vp]
    lmap key {vdd vss other} {format %.3f [expr {[dict get $share $key] * 1e15}]}
} -result {3.000 0.000 1.000}

# ---------------------------------------------------------------------------
#  Bad input
# ---------------------------------------------------------------------------

test missing-file {a missing netlist fails} -body {
    routed wireload_top {wireload_nothing} {vp}
} -returnCodes error -match glob -result {cannot read netlist *wireload_nothing.spice}

test garbled-value {a garbled value fails} -body {
    routed wireload_top {wireload_garbled} {vp}
} -returnCodes error -match glob -result {*capacitor C0: "4ff" is not a number}

test negative-value {a negative capacitor fails} -body {
    routed wireload_top {wireload_negative} {vp}
} -returnCodes error -match glob -result {*capacitor C0 has value -4f, below zero}

test short-line {a capacitor without its value fails} -body {
    routed wireload_top {wireload_short} {vp}
} -returnCodes error -match glob -result {*capacitor C0 needs two nodes and a value}

test no-capacitor {a netlist with no capacitor fails} -body {
    routed wireload_top {wireload_empty} {vp}
} -returnCodes error -match glob -result {*holds no capacitor between two nets}

test net-not-in-top {a net that the top does not hold fails} -body {
    routed wireload_top {wireload_core} {vcp}
} -returnCodes error -result "net vcp has no capacitor in [wireloadCase wireload_top]"

test net-in-no-leaf {a net that no leaf holds fails} -body {
    routed wireload_top {wireload_filter} {vn}
} -returnCodes error -result {net vn is in no leaf netlist}

test command-usage {the command line needs a top, nets and a leaf} -body {
    exec [info nameofexecutable] $wireload_script [wireloadCase wireload_top]
} -returnCodes error -match glob -result {wireload: usage:*}

cleanupTests
