# ---------------------------------------------------------------------------
#  paths.test    wiring resistance between terminal groups
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set paths_root   [file dirname [file dirname [file normalize [info script]]]]
set paths_script [file join $paths_root tcl paths.tcl]
source $paths_script

proc pathsCase {name} {
    file join $::paths_root tests cases $name
}

# Resistance between two node lists of a case netlist
proc ohm {name from to args} {
    set network [mudgm::paths::network \
        [mudgm::paths::read_netlist [pathsCase $name.spice]]]
    mudgm::paths::resistance $network $from $to {*}$args
}

# Resistance between two selectors of a case netlist
proc selected {name first second} {
    set netlist [mudgm::paths::read_netlist [pathsCase $name.spice]]
    mudgm::paths::resistance [mudgm::paths::network $netlist] \
        [mudgm::paths::select $netlist $first] \
        [mudgm::paths::select $netlist $second]
}

# Lists of numbers compared within 1e-8 of their size
proc pathsNumbersMatch {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got]
                || abs($want - $got) > 1e-8 * max(1.0, abs($want))} {
            return 0
        }
    }
    return 1
}
customMatch ohms pathsNumbersMatch

# Exit status, standard output and standard error of the command line
proc runPaths {args} {
    set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $temporary paths_test_[pid]]
    file mkdir $folder
    set output [file join $folder stdout.txt]
    set errors [file join $folder stderr.txt]
    set status [catch {
        exec [info nameofexecutable] $::paths_script {*}$args >$output 2>$errors
    }]
    set result [list $status]
    foreach file [list $output $errors] {
        set channel [open $file r]
        lappend result [string trim [read $channel]]
        close $channel
    }
    file delete -force $folder
    return $result
}

# ---------------------------------------------------------------------------
#  Known answers
# ---------------------------------------------------------------------------

test known-series {10, 20 and 30 ohm in series give 60 ohm} -body {
    ohm paths_series a b
} -match ohms -result 60

test known-parallel {30 ohm beside 60 ohm give 20 ohm} -body {
    ohm paths_parallel a b
} -match ohms -result 20

# Bridge with R1 = 1 (a-c), R2 = 2 (a-d), R3 = 3 (c-b), R4 = 4 (d-b) and
# R5 = 5 (c-d). By hand,
#   R = [R1 R2 (R3+R4) + R3 R4 (R1+R2) + R5 (R1+R3)(R2+R4)]
#       / [(R1+R2)(R3+R4) + R5 (R1+R2+R3+R4)]
#     = (14 + 36 + 120) / (21 + 50) = 170/71 = 2.394366 ohm
test known-bridge {unbalanced Wheatstone bridge gives 170/71 ohm} -body {
    ohm paths_bridge a b
} -match ohms -result [expr {170.0 / 71}]

# a1 and a2 tied give 10 || 10 = 5 ohm to m, and b1 and b2 tied give
# 10 || 30 = 7.5 ohm from m, so 12.5 ohm. The 1 ohm between a1 and a2
# and the branch to far carry no current.
test known-groups {groups of two nodes each give 12.5 ohm} -body {
    ohm paths_groups {a1 a2} {b1 b2}
} -match ohms -result 12.5

test known-group-one-side {a1 and a2 tied, b1 alone give 5 + 10 ohm} -body {
    # b2 and far now hang off single nodes and carry no current
    ohm paths_groups {a1 a2} b1
} -match ohms -result 15

test known-suffix {scale suffixes in a series chain add to 8012.5 ohm} -body {
    ohm paths_suffix a b
} -match ohms -result 8012.5

test known-continued {continuation lines give the parallel case} -body {
    list [ohm paths_continued a b] [ohm paths_parallel a b]
} -match ohms -result {20 20}

test known-duplicate-nodes {a node named twice in a group counts once} -body {
    ohm paths_groups {a1 a2 a1} {b2 b1 b1}
} -match ohms -result 12.5

