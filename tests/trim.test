# ---------------------------------------------------------------------------
#  trim.test    trim code choice and step size
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] \
    tcl trim.tcl]

# Lists of numbers compared within 1e-6
proc numbersMatch {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($want - $got) > 1e-6} {
            return 0
        }
    }
    return 1
}
customMatch numbers numbersMatch

# Sixteen codes rising 2.5 % per step from the given current at code 0
proc rising {first} {
    set table {}
    for {set code 0} {$code < 16} {incr code} {
        lappend table [list $code [expr {$first * 1.025 ** $code}]]
    }
    return $table
}

# ---------------------------------------------------------------------------
#  pick
# ---------------------------------------------------------------------------

test pick-bottom-ascending {best current at code 0, table by rising code} {
    mudgm::trim::pick [rising 19.9]
} 0

test pick-bottom-descending {best current at code 0, table by falling code} {
    mudgm::trim::pick [lreverse [rising 19.9]]
} 0

test pick-top-ascending {best current at code 15, table by rising code} {
    mudgm::trim::pick [rising [expr {20.1 / 1.025 ** 15}]]
} 15

test pick-top-descending {best current at code 15, table by falling code} {
    mudgm::trim::pick [lreverse [rising [expr {20.1 / 1.025 ** 15}]]]
} 15

test pick-middle {nearest code from below and above} {
    list [mudgm::trim::pick {{6 19.0} {7 19.7} {8 20.4} {9 21.1}}] \
         [mudgm::trim::pick {{6 19.0} {7 19.5} {8 20.2} {9 21.1}}]
} {7 8}

test pick-tie {an exact tie goes to the lower code} {
    list [mudgm::trim::pick {{3 19.5} {4 20.5}}] \
         [mudgm::trim::pick {{4 20.5} {3 19.5}}]
} {3 3}

test pick-target {a target other than 20 uA} {
    set table {}
    for {set code 0} {$code < 16} {incr code} {
        lappend table [list $code [expr {8.0 + 0.5 * $code}]]
    }
    list [mudgm::trim::pick $table 10.2] [mudgm::trim::pick $table 14.9]
} {4 14}

test pick-decimal-code {a code with a leading zero is read as decimal} {
    mudgm::trim::pick {{010 20.0} {07 18.0}}
} 10

# ---------------------------------------------------------------------------
#  steps
# ---------------------------------------------------------------------------

test steps-order {steps follow the code, relative to the lower code} -body {
    mudgm::trim::steps {{2 13.2} {0 10.0} {3 12.54} {1 11.0}}
} -match numbers -result {10.0 20.0 -5.0}

test steps-sixteen {sixteen codes give fifteen equal steps} -body {
    mudgm::trim::steps [lreverse [rising 17.0]]
} -match numbers -result [lrepeat 15 2.5]

test steps-gap {steps need every code between the first and the last} -body {
    mudgm::trim::steps {{0 10.0} {1 11.0} {3 12.0}}
} -returnCodes error -match glob -result {*code 2 is missing*}

test steps-single {steps need two codes} -body {
    mudgm::trim::steps {{5 20.0}}
} -returnCodes error -match glob -result {*at least two codes*}

# ---------------------------------------------------------------------------
#  Rejected tables
# ---------------------------------------------------------------------------

test table-empty {an empty table} -body {
    mudgm::trim::pick {}
} -returnCodes error -match glob -result {*table is empty*}

test table-triple {an entry of three elements} -body {
    mudgm::trim::pick {{0 19.0} {1 20.0 21.0}}
} -returnCodes error -match glob -result {*"1 20.0 21.0" is not a pair*}

test table-single {an entry of one element} -body {
    mudgm::trim::steps {{0 19.0} 1}
} -returnCodes error -match glob -result {*"1" is not a pair*}

test table-code-16 {a code above 15} -body {
    mudgm::trim::pick {{15 19.0} {16 20.0}}
} -returnCodes error -match glob -result {*code "16" is not an integer in 0..15*}

test table-code-negative {a code below 0} -body {
    mudgm::trim::pick {{-1 20.0} {0 21.0}}
} -returnCodes error -match glob -result {*code "-1" is not an integer*}

test table-code-fraction {a code that is not an integer} -body {
    mudgm::trim::steps {{0 19.0} {1.5 20.0}}
} -returnCodes error -match glob -result {*code "1.5" is not an integer*}

test table-code-text {a code that is text} -body {
    mudgm::trim::pick {{0 19.0} {one 20.0}}
} -returnCodes error -match glob -result {*code "one" is not an integer*}

test table-duplicate {a code given twice} -body {
    mudgm::trim::pick {{4 19.0} {5 20.0} {4 21.0}}
} -returnCodes error -match glob -result {*code 4 appears more than once*}

test table-current-text {a current that is text} -body {
    mudgm::trim::pick {{0 19.0} {1 2O.0}}
} -returnCodes error -match glob -result {*"2O.0" at trim code 1 is not a finite number*}

test table-current-nan {a current that is not a number} -body {
    mudgm::trim::steps {{0 19.0} {1 NaN}}
} -returnCodes error -match glob -result {*"NaN" at trim code 1 is not a finite number*}

test table-current-infinite {an infinite current} -body {
    mudgm::trim::pick {{0 19.0} {1 1e400}}
} -returnCodes error -match glob -result {*at trim code 1 is not a finite number*}

test table-current-negative {a negative current} -body {
    mudgm::trim::pick {{0 -19.0} {1 20.0}}
} -returnCodes error -match glob -result {*current -19.0 at trim code 0 is not positive*}

test table-current-zero {a zero current} -body {
    mudgm::trim::steps {{0 0.0} {1 20.0}}
} -returnCodes error -match glob -result {*current 0.0 at trim code 0 is not positive*}

test target-text {a target that is not a number} -body {
    mudgm::trim::pick {{0 19.0} {1 20.0}} twenty
} -returnCodes error -match glob -result {*target current "twenty"*}

# ---------------------------------------------------------------------------
#  table
# ---------------------------------------------------------------------------

test table-column {pairs in uA from one column of result rows} -body {
    concat {*}[mudgm::trim::table {{0 1.0e-05 2.0e-05} {1 1.5e-05 2.5e-05}} 1]
} -match numbers -result {0 20.0 1 25.0}

test table-missing-column {a row without the column} -body {
    mudgm::trim::table {{0 1.0e-05 2.0e-05} {1 1.5e-05}} 1
} -returnCodes error -match glob -result {*"1 1.5e-05" has no current in column 1*}

cleanupTests
