# ---------------------------------------------------------------------------
#  dc_solution.test    operating points that are not DC solutions
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Copies a bench with its op preceded by a transient operating point of the
# given length, the fallback that ngspice takes when gmin and source
# stepping fail, and writes it to build/tests/OUTPUT.sp.
proc forcedDeck {bench stop output} {
    global root
    set channel [open [file join $root bench $bench.sp] r]
    set text [read $channel]
    close $channel
    set count [regsub -all -line {^(\s*)op$} $text "\\1optran 0 0 0 100n $stop 0\n\\1op" text]
    if {$count != 1} {
        error "bench/$bench.sp holds $count op lines, 1 expected"
    }
    regsub -all -line {^\.include \.\./} $text {.include ../../} text
    regsub -all -line {^\.include fixture\.spice} $text \
        {.include ../../bench/fixture.spice} text
    file mkdir [file join $root build tests]
    set channel [open [file join $root build tests $output.sp] w]
    puts -nonewline $channel $text
    close $channel
}

# Runs a bench at tt and returns whether signoff sim exited non-zero, with
# the log of its first run.
proc runLog {config bench {run tt} args} {
    global root
    set name [file rootname [file tail $config]]
    set refused [catch {exec signoff sim $config $bench --corner tt {*}$args 2>@1}]
    set channel [open [file join $root build signoff $name.sim.$bench spec $bench $run run.log] r]
    set text [read $channel]
    close $channel
    return [list $refused $text]
}

test optran-voided {a short transient operating point voids every output} -setup {
    forcedDeck dc 1u dc_optran
} -body {
    lassign [runLog tests/cases/dc_optran.toml dc] refused text
    list $refused [regexp -all -line {^iout_ua = void \(unsettled filter nodes\)$} $text] \
        [regexp -all -line {^iout_ua = [-0-9.]} $text]
} -result {1 12 0}

test trap-voided {ringing ammeter currents void every pair figure} -setup {
    forcedDeck mismatch 200u mismatch_trap
} -body {
    lassign [runLog tests/cases/mismatch_trap.toml mismatch tt_sample_1 --samples 2] refused text
    list $refused [regexp -line {^filter_offset_mv = [0-9.]+e-02$} $text] \
        [regexp -all -line {^\w+_pct = void \(ammeter and consumer currents disagree\)$} $text]
} -result {1 1 3}

cleanupTests