# ---------------------------------------------------------------------------
#  Order of the groups
# ---------------------------------------------------------------------------

test swap-bridge {bridge from b to a} -body {
    list [ohm paths_bridge a b] [ohm paths_bridge b a]
} -match ohms -result [list [expr {170.0 / 71}] [expr {170.0 / 71}]]

test swap-groups {groups of two nodes swapped} -body {
    list [ohm paths_groups {a1 a2} {b1 b2}] [ohm paths_groups {b2 b1} {a2 a1}]
} -match ohms -result {12.5 12.5}

test swap-selectors {selected terminals swapped} -body {
    list [selected paths_tap {rppd r8} {mos r8 gate=trim3}] \
         [selected paths_tap {mos r8 gate=trim3} {rppd r8}]
} -match ohms -result {17 17}

# ---------------------------------------------------------------------------
#  Numbers
# ---------------------------------------------------------------------------

test number-suffixes {every suffix in either case} -body {
    lmap text {1T 2g 3MEG 4k 5M 6u 7N 8p 9F 1.5e3 .5 +2 010} {
        mudgm::paths::number $text
    }
} -match ohms -result {1e12 2e9 3e6 4e3 5e-3 6e-6 7e-9 8e-12 9e-15 1500 0.5 2 10}

test number-trailing {a word after the suffix is refused} -body {
    mudgm::paths::number 10kohm
} -returnCodes error -result {"10kohm" is not a number}

test number-exponent {an exponent with no digits is refused} -body {
    mudgm::paths::number 1e
} -returnCodes error -result {"1e" is not a number}

test number-infinite {a value beyond double range is refused} -body {
    mudgm::paths::number 1e999
} -returnCodes error -result {"1e999" is not a finite number}

# ---------------------------------------------------------------------------
#  Nets and selectors
# ---------------------------------------------------------------------------

test net-of {net is the part before the first double underscore} -body {
    lmap node {r8__a_12028_600t13 vss__label1xt45 r2 net_5_215_16_2 a__b__c} {
        mudgm::paths::net_of $node
    }
} -result {r8 vss r2 net_5_215_16_2 a}

test select-rppd {both units meeting at the tap} -body {
    mudgm::paths::select [mudgm::paths::read_netlist \
        [pathsCase paths_tap.spice]] {rppd r8}
} -result {r8__a_1_1t0 r8__a_1_1t1}

test select-rppd-dummy {a unit with both ends on vss is left out} -body {
    mudgm::paths::select [mudgm::paths::read_netlist \
        [pathsCase paths_tap.spice]] {rppd vss}
} -result vss__label1xt11

test select-gate {switch terminals on r8 with the gate on trim3} -body {
    mudgm::paths::select [mudgm::paths::read_netlist \
        [pathsCase paths_tap.spice]] {mos r8 gate=trim3}
} -result {r8__a_1_1t2 r8__a_1_1t3}

test select-all-mos {every MOS terminal on r8} -body {
    mudgm::paths::select [mudgm::paths::read_netlist \
        [pathsCase paths_tap.spice]] {mos r8}
} -result {r8__a_1_1t2 r8__a_1_1t3 r8__a_1_1t4}

test select-drain {diode pair on vss, drain and source in either order} -body {
    mudgm::paths::select [mudgm::paths::read_netlist \
        [pathsCase paths_tap.spice]] {mos vss gate=g drain=g}
} -result {vss__label1xt7 vss__label1xt8}

test select-nothing {a net with no rppd end} -body {
    mudgm::paths::select [mudgm::paths::read_netlist \
        [pathsCase paths_tap.spice]] {rppd r2}
} -returnCodes error -match glob -result {selector "rppd r2" matches no terminal in *}

test select-gate-nothing {a gate net that no switch has} -body {
    mudgm::paths::select [mudgm::paths::read_netlist \
        [pathsCase paths_tap.spice]] {mos r8 gate=trim7}
} -returnCodes error -match glob -result {selector "mos r8 gate=trim7" matches no terminal *}

