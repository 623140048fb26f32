# ---------------------------------------------------------------------------
#  model.test    model fit, point judgement and comparison
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model.tcl]

proc case {name} {
    file join $::root tests cases $name
}

# Numbers compared within a relative 1e-4
proc closeMatch {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got]
                || abs($want - $got) > 1e-4 * max(abs($want), 1e-12)} {
            return 0
        }
    }
    return 1
}
customMatch close closeMatch

# A fitting-set row with every output at the given current
proc row {code celsius vdd current {drop_p 0} {drop_n 0}} {
    list $code $celsius $vdd {*}[lrepeat 6 $current] $drop_p $drop_n
}

# ---------------------------------------------------------------------------
#  units
# ---------------------------------------------------------------------------

test units-ends {every segment in at code 0, none at code 15} {
    list [mudgm::model::units 0] [mudgm::model::units 8] [mudgm::model::units 15]
} {56 48 41}

test units-bits {bit 3 weighs 8 units and bit 0 one} {
    list [mudgm::model::units 5] [mudgm::model::units 10] [mudgm::model::units 3]
} {51 46 53}

test units-range {code 16 is refused} -body {
    mudgm::model::units 16
} -returnCodes error -result {trim code "16" is not an integer in 0..15}

# ---------------------------------------------------------------------------
#  fit
# ---------------------------------------------------------------------------
# model_fit_known.txt holds the fitting set of a generator with sinks of
# 20 uA, a = 1.2, b = 1.25, s = 0.03 /V and sources of 19.9 uA, a = 1.18,
# b = 1.3, s = 0.02 /V at 1.2 V, typed to seven digits. A factor of 2, a
# swapped sign or codes taken in the wrong order each miss it.

test fit-known {the fit returns the figures of the known table} -body {
    set table [mudgm::model::read_table [case model_fit_known.txt] 9]
    dict values [mudgm::model::fit $table 1.2]
} -match close -result {1.2 20e-6 1.2 1.25 0.03 19.9e-6 1.18 1.3 0.02}

test fit-order {rows in reverse order give the same figures} -body {
    set table [mudgm::model::read_table [case model_fit_known.txt] 9]
    dict values [mudgm::model::fit [lreverse $table] 1.2]
} -match close -result {1.2 20e-6 1.2 1.25 0.03 19.9e-6 1.18 1.3 0.02}

test fit-law {the law through the fitted figures returns the table} -body {
    set table [mudgm::model::read_table [case model_fit_known.txt] 9]
    set figures [mudgm::model::fit $table 1.2]
    set result {}
    foreach point $table {
        lassign $point code celsius vdd
        lappend result {*}[mudgm::model::law $figures $code $celsius $vdd]
    }
    closeMatch [concat {*}[lmap point $table {lrange $point 3 end}]] $result
} -result 1

test law-known {law at code 4, 110 C and 1.08 V} -body {
    set table [mudgm::model::read_table [case model_fit_known.txt] 9]
    lrange [mudgm::model::law [mudgm::model::fit $table 1.2] 4 110 1.08] 3 4
} -match close -result {2.456333e-05 2.481018e-05}

test fit-missing {a fitting point that is missing is named} -body {
    set table [mudgm::model::read_table [case model_fit_known.txt] 9]
    mudgm::model::fit [lrange $table 0 end-1] 1.2
} -returnCodes error -result {fitting run has no point at code 8, 27 C and 1.32 V}

test fit-twice {a point given twice is refused} -body {
    set table [mudgm::model::read_table [case model_fit_known.txt] 9]
    mudgm::model::fit [concat $table [lrange $table 0 0]] 1.2
} -returnCodes error -result {fitting run: code 0 at 27 C and 1.2 V appears more than once}

test fit-supply {the fit wants the supply at which I8 was taken} -body {
    set table [mudgm::model::read_table [case model_fit_known.txt] 9]
    mudgm::model::fit $table 1.32
} -returnCodes error -result {fitting run has no point at code 0, 27 C and 1.32 V}

test fit-empty {an empty set is refused} -body {
    mudgm::model::fit {} 1.2
} -returnCodes error -result {fitting run is empty}

