# ---------------------------------------------------------------------------
#  all.tcl    runs every test file in one process
# ---------------------------------------------------------------------------

package require tcltest 2.5

# tcltest exits with status 0 even when tests fail, so the counts are taken
# here before its final report clears them.
set total    0
set failures 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::total $numTests(Total)
    incr ::failures $numTests(Failed)
}

tcltest::configure -singleproc 1 \
    -testdir [file dirname [file normalize [info script]]] {*}$argv
set errors [tcltest::runAllTests]

if {$total == 0} {
    puts stderr "all.tcl: no tests ran"
    exit 1
}
if {$failures > 0 || $errors eq "1"} {
    exit 1
}
exit 0