test select-option {rppd takes no option} -body {
    mudgm::paths::select [mudgm::paths::read_netlist \
        [pathsCase paths_tap.spice]] {rppd r8 gate=trim3}
} -returnCodes error -result {selector "rppd r8 gate=trim3" has unknown option "gate=trim3"}

test select-kind {unknown kind} -body {
    mudgm::paths::select [mudgm::paths::read_netlist \
        [pathsCase paths_tap.spice]] {res r8}
} -returnCodes error -result {selector "res r8" has unknown kind "res"}

test select-port {the node of the rail's label} -body {
    mudgm::paths::select [mudgm::paths::read_netlist \
        [pathsCase paths_rail.spice]] {port vss}
} -result vss

test select-port-nothing {a port with no node among the resistors} -body {
    mudgm::paths::select [mudgm::paths::read_netlist \
        [pathsCase paths_rail.spice]] {port vdd}
} -returnCodes error -match glob -result {selector "port vdd" matches no terminal in *}

test select-rail {each source to the port past a MIM} -body {
    list [selected paths_rail {mos vss drain=n0} {port vss}] \
         [selected paths_rail {mos vss drain=n1} {port vss}]
} -match ohms -result {7 8}

test select-paths {both paths of the tap case} -body {
    list [selected paths_tap {rppd r8} {mos r8 gate=trim3}] \
         [selected paths_tap {rppd vss} {mos vss gate=g drain=g}]
} -match ohms -result {17 5}

# ---------------------------------------------------------------------------
#  Netlist errors
# ---------------------------------------------------------------------------

test netlist-missing {a netlist that is not there} -body {
    mudgm::paths::read_netlist [pathsCase paths_absent.spice]
} -returnCodes error -match glob -result {cannot read netlist *paths_absent.spice}

test netlist-garbled {resistor value with trailing text} -body {
    mudgm::paths::read_netlist [pathsCase paths_garbled.spice]
} -returnCodes error -match glob -result {*paths_garbled.spice:4: resistor R2: "10x" is not a number}

test netlist-unparsed {an inductor line} -body {
    mudgm::paths::read_netlist [pathsCase paths_unparsed.spice]
} -returnCodes error -match glob -result {*paths_unparsed.spice:4: cannot parse "L1 n1 b 1n"}

test netlist-negative {negative resistor value} -body {
    mudgm::paths::read_netlist [pathsCase paths_negative.spice]
} -returnCodes error -match glob -result {*:4: resistor R2 has value -5, not above zero}

test netlist-zero {zero resistor value} -body {
    mudgm::paths::read_netlist [pathsCase paths_zero.spice]
} -returnCodes error -match glob -result {*:4: resistor R2 has value 0, not above zero}

test netlist-model {device of an unknown model} -body {
    mudgm::paths::read_netlist [pathsCase paths_model.spice]
} -returnCodes error -match glob -result {*:4: device X1 has unknown model "rhigh"}

test netlist-hierarchy {a second subcircuit} -body {
    mudgm::paths::read_netlist [pathsCase paths_hierarchy.spice]
} -returnCodes error -match glob -result {*:6: second .subckt, the netlist must be flat}

test netlist-orphan {continuation line with no statement} -body {
    mudgm::paths::read_netlist [pathsCase paths_orphan.spice]
} -returnCodes error -match glob -result {*:2: continuation line with nothing to continue}

# ---------------------------------------------------------------------------
#  Solver errors
# ---------------------------------------------------------------------------

test solve-split {groups on separate pieces of wiring} -body {
    ohm paths_split a b
} -returnCodes error -match glob -result {the groups are not connected by resistors*}

test solve-unknown-node {a group of a node with no resistor} -body {
    ohm paths_series a nowhere
} -returnCodes error -match glob -result {the groups are not connected by resistors*}