# ---------------------------------------------------------------------------
#  select
# ---------------------------------------------------------------------------
# model_fit_hv.txt holds the fitting set of mudgm_hv with sinks of 20 uA,
# a = 1.3, b = 1.5, s = 0.004 /V and sources of 19.8 uA, a = 1.28, b = 1.45,
# s = 0.006 /V at 3.3 V. Every test that selects mudgm_hv selects mudgm again
# in its cleanup, so the tests around it keep the 1.2 V range.

test select-ranges {the supplies of each generator} -body {
    list [mudgm::model::select mudgm_hv] [mudgm::model::select mudgm]
} -result {{2.97 3.3 3.63} {1.08 1.2 1.32}}

test select-unknown {an unknown generator is refused} -body {
    mudgm::model::select mudgm_5v
} -returnCodes error -result {generator "mudgm_5v" is none of mudgm, mudgm_hv}

test select-unknown-keeps {a refused generator leaves the range as it was} -body {
    catch {mudgm::model::select mudgm_5v}
    set grid [mudgm::model::grid]
    list [lindex $grid 0] [lindex $grid end]
} -result {{0 1.08 0} {15 1.32 110}}

test select-grid-hv {the grid takes VDDH's ends} -setup {
    mudgm::model::select mudgm_hv
} -body {
    set grid [mudgm::model::grid]
    list [llength $grid] [lindex $grid 0] [lindex $grid end]
} -cleanup {
    mudgm::model::select mudgm
} -result {96 {0 2.97 0} {15 3.63 110}}

test fit-hv {the fit of mudgm_hv returns its known figures} -setup {
    mudgm::model::select mudgm_hv
} -body {
    set table [mudgm::model::read_table [case model_fit_hv.txt] 9]
    dict values [mudgm::model::fit $table 3.3]
} -cleanup {
    mudgm::model::select mudgm
} -match close -result {3.3 20e-6 1.3 1.5 0.004 19.8e-6 1.28 1.45 0.006}

test law-hv {law of mudgm_hv at code 4, 110 C and 2.97 V} -setup {
    mudgm::model::select mudgm_hv
} -body {
    set table [mudgm::model::read_table [case model_fit_hv.txt] 9]
    lrange [mudgm::model::law [mudgm::model::fit $table 3.3] 4 110 2.97] 3 4
} -cleanup {
    mudgm::model::select mudgm
} -match close -result {2.596040e-05 2.541284e-05}

test fit-hv-range {the hv fitting set misses the 1.2 V range's ends} -body {
    set table [mudgm::model::read_table [case model_fit_hv.txt] 9]
    mudgm::model::fit $table 3.3
} -returnCodes error -result {fitting run has no point at code 8, 27 C and 1.08 V}

# ---------------------------------------------------------------------------
#  judge
# ---------------------------------------------------------------------------

test judge-live {live points lose their filter drops} -body {
    mudgm::model::judge [list [row 0 0 1.08 13.7e-6 5e-5 2e-5] \
                             [row 8 27 1.2 20e-6 -1e-4 7e-5]] 5e-6 1e-3
} -result [list [lrange [row 0 0 1.08 13.7e-6] 0 end-2] \
               [lrange [row 8 27 1.2 20e-6] 0 end-2]]

test judge-dead {a point in a dead state is voided} -body {
    mudgm::model::judge [list [row 8 27 1.2 20e-6] \
                             [lreplace [row 0 0 1.08 13.7e-6] 7 7 4e-9]] 5e-6 1e-3 run
} -returnCodes error -result "run: 1 void points\ncode 0 at 0 C and 1.08 V: output 4 carries 0.004 uA"

test judge-unsettled {a point that is not a DC solution is voided} -body {
    mudgm::model::judge [list [row 8 110 1.32 27e-6 0 -1.4e-2] \
                             [row 8 27 1.2 20e-6]] 5e-6 1e-3 run
} -returnCodes error -result "run: 1 void points\ncode 8 at 110 C and 1.32 V: a filter resistor drops -14.000 mV"

