# ---------------------------------------------------------------------------
#  spice_results.test    result rows from ngspice logs
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
source [file join [file dirname $tests] tcl spice_results.tcl]
source [file join [file dirname $tests] tcl trim.tcl]

proc case {name} {
    return [file join $::tests cases $name]
}

# Code nearest 20 uA on the first sink, as the trim bench reads it
proc pickFromLog {name} {
    set rows [mudgm::spice::read_rows [case $name] trimrow 7]
    return [mudgm::trim::pick [mudgm::trim::table $rows 0]]
}

# ---------------------------------------------------------------------------
#  Well-formed logs
# ---------------------------------------------------------------------------

test rows-good {every row of a log, fields as numbers} -body {
    set rows [mudgm::spice::read_rows [case trim_codes_good.txt] trimrow 7]
    list [llength $rows] [lindex $rows 0] [lindex $rows end 0]
} -result {16 {0 1.64e-05 1.64164e-05 1.63836e-05 1.64e-05 1.57e-05 1.57e-05} 15}

test rows-pick {nearest code taken from the first sink} -body {
    pickFromLog trim_codes_good.txt
} -result 9

test rows-pick-source {nearest code taken from a source} -body {
    set rows [mudgm::spice::read_rows [case trim_codes_good.txt] trimrow 7]
    mudgm::trim::pick [mudgm::trim::table $rows 4]
} -result 11

test rows-steps {steps of the first sink} -body {
    set rows [mudgm::spice::read_rows [case trim_codes_good.txt] trimrow 7]
    set steps [mudgm::trim::steps [mudgm::trim::table $rows 0]]
    list [llength $steps] [format %.2f [lindex $steps 0]] \
        [format %.2f [lindex $steps end]]
} -result {15 2.20 2.20}

test rows-tag {only lines that start with the tag are rows} -body {
    mudgm::spice::rows "gmrow 27 2.87e-04\n  gmrow 28 2.86e-04\nx gmrow 1 2\n" gmrow 2
} -result {{27 2.87e-04} {28 2.86e-04}}

# ---------------------------------------------------------------------------
#  Missing, empty and garbled logs
# ---------------------------------------------------------------------------

test log-missing {a log that does not exist} -body {
    mudgm::spice::read_rows [case trim_codes_absent.txt] trimrow 7
} -returnCodes error -match glob -result {*trim_codes_absent.txt is missing*}

test log-empty {an empty log} -body {
    pickFromLog trim_codes_empty.txt
} -returnCodes error -match glob -result {*trim_codes_empty.txt is empty*}

test log-no-rows {a log without rows} -body {
    pickFromLog trim_codes_none.txt
} -returnCodes error -match glob -result {*holds no "trimrow" rows*}

test log-text {text in a number} -body {
    pickFromLog trim_codes_text.txt
} -returnCodes error -match glob -result {*line 4 has "1.67608e-O5" where a number is expected*}

test log-short {a row with a missing column} -body {
    pickFromLog trim_codes_short.txt
} -returnCodes error -match glob -result {*line 4 has 6 fields after "trimrow", 7 expected*}

test log-duplicate {a code given twice} -body {
    pickFromLog trim_codes_duplicate.txt
} -returnCodes error -match glob -result {*code 1 appears more than once*}

test log-code-16 {a code above 15} -body {
    pickFromLog trim_codes_code16.txt
} -returnCodes error -match glob -result {*code "16" is not an integer in 0..15*}

test log-negative {a negative current} -body {
    pickFromLog trim_codes_negative.txt
} -returnCodes error -match glob -result {*current -1.2e-5 at trim code 0 is not positive*}

test log-aborted {an aborted operating point} -body {
    pickFromLog trim_codes_aborted.txt
} -returnCodes error -match glob -result {*line 6 reports a failure: op simulation(s) aborted*}

# ---------------------------------------------------------------------------
#  ngspice failure lines
# ---------------------------------------------------------------------------

set row "trimrow 0 1e-05 1e-05 1e-05 1e-05 1e-05 1e-05"
foreach {name line} {
    error-start   {Error: unknown subckt: xtb mudgm_fixture}
    error-colon   {doAnalyses: TRAN:  Timestep too small; error: simulation aborted}
    timestep      {Timestep too small; time = 1e-06, timestep = 1.25e-20}
    aborted       {tran simulation(s) aborted}
    vector        {print: no such vector i(v.xtb.xsink0.vsense)}
    unavailable   {Warning from checkvalid: vector gm is not available or has zero length.}
} {
    test failure-$name "log line \"$line\"" -body {
        mudgm::spice::rows "$row\n$line\n$row\n" trimrow 7 codes.log
    } -returnCodes error -match glob -result "codes.log line 2 reports a failure: $line"
}

test failure-nan {a field printed as nan} -body {
    mudgm::spice::rows "gmrow 27 nan\n" gmrow 2
} -returnCodes error -match glob -result {*"nan" where a number is expected*}

test failure-warning {a model warning is not a failure} -body {
    mudgm::spice::rows "OSDI(debug) n.x1.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax\ngmrow 27 2.9e-04\n" gmrow 2
} -result {{27 2.9e-04}}

# ---------------------------------------------------------------------------
#  require_env
# ---------------------------------------------------------------------------

test env-missing {an unset variable is named, with the note} -setup {
    unset -nocomplain ::env(MUDGM_TEST_A)
} -body {
    mudgm::spice::require_env {MUDGM_TEST_A} {} "; for the test"
} -returnCodes error -result {MUDGM_TEST_A is not set; for the test}

test env-empty {an empty variable counts as unset} -setup {
    set ::env(MUDGM_TEST_A) ""
} -body {
    mudgm::spice::require_env {MUDGM_TEST_A} {}
} -cleanup {
    unset -nocomplain ::env(MUDGM_TEST_A)
} -returnCodes error -result {MUDGM_TEST_A is not set}

test env-unreadable {a file that cannot be read} -setup {
    set ::env(MUDGM_TEST_A) /nonexistent/header.spice
} -body {
    mudgm::spice::require_env {MUDGM_TEST_A} {MUDGM_TEST_A}
} -cleanup {
    unset -nocomplain ::env(MUDGM_TEST_A)
} -returnCodes error -result {MUDGM_TEST_A /nonexistent/header.spice cannot be read}

test env-present {set variables and a readable file pass} -setup {
    set ::env(MUDGM_TEST_A) [info script]
} -body {
    mudgm::spice::require_env {MUDGM_TEST_A} {MUDGM_TEST_A}
} -cleanup {
    unset -nocomplain ::env(MUDGM_TEST_A)
} -result {}

cleanupTests