test solve-overlap {groups sharing a node} -body {
    ohm paths_series {a n1} {n1 b}
} -returnCodes error -result {the groups share 1 node(s): n1}

test solve-limit {the bridge does not settle in one iteration} -body {
    ohm paths_bridge a b 1
} -returnCodes error -match glob -result {no convergence within 1 iterations*}

test solve-limit-enough {the bridge settles within the default limit} -body {
    ohm paths_bridge a b
} -match ohms -result [expr {170.0 / 71}]

test solve-limit-garbled {an iteration limit that is not a count} -body {
    ohm paths_bridge a b 2.5
} -returnCodes error -result {iteration limit "2.5" is not a positive integer}

# ---------------------------------------------------------------------------
#  Path table
# ---------------------------------------------------------------------------

test table-good {both rows of the tap table} -body {
    mudgm::paths::read_table [pathsCase paths_tap.txt]
} -result {{tap_r8 {rppd r8} {mos r8 gate=trim3}} {diode_vss {rppd vss} {mos vss gate=g drain=g}}}

test table-missing {a table that is not there} -body {
    mudgm::paths::read_table [pathsCase paths_absent.txt]
} -returnCodes error -match glob -result {cannot read path table *paths_absent.txt}

test table-garbled {a row with one selector} -body {
    mudgm::paths::read_table [pathsCase paths_garbled.txt]
} -returnCodes error -match glob -result {*paths_garbled.txt:1: path tap_r8 needs two selectors, not 1}

test table-option {an unknown option} -body {
    mudgm::paths::read_table [pathsCase paths_option.txt]
} -returnCodes error -match glob -result {*:1: selector "mos r8 source=vss" has unknown option "source=vss"}

test table-empty {a table of comments only} -body {
    mudgm::paths::read_table [pathsCase paths_empty.txt]
} -returnCodes error -match glob -result {path table * holds no path}

test table-twice {a path name used twice} -body {
    mudgm::paths::read_table [pathsCase paths_twice.txt]
} -returnCodes error -match glob -result {*:2: path tap_r8 appears more than once}

# ---------------------------------------------------------------------------
#  Command line
# ---------------------------------------------------------------------------

test command-good {table of the tap case} -body {
    runPaths [pathsCase paths_tap.spice] [pathsCase paths_tap.txt]
} -match glob -result [list 0 "# resistance in ohm, netlist *paths_tap.spice\ntap_r8 *17.000\ndiode_vss *5.000" {}]

test command-missing-netlist {a missing netlist exits with 1 and prints no row} -body {
    runPaths [pathsCase paths_absent.spice] [pathsCase paths_tap.txt]
} -match glob -result {1 {} {paths: cannot read netlist *}}

test command-garbled-table {a garbled table exits with 1} -body {
    runPaths [pathsCase paths_tap.spice] [pathsCase paths_garbled.txt]
} -match glob -result {1 {} {paths: *needs two selectors, not 1}}

test command-missing-table {a missing table exits with 1} -body {
    runPaths [pathsCase paths_tap.spice] [pathsCase paths_absent.txt]
} -match glob -result {1 {} {paths: cannot read path table *}}

test command-no-match {a row matching nothing leaves no partial table} -body {
    runPaths [pathsCase paths_tap.spice] [pathsCase paths_nomatch.txt]
} -match glob -result {1 {} {paths: path tap_r8_sw7: selector "mos r8 gate=trim7" matches no terminal *}}

test command-garbled-netlist {a garbled netlist exits with 1} -body {
    runPaths [pathsCase paths_garbled.spice] [pathsCase paths_tap.txt]
} -match glob -result {1 {} {paths: *"10x" is not a number}}

test command-usage {one argument exits with 1} -body {
    runPaths [pathsCase paths_tap.spice]
} -result {1 {} {paths: usage: tclsh paths.tcl NETLIST TABLE}}

cleanupTests