test judge-width {a row without its filter drops is refused} -body {
    mudgm::model::judge [list [lrange [row 8 27 1.2 20e-6] 0 end-1]] 5e-6 1e-3 run
} -returnCodes error -match glob -result {run: "8 27 1.2 *" has 10 fields, 11 expected}

test judge-text {a row with text for a current is refused} -body {
    mudgm::model::judge [list [lreplace [row 8 27 1.2 20e-6] 4 4 nan]] 5e-6 1e-3 run
} -returnCodes error -match glob -result {run: "nan" in * is not a finite number}

# ---------------------------------------------------------------------------
#  compare
# ---------------------------------------------------------------------------
# The model tables err by +1.5 % at code 0, output 0 and by -2.5 % at
# code 15, output 5, or the other way round.

test compare-same {a table against itself has no error} -body {
    set table [mudgm::model::read_table [case model_reference.txt] 9]
    lindex [mudgm::model::compare $table $table] 0
} -result 0.0

test compare-worst-last {the larger error is picked where it comes last} -body {
    set reference [mudgm::model::read_table [case model_reference.txt] 9]
    set model [mudgm::model::read_table [case model_errors_ab.txt] 9]
    lassign [mudgm::model::compare $reference $model] worst signed where output
    list [format %.3f $worst] [format %.3f $signed] $where $output
} -result {2.500 -2.500 {code 15 at 27 C and 1.2 V} 5}

test compare-worst-first {the larger error is picked where it comes first} -body {
    set reference [mudgm::model::read_table [case model_reference.txt] 9]
    set model [mudgm::model::read_table [case model_errors_ba.txt] 9]
    lassign [mudgm::model::compare $reference $model] worst signed where output
    list [format %.3f $worst] [format %.3f $signed] $where $output
} -result {2.500 -2.500 {code 0 at 27 C and 1.2 V} 0}

test compare-order {rows in another order are matched by point} -body {
    set reference [mudgm::model::read_table [case model_reference.txt] 9]
    set model [mudgm::model::read_table [case model_errors_ab.txt] 9]
    format %.3f [lindex [mudgm::model::compare $reference [lreverse $model]] 0]
} -result 2.500

test compare-short {a model table with a point missing is refused} -body {
    set reference [mudgm::model::read_table [case model_reference.txt] 9]
    mudgm::model::compare $reference [lrange $reference 0 1]
} -returnCodes error -result {transistor table holds 3 points and model table 2}

test compare-other {a model table of other points is refused} -body {
    set reference [mudgm::model::read_table [case model_reference.txt] 9]
    set model [lreplace $reference 2 2 [lreplace [lindex $reference 2] 0 0 14]]
    mudgm::model::compare $reference $model
} -returnCodes error -result {model table has no point at code 15, 27 C and 1.2 V}

# ---------------------------------------------------------------------------
#  grid and tables
# ---------------------------------------------------------------------------

test grid-size {16 codes, two supplies, three temperatures} -body {
    set grid [mudgm::model::grid]
    list [llength $grid] [lindex $grid 0] [lindex $grid end]
} -result {96 {0 1.08 0} {15 1.32 110}}

test on-grid-missing {a transistor run without a grid point is refused} -body {
    set table [mudgm::model::read_table [case model_fit_known.txt] 9]
    mudgm::model::on_grid $table
} -returnCodes error -result {transistor run has no point at code 0, 0 C and 1.08 V}

test table-missing {a missing table is refused} -body {
    mudgm::model::read_table [case model_absent.txt] 9
} -returnCodes error -match glob -result {table */model_absent.txt is missing or unreadable}

test table-empty {an empty table is refused} -body {
    mudgm::model::read_table [case model_empty.txt] 9
} -returnCodes error -match glob -result {table */model_empty.txt is empty}

test table-garbled {a table with text for a number is refused} -body {
    mudgm::model::read_table [case model_garbled.txt] 9
} -returnCodes error -match glob -result {*model_garbled.txt line 1 has "x" where a number is expected}

test table-short {a row with a field missing is refused} -body {
    mudgm::model::read_table [case model_short.txt] 9
} -returnCodes error -match glob -result {*model_short.txt line 1 has 8 fields, 9 expected}

cleanupTests
